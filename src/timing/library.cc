#include "timing/library.h"

#include <algorithm>
#include <cctype>
#include <iterator>
#include <map>
#include <sstream>

namespace idelcalc::timing {

namespace {

struct Template {
  std::vector<Variable> variables;
  std::vector<std::vector<double>> indices;  // library units, empty where the template has none
};

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

Variable variable_of(const liberty::Attribute& attribute) {
  const std::string& text = attribute.values.at(0).text;
  if (text == "input_net_transition") return Variable::input_slew;
  if (text == "total_output_net_capacitance") return Variable::load;
  throw liberty::Error(attribute.where, "table variable " + text + " is not supported");
}

class Builder {
 public:
  explicit Builder(const liberty::Group& library) : library_(library) {}

  Library run(const std::string& path) {
    Library result;
    result.name = library_.name();
    result.path = path;

    const liberty::Attribute* time = library_.attribute("time_unit");
    if (!time || time->values.empty()) throw liberty::Error(library_.where, "library has no time_unit");
    try {
      result.time_unit = time_unit_seconds(time->values[0].text);
    } catch (const std::invalid_argument& error) {
      throw liberty::Error(time->where, error.what());
    }
    const liberty::Attribute* capacitance = library_.attribute("capacitive_load_unit");
    if (!capacitance) throw liberty::Error(library_.where, "library has no capacitive_load_unit");
    result.capacitance_unit = capacitance_unit_farads(*capacitance);
    time_unit_ = result.time_unit;
    capacitance_unit_ = result.capacitance_unit;

    // templates
    for (const liberty::Group* group : library_.children("lu_table_template")) templates_[group->name()] = group;

    // cells
    for (const liberty::Group* group : library_.children("cell")) result.cells.push_back(cell(*group));
    result.index_cells();
    return result;
  }

 private:
  Cell cell(const liberty::Group& group) {
    Cell result;
    result.name = group.name();
    result.line = group.where.line;
    for (const liberty::Group* pin_group : group.children("pin")) {
      Pin pin = this->pin(*pin_group);
      for (const std::string& name : pin_group->names) {
        pin.name = name;
        result.pins.push_back(pin);
      }
    }

    // state groups
    for (const liberty::Group& state : group.groups) {
      static const char* types[] = {"ff", "latch", "ff_bank", "latch_bank", "statetable"};
      if (std::find(std::begin(types), std::end(types), state.type) == std::end(types)) continue;
      std::string names;
      for (const std::string& name : state.names) names += (names.empty() ? "\"" : ",\"") + name + "\"";
      result.sequential = state.type + " (" + names + ")";
      result.sequential_line = state.where.line;
      break;
    }
    return result;
  }

  Pin pin(const liberty::Group& group) {
    Pin result;
    result.direction = group.text("direction");
    result.line = group.where.line;
    auto scaled = [&](const char* name) -> std::optional<double> {
      std::optional<double> value = group.number(name);
      if (value) return *value * capacitance_unit_;
      return std::nullopt;
    };
    result.capacitance = scaled("capacitance");
    result.rise_capacitance = scaled("rise_capacitance");
    result.fall_capacitance = scaled("fall_capacitance");
    if (const liberty::Attribute* function = group.attribute("function")) result.function = expression(*function);
    for (const liberty::Group* timing : group.children("timing")) result.timing.push_back(this->timing(*timing));
    return result;
  }

  Expression expression(const liberty::Attribute& attribute) {
    if (attribute.values.size() != 1) throw liberty::Error(attribute.where, attribute.name + " needs one value");
    try {
      return Expression::parse(attribute.values[0].text);
    } catch (const ExpressionError& error) {
      throw liberty::Error(attribute.where, error.what());
    }
  }

  TimingGroup timing(const liberty::Group& group) {
    TimingGroup result;
    result.line = group.where.line;
    const liberty::Attribute* related = group.attribute("related_pin");
    if (!related || related->values.empty()) throw liberty::Error(group.where, "timing group has no related_pin");
    std::istringstream names(related->values[0].text);
    for (std::string name; names >> name;) result.related_pins.push_back(name);

    if (const liberty::Attribute* sense = group.attribute("timing_sense")) {
      const std::string& text = sense->values.at(0).text;
      if (text == "positive_unate")
        result.sense = Sense::positive_unate;
      else if (text == "negative_unate")
        result.sense = Sense::negative_unate;
      else if (text == "non_unate")
        result.sense = Sense::non_unate;
      else
        throw liberty::Error(sense->where, "unknown timing_sense " + text);
    }
    result.timing_type = group.text("timing_type");
    if (const liberty::Attribute* when = group.attribute("when")) result.when = expression(*when);

    for (const liberty::Group& table : group.groups) {
      if (table.type == "cell_rise")
        result.cell_rise = this->table(table);
      else if (table.type == "cell_fall")
        result.cell_fall = this->table(table);
      else if (table.type == "rise_transition")
        result.rise_transition = this->table(table);
      else if (table.type == "fall_transition")
        result.fall_transition = this->table(table);
    }
    return result;
  }

  const Template& find_template(const liberty::Group& table) {
    auto known = parsed_.find(table.name());
    if (known != parsed_.end()) return known->second;
    auto group = templates_.find(table.name());
    if (group == templates_.end())
      throw liberty::Error(table.where, table.type + " names lu_table_template " + table.name() + ", which is missing");

    Template result;
    for (const char* name : {"variable_1", "variable_2", "variable_3"}) {
      const liberty::Attribute* variable = group->second->attribute(name);
      if (!variable) break;
      if (std::string(name) == "variable_3")
        throw liberty::Error(variable->where, "three-dimensional tables are not supported");
      result.variables.push_back(variable_of(*variable));
    }
    if (result.variables.size() == 2 && result.variables[0] == result.variables[1])
      throw liberty::Error(group->second->where, "lu_table_template " + table.name() + " names one variable twice");
    for (const char* name : {"index_1", "index_2"}) {
      const liberty::Attribute* index = group->second->attribute(name);
      result.indices.push_back(index ? liberty::number_list(index->values.at(0), index->where) : std::vector<double>{});
    }
    return parsed_.emplace(table.name(), std::move(result)).first->second;
  }

  Table table(const liberty::Group& group) {
    Table result;
    const liberty::Attribute* values = group.attribute("values");
    if (!values) throw liberty::Error(group.where, group.type + " has no values");
    std::vector<std::vector<double>> rows = liberty::table_values(*values);

    // scalar table
    if (group.name() == "scalar") {
      if (rows.size() != 1 || rows[0].size() != 1)
        throw liberty::Error(values->where, group.type + " on the scalar template needs one value");
      result.values.push_back(rows[0][0] * time_unit_);
      return result;
    }

    // axes: the table's own index overrides the template's
    const Template& shape = find_template(group);
    const char* index_names[] = {"index_1", "index_2"};
    for (std::size_t i = 0; i < shape.variables.size(); ++i) {
      Axis axis;
      axis.variable = shape.variables[i];
      const liberty::Attribute* own = group.attribute(index_names[i]);
      std::vector<double> points = own ? liberty::number_list(own->values.at(0), own->where) : shape.indices[i];
      if (points.empty()) throw liberty::Error(group.where, group.type + " has no " + index_names[i]);
      for (std::size_t k = 1; k < points.size(); ++k)
        if (!(points[k] > points[k - 1]))
          throw liberty::Error(own ? own->where : group.where,
                               group.type + " " + index_names[i] + " is not strictly increasing");
      double unit = axis.variable == Variable::input_slew ? time_unit_ : capacitance_unit_;
      for (double& point : points) point *= unit;
      axis.points = std::move(points);
      result.axes.push_back(std::move(axis));
    }

    // values: one row per index_1 point, one column per index_2 point
    std::size_t expected_rows = result.axes.size() == 2 ? result.axes[0].points.size() : 1;
    std::size_t expected_columns = result.axes.empty() ? 1 : result.axes.back().points.size();
    if (result.axes.size() == 1 && rows.size() == expected_columns && rows[0].size() == 1 && expected_columns > 1) {
      for (const auto& row : rows) result.values.push_back(row[0] * time_unit_);
      return result;
    }
    if (rows.size() != expected_rows || rows[0].size() != expected_columns)
      throw liberty::Error(values->where, group.type + " has " + std::to_string(rows.size()) + " rows of " +
                                              std::to_string(rows[0].size()) + " values, its index needs " +
                                              std::to_string(expected_rows) + " rows of " +
                                              std::to_string(expected_columns));
    for (const auto& row : rows)
      for (double value : row) result.values.push_back(value * time_unit_);
    return result;
  }

  const liberty::Group& library_;
  double time_unit_ = 0;
  double capacitance_unit_ = 0;
  std::map<std::string, const liberty::Group*> templates_;
  std::map<std::string, Template> parsed_;
};

}  // namespace

Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

std::string sense_name(Sense sense) {
  switch (sense) {
    case Sense::positive_unate:
      return "positive_unate";
    case Sense::negative_unate:
      return "negative_unate";
    case Sense::non_unate:
      break;
  }
  return "non_unate";
}

bool TimingGroup::relates(const std::string& pin) const {
  return std::find(related_pins.begin(), related_pins.end(), pin) != related_pins.end();
}

bool TimingGroup::combinational() const { return timing_type.empty() || timing_type == "combinational"; }

const std::optional<Table>& TimingGroup::delay(Edge output) const {
  return output == Edge::rise ? cell_rise : cell_fall;
}

const std::optional<Table>& TimingGroup::slew(Edge output) const {
  return output == Edge::rise ? rise_transition : fall_transition;
}

std::optional<double> Pin::load(Edge arriving) const {
  const std::optional<double>& edge_capacitance = arriving == Edge::rise ? rise_capacitance : fall_capacitance;
  return edge_capacitance ? edge_capacitance : capacitance;
}

const Pin* Cell::pin(const std::string& pin_name) const {
  for (const Pin& candidate : pins)
    if (candidate.name == pin_name) return &candidate;
  return nullptr;
}

const Cell* Library::cell(const std::string& cell_name) const {
  auto found = index_.find(cell_name);
  return found == index_.end() ? nullptr : &cells[found->second];
}

void Library::index_cells() {
  index_.clear();
  for (std::size_t i = 0; i < cells.size(); ++i) index_.emplace(cells[i].name, i);
}

std::string sequential_reason(const Cell& cell) {
  if (cell.sequential.empty()) return {};
  return cell.name + " is a sequential cell, and the calculator does not time its " + cell.sequential +
         " group at line " + std::to_string(cell.sequential_line) + ", only combinational arcs";
}

Library build_library(const liberty::Group& library, const std::string& path) { return Builder(library).run(path); }

Library read_library(const std::string& path) { return build_library(liberty::read_file(path), path); }

double time_unit_seconds(const std::string& text) {
  static const std::map<std::string, double> units{{"s", 1.0},   {"ms", 1e-3},  {"us", 1e-6},
                                                   {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
  std::size_t split = 0;
  while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.')) ++split;
  auto unit = units.find(lower(text.substr(split)));
  liberty::Value number{text.substr(0, split), false};
  if (split == 0 || unit == units.end() || !number.is_number())
    throw std::invalid_argument("time_unit \"" + text + "\" is not a number and one of s, ms, us, ns, ps, fs");
  return number.number() * unit->second;
}

double capacitance_unit_farads(const liberty::Attribute& attribute) {
  static const std::map<std::string, double> units{{"ff", 1e-15}, {"pf", 1e-12}, {"nf", 1e-9}, {"uf", 1e-6}};
  if (attribute.values.size() != 2 || !attribute.values[0].is_number())
    throw liberty::Error(attribute.where, "capacitive_load_unit needs a number and a unit");
  auto unit = units.find(lower(attribute.values[1].text));
  if (unit == units.end())
    throw liberty::Error(attribute.where,
                         "capacitive_load_unit " + attribute.values[1].text + " is not one of ff, pf, nf, uf");
  return attribute.values[0].number() * unit->second;
}

}  // namespace idelcalc::timing
