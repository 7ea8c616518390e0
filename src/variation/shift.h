#pragma once

#include <map>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "spice/measure.h"
#include "spice/netlist.h"

namespace idelcalc::variation {

// device name in the cell's netlist to its threshold shift in volts; a positive shift raises the
// algebraic threshold, so it slows an n-channel device and speeds a p-channel one
using Shifts = std::map<std::string, double>;

enum class Route {
  delvto,       // added to the model instance's own delvto, with the kit's sign
  gate_source,  // a DC source in series with the gate
};

std::string route_name(Route route);

// ngspice's name of the instance that carries the delvto of a device of a cell placed as placement
std::string delvto_instance(const kits::DeviceKind& kind, const spice::Device& device, const std::string& placement);

// the device kind of the kit description whose model the device names
const kits::DeviceKind& device_kind(const kits::Kit& kit, const spice::Subckt& cell, const spice::Device& device);

// the control lines that shift thresholds of one cell, run after run inside one ngspice process
class ThresholdShift {
 public:
  ThresholdShift(const kits::Kit& kit, const spice::Subckt& cell, Route route, std::string placement = "xdut");

  Route route() const { return route_; }

  // the cell as the deck must hold it, with the gate sources on that route
  const spice::Subckt& subckt() const { return subckt_; }

  // a point of its own, index preamble_index, that reads every device's nominal delvto before the
  // first analysis and prints it; empty on the gate-source route
  std::string preamble() const;
  static constexpr int preamble_index = -1;

  // the nominal delvto of every device by name, from the preamble's output
  std::map<std::string, double> nominal(const std::map<int, spice::PointOutput>& points, const std::string& label) const;

  // lines that set every MOS device of the cell: the listed ones shifted, the others at their nominal
  std::string apply(const Shifts& shifts) const;

 private:
  struct Target {
    std::string device;
    std::string parameter;  // @instance[delvto] or @source[dc]
    std::string nominal;    // the vector that holds the nominal delvto
    int sign = 1;
  };
  Route route_;
  spice::Subckt subckt_;
  std::vector<Target> targets_;
};

}  // namespace idelcalc::variation
