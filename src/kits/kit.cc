#include "kits/kit.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <mutex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace idelcalc::kits {

namespace {

// file:line of a node, or the file alone where toml++ knows no line
std::string place(const std::string& file, const toml::source_region& source) {
  return source.begin.line > 0 ? file + ":" + std::to_string(source.begin.line) : file;
}

void allow_keys(const toml::table& table, std::initializer_list<std::string_view> keys, const std::string& file) {
  for (const auto& [key, value] : table)
    if (std::find(keys.begin(), keys.end(), key.str()) == keys.end())
      throw std::runtime_error(place(file, key.source()) + ": unknown key '" + std::string(key.str()) + "'");
}

std::string required_text(const toml::table& table, const std::string& key, const std::string& where) {
  const toml::node* node = table.get(key);
  if (!node) throw std::runtime_error(where + ": missing text '" + key + "'");
  auto value = node->value<std::string>();
  if (!value) throw std::runtime_error(where + ": '" + key + "' must be text");
  return *value;
}

std::vector<std::string> text_list(const toml::table& table, const std::string& key, const std::string& where) {
  std::vector<std::string> out;
  auto node = table[key];
  if (!node) return out;
  auto* array = node.as_array();
  if (!array) throw std::runtime_error(where + ": '" + key + "' must be a list of text");
  for (const auto& item : *array) {
    auto text = item.value<std::string>();
    if (!text) throw std::runtime_error(where + ": '" + key + "' must be a list of text");
    out.push_back(*text);
  }
  return out;
}

double required_number(const liberty::Group& library, const std::string& key) {
  auto value = library.number(key);
  if (!value)
    throw liberty::Error(library.where, "the kit's Liberty header has no numeric '" + key + "'");
  return *value;
}

void read_header(Corner& corner, const std::vector<Supply>& supplies) {
  const liberty::Group& library = kit_library(corner);
  corner.library_name = library.name();

  const liberty::Group* conditions = nullptr;
  std::string default_conditions = library.text("default_operating_conditions");
  for (const auto* group : library.children("operating_conditions"))
    if (default_conditions.empty() || group->name() == default_conditions) conditions = group;
  if (!conditions) throw liberty::Error(library.where, "the kit's Liberty has no operating_conditions");
  corner.voltage = required_number(*conditions, "voltage");
  corner.temperature = required_number(*conditions, "temperature");
  corner.process = conditions->number("process").value_or(1.0);

  corner.time_unit = unit_scale(library.text("time_unit", "1ns"), "s");
  const liberty::Attribute* load_unit = library.attribute("capacitive_load_unit");
  if (!load_unit || load_unit->values.size() != 2)
    throw liberty::Error(library.where, "the kit's Liberty has no capacitive_load_unit");
  corner.capacitance_unit = load_unit->values[0].number() * unit_scale("1" + load_unit->values[1].text, "f");

  corner.thresholds = read_thresholds(library);

  // header written back unchanged
  liberty::Group& header = corner.header;
  header.type = "library";
  header.names = {library.name()};
  static const char* copied[] = {
      "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
      "leakage_power_unit", "capacitive_load_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
      "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_lower_threshold_pct_fall",
      "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
      "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage", "default_operating_conditions"};
  for (const char* name : copied)
    if (const auto* attribute = library.attribute(name)) header.attributes.push_back(*attribute);
  liberty::Group copy = *conditions;
  header.groups.push_back(copy);
  for (const auto& supply : supplies) {
    double level = supply.level == "vdd" ? corner.voltage : std::stod(supply.level);
    header.add_complex("voltage_map", {{supply.pin, false}, {liberty::format_number(level), false}});
  }
}

}  // namespace

Thresholds read_thresholds(const liberty::Group& library) {
  Thresholds t;
  t.input_rise = required_number(library, "input_threshold_pct_rise");
  t.input_fall = required_number(library, "input_threshold_pct_fall");
  t.output_rise = required_number(library, "output_threshold_pct_rise");
  t.output_fall = required_number(library, "output_threshold_pct_fall");
  t.slew_lower_rise = required_number(library, "slew_lower_threshold_pct_rise");
  t.slew_upper_rise = required_number(library, "slew_upper_threshold_pct_rise");
  t.slew_lower_fall = required_number(library, "slew_lower_threshold_pct_fall");
  t.slew_upper_fall = required_number(library, "slew_upper_threshold_pct_fall");
  t.slew_derate = required_number(library, "slew_derate_from_library");
  if (!(t.slew_upper_rise > t.slew_lower_rise) || !(t.slew_upper_fall > t.slew_lower_fall) || !(t.slew_derate > 0))
    throw liberty::Error(library.where, "slew thresholds or derate out of order");
  return t;
}

std::string expand_path(const std::string& text) {
  std::string out;
  for (size_t i = 0; i < text.size(); ++i) {
    if (text[i] != '$') {
      out += text[i];
      continue;
    }
    size_t end = i + 1;
    while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
    std::string name = text.substr(i + 1, end - i - 1);
    const char* value = std::getenv(name.c_str());
    if (name == "PDK_ROOT" && (!value || !*value))
      throw std::runtime_error("'" + text + "': $PDK_ROOT is not set; set it to the folder that holds the kits");
    if (!value) throw std::runtime_error("'" + text + "': $" + name + " is not set");
    out += value;
    i = end - 1;
  }
  return out;
}

double unit_scale(const std::string& text, const std::string& base_unit) {
  size_t used = 0;
  double number = 1;
  try {
    number = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  std::string unit = text.substr(used);
  while (!unit.empty() && unit.front() == ' ') unit.erase(unit.begin());
  std::string lowered;
  for (char c : unit) lowered += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (lowered.size() < base_unit.size() || lowered.substr(lowered.size() - base_unit.size()) != base_unit)
    throw std::runtime_error("unit '" + text + "' is not a unit of " + base_unit);
  std::string prefix = lowered.substr(0, lowered.size() - base_unit.size());
  double scale = 1;
  if (prefix.empty()) scale = 1;
  else if (prefix == "m") scale = 1e-3;
  else if (prefix == "u") scale = 1e-6;
  else if (prefix == "n") scale = 1e-9;
  else if (prefix == "p") scale = 1e-12;
  else if (prefix == "f") scale = 1e-15;
  else if (prefix == "k") scale = 1e3;
  else throw std::runtime_error("unit '" + text + "' has an unknown prefix");
  return number * scale;
}

const Corner& Kit::corner(const std::string& corner_name) const {
  for (const auto& corner : corners)
    if (corner.name == corner_name) return corner;
  std::string known;
  for (const auto& corner : corners) known += (known.empty() ? "" : ", ") + corner.name;
  throw std::runtime_error(description_file + ": kit " + name + " has no corner " + corner_name + ", its corners are " +
                           known);
}

const Supply* Kit::supply(const std::string& pin) const {
  for (const auto& supply : supplies)
    if (supply.pin == pin) return &supply;
  return nullptr;
}

double Kit::area(const std::string& cell) const {
  std::ifstream in(lef);
  if (!in) throw std::runtime_error(lef + ": cannot read the kit LEF");
  std::string line;
  bool inside = false;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string first;
    words >> first;
    if (first == "MACRO") {
      std::string name;
      words >> name;
      inside = name == cell;
    } else if (inside && first == "SIZE") {
      double width = 0, height = 0;
      std::string by;
      if (!(words >> width >> by >> height) || by != "BY")
        throw std::runtime_error(lef + ":" + std::to_string(number) + ": unreadable SIZE of " + cell);
      return width * height;
    }
  }
  throw std::runtime_error(lef + ": no MACRO " + cell + " with a SIZE");
}

Kit load_kit(const std::string& description_path) {
  toml::table table;
  try {
    table = toml::parse_file(description_path);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(place(description_path, error.source()) + ": " + std::string(error.description()));
  }

  Kit kit;
  kit.description_file = description_path;
  const std::string& file = description_path;
  auto expanded = [&](const std::string& text, const std::string& where) {
    try {
      return expand_path(text);
    } catch (const std::runtime_error& error) {
      throw std::runtime_error(where + ": " + error.what());
    }
  };
  allow_keys(table, {"name", "library", "netlist", "lef", "cells", "environment", "supplies", "devices", "corner"}, file);
  kit.name = required_text(table, "name", file);
  kit.library = required_text(table, "library", file);
  kit.netlist = expanded(required_text(table, "netlist", file), file);
  kit.lef = expanded(required_text(table, "lef", file), file);
  kit.cells = text_list(table, "cells", file);
  if (kit.cells.empty()) throw std::runtime_error(file + ": no 'cells'");

  if (auto* environment = table["environment"].as_table())
    for (const auto& [key, value] : *environment) {
      auto text = value.value<std::string>();
      if (!text) throw std::runtime_error(place(file, key.source()) + ": environment values must be text");
      kit.environment[std::string(key.str())] = *text;
    }

  auto* supplies = table["supplies"].as_table();
  if (!supplies || supplies->empty()) throw std::runtime_error(file + ": no [supplies]");
  static const std::set<std::string> pg_types = {"primary_power", "primary_ground", "backup_power", "backup_ground",
                                                 "internal_power", "internal_ground", "nwell", "pwell",
                                                 "deepnwell", "deeppwell"};
  for (const auto& [pin, value] : *supplies) {
    std::string where = place(file, pin.source());
    auto* entry = value.as_table();
    if (!entry) throw std::runtime_error(where + ": supply " + std::string(pin.str()) + " must be a table");
    allow_keys(*entry, {"level", "pg_type"}, file);
    Supply supply;
    supply.pin = std::string(pin.str());
    supply.level = required_text(*entry, "level", where);
    supply.pg_type = required_text(*entry, "pg_type", where);
    if (supply.level != "vdd") {
      size_t used = 0;
      try {
        std::stod(supply.level, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used == 0 || used != supply.level.size())
        throw std::runtime_error(where + ": level of " + supply.pin + " must be vdd or volts, not '" + supply.level + "'");
    }
    if (!pg_types.count(supply.pg_type))
      throw std::runtime_error(where + ": unknown pg_type '" + supply.pg_type + "' of " + supply.pin);
    kit.supplies.push_back(supply);
  }
  for (const char* type : {"primary_power", "primary_ground"}) {
    int count = 0;
    for (const auto& supply : kit.supplies) count += supply.pg_type == type;
    if (count != 1) throw std::runtime_error(file + ": [supplies] must hold exactly one " + type);
  }

  if (auto* devices = table["devices"].as_table())
    for (const auto& [name, value] : *devices) {
      std::string where = place(file, name.source());
      auto* entry = value.as_table();
      if (!entry) throw std::runtime_error(where + ": device " + std::string(name.str()) + " must be a table");
      allow_keys(*entry, {"model", "channel"}, file);
      DeviceKind kind;
      kind.name = std::string(name.str());
      kind.model = required_text(*entry, "model", where);
      std::string channel = required_text(*entry, "channel", where);
      if (channel != "n" && channel != "p") throw std::runtime_error(where + ": channel must be n or p");
      kind.channel = channel[0];
      kit.devices.push_back(kind);
    }

  auto* corners = table["corner"].as_array();
  if (!corners || corners->empty()) throw std::runtime_error(file + ": no [[corner]]");
  for (const auto& node : *corners) {
    std::string where = place(file, node.source());
    auto* entry = node.as_table();
    if (!entry) throw std::runtime_error(where + ": [[corner]] must be a table");
    allow_keys(*entry, {"name", "liberty", "models", "osdi"}, file);
    Corner corner;
    corner.name = required_text(*entry, "name", where);
    corner.liberty_path = expanded(required_text(*entry, "liberty", where), where);
    for (const auto& line : text_list(*entry, "models", where)) corner.model_lines.push_back(expanded(line, where));
    for (const auto& path : text_list(*entry, "osdi", where)) corner.osdi.push_back(expanded(path, where));
    if (corner.model_lines.empty()) throw std::runtime_error(where + ": corner " + corner.name + " has no models");
    for (const auto& other : kit.corners)
      if (other.name == corner.name) throw std::runtime_error(where + ": corner " + corner.name + " is given twice");
    kit.corners.push_back(corner);
  }
  for (auto& corner : kit.corners) read_header(corner, kit.supplies);
  return kit;
}

const liberty::Group& kit_library(const Corner& corner) {
  static std::mutex lock;
  static std::map<std::string, std::unique_ptr<liberty::Group>> parsed;
  std::lock_guard<std::mutex> guard(lock);
  auto& slot = parsed[corner.liberty_path];
  if (!slot) slot = std::make_unique<liberty::Group>(liberty::read_file(corner.liberty_path));
  return *slot;
}

Grid kit_grid(const Corner& corner, const std::string& cell, const std::string& input, const std::string& output) {
  const liberty::Group& library = kit_library(corner);
  const liberty::Group* cell_group = library.child("cell", cell);
  if (!cell_group) throw std::runtime_error(corner.liberty_path + ": no cell " + cell + " for its index grid");
  const liberty::Group* pin = cell_group->child("pin", output);
  if (!pin) throw std::runtime_error(corner.liberty_path + ": cell " + cell + " has no pin " + output);
  for (const auto* timing : pin->children("timing")) {
    if (timing->text("related_pin") != input) continue;
    for (const char* table_name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
      auto tables = timing->children(table_name);
      if (tables.empty()) continue;
      const liberty::Group* table = tables.front();
      const liberty::Group* lookup = library.child("lu_table_template", table->name());
      if (!lookup) throw liberty::Error(table->where, "no lu_table_template " + table->name());
      const auto* index_1 = table->attribute("index_1");
      const auto* index_2 = table->attribute("index_2");
      if (!index_1) index_1 = lookup->attribute("index_1");
      if (!index_2) index_2 = lookup->attribute("index_2");
      if (!index_1 || !index_2 || index_1->values.empty() || index_2->values.empty())
        throw liberty::Error(table->where, "table of " + cell + " " + input + " to " + output + " is not two-dimensional");
      auto first = liberty::number_list(index_1->values[0], index_1->where);
      auto second = liberty::number_list(index_2->values[0], index_2->where);
      std::string variable_1 = lookup->text("variable_1");
      std::string variable_2 = lookup->text("variable_2");
      Grid grid;
      if (variable_1 == "input_net_transition" && variable_2 == "total_output_net_capacitance") {
        grid.slews = first;
        grid.loads = second;
      } else if (variable_2 == "input_net_transition" && variable_1 == "total_output_net_capacitance") {
        grid.slews = second;
        grid.loads = first;
      } else {
        throw liberty::Error(lookup->where, "template " + lookup->name() + " has axes " + variable_1 + ", " + variable_2);
      }
      for (auto& slew : grid.slews) slew *= corner.time_unit;
      for (auto& load : grid.loads) load *= corner.capacitance_unit;
      return grid;
    }
  }
  throw std::runtime_error(corner.liberty_path + ": cell " + cell + " has no table from " + input + " to " + output);
}

}  // namespace idelcalc::kits
