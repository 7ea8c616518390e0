#include "spice/deck_text.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/digest.h"
#include "spice/text.h"

namespace idelcalc::spice {

namespace fs = std::filesystem;

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields,
                          const std::string& name) {
  std::string out;
  size_t at = 0;
  while (true) {
    size_t open = text.find("{{", at);
    if (open == std::string::npos) {
      out += text.substr(at);
      break;
    }
    size_t close = text.find("}}", open);
    if (close == std::string::npos) throw std::runtime_error(name + ": unclosed field");
    out += text.substr(at, open - at);
    std::string field = text.substr(open + 2, close - open - 2);
    auto found = fields.find(field);
    if (found == fields.end()) throw std::runtime_error(name + ": no value for field " + field);
    out += found->second;
    at = close + 2;
  }
  return out;
}

const std::string& DeckTemplates::text(const std::string& name) {
  auto found = texts_.find(name);
  if (found != texts_.end()) return found->second;
  fs::path path = fs::path(folder_) / name;
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path.string() + ": deck template not found");
  std::ostringstream text;
  text << in.rdbuf();
  return texts_[name] = text.str();
}

std::string expand_model_line(const std::string& line) {
  auto parts = words(line);
  if (parts.size() != 3 || lower(parts[0]) != ".lib") return line + "\n";
  fs::path file(parts[1]);
  std::ifstream in(file);
  if (!in) throw std::runtime_error(file.string() + ": model file not found");
  fs::path base = file.parent_path();
  std::ostringstream out;
  std::string text;
  bool inside = false, found = false;
  while (std::getline(in, text)) {
    auto row = words(text);
    if (row.empty()) continue;
    std::string keyword = lower(row[0]);
    if (!inside) {
      if (keyword == ".lib" && row.size() == 2 && lower(row[1]) == lower(parts[2])) inside = found = true;
      continue;
    }
    if (keyword == ".endl") break;
    if ((keyword == ".include" || keyword == ".inc") && row.size() >= 2) {
      fs::path target(row[1]);
      if (target.is_relative()) target = base / target;
      out << ".include \"" << target.lexically_normal().string() << "\"\n";
    } else if (keyword == ".lib" && row.size() >= 3) {
      fs::path target(row[1]);
      if (target.is_relative()) target = base / target;
      out << ".lib \"" << target.lexically_normal().string() << "\" " << row[2] << "\n";
    } else {
      out << text << "\n";
    }
  }
  if (!found) throw std::runtime_error(file.string() + ": no section " + parts[2]);
  return out.str();
}

std::string provenance(const kits::Corner& corner, const std::string& ngspice_version, const std::string& init_path) {
  std::ostringstream out;
  out << "* simulator " << ngspice_version << "\n";
  for (const auto& line : corner.model_lines)
    for (const auto& path : nested_model_files(line, "."))
      out << "* model " << path << " sha256 " << file_sha256(path) << "\n";
  for (const auto& path : corner.osdi) out << "* osdi " << path << " sha256 " << file_sha256(path) << "\n";
  if (!init_path.empty()) out << "* init " << init_path << " sha256 " << file_sha256(init_path) << "\n";
  return out.str();
}

std::string spice_value(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

double ramp_time(const kits::Thresholds& thresholds, double slew, bool rise) {
  double lower = rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
  double upper = rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
  return slew * thresholds.slew_derate / ((upper - lower) / 100);
}

double edge_step(const kits::Method& method, double ramp) { return std::min(method.edge_step, ramp / method.ramp_steps); }

double stop_time(const kits::Method& method, double ramp, const std::vector<StageLoad>& stages, double scale) {
  double settle = method.settle + method.settle_ramps * ramp;
  for (const StageLoad& stage : stages) settle += method.settle_at_last_load * stage.load / stage.largest;
  return method.ramp_start + ramp + settle * scale;
}

std::map<std::string, std::string> corner_fields(const kits::Kit& kit, const kits::Corner& corner,
                                                 const std::string& ngspice_version) {
  std::string comments = provenance(corner, ngspice_version, ngspice_init_file());
  std::string models;
  for (const auto& line : corner.model_lines) models += expand_model_line(line);
  std::string supplies;
  for (const auto& supply : kit.supplies) {
    double level = supply.voltage(corner.voltage);
    supplies += "vsupply_" + spice_node(supply.pin) + " " + spice_node(supply.pin) + " 0 " + spice_value(level) + "\n";
  }
  std::string osdi;
  for (const auto& path : corner.osdi) osdi += "pre_osdi " + path + "\n";
  return {
      {"provenance", comments},
      {"models", models},
      {"temperature", spice_value(corner.temperature)},
      {"supplies", supplies},
      {"osdi", osdi},
      {"options", deck_options(kit.method)},
  };
}

std::string deck_options(const kits::Method& method) { return method.gmin_operating_point ? " noopiter" : ""; }

std::string spice_node(const std::string& pin) { return lower(pin); }

std::string ngspice_init_file() {
  const char* path = std::getenv("PATH");
  std::istringstream folders(path ? path : "");
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    fs::path binary = fs::path(folder) / "ngspice";
    if (!fs::exists(binary)) continue;
    fs::path init = fs::canonical(binary).parent_path().parent_path() / "share/ngspice/scripts/spinit";
    return fs::exists(init) ? init.string() : "";
  }
  return "";
}

}  // namespace idelcalc::spice
