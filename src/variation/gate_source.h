#pragma once

#include <string>

#include "spice/netlist.h"

namespace idelcalc::variation {

// the source of a device's gate and the private node between it and the gate
std::string gate_source_name(const std::string& device);
std::string gate_node(const std::string& device);

// the cell with a DC source in series with the gate of every MOS device: the gate of device D moves
// to the node g_D, and VD from the old gate node to g_D starts at dc 0. A source value of s lowers the
// gate that D sees by s, which raises its algebraic threshold by s for either channel type.
spice::Subckt with_gate_sources(const spice::Subckt& cell);

}  // namespace idelcalc::variation
