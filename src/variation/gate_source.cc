#include "variation/gate_source.h"

#include <set>
#include <stdexcept>

#include "spice/text.h"

namespace idelcalc::variation {

std::string gate_source_name(const std::string& device) { return "V" + device; }

std::string gate_node(const std::string& device) { return "g_" + device; }

spice::Subckt with_gate_sources(const spice::Subckt& cell) {
  // ngspice folds case, so a clash is looked for without it
  std::set<std::string> taken;
  for (const auto& port : cell.ports) taken.insert(spice::lower(port));
  for (const auto& device : cell.devices) {
    taken.insert(spice::lower(device.name));
    for (const auto& node : device.nodes) taken.insert(spice::lower(node));
  }

  spice::Subckt out = cell;
  out.devices.clear();
  for (const auto& device : cell.devices) {
    if (device.kind != 'm') {
      out.devices.push_back(device);
      continue;
    }
    std::string name = gate_source_name(device.name), node = gate_node(device.name);
    for (const auto& added : {name, node})
      if (taken.count(spice::lower(added)))
        throw std::runtime_error(cell.file + ":" + std::to_string(device.line) + ": the gate source of " + device.name +
                                 " in " + cell.name + " needs the name " + added + ", which the cell already uses");
    taken.insert(spice::lower(name));
    taken.insert(spice::lower(node));

    spice::Device source;
    source.kind = 'v';
    source.name = name;
    source.nodes = {device.nodes[1], node};
    source.model = "dc 0";
    source.line = device.line;
    out.devices.push_back(source);

    spice::Device moved = device;
    moved.nodes[1] = node;
    out.devices.push_back(moved);
  }
  return out;
}

}  // namespace idelcalc::variation
