#pragma once

#include <map>
#include <string>
#include <vector>

namespace idelcalc::spice {

// a batch of decks as the progress lines name it: a refinement round, the truth tables or the
// capacitances, and per deck its cell and the transients it holds
struct Stage {
  std::string name;
  std::vector<std::string> cells;
  std::vector<int> transients;
};

// the progress line of each finished deck: its cell's decks and transients done and left in the
// stage, and the time left in the stage from the seconds per transient measured so far
class Progress {
 public:
  // decks without a named cell or transient count are counted under no cell with none
  void start(const Stage& stage, size_t decks);

  // the line for deck index of the stage, which took seconds of wall time, or came from the cache
  std::string finish(size_t index, bool cached, double seconds, int jobs);

  // seconds per transient over every deck simulated so far, 0 before the first
  double seconds_per_transient() const;

 private:
  struct Tally {
    int decks_done = 0;
    int decks_left = 0;
    long transients_done = 0;
    long transients_left = 0;
  };
  Stage stage_;
  std::map<std::string, Tally> tallies_;
  long stage_left_ = 0;
  double measured_seconds_ = 0;
  long measured_transients_ = 0;
};

// a duration as the progress lines give it: seconds under two minutes, then minutes, then hours
std::string rough_duration(double seconds);

}  // namespace idelcalc::spice
