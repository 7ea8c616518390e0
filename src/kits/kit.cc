#include "kits/kit.h"

#include <toml++/toml.hpp>

#include "units/units.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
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

double required(const std::optional<double>& value, const liberty::Group& group, const std::string& key) {
  if (!value) throw liberty::Error(group.where, "the kit's Liberty header has no numeric '" + key + "'");
  return *value;
}

bool same_conditions(const liberty::OperatingConditions& one, const liberty::OperatingConditions& other) {
  return one.voltage == other.voltage && one.temperature == other.temperature && one.process == other.process;
}

bool same_thresholds(const Thresholds& one, const Thresholds& other) {
  return one.input_rise == other.input_rise && one.input_fall == other.input_fall &&
         one.output_rise == other.output_rise && one.output_fall == other.output_fall &&
         one.slew_lower_rise == other.slew_lower_rise && one.slew_upper_rise == other.slew_upper_rise &&
         one.slew_lower_fall == other.slew_lower_fall && one.slew_upper_fall == other.slew_upper_fall &&
         one.slew_derate == other.slew_derate;
}

const liberty::OperatingConditions& conditions_of(const liberty::Library& library) {
  if (!library.conditions) throw liberty::Error(library.tree.where, "the kit's Liberty has no operating_conditions");
  return *library.conditions;
}

void read_header(Corner& corner, const std::vector<Supply>& supplies) {
  const liberty::Library& library = *corner.libraries.front();
  const liberty::OperatingConditions& conditions = conditions_of(library);
  corner.library_name = library.name;
  corner.voltage = required(conditions.voltage, conditions.group, "voltage");
  corner.temperature = required(conditions.temperature, conditions.group, "temperature");
  corner.process = conditions.process.value_or(1.0);
  corner.time_unit = library.time_unit;
  corner.capacitance_unit = library.capacitance_unit;
  corner.thresholds = library.thresholds();

  // the other files of the corner are characterised under the first one's header
  for (std::size_t i = 1; i < corner.libraries.size(); ++i) {
    const liberty::Library& other = *corner.libraries[i];
    if (!same_conditions(conditions, conditions_of(other)) || !same_thresholds(corner.thresholds, other.thresholds()))
      throw liberty::Error(other.tree.where, "operating conditions or thresholds differ from those of " + library.path +
                                                 ", the first Liberty file of corner " + corner.name);
  }

  // header written back unchanged
  liberty::Group& header = corner.header;
  header.type = "library";
  header.names = {library.name};
  static const char* copied[] = {
      "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
      "leakage_power_unit", "capacitive_load_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
      "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_lower_threshold_pct_fall",
      "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
      "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage", "default_operating_conditions"};
  for (const char* name : copied)
    if (const auto* attribute = library.tree.attribute(name)) header.attributes.push_back(*attribute);
  header.groups.push_back(conditions.group);
  for (const auto& supply : supplies)
    header.add_complex("voltage_map",
                       {{supply.pin, false}, {liberty::format_number(supply.voltage(corner.voltage)), false}});
}

// +1 or -1, and nothing else
int delvto_sign(const toml::table& entry, const std::string& file, const std::string& where, const std::string& device) {
  const toml::node* node = entry.get("delvto_sign");
  if (!node) throw std::runtime_error(where + ": device " + device + " has no 'delvto_sign'");
  auto value = node->value_exact<int64_t>();
  if (!value || (*value != 1 && *value != -1))
    throw std::runtime_error(place(file, node->source()) + ": 'delvto_sign' of device " + device +
                             " must be +1 or -1");
  return static_cast<int>(*value);
}

// a finite number above zero, where the description gives one
std::optional<double> delvto_dc_ratio(const toml::table& entry, const std::string& file, const std::string& device) {
  const toml::node* node = entry.get("delvto_dc_ratio");
  if (!node) return std::nullopt;
  auto value = node->value<double>();
  if (!value || !std::isfinite(*value) || !(*value > 0))
    throw std::runtime_error(place(file, node->source()) + ": 'delvto_dc_ratio' of device " + device +
                             " must be a number above zero");
  return *value;
}

// one path or a list of paths
std::vector<std::string> liberty_paths(const toml::table& entry, const std::string& where) {
  const toml::node* node = entry.get("liberty");
  if (!node) throw std::runtime_error(where + ": missing text 'liberty'");
  if (auto text = node->value<std::string>()) return {*text};
  if (!node->is_array()) throw std::runtime_error(where + ": 'liberty' must be text or a list of text");
  std::vector<std::string> paths = text_list(entry, "liberty", where);
  if (paths.empty()) throw std::runtime_error(where + ": 'liberty' names no file");
  return paths;
}

toml::table parse_description(const std::string& path) {
  try {
    return toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(place(path, error.source()) + ": " + std::string(error.description()));
  }
}

KitNames read_names(const toml::table& table, const std::string& file) {
  KitNames names;
  names.name = required_text(table, "name", file);
  names.library = required_text(table, "library", file);
  names.cell_prefix = required_text(table, "cell_prefix", file);
  names.description_file = file;
  return names;
}

// times take their unit, counts are whole numbers and the other figures plain numbers
Method read_method(const toml::table& table, const std::string& file) {
  const toml::node* node = table.get("method");
  if (!node) throw std::runtime_error(file + ": no [method]");
  const toml::table* section = node->as_table();
  if (!section) throw std::runtime_error(place(file, node->source()) + ": [method] must be a table");
  allow_keys(*section,
             {"ramp_start", "ramp_segments", "longest_step", "edge_step", "ramp_steps", "sharp_edge_steps",
              "least_step_divisor", "settle", "settle_ramps", "settle_at_last_load", "reruns", "rerun_stop_factor",
              "refinement_rounds", "miss_percent", "miss_floor", "logic_margin", "capacitance_margin",
              "final_level_at", "operating_point"},
             file);

  auto entry = [&](const std::string& key) -> const toml::node& {
    const toml::node* value = section->get(key);
    if (!value) throw std::runtime_error(file + ": [method] has no '" + key + "'");
    return *value;
  };
  auto where = [&](const toml::node& value, const std::string& key) {
    return place(file, value.source()) + ": method " + key;
  };
  auto time = [&](const std::string& key) {
    const toml::node& value = entry(key);
    auto text = value.value<std::string>();
    if (!text) throw std::runtime_error(where(value, key) + " must be a time with its unit, such as \"50ps\"");
    double seconds = 0;
    try {
      seconds = units::parse(*text, units::Dimension::time, units::Unit::required);
    } catch (const units::Error& error) {
      throw std::runtime_error(where(value, key) + ": " + error.what());
    }
    if (!(seconds > 0)) throw std::runtime_error(where(value, key) + " must be above zero, not " + *text);
    return seconds;
  };
  auto count = [&](const std::string& key, int least) {
    const toml::node& value = entry(key);
    auto whole = value.value_exact<int64_t>();
    if (!whole) throw std::runtime_error(where(value, key) + " must be a whole number");
    if (*whole < least || *whole > std::numeric_limits<int>::max())
      throw std::runtime_error(where(value, key) + " must be a whole number of at least " + std::to_string(least) +
                               ", not " + std::to_string(*whole));
    return static_cast<int>(*whole);
  };
  // a plain number above low and below high, or up to high where high is allowed
  auto number = [&](const std::string& key, double low, double high, bool high_allowed) {
    const toml::node& value = entry(key);
    auto figure = value.value<double>();
    if (!figure) throw std::runtime_error(where(value, key) + " must be a plain number");
    if (!(*figure > low && (high_allowed ? *figure <= high : *figure < high))) {
      std::ostringstream range;
      range << " must be above " << low;
      if (high < std::numeric_limits<double>::infinity())
        range << " and " << (high_allowed ? "at most " : "below ") << high;
      range << ", not " << *figure;
      throw std::runtime_error(where(value, key) + range.str());
    }
    return *figure;
  };
  const double unbounded = std::numeric_limits<double>::infinity();

  Method method;
  method.ramp_start = time("ramp_start");
  method.ramp_segments = count("ramp_segments", 1);
  method.longest_step = time("longest_step");
  method.edge_step = time("edge_step");
  method.ramp_steps = count("ramp_steps", 1);
  method.sharp_edge_steps = count("sharp_edge_steps", 1);
  method.least_step_divisor = count("least_step_divisor", 1);
  method.settle = time("settle");
  method.settle_ramps = number("settle_ramps", 0, unbounded, false);
  method.settle_at_last_load = time("settle_at_last_load");
  method.reruns = count("reruns", 0);
  method.rerun_stop_factor = number("rerun_stop_factor", 1, unbounded, false);
  method.refinement_rounds = count("refinement_rounds", 0);
  method.miss_percent = number("miss_percent", 0, unbounded, false);
  method.miss_floor = time("miss_floor");
  method.logic_margin = number("logic_margin", 0, 0.5, false);
  method.capacitance_margin = number("capacitance_margin", 0, 0.5, false);
  method.final_level_at = number("final_level_at", 0, 1, true);

  const toml::node& solve = entry("operating_point");
  auto route = solve.value<std::string>();
  if (!route || (*route != "newton" && *route != "gmin"))
    throw std::runtime_error(where(solve, "operating_point") + " must be \"newton\" or \"gmin\"");
  method.gmin_operating_point = *route == "gmin";
  return method;
}

}  // namespace

const KitNames* KitFolder::find(const std::string& name) const {
  for (const KitNames& kit : kits)
    if (kit.name == name) return &kit;
  return nullptr;
}

std::string KitFolder::names() const {
  std::string text;
  for (const KitNames& kit : kits) text += (text.empty() ? "" : ", ") + kit.name;
  return text;
}

KitFolder read_kit_folder(const std::string& folder) {
  namespace fs = std::filesystem;
  KitFolder found;
  found.folder = folder;
  std::error_code error;
  std::vector<std::string> paths;
  for (fs::directory_iterator entry(folder, error), end; !error && entry != end; entry.increment(error))
    if (entry->path().extension() == ".toml") paths.push_back(entry->path().string());
  if (error) throw std::runtime_error(folder + ": cannot read the kit folder: " + error.message());
  if (paths.empty()) throw std::runtime_error(folder + ": no kit description (*.toml)");
  std::sort(paths.begin(), paths.end());
  for (const std::string& path : paths) {
    KitNames names = read_names(parse_description(path), path);
    if (const KitNames* other = found.find(names.name))
      throw std::runtime_error(path + ": kit " + names.name + " is also described by " + other->description_file);
    found.kits.push_back(names);
  }
  return found;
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
  toml::table table = parse_description(description_path);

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
  allow_keys(table,
             {"name", "library", "cell_prefix", "netlist", "lef", "cells", "environment", "supplies", "devices",
              "method", "corner"},
             file);
  KitNames names = read_names(table, file);
  kit.name = names.name;
  kit.library = names.library;
  kit.cell_prefix = names.cell_prefix;
  kit.netlist = expanded(required_text(table, "netlist", file), file);
  kit.lef = expanded(required_text(table, "lef", file), file);
  kit.cells = text_list(table, "cells", file);
  if (kit.cells.empty()) throw std::runtime_error(file + ": no 'cells'");
  for (const auto& cell : kit.cells)
    if (cell.rfind(kit.cell_prefix, 0) != 0)
      throw std::runtime_error(file + ": cell " + cell + " does not begin with the cell_prefix " + kit.cell_prefix);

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
      try {
        supply.volts = units::parse(supply.level, units::Dimension::voltage);
      } catch (const units::Error&) {
        throw std::runtime_error(where + ": level of " + supply.pin + " must be vdd or volts, not '" + supply.level + "'");
      }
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
      allow_keys(*entry, {"model", "channel", "delvto_sign", "delvto_instance", "delvto_dc_ratio", "mismatch"}, file);
      DeviceKind kind;
      kind.name = std::string(name.str());
      kind.model = required_text(*entry, "model", where);
      std::string channel = required_text(*entry, "channel", where);
      if (channel != "n" && channel != "p") throw std::runtime_error(where + ": channel must be n or p");
      kind.channel = channel[0];
      kind.delvto_sign = delvto_sign(*entry, file, where, kind.name);
      kind.delvto_dc_ratio = delvto_dc_ratio(*entry, file, kind.name);
      if (entry->get("delvto_instance")) kind.delvto_instance = required_text(*entry, "delvto_instance", where);
      if (const toml::node* node = entry->get("mismatch")) {
        auto* mismatch = node->as_table();
        if (!mismatch) throw std::runtime_error(where + ": mismatch of " + kind.name + " must be a table");
        std::string at = place(file, node->source());
        allow_keys(*mismatch, {"file", "parameter", "coefficient", "switch"}, file);
        kind.mismatch = DeviceMismatch{expanded(required_text(*mismatch, "file", at), at),
                                       required_text(*mismatch, "parameter", at),
                                       required_text(*mismatch, "coefficient", at),
                                       required_text(*mismatch, "switch", at)};
      }
      kit.devices.push_back(kind);
    }

  kit.method = read_method(table, file);

  auto* corners = table["corner"].as_array();
  if (!corners || corners->empty()) throw std::runtime_error(file + ": no [[corner]]");
  for (const auto& node : *corners) {
    std::string where = place(file, node.source());
    auto* entry = node.as_table();
    if (!entry) throw std::runtime_error(where + ": [[corner]] must be a table");
    allow_keys(*entry, {"name", "liberty", "models", "mismatch_models", "osdi"}, file);
    Corner corner;
    corner.name = required_text(*entry, "name", where);
    for (const auto& path : liberty_paths(*entry, where)) corner.liberty_paths.push_back(expanded(path, where));
    for (const auto& line : text_list(*entry, "models", where)) corner.model_lines.push_back(expanded(line, where));
    for (const auto& line : text_list(*entry, "mismatch_models", where))
      corner.mismatch_model_lines.push_back(expanded(line, where));
    for (const auto& path : text_list(*entry, "osdi", where)) corner.osdi.push_back(expanded(path, where));
    if (corner.model_lines.empty()) throw std::runtime_error(where + ": corner " + corner.name + " has no models");
    for (const auto& other : kit.corners)
      if (other.name == corner.name) throw std::runtime_error(where + ": corner " + corner.name + " is given twice");
    kit.corners.push_back(corner);
  }
  for (auto& corner : kit.corners) {
    for (const auto& path : corner.liberty_paths) corner.libraries.push_back(kit_library(path));
    read_header(corner, kit.supplies);
  }
  return kit;
}

std::shared_ptr<const liberty::Library> kit_library(const std::string& path) {
  static std::mutex lock;
  static std::map<std::string, std::shared_ptr<const liberty::Library>> read;
  std::lock_guard<std::mutex> guard(lock);
  auto& slot = read[path];
  if (!slot) slot = std::make_shared<const liberty::Library>(liberty::read_library(path));
  return slot;
}

Grid kit_grid(const Corner& corner, const std::string& cell, const std::string& input, const std::string& output) {
  const liberty::Library* holder = nullptr;
  for (const auto& library : corner.libraries) {
    if (!library->cell(cell)) continue;
    if (holder) throw std::runtime_error(library->path + ": cell " + cell + " is also in " + holder->path);
    holder = library.get();
  }
  if (!holder) {
    std::string files;
    for (const auto& path : corner.liberty_paths) files += (files.empty() ? "" : ", ") + path;
    throw std::runtime_error(files + ": no cell " + cell + " for its index grid");
  }
  const liberty::Pin* pin = holder->cell(cell)->pin(output);
  if (!pin) throw std::runtime_error(holder->path + ": cell " + cell + " has no pin " + output);
  for (const auto& timing : pin->timing) {
    if (!timing.relates(input)) continue;
    for (liberty::Quantity quantity : {liberty::Quantity::cell_rise, liberty::Quantity::cell_fall,
                                       liberty::Quantity::rise_transition, liberty::Quantity::fall_transition}) {
      const liberty::Table* table = timing.table(quantity);
      if (!table) continue;
      if (table->axes.size() != 2)
        throw liberty::Error(liberty::Location{holder->path, timing.line},
                             "table of " + cell + " " + input + " to " + output + " is not two-dimensional");
      Grid grid;
      for (const auto& axis : table->axes)
        (axis.variable == liberty::Variable::input_slew ? grid.slews : grid.loads) = axis.points;
      return grid;
    }
  }
  throw std::runtime_error(holder->path + ": cell " + cell + " has no table from " + input + " to " + output);
}

}  // namespace idelcalc::kits
