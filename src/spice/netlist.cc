#include "spice/netlist.h"

#include "spice/statements.h"
#include "spice/text.h"
#include "units/units.h"

#include <algorithm>
#include <cctype>
#include <sstream>
#include <stdexcept>

namespace idelcalc::spice {

namespace {

std::vector<std::string> split(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> out;
  std::string word;
  while (in >> word) out.push_back(word);
  return out;
}

}  // namespace

std::string Device::parameter(const std::string& key) const {
  for (const auto& [name, value] : parameters)
    if (lower(name) == lower(key)) return value;
  return "";
}

void Device::set_parameter(const std::string& key, const std::string& value) {
  for (auto& [name, text] : parameters)
    if (lower(name) == lower(key)) {
      text = value;
      return;
    }
  parameters.emplace_back(key, value);
}

std::string Subckt::render() const {
  std::ostringstream out;
  out << ".subckt " << name;
  for (const auto& port : ports) out << ' ' << port;
  out << '\n';
  for (const auto& device : devices) {
    out << device.name;
    for (const auto& node : device.nodes) out << ' ' << node;
    out << ' ' << device.model;
    for (const auto& [key, value] : device.parameters) out << ' ' << key << '=' << value;
    out << '\n';
  }
  out << ".ends " << name << '\n';
  return out.str();
}

Subckt import_subckt(const std::string& netlist_path, const std::string& cell) {
  Subckt subckt;
  bool inside = false;
  for (const Statement& statement : statements(netlist_path, "kit netlist")) {
    int line_number = statement.lines.front().second;
    auto words = split(statement.text);
    if (words.empty()) continue;
    std::string keyword = lower(words[0]);
    if (!inside) {
      if (keyword == ".subckt" && words.size() >= 2 && words[1] == cell) {
        inside = true;
        subckt.name = cell;
        subckt.file = netlist_path;
        subckt.line = line_number;
        subckt.ports.assign(words.begin() + 2, words.end());
      }
      continue;
    }
    if (keyword == ".ends") return subckt;
    std::string where = netlist_path + ":" + std::to_string(line_number) + ": ";
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
    if (kind == 'c') {
      if (words.size() != 4) throw std::runtime_error(where + "expected two nodes and a value on '" + words[0] + "'");
      Device capacitor;
      capacitor.kind = 'c';
      capacitor.name = words[0];
      capacitor.line = line_number;
      capacitor.nodes = {words[1], words[2]};
      capacitor.model = words[3];
      try {
        units::parse(capacitor.model, units::Dimension::capacitance);
      } catch (const units::Error& error) {
        throw std::runtime_error(where + "value of " + words[0] + ": " + error.what());
      }
      subckt.devices.push_back(std::move(capacitor));
      continue;
    }
    if (kind != 'x' && kind != 'm')
      throw std::runtime_error(where + "unsupported element '" + words[0] + "' in " + cell);
    Device device;
    device.name = words[0];
    device.line = line_number;
    size_t index = 1;
    while (index < words.size() && words[index].find('=') == std::string::npos) ++index;
    if (index != 6)
      throw std::runtime_error(where + "expected four nodes and a model on '" + words[0] + "' in " + cell);
    device.nodes.assign(words.begin() + 1, words.begin() + 5);
    device.model = words[5];
    for (size_t i = 6; i < words.size(); ++i) {
      auto equal = words[i].find('=');
      if (equal == std::string::npos || equal == 0)
        throw std::runtime_error(where + "unreadable parameter '" + words[i] + "' on " + device.name);
      device.parameters.emplace_back(words[i].substr(0, equal), words[i].substr(equal + 1));
    }
    subckt.devices.push_back(std::move(device));
  }
  if (inside) throw std::runtime_error(netlist_path + ": subckt " + cell + " has no .ends");
  throw std::runtime_error(netlist_path + ": no subckt " + cell);
}

}  // namespace idelcalc::spice
