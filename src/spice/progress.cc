#include "spice/progress.h"

#include <cmath>
#include <sstream>

namespace idelcalc::spice {

void Progress::start(const Stage& stage, size_t decks) {
  stage_ = stage;
  stage_.cells.resize(decks);
  stage_.transients.resize(decks, 0);
  tallies_.clear();
  stage_left_ = 0;
  for (size_t index = 0; index < decks; ++index) {
    Tally& tally = tallies_[stage_.cells[index]];
    ++tally.decks_left;
    tally.transients_left += stage_.transients[index];
    stage_left_ += stage_.transients[index];
  }
}

double Progress::seconds_per_transient() const {
  return measured_transients_ > 0 ? measured_seconds_ / measured_transients_ : 0;
}

std::string Progress::finish(size_t index, bool cached, double seconds, int jobs) {
  const std::string& cell = stage_.cells.at(index);
  const int transients = stage_.transients.at(index);
  Tally& tally = tallies_[cell];
  ++tally.decks_done;
  --tally.decks_left;
  tally.transients_done += transients;
  tally.transients_left -= transients;
  stage_left_ -= transients;

  // truth-table decks hold operating points only, so they do not set the rate
  if (!cached && transients > 0) {
    measured_seconds_ += seconds;
    measured_transients_ += transients;
  }

  std::ostringstream line;
  if (!cell.empty()) line << cell << " ";
  if (!stage_.name.empty()) line << stage_.name << ": ";
  line << "decks " << tally.decks_done << " done, " << tally.decks_left << " left";
  if (tally.transients_done + tally.transients_left > 0)
    line << "; transients " << tally.transients_done << " done, " << tally.transients_left << " left";
  if (cached) line << "; cache hit";
  if (measured_transients_ > 0 && stage_left_ > 0 && jobs > 0)
    line << "; about " << rough_duration(seconds_per_transient() * stage_left_ / jobs) << " left in "
         << (stage_.name.empty() ? "these decks" : "the stage");
  return line.str();
}

std::string rough_duration(double seconds) {
  std::ostringstream text;
  if (seconds < 120) {
    text << std::lround(seconds) << " s";
  } else if (seconds < 7200) {
    text << std::lround(seconds / 60) << " min";
  } else {
    long minutes = std::lround(seconds / 60);
    text << minutes / 60 << " h " << minutes % 60 << " min";
  }
  return text.str();
}

}  // namespace idelcalc::spice
