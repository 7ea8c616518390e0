#pragma once

#include <array>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "timing/arc.h"
#include "timing/library.h"

namespace idelcalc::timing {

class CaseError : public std::runtime_error {
 public:
  CaseError(std::string file, int line, const std::string& reason);
  const std::string& file() const { return file_; }
  int line() const { return line_; }

 private:
  std::string file_;
  int line_;
};

struct Stage {
  std::string cell;  // without the kit's prefix
  std::string input;
  std::string output;
  std::map<std::string, bool> side_levels;
  double load = 0;  // farads, lumped on the stage output
  int line = 0;
};

struct Chain {
  std::string file;
  std::string name;
  kits::KitNames kit;  // the description that the kit line names
  int kit_line = 0;
  double slew = 0;  // seconds, at the chain input
  std::vector<Stage> stages;
};

// the kit line names one of the kits of the folder
Chain parse_chain(const std::string& text, const std::string& file, const kits::KitFolder& kits);
Chain read_chain(const std::string& path, const kits::KitFolder& kits);

// the stage's cell in the library, after the kit, cell and pins are checked
const Cell& stage_cell(const Chain& chain, const Stage& stage, const Library& library);
void check_chain(const Chain& chain, const Library& library);

// rise and fall
using EdgeValues = std::array<double, 2>;
std::size_t edge_index(Edge edge);

// the slew that leaves a stage: the chosen group's own (arc), as the circuit gives it, or the
// largest of every arc into the pin (opensta), as OpenSTA 3.1 carries it
enum class SlewMode { arc, opensta };

std::string slew_mode_name(SlewMode mode);
std::optional<SlewMode> find_slew_mode(const std::string& name);

// the arc that sets a pin's slew
struct SlewSource {
  const TimingGroup* group = nullptr;
  std::string pin;
  Edge edge = Edge::rise;
};

// the spread of a stage's delay from its chosen group's ocv tables of the output edge, read at the
// stage's own input slew and load
struct StageVariation {
  bool shifted = false;  // the group holds a mean shift table; without one the mean is the NLDM delay
  double shift = 0;  // mean shift of the delay, seconds
  double mean = 0;   // the NLDM delay plus the shift
  double sigma = 0;  // independent sigma of the delay
  GridPlace shift_place;
  GridPlace sigma_place;
};

struct StageResult {
  const Stage* stage = nullptr;
  const Cell* cell = nullptr;
  ArcChoice arc;
  Edge input_edge = Edge::rise;
  double input_slew = 0;  // seconds
  double load = 0;        // farads, lumped load and the next input pin
  double delay = 0;
  double arc_slew = 0;     // the chosen group's own slew
  double output_slew = 0;  // the slew carried on for the output edge
  SlewSource slew_source;
  EdgeValues pin_slews{};  // the slews carried on for both edges; the arc mode carries the output edge alone

  // where each lookup fell on its table's index; the values are extrapolated all the same
  GridPlace delay_place;
  GridPlace slew_place;
  std::optional<GridPlace> carried_place;  // opensta mode, where another lookup set the carried slew

  std::optional<StageVariation> variation;  // where the chosen group holds the delay sigma of its edge
};

// the stage's variation, or none where its chosen group holds no delay sigma of the output edge; a
// mean shift without the sigma fails at the group's line of library_path
std::optional<StageVariation> stage_variation(const StageResult& stage, const std::string& library_path);

// the delay is the chosen arc's. In the opensta mode the output slew for an edge is, as in OpenSTA
// 3.1's delay calculation, the largest of every arc into the pin, whether its when holds or not,
// with each side pin at zero slew, the slew OpenSTA gives a port without set_input_transition. The
// arc mode reads the input slew of the input edge alone and leaves the other edge not a number.
StageResult time_stage(const Cell& cell, const Stage& stage, Edge input_edge, const EdgeValues& input_slews,
                       const EdgeValues& loads, SlewMode mode = SlewMode::arc);

struct PathResult {
  Edge input_edge = Edge::rise;
  SlewMode mode = SlewMode::arc;
  std::vector<StageResult> stages;
  double delay = 0;

  // where every stage has its variation: the sum of the shifts and of the means, and the root-sum-square
  // of the stage sigmas, which are independent
  std::optional<StageVariation> variation;
};

// each stage's input slews are the previous stage's carried slews
PathResult propagate(const Chain& chain, const Library& library, Edge input_edge, SlewMode mode = SlewMode::arc);

}  // namespace idelcalc::timing
