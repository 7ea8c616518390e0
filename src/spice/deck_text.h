#pragma once

#include <map>
#include <string>
#include <vector>

#include "kits/kit.h"

namespace idelcalc::spice {

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields,
                          const std::string& name);

// the templates of one folder, each read once
class DeckTemplates {
 public:
  explicit DeckTemplates(std::string folder) : folder_(std::move(folder)) {}
  const std::string& text(const std::string& name);

 private:
  std::string folder_;
  std::map<std::string, std::string> texts_;
};

// a .lib FILE SECTION line becomes the section's own lines with absolute paths, which ngspice
// loads many times faster than the .lib statement itself
std::string expand_model_line(const std::string& line);

// the comment lines that put every input of a run into its text, and so into its cache key
std::string provenance(const kits::Corner& corner, const std::string& ngspice_version, const std::string& init_path);

std::string spice_value(double value);

// the rail-to-rail ramp whose time between the slew thresholds of its edge is the slew times the derate
// the most input ramp segments of a deck: ngspice 45 refuses an alter of the ramp's PWL source with
// 500 segments ("too many args") and takes 400
constexpr int most_ramp_segments = 400;

double ramp_time(const kits::Thresholds& thresholds, double slew, bool rise);

// the longest step of a capacitance point and of a chain edge: the kit's edge step, or the ramp
// over the kit's ramp steps where that is shorter
double edge_step(const kits::Method& method, double ramp);

// a stage's output load and the kit's last load index for its arc
struct StageLoad {
  double load = 0;
  double largest = 0;
};

// the end of a transient: the ramp start and the ramp, then the kit's settling time, its number of
// ramps and its time for each stage at the kit's last load index, the settling stretched by scale
// on a rerun
double stop_time(const kits::Method& method, double ramp, const std::vector<StageLoad>& stages, double scale);

// the options that a kit's method adds to the option line of a cell deck, each after a space
std::string deck_options(const kits::Method& method);

// the fields that every deck of a kit corner fills alike: provenance, models, temperature, supplies,
// osdi and the deck options; every line of the four line lists ends in a newline

std::map<std::string, std::string> corner_fields(const kits::Kit& kit, const kits::Corner& corner,
                                                 const std::string& ngspice_version);

// a pin's node name in a deck
std::string spice_node(const std::string& pin);

// ngspice reads its spinit from the share folder beside its binary; empty when there is none
std::string ngspice_init_file();

}  // namespace idelcalc::spice
