#include "characterise/characteriser.h"

#include <algorithm>
#include <stdexcept>

namespace idelcalc::characterise {

CellJob Characteriser::prepare(const std::string& cell) {
  CellJob job;
  job.cell = cell;
  std::string netlist = kit_.netlist;
  if (!options_.netlist.empty()) {
    netlist = options_.netlist;
    for (size_t at = netlist.find("{cell}"); at != std::string::npos; at = netlist.find("{cell}"))
      netlist.replace(at, 6, cell);
  }
  job.subckt = spice::import_subckt(netlist, cell);
  job.pins = spice::classify_pins(job.subckt, kit_);
  job.area = kit_.area(cell);
  for (const auto& port : job.subckt.ports)
    if (kit_.supply(port) == nullptr && std::find(job.pins.inputs.begin(), job.pins.inputs.end(), port) == job.pins.inputs.end() &&
        std::find(job.pins.outputs.begin(), job.pins.outputs.end(), port) == job.pins.outputs.end())
      throw std::runtime_error(cell + ": port " + port + " is neither supply nor signal");
  for (const auto& supply : kit_.supplies)
    if (std::find(job.subckt.ports.begin(), job.subckt.ports.end(), supply.pin) == job.subckt.ports.end())
      throw std::runtime_error(netlist + ":" + std::to_string(job.subckt.line) + ": " + cell + " lacks supply pin " + supply.pin);
  return job;
}

}  // namespace idelcalc::characterise
