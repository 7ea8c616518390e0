#include "spice/pins.h"

#include <stdexcept>

namespace idelcalc::spice {

CellPins classify_pins(const Subckt& subckt, const kits::Kit& kit) {
  CellPins pins;
  for (const auto& port : subckt.ports) {
    if (kit.supply(port)) continue;
    bool gate = false, channel = false;
    for (const auto& device : subckt.devices) {
      if (device.kind != 'm') continue;
      if (device.nodes[1] == port) gate = true;
      if (device.nodes[0] == port || device.nodes[2] == port) channel = true;
    }
    if (channel) pins.outputs.push_back(port);
    else if (gate) pins.inputs.push_back(port);
    else throw std::runtime_error(subckt.name + ": port " + port + " reaches no device");
  }
  if (pins.outputs.empty()) throw std::runtime_error(subckt.name + ": no output port");
  return pins;
}

}  // namespace idelcalc::spice
