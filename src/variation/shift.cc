#include "variation/shift.h"

#include <cmath>
#include <stdexcept>

#include "spice/deck_text.h"
#include "spice/text.h"
#include "variation/gate_source.h"

namespace idelcalc::variation {

using spice::lower;
using spice::spice_value;

namespace {

// a vector expression of the nominal moved by an amount, with no sign of the amount next to the operator
std::string moved(const std::string& nominal, double amount) {
  return nominal + (std::signbit(amount) ? " - " : " + ") + spice_value(std::abs(amount));
}

}  // namespace

std::string route_name(Route route) { return route == Route::delvto ? "delvto" : "gate source"; }

const kits::DeviceKind& device_kind(const kits::Kit& kit, const spice::Subckt& cell, const spice::Device& device) {
  for (const auto& kind : kit.devices)
    if (lower(kind.model) == lower(device.model)) return kind;
  throw std::runtime_error(cell.file + ":" + std::to_string(device.line) + ": device " + device.name + " of " +
                           cell.name + " has the model " + device.model + ", which " + kit.description_file +
                           " does not list under [devices]");
}

std::string delvto_instance(const kits::DeviceKind& kind, const spice::Device& device, const std::string& placement) {
  std::string name = lower(device.name);
  if (name[0] == 'm') return "m." + lower(placement) + "." + name;
  if (kind.delvto_instance.empty())
    throw std::runtime_error("device kind " + kind.name + " has no delvto_instance in the kit description, and " +
                             device.name + " calls its model as a subckt");
  std::string inner = lower(kind.delvto_instance);
  return inner.substr(0, 1) + "." + lower(placement) + "." + name + "." + inner;
}

ThresholdShift::ThresholdShift(const kits::Kit& kit, const spice::Subckt& cell, Route route, std::string placement)
    : route_(route), subckt_(route == Route::gate_source ? with_gate_sources(cell) : cell) {
  for (const auto& device : cell.devices) {
    if (device.kind != 'm') continue;
    Target target;
    target.device = device.name;
    if (route == Route::delvto) {
      const kits::DeviceKind& kind = device_kind(kit, cell, device);
      target.parameter = "@" + delvto_instance(kind, device, placement) + "[delvto]";
      target.nominal = "delvto_nominal_" + std::to_string(targets_.size());
      target.sign = kind.delvto_sign;
    } else {
      target.parameter = "@v." + lower(placement) + "." + lower(gate_source_name(device.name)) + "[dc]";
    }
    targets_.push_back(target);
  }
  if (targets_.empty()) throw std::runtime_error(cell.name + ": no MOS device to shift");
}

std::string ThresholdShift::preamble() const {
  if (route_ != Route::delvto) return "";
  std::string index = std::to_string(preamble_index);
  std::string text = "echo @point " + index + "\n";
  for (const auto& target : targets_) text += "let " + target.nominal + " = " + target.parameter + "\n";
  text += "echo @tran " + index + "\n";
  for (const auto& target : targets_) text += "print " + target.nominal + "\n";
  return text;
}

std::map<std::string, double> ThresholdShift::nominal(const std::map<int, spice::PointOutput>& points,
                                                      const std::string& label) const {
  std::map<std::string, double> values;
  if (route_ != Route::delvto) return values;
  auto found = points.find(preamble_index);
  if (found == points.end()) throw std::runtime_error(label + ": ngspice printed no nominal delvto");
  if (!found->second.completed)
    throw std::runtime_error(label + ": the nominal delvto could not be read: " + spice::fault_text(found->second));
  for (const auto& target : targets_) {
    auto value = found->second.values.find(target.nominal);
    if (value == found->second.values.end())
      throw std::runtime_error(label + ": no nominal delvto of " + target.device + " (" + target.parameter + ")");
    values[target.device] = value->second;
  }
  return values;
}

std::string ThresholdShift::apply(const Shifts& shifts) const {
  for (const auto& [device, shift] : shifts) {
    bool known = false;
    for (const auto& target : targets_) known = known || target.device == device;
    if (!known) throw std::runtime_error(subckt_.name + ": no MOS device " + device + " to shift");
    if (!std::isfinite(shift)) throw std::runtime_error(subckt_.name + ": shift of " + device + " is not a number");
  }
  std::string text;
  for (const auto& target : targets_) {
    auto found = shifts.find(target.device);
    std::string value;
    if (route_ == Route::delvto)
      value = found == shifts.end() ? target.nominal : moved(target.nominal, target.sign * found->second);
    else
      value = spice_value(found == shifts.end() ? 0.0 : found->second);
    text += "alter " + target.parameter + " = " + value + "\n";
  }
  return text;
}

}  // namespace idelcalc::variation
