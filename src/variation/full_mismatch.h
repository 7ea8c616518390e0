#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "spice/deck_text.h"

namespace idelcalc::variation {

// the samples of each arc edge, the seed that setseed gives every deck, and the heading of the section
constexpr int full_mismatch_samples = 100;
constexpr std::uint32_t full_mismatch_seed = 1;
inline const std::string full_mismatch_heading = "## Full mismatch model";

// one arc edge of the list: CELL:INPUT:EDGE or CELL:INPUT:EDGE:WHEN, where EDGE is the output edge
// (rise or fall) and WHEN the side state as the tables write it; without WHEN the arc must have one
// side state
struct ArcChoice {
  std::string cell;
  std::string input;
  bool output_rise = false;
  std::string when;
  bool when_given = false;

  std::string text() const;
};
ArcChoice parse_arc_choice(const std::string& text);

// the deck's delay at each point and sample, with NaN where ngspice printed no measure
struct SampleDelays {
  std::vector<std::vector<double>> delays;  // [point][sample], seconds
  bool missing = false;
};

// a full-mismatch deck's output: sample s at point k is index s * points + k. The output must confirm
// the seed with an "@seed N" line before its first point. A garbled value, a point that failed or
// printed nothing, and a missing or other seed fail with the label and the line; a missing measure
// only marks the result, so that the deck can run again with a longer settling time.
SampleDelays read_sample_delays(const std::string& output, const std::string& label, int samples, size_t points,
                                std::uint32_t seed);

// the sample standard deviation with the n - 1 divisor; a missing value or fewer than two fails
double sample_sigma(const std::vector<double>& values, const std::string& what);

// one row of the figures: an arc edge at a named point
struct FullMismatchRow {
  std::string arc;    // cell, arc, side state and edge, as the report names it
  std::string point;  // the named point
  double slew = 0;    // seconds
  double load = 0;    // farads
  double mean = 0;    // seconds, the mean delay of the samples
  double sigma = 0;   // seconds, the samples' standard deviation
  double written = 0; // seconds, the written ocv_sigma at the same slew and load
};

// what the section says of its run
struct FullMismatchRun {
  std::string command;
  std::string date;
  std::string commit;
  std::string ngspice;
  std::string kit;
  std::string corner;
  std::string models;   // the mismatch model lines, as the report shows them
  std::string scope;    // scope_sentence of the kit
  std::string switches; // how the deck turns each kind's mismatch on
  std::string library;
  int samples = 0;
  std::uint32_t seed = 0;
  double step_scale = 0;
  int decks = 0;
  int transients = 0;
  double ngspice_seconds = 0;
  int cache_hits = 0;
};

// the figures file: the section of the sensitivity report, from its heading on
std::string full_mismatch_section(const FullMismatchRun& run, const std::vector<FullMismatchRow>& rows);

// the report with its full-mismatch section replaced by section, or with section added at its end;
// a section that does not start with the heading is refused
std::string with_section(const std::string& report, const std::string& section);

// the section that the figures file holds; a missing file or one that does not start with the heading fails
std::string read_section(const std::string& path);

struct FullMismatchOptions {
  std::string kit;
  std::string corner;
  std::vector<std::string> arcs;  // CELL:INPUT:EDGE[:WHEN]
  std::string library;  // merged library whose variation tables give the written sigma
  int samples = full_mismatch_samples;
  std::uint32_t seed = full_mismatch_seed;
  bool mismatch_on = true;  // the switch on every instance; off, the samples must not spread
  double step_scale = 0;    // 0 takes release2_step_scale
  std::string figures;  // the figures file
  std::string report;   // a sensitivity report whose section is replaced or added
  std::string commit;
  std::string command;
  std::string decks_folder;
  std::string cache_folder = "build/cache";
  std::string run_folder = "build/run";
  int jobs = 1;
  bool quiet = false;
};

int full_mismatch_command(const FullMismatchOptions& options);

}  // namespace idelcalc::variation
