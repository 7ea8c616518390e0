#include "variation/variation_tables.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "characterise/writer.h"

namespace idelcalc::variation {

namespace {

using liberty::Edge;
using liberty::Error;
using liberty::Group;
using liberty::Location;
using liberty::Quantity;

const std::string suffix = ".variation.lib";

Location at(const Group& group) { return group.where; }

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

std::vector<double> index_values(const Group& group, const char* name) {
  const liberty::Attribute* index = group.attribute(name);
  if (!index) return {};
  if (index->values.size() != 1) throw Error(index->where, std::string(name) + " needs one list of numbers");
  return liberty::number_list(index->values.front(), index->where);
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

std::string timing_type_of(const Group& timing) {
  std::string type = timing.text("timing_type");
  return type.empty() ? "combinational" : type;
}

// the same output, related pins, when, sense and type
bool same_arc(const Group& nldm, const Group& variation) {
  return words(nldm.text("related_pin")) == words(variation.text("related_pin")) &&
         stripped(nldm.text("when")) == stripped(variation.text("when")) &&
         nldm.text("timing_sense") == variation.text("timing_sense") &&
         timing_type_of(nldm) == timing_type_of(variation);
}

std::string place(const Group& group) { return group.where.file + ":" + std::to_string(group.where.line); }

std::string written(const Group& group) {
  std::ostringstream text;
  liberty::write(text, group);
  return text.str();
}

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

Group variation_library(const kits::Corner& corner, const CellVariation& variation, const std::string& command,
                        const std::string& scope) {
  if (variation.cell.empty()) throw std::invalid_argument("a cell variation needs the cell's name");
  if (variation.groups.empty()) throw std::invalid_argument(variation.cell + ": a cell variation holds no group");
  for (const VariationGroup& group : variation.groups) check_group(variation.cell, group);
  if (scope.empty() || scope.find_first_of("\"\\\n") != std::string::npos)
    throw std::invalid_argument(variation.cell + ": a variation file says what its tables carry, in text that can "
                                "stand in a Liberty string");

  // the comment names the command and the tables' scope
  Group library = characterise::library_header(corner, command);
  for (liberty::Attribute& attribute : library.attributes)
    if (attribute.name == "comment") attribute.values = {{characterise::generated_by(command) + ". " + scope, true}};
  Group cell;
  cell.type = "cell";
  cell.names = {variation.cell};

  // output pins in the order the groups first name them
  for (const VariationGroup& group : variation.groups) {
    Group* pin = cell.child("pin", group.output);
    if (!pin) {
      pin = &cell.add_group("pin", {group.output});
      pin->set("direction", "output", false);
    }
    Group& timing = pin->add_group("timing");
    timing.set("related_pin", group.related_pin, true);
    if (!group.timing_sense.empty()) timing.set("timing_sense", group.timing_sense, false);
    if (!group.timing_type.empty()) timing.set("timing_type", group.timing_type, false);
    if (!group.when.empty()) timing.set("when", group.when, true);
    if (!group.sdf_cond.empty()) timing.set("sdf_cond", group.sdf_cond, true);
    for (Edge edge : {Edge::rise, Edge::fall})
      for (Quantity quantity : liberty::edge_quantities(edge)) {
        auto table = group.tables.find(quantity);
        if (table == group.tables.end()) continue;
        std::string name = characterise::grid_template(library, table->second.slews, table->second.loads, corner);
        characterise::add_grid_table(timing, quantity, grid_table(table->second), corner, name);
      }
  }
  library.groups.push_back(std::move(cell));
  return library;
}

std::string write_variation(const std::string& folder, const kits::Corner& corner, const CellVariation& variation,
                            const std::string& command, const std::string& scope) {
  std::string path = (std::filesystem::path(folder) / variation_file_name(variation.cell)).string();
  liberty::write_file(path, variation_library(corner, variation, command, scope));
  return path;
}

void check_table_grid(const Group& library, const Group& table) {
  const Group* shape = library.child("lu_table_template", table.name());
  if (!shape)
    throw Error(at(table), table.type + " names lu_table_template " + table.name() + ", which is missing");
  for (const char* name : {"index_1", "index_2"}) {
    std::vector<double> own = index_values(table, name);
    std::vector<double> given = index_values(*shape, name);
    if (given.empty())
      throw Error(at(*shape), "lu_table_template " + shape->name() + " has no " + name + ", a variation grid needs it");
    if (!own.empty() && own != given)
      throw Error(at(table), table.type + " " + name + " differs from the one of its lu_table_template " +
                                 shape->name() + " at line " + std::to_string(shape->where.line));
  }
}

CellVariation cell_variation(const liberty::Library& library) {
  const Group& tree = library.tree;
  std::vector<const Group*> cells = tree.children("cell");
  if (cells.size() != 1 || library.cells.size() != 1)
    throw Error(Location{library.path, tree.where.line},
                "a variation file holds one cell, this one holds " + std::to_string(cells.size()));
  const Group& cell_group = *cells.front();
  const liberty::Cell& cell = library.cells.front();

  CellVariation result;
  result.cell = cell.name;
  std::vector<const Group*> pins = cell_group.children("pin");
  if (pins.size() != cell.pins.size())
    throw Error(at(cell_group), "a pin group of a variation file names one pin");
  for (std::size_t p = 0; p < pins.size(); ++p) {
    const Group& pin_group = *pins[p];
    std::vector<const Group*> timings = pin_group.children("timing");
    const liberty::Pin& pin = cell.pins[p];
    for (std::size_t t = 0; t < timings.size(); ++t) {
      const Group& timing = *timings[t];
      VariationGroup group;
      group.output = pin.name;
      group.related_pin = timing.text("related_pin");
      group.when = timing.text("when");
      group.sdf_cond = timing.text("sdf_cond");
      group.timing_sense = timing.text("timing_sense");
      group.timing_type = timing.text("timing_type");

      for (const Group& table : timing.groups) {
        std::optional<Quantity> quantity = liberty::find_quantity(table.type);
        if (!quantity || !variation_quantity(*quantity))
          throw Error(at(table), "a variation file holds only ocv_sigma and ocv_mean_shift tables, not " + table.type);
        check_table_grid(tree, table);
        const liberty::Table& read = pin.timing.at(t).tables.at(*quantity);
        if (read.axes.size() != 2 || read.axes[0].variable != liberty::Variable::input_slew ||
            read.axes[1].variable != liberty::Variable::load)
          throw Error(at(table), table.type + " needs input slew then load as its variables");
        VariationTable values;
        values.slews = read.axes[0].points;
        values.loads = read.axes[1].points;
        for (std::size_t i = 0; i < values.slews.size(); ++i) {
          auto row = read.values.begin() + i * values.loads.size();
          values.values.emplace_back(row, row + values.loads.size());
        }
        group.tables.emplace(*quantity, std::move(values));
      }
      if (group.tables.empty()) throw Error(at(timing), "timing group of a variation file without a table");
      result.groups.push_back(std::move(group));
    }
  }
  if (result.groups.empty()) throw Error(at(cell_group), "variation file without a timing group");
  return result;
}

CellVariation read_variation(const std::string& path) { return cell_variation(liberty::read_library(path)); }

void join_variation(Group& merged, const std::vector<liberty::Library>& variations) {
  std::string header = characterise::header_text(merged);
  std::map<std::string, std::string> joined;  // cell to the file that gave its tables

  for (const liberty::Library& variation : variations) {
    cell_variation(variation);
    const Group& tree = variation.tree;
    const Group& cell = *tree.children("cell").front();
    if (characterise::header_text(tree) != header)
      throw Error(Location{variation.path, tree.where.line}, "the header differs from the one of the NLDM files");

    // cell
    Group* target = merged.child("cell", cell.name());
    if (!target) throw Error(at(cell), "cell " + cell.name() + " has no NLDM file among the merged files");
    auto [first, added] = joined.emplace(cell.name(), variation.path);
    if (!added) throw Error(at(cell), "second variation file of cell " + cell.name() + ", the first is " + first->second);

    // templates, ahead of the cells
    for (const Group* shape : tree.children("lu_table_template")) {
      if (const Group* known = merged.child("lu_table_template", shape->name())) {
        if (written(*known) != written(*shape))
          throw Error(at(*shape), "lu_table_template " + shape->name() + " differs from the one at " + place(*known));
        continue;
      }
      auto first_cell = std::find_if(merged.groups.begin(), merged.groups.end(),
                                     [](const Group& group) { return group.type == "cell"; });
      merged.groups.insert(first_cell, *shape);
      target = merged.child("cell", cell.name());
    }

    // each timing group joins the one NLDM group of its arc
    for (const Group* pin : cell.children("pin")) {
      for (const Group* timing : pin->children("timing")) {
        std::vector<Group*> matches;
        for (Group& nldm_pin : target->groups) {
          if (nldm_pin.type != "pin" ||
              std::find(nldm_pin.names.begin(), nldm_pin.names.end(), pin->name()) == nldm_pin.names.end())
            continue;
          for (Group& nldm : nldm_pin.groups)
            if (nldm.type == "timing" && same_arc(nldm, *timing)) matches.push_back(&nldm);
        }
        std::string arc = cell.name() + " " + pin->name() + " related_pin \"" + timing->text("related_pin") +
                          "\", when \"" + timing->text("when") + "\", timing_sense " + timing->text("timing_sense") +
                          ", timing_type " + timing_type_of(*timing);
        if (matches.empty()) throw Error(at(*timing), "no NLDM timing group of " + arc);
        if (matches.size() > 1)
          throw Error(at(*timing), "two NLDM timing groups of " + arc + ", at " + place(*matches[0]) + " and " +
                                       place(*matches[1]));
        Group& nldm = *matches.front();
        for (const Group& table : timing->groups) {
          if (!nldm.children(table.type).empty())
            throw Error(at(table), "the NLDM timing group at " + place(nldm) + " already holds " + table.type);
          nldm.groups.push_back(table);
        }
      }
    }
  }
}

}  // namespace idelcalc::variation
