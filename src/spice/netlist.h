#pragma once

#include <string>
#include <utility>
#include <vector>

namespace idelcalc::spice {

struct Device {
  char kind = 'm';  // m transistor, c capacitor, v source
  std::string name;
  std::vector<std::string> nodes;  // drain, gate, source, bulk; or the two terminals
  std::string model;  // a capacitor's value, a source's value
  std::vector<std::pair<std::string, std::string>> parameters;
  int line = 0;

  std::string parameter(const std::string& key) const;
  void set_parameter(const std::string& key, const std::string& value);
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::string file;
  int line = 0;

  std::string render() const;
};

// transistors are X or M lines with four nodes, parasitics C lines; anything else is refused
Subckt import_subckt(const std::string& netlist_path, const std::string& cell);

}  // namespace idelcalc::spice
