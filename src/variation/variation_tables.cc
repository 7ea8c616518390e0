#include "variation/variation_tables.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "characterise/writer.h"
#include "spice/runner.h"
#include "units/units.h"

namespace idelcalc::variation {

namespace {

using liberty::Edge;
using liberty::Error;
using liberty::Group;
using liberty::Location;
using liberty::Quantity;

const std::string suffix = ".variation.toml";

std::string describe(const std::string& cell, const VariationGroup& group) {
  std::string text = cell + " " + group.output + " from " + group.related_pin;
  text += group.when.empty() ? " (default group)" : " when \"" + group.when + "\"";
  return text;
}

bool increasing(const std::vector<double>& points) {
  for (std::size_t k = 0; k < points.size(); ++k) {
    if (!std::isfinite(points[k])) return false;
    if (k > 0 && !(points[k] > points[k - 1])) return false;
  }
  return !points.empty();
}

void check_table(const std::string& what, Quantity quantity, const VariationTable& table) {
  auto refuse = [&](const std::string& reason) {
    throw std::invalid_argument(what + " " + liberty::group_name(quantity) + ": " + reason);
  };
  if (!increasing(table.slews)) refuse("the slews are empty, not finite or not increasing");
  if (!increasing(table.loads)) refuse("the loads are empty, not finite or not increasing");
  if (table.values.size() != table.slews.size())
    refuse(std::to_string(table.values.size()) + " rows for " + std::to_string(table.slews.size()) + " slews");
  for (const auto& row : table.values) {
    if (row.size() != table.loads.size())
      refuse("a row of " + std::to_string(row.size()) + " values for " + std::to_string(table.loads.size()) + " loads");
    for (double value : row) {
      if (!std::isfinite(value)) refuse("a value is not finite");
      if (liberty::sigma_quantity(quantity) && value < 0) refuse("a sigma is negative");
    }
  }
}

void check_group(const std::string& cell, const VariationGroup& group) {
  std::string what = describe(cell, group);
  if (group.output.empty() || group.related_pin.empty())
    throw std::invalid_argument(cell + ": a variation group needs its output and related pin");
  if (group.tables.empty()) throw std::invalid_argument(what + " holds no table");
  for (const auto& [quantity, table] : group.tables) {
    if (!variation_quantity(quantity))
      throw std::invalid_argument(what + ": " + liberty::group_name(quantity) + " belongs in the NLDM file");
    check_table(what, quantity, table);
  }

  // a mean shift is read only beside the delay sigma of its edge
  for (Edge edge : {Edge::rise, Edge::fall}) {
    bool sigma = group.tables.count(liberty::delay_sigma_quantity(edge)) > 0;
    bool shift = group.tables.count(liberty::mean_shift_quantity(edge)) > 0;
    if (shift && !sigma)
      throw std::invalid_argument(what + " has " + liberty::group_name(liberty::mean_shift_quantity(edge)) +
                                  " without " + liberty::group_name(liberty::delay_sigma_quantity(edge)));
  }
}

liberty::Table grid_table(const VariationTable& table) {
  std::vector<double> values;
  for (const auto& row : table.values) values.insert(values.end(), row.begin(), row.end());
  return liberty::Table::on_grid(table.slews, table.loads, std::move(values));
}

std::string stripped(const std::string& text) {
  std::string out;
  for (char c : text)
    if (!std::isspace(static_cast<unsigned char>(c))) out += c;
  return out;
}

std::vector<std::string> words(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> out;
  for (std::string word; in >> word;) out.push_back(word);
  return out;
}

std::string type_or_combinational(const std::string& type) { return type.empty() ? "combinational" : type; }

// the same related pins, when, sense and type
bool same_arc(const Group& nldm, const VariationGroup& group) {
  return words(nldm.text("related_pin")) == words(group.related_pin) && stripped(nldm.text("when")) == stripped(group.when) &&
         nldm.text("timing_sense") == group.timing_sense &&
         type_or_combinational(nldm.text("timing_type")) == type_or_combinational(group.timing_type);
}

std::string place(const Group& group) { return group.where.file + ":" + std::to_string(group.where.line); }

// TOML text
std::string quoted(const std::string& text) {
  std::string out = "\"";
  for (char c : text) {
    if (c == '\n') {
      out += "\\n";
      continue;
    }
    if (c == '"' || c == '\\') out += '\\';
    out += c;
  }
  return out + "\"";
}

std::string number_list(const std::vector<double>& values, double unit) {
  return "[" + characterise::joined(values, unit) + "]";
}

// the unit text of a header attribute: time_unit : "1ns" and capacitive_load_unit (1, pf)
std::string unit_text(const Group& header, const char* name) {
  const liberty::Attribute* attribute = header.attribute(name);
  if (!attribute || attribute->values.empty() || attribute->values.size() > 2)
    throw std::invalid_argument("the corner's header has no " + std::string(name));
  std::string text;
  for (const liberty::Value& value : attribute->values) text += value.text;
  return text;
}

// reading

Location at(const std::string& path, const toml::source_region& source) {
  return Location{path, static_cast<int>(source.begin.line)};
}

struct Reader {
  std::string path;

  [[noreturn]] void fail(const toml::node& node, const std::string& message) const {
    throw Error(at(path, node.source()), message);
  }

  const toml::node& required(const toml::table& table, const std::string& key, const toml::node& owner) const {
    const toml::node* node = table.get(key);
    if (!node) fail(owner, "missing '" + key + "'");
    return *node;
  }

  std::string text(const toml::node& node, const std::string& key) const {
    auto value = node.value<std::string>();
    if (!value) fail(node, "'" + key + "' must be text");
    return *value;
  }

  std::string optional_text(const toml::table& table, const std::string& key) const {
    const toml::node* node = table.get(key);
    return node ? text(*node, key) : std::string();
  }

  double unit(const toml::node& node, const std::string& key, units::Dimension dimension) const {
    try {
      return units::parse(text(node, key), dimension, units::Unit::required);
    } catch (const units::Error& error) {
      fail(node, key + ": " + error.what());
    }
  }

  std::vector<double> numbers(const toml::node& node, const std::string& what, double scale) const {
    const toml::array* array = node.as_array();
    if (!array) fail(node, what + " must be a list of numbers");
    std::vector<double> out;
    for (const toml::node& element : *array) {
      auto value = element.value<double>();
      if (!value || !element.is_number()) fail(element, what + " holds a value that is not a number");
      out.push_back(*value * scale);
    }
    return out;
  }

  VariationTable table(const toml::table& group, Quantity quantity, double time_unit, double capacitance_unit) const {
    const std::string name = liberty::group_name(quantity);
    for (const auto& [key, value] : group) {
      std::string_view word = key.str();
      if (word != "index_1" && word != "index_2" && word != "values" && word != "sigma_type")
        throw Error(at(path, key.source()), name + ": unknown key '" + std::string(word) + "'");
    }
    if (const toml::node* type = group.get("sigma_type")) {
      if (!liberty::sigma_quantity(quantity)) fail(*type, name + " carries no sigma_type");
      if (text(*type, "sigma_type") != "early_and_late") fail(*type, name + ": only early_and_late is read");
    }
    VariationTable table;
    table.slews = numbers(required(group, "index_1", group), name + " index_1", time_unit);
    table.loads = numbers(required(group, "index_2", group), name + " index_2", capacitance_unit);
    const toml::node& values = required(group, "values", group);
    const toml::array* rows = values.as_array();
    if (!rows) fail(values, name + " values must be a list of rows");
    for (const toml::node& row : *rows) table.values.push_back(numbers(row, name + " values", time_unit));
    return table;
  }
};

}  // namespace

bool variation_quantity(Quantity quantity) {
  for (Edge edge : {Edge::rise, Edge::fall})
    if (quantity == liberty::delay_sigma_quantity(edge) || quantity == liberty::slew_sigma_quantity(edge) ||
        quantity == liberty::mean_shift_quantity(edge))
      return true;
  return false;
}

std::string variation_file_name(const std::string& cell) { return cell + suffix; }

bool is_variation_file(const std::string& path) {
  std::string name = std::filesystem::path(path).filename().string();
  return name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0;
}

std::string variation_text(const kits::Corner& corner, const CellVariation& variation, const std::string& command,
                           const std::string& scope) {
  if (variation.cell.empty()) throw std::invalid_argument("a cell variation needs the cell's name");
  if (variation.groups.empty()) throw std::invalid_argument(variation.cell + ": a cell variation holds no group");
  for (const VariationGroup& group : variation.groups) check_group(variation.cell, group);
  if (scope.empty() || scope.find_first_of("\"\\\n") != std::string::npos)
    throw std::invalid_argument(variation.cell + ": a variation file says what its tables carry, in one line of "
                                "plain text");

  std::ostringstream out;
  out << "comment = " << quoted(characterise::generated_by(command) + ". " + scope) << "\n";
  out << "library = " << quoted(corner.header.name()) << "\n";
  out << "time_unit = " << quoted(unit_text(corner.header, "time_unit")) << "\n";
  out << "capacitive_load_unit = " << quoted(unit_text(corner.header, "capacitive_load_unit")) << "\n";
  out << "cell = " << quoted(variation.cell) << "\n";

  // one [[timing]] per group; the tables of each edge in the order of the NLDM file's
  for (const VariationGroup& group : variation.groups) {
    out << "\n[[timing]]\npin = " << quoted(group.output) << "\nrelated_pin = " << quoted(group.related_pin) << "\n";
    if (!group.timing_sense.empty()) out << "timing_sense = " << quoted(group.timing_sense) << "\n";
    if (!group.timing_type.empty()) out << "timing_type = " << quoted(group.timing_type) << "\n";
    if (!group.when.empty()) out << "when = " << quoted(group.when) << "\n";
    if (!group.sdf_cond.empty()) out << "sdf_cond = " << quoted(group.sdf_cond) << "\n";
    for (Edge edge : {Edge::rise, Edge::fall})
      for (Quantity quantity : liberty::edge_quantities(edge)) {
        auto table = group.tables.find(quantity);
        if (table == group.tables.end()) continue;
        out << "\n[timing." << liberty::group_name(quantity) << "]\n";
        if (liberty::sigma_quantity(quantity)) out << "sigma_type = \"early_and_late\"\n";
        out << "index_1 = " << number_list(table->second.slews, corner.time_unit) << "\n";
        out << "index_2 = " << number_list(table->second.loads, corner.capacitance_unit) << "\n";
        out << "values = [\n";
        for (const auto& row : table->second.values) out << "  " << number_list(row, corner.time_unit) << ",\n";
        out << "]\n";
      }
  }
  return out.str();
}

std::string write_variation(const std::string& folder, const kits::Corner& corner, const CellVariation& variation,
                            const std::string& command, const std::string& scope) {
  std::string path = (std::filesystem::path(folder) / variation_file_name(variation.cell)).string();
  spice::write_atomic(path, variation_text(corner, variation, command, scope));
  return path;
}

VariationFile read_variation(const std::string& path) {
  toml::table document;
  try {
    document = toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw Error(at(path, error.source()), std::string(error.description()));
  }
  Reader reader{path};
  for (const auto& [key, value] : document) {
    std::string_view word = key.str();
    if (word != "comment" && word != "library" && word != "time_unit" && word != "capacitive_load_unit" &&
        word != "cell" && word != "timing")
      throw Error(at(path, key.source()), "unknown key '" + std::string(word) + "'");
  }

  VariationFile file;
  file.path = path;
  file.comment = reader.text(reader.required(document, "comment", document), "comment");
  const toml::node& library = reader.required(document, "library", document);
  file.library = reader.text(library, "library");
  file.library_line = at(path, library.source()).line;
  double time_unit = reader.unit(reader.required(document, "time_unit", document), "time_unit", units::Dimension::time);
  double capacitance_unit = reader.unit(reader.required(document, "capacitive_load_unit", document),
                                        "capacitive_load_unit", units::Dimension::capacitance);
  const toml::node& cell = reader.required(document, "cell", document);
  file.cell.cell = reader.text(cell, "cell");
  file.cell_line = at(path, cell.source()).line;

  const toml::node& timings = reader.required(document, "timing", document);
  const toml::array* groups = timings.as_array();
  if (!groups || groups->empty()) reader.fail(timings, "a variation file needs [[timing]] groups");
  for (const toml::node& node : *groups) {
    const toml::table* timing = node.as_table();
    if (!timing) reader.fail(node, "a [[timing]] entry must be a table");
    VariationGroup group;
    group.output = reader.text(reader.required(*timing, "pin", node), "pin");
    group.related_pin = reader.text(reader.required(*timing, "related_pin", node), "related_pin");
    group.timing_sense = reader.optional_text(*timing, "timing_sense");
    group.timing_type = reader.optional_text(*timing, "timing_type");
    group.when = reader.optional_text(*timing, "when");
    group.sdf_cond = reader.optional_text(*timing, "sdf_cond");

    std::map<Quantity, int> lines;
    for (const auto& [key, value] : *timing) {
      std::string word(key.str());
      if (word == "pin" || word == "related_pin" || word == "timing_sense" || word == "timing_type" || word == "when" ||
          word == "sdf_cond")
        continue;
      std::optional<Quantity> quantity = liberty::find_quantity(word);
      if (!quantity) throw Error(at(path, key.source()), "unknown key '" + word + "'");
      if (!variation_quantity(*quantity))
        throw Error(at(path, key.source()), "a variation file holds only ocv_sigma and ocv_mean_shift tables, not " + word);
      const toml::table* table = value.as_table();
      if (!table) throw Error(at(path, key.source()), word + " must be a table");
      group.tables.emplace(*quantity, reader.table(*table, *quantity, time_unit, capacitance_unit));
      lines.emplace(*quantity, at(path, key.source()).line);
    }
    try {
      check_group(file.cell.cell, group);
    } catch (const std::invalid_argument& error) {
      reader.fail(node, error.what());
    }
    file.group_lines.push_back(at(path, node.source()).line);
    file.table_lines.push_back(std::move(lines));
    file.cell.groups.push_back(std::move(group));
  }
  return file;
}

void join_variation(Group& merged, double time_unit, double capacitance_unit, const std::vector<VariationFile>& variations) {
  kits::Corner units;
  units.time_unit = time_unit;
  units.capacitance_unit = capacitance_unit;
  std::map<std::string, std::string> joined;  // cell to the file that gave its tables

  for (const VariationFile& variation : variations) {
    const std::string& name = variation.cell.cell;
    if (variation.library != merged.name())
      throw Error(Location{variation.path, variation.library_line},
                  "library " + variation.library + " is not the one of the NLDM files, " + merged.name());
    Location cell_line{variation.path, variation.cell_line};
    if (!merged.child("cell", name)) throw Error(cell_line, "cell " + name + " has no NLDM file among the merged files");
    auto [first, added] = joined.emplace(name, variation.path);
    if (!added) throw Error(cell_line, "second variation file of cell " + name + ", the first is " + first->second);

    // each group joins the one NLDM group of its arc
    for (std::size_t g = 0; g < variation.cell.groups.size(); ++g) {
      const VariationGroup& group = variation.cell.groups[g];
      auto matches = [&] {
        std::vector<Group*> found;
        for (Group& pin : merged.child("cell", name)->groups) {
          if (pin.type != "pin" || std::find(pin.names.begin(), pin.names.end(), group.output) == pin.names.end())
            continue;
          for (Group& nldm : pin.groups)
            if (nldm.type == "timing" && same_arc(nldm, group)) found.push_back(&nldm);
        }
        return found;
      };
      std::vector<Group*> found = matches();
      Location group_line{variation.path, variation.group_lines.at(g)};
      std::string arc = name + " " + group.output + " related_pin \"" + group.related_pin + "\", when \"" + group.when +
                        "\", timing_sense " + group.timing_sense + ", timing_type " + type_or_combinational(group.timing_type);
      if (found.empty()) throw Error(group_line, "no NLDM timing group of " + arc);
      if (found.size() > 1)
        throw Error(group_line, "two NLDM timing groups of " + arc + ", at " + place(*found[0]) + " and " + place(*found[1]));
      std::string nldm_place = place(*found.front());

      // a new template goes ahead of the cells and moves them, so the group is found again
      for (Edge edge : {Edge::rise, Edge::fall})
        for (Quantity quantity : liberty::edge_quantities(edge)) {
          auto table = group.tables.find(quantity);
          if (table == group.tables.end()) continue;
          std::string template_name =
              characterise::grid_template(merged, table->second.slews, table->second.loads, units);
          Group* nldm = matches().front();
          std::string table_name = liberty::group_name(quantity);
          if (!nldm->children(table_name).empty())
            throw Error(Location{variation.path, variation.table_lines.at(g).at(quantity)},
                        "the NLDM timing group at " + nldm_place + " already holds " + table_name);
          characterise::add_grid_table(*nldm, quantity, grid_table(table->second), units, template_name);
        }
    }
  }
}

}  // namespace idelcalc::variation
