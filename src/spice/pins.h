#pragma once

#include <string>
#include <vector>

#include "kits/kit.h"
#include "spice/netlist.h"

namespace idelcalc::spice {

struct CellPins {
  std::vector<std::string> inputs;   // in port order
  std::vector<std::string> outputs;  // in port order
};

// a pin is an input when it reaches only gates, an output when it reaches a drain or source
CellPins classify_pins(const Subckt& subckt, const kits::Kit& kit);

}  // namespace idelcalc::spice
