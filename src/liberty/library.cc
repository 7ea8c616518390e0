#include "liberty/library.h"

#include <algorithm>
#include <iterator>
#include <map>
#include <sstream>
#include <utility>

#include "units/units.h"

namespace idelcalc::liberty {

namespace {

struct Template {
  std::vector<Variable> variables;
  std::vector<std::vector<double>> indices;  // library units, empty where the template has none
};

Variable variable_of(const Attribute& attribute) {
  const std::string& text = attribute.values.at(0).text;
  if (text == "input_net_transition") return Variable::input_slew;
  if (text == "total_output_net_capacitance") return Variable::load;
  throw Error(attribute.where, "table variable " + text + " is not supported");
}

const char* threshold_names[] = {"input_threshold_pct_rise",      "input_threshold_pct_fall",
                                 "output_threshold_pct_rise",     "output_threshold_pct_fall",
                                 "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                                 "slew_derate_from_library"};

}  // namespace

class Builder {
 public:
  explicit Builder(const Group& library) : library_(library) {}

  void run(Library& result) {
    result.name = library_.name();
    read_units(result);
    header(result);
    time_unit_ = result.time_unit;
    capacitance_unit_ = result.capacitance_unit;

    // templates
    for (const Group* group : library_.children("lu_table_template")) templates_[group->name()] = group;

    // cells
    for (const Group* group : library_.children("cell")) result.cells.push_back(cell(*group));
    result.index_cells();
  }

 private:
  void read_units(Library& result) {
    const Attribute* time = library_.attribute("time_unit");
    if (!time || time->values.empty()) throw Error(library_.where, "library has no time_unit");
    try {
      result.time_unit = units::parse(time->values[0].text, units::Dimension::time, units::Unit::required);
    } catch (const units::Error& error) {
      throw Error(time->where, std::string("time_unit: ") + error.what());
    }
    const Attribute* capacitance = library_.attribute("capacitive_load_unit");
    if (!capacitance) throw Error(library_.where, "library has no capacitive_load_unit");
    if (capacitance->values.size() != 2 || !capacitance->values[0].is_number())
      throw Error(capacitance->where, "capacitive_load_unit needs a number and a unit");
    try {
      result.capacitance_unit = units::parse(capacitance->values[0].text + capacitance->values[1].text,
                                             units::Dimension::capacitance, units::Unit::required);
    } catch (const units::Error& error) {
      throw Error(capacitance->where, std::string("capacitive_load_unit: ") + error.what());
    }
  }

  // thresholds and operating conditions are left out where the header lacks them, because only
  // characterisation and the chain decks need them
  void header(Library& result) {
    std::vector<double> values;
    for (const char* name : threshold_names) {
      std::optional<double> value = library_.number(name);
      if (!value) {
        result.thresholds_fault_ = "the Liberty header has no numeric '" + std::string(name) + "'";
        break;
      }
      values.push_back(*value);
    }
    result.thresholds_where_ = library_.where;
    if (result.thresholds_fault_.empty()) {
      Thresholds& t = result.thresholds_.emplace();
      t.input_rise = values[0];
      t.input_fall = values[1];
      t.output_rise = values[2];
      t.output_fall = values[3];
      t.slew_lower_rise = values[4];
      t.slew_upper_rise = values[5];
      t.slew_lower_fall = values[6];
      t.slew_upper_fall = values[7];
      t.slew_derate = values[8];
      bool ordered = t.slew_upper_rise > t.slew_lower_rise && t.slew_upper_fall > t.slew_lower_fall;
      if (!ordered || !(t.slew_derate > 0)) {
        result.thresholds_.reset();
        result.thresholds_fault_ = "slew thresholds or derate out of order";
      }
    }

    const Group* chosen = nullptr;
    std::string default_conditions = library_.text("default_operating_conditions");
    for (const Group* group : library_.children("operating_conditions"))
      if (default_conditions.empty() || group->name() == default_conditions) chosen = group;
    if (!chosen) return;
    OperatingConditions& conditions = result.conditions.emplace();
    conditions.name = chosen->name();
    conditions.voltage = chosen->number("voltage");
    conditions.temperature = chosen->number("temperature");
    conditions.process = chosen->number("process");
    conditions.group = *chosen;
  }

  Cell cell(const Group& group) {
    Cell result;
    result.name = group.name();
    result.line = group.where.line;
    for (const Group* pin_group : group.children("pin")) {
      Pin pin = this->pin(*pin_group);
      for (const std::string& name : pin_group->names) {
        pin.name = name;
        result.pins.push_back(pin);
      }
    }

    // state groups
    for (const Group& state : group.groups) {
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

  Pin pin(const Group& group) {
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
    if (const Attribute* function = group.attribute("function")) result.function = expression(*function);
    for (const Group* timing : group.children("timing")) result.timing.push_back(this->timing(*timing));
    return result;
  }

  Expression expression(const Attribute& attribute) {
    if (attribute.values.size() != 1) throw Error(attribute.where, attribute.name + " needs one value");
    try {
      return Expression::parse(attribute.values[0].text);
    } catch (const ExpressionError& error) {
      throw Error(attribute.where, error.what());
    }
  }

  TimingGroup timing(const Group& group) {
    TimingGroup result;
    result.line = group.where.line;
    const Attribute* related = group.attribute("related_pin");
    if (!related || related->values.empty()) throw Error(group.where, "timing group has no related_pin");
    std::istringstream names(related->values[0].text);
    for (std::string name; names >> name;) result.related_pins.push_back(name);

    if (const Attribute* sense = group.attribute("timing_sense")) {
      const std::string& text = sense->values.at(0).text;
      if (text == "positive_unate")
        result.sense = Sense::positive_unate;
      else if (text == "negative_unate")
        result.sense = Sense::negative_unate;
      else if (text == "non_unate")
        result.sense = Sense::non_unate;
      else
        throw Error(sense->where, "unknown timing_sense " + text);
    }
    result.timing_type = group.text("timing_type");
    if (const Attribute* when = group.attribute("when")) result.when = expression(*when);

    for (const Group& table : group.groups) {
      std::optional<Quantity> quantity = find_quantity(table.type);
      if (!quantity) continue;
      if (result.tables.count(*quantity))
        throw Error(table.where,
                    "second " + table.type + " in the timing group at line " + std::to_string(result.line));
      if (sigma_quantity(*quantity)) check_sigma_type(table);
      result.tables.emplace(*quantity, this->table(table));
    }
    return result;
  }

  // one table serves early and late, as the project writes it; Liberty's default is the same
  void check_sigma_type(const Group& table) {
    const Attribute* type = table.attribute("sigma_type");
    if (!type) return;
    std::string text = type->values.empty() ? std::string() : type->values.front().text;
    if (type->values.size() != 1 || text != "early_and_late")
      throw Error(type->where, table.type + " has sigma_type '" + text + "', only early_and_late is read");
  }

  const Template& find_template(const Group& table) {
    auto known = parsed_.find(table.name());
    if (known != parsed_.end()) return known->second;
    auto group = templates_.find(table.name());
    if (group == templates_.end())
      throw Error(table.where, table.type + " names lu_table_template " + table.name() + ", which is missing");

    Template result;
    for (const char* name : {"variable_1", "variable_2", "variable_3"}) {
      const Attribute* variable = group->second->attribute(name);
      if (!variable) break;
      if (std::string(name) == "variable_3")
        throw Error(variable->where, "three-dimensional tables are not supported");
      result.variables.push_back(variable_of(*variable));
    }
    if (result.variables.size() == 2 && result.variables[0] == result.variables[1])
      throw Error(group->second->where, "lu_table_template " + table.name() + " names one variable twice");
    for (const char* name : {"index_1", "index_2"}) {
      const Attribute* index = group->second->attribute(name);
      result.indices.push_back(index ? number_list(index->values.at(0), index->where) : std::vector<double>{});
    }
    return parsed_.emplace(table.name(), std::move(result)).first->second;
  }

  Table table(const Group& group) {
    Table result;
    const Attribute* values = group.attribute("values");
    if (!values) throw Error(group.where, group.type + " has no values");
    std::vector<std::vector<double>> rows = table_values(*values);

    // scalar table
    if (group.name() == "scalar") {
      if (rows.size() != 1 || rows[0].size() != 1)
        throw Error(values->where, group.type + " on the scalar template needs one value");
      result.values.push_back(rows[0][0] * time_unit_);
      return result;
    }

    // axes: the table's own index overrides the template's
    const Template& shape = find_template(group);
    const char* index_names[] = {"index_1", "index_2"};
    for (std::size_t i = 0; i < shape.variables.size(); ++i) {
      Axis axis;
      axis.variable = shape.variables[i];
      const Attribute* own = group.attribute(index_names[i]);
      std::vector<double> points = own ? number_list(own->values.at(0), own->where) : shape.indices[i];
      if (points.empty()) throw Error(group.where, group.type + " has no " + index_names[i]);
      for (std::size_t k = 1; k < points.size(); ++k)
        if (!(points[k] > points[k - 1]))
          throw Error(own ? own->where : group.where,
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
      throw Error(values->where, group.type + " has " + std::to_string(rows.size()) + " rows of " +
                                              std::to_string(rows[0].size()) + " values, its index needs " +
                                              std::to_string(expected_rows) + " rows of " +
                                              std::to_string(expected_columns));
    for (const auto& row : rows)
      for (double value : row) result.values.push_back(value * time_unit_);
    return result;
  }

  const Group& library_;
  double time_unit_ = 0;
  double capacitance_unit_ = 0;
  std::map<std::string, const Group*> templates_;
  std::map<std::string, Template> parsed_;
};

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

const std::array<Quantity, 10> quantities = {
    Quantity::cell_rise,           Quantity::cell_fall,           Quantity::rise_transition,
    Quantity::fall_transition,     Quantity::ocv_sigma_cell_rise, Quantity::ocv_sigma_cell_fall,
    Quantity::ocv_sigma_rise_transition, Quantity::ocv_sigma_fall_transition,
    Quantity::ocv_mean_shift_cell_rise,  Quantity::ocv_mean_shift_cell_fall};

// in the order of quantities
const std::array<const char*, 10> group_names = {
    "cell_rise",           "cell_fall",           "rise_transition",           "fall_transition",
    "ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition",
    "ocv_mean_shift_cell_rise", "ocv_mean_shift_cell_fall"};

std::string group_name(Quantity quantity) { return group_names.at(static_cast<std::size_t>(quantity)); }

std::optional<Quantity> find_quantity(std::string_view group) {
  for (Quantity quantity : quantities)
    if (group_name(quantity) == group) return quantity;
  return std::nullopt;
}

Edge output_edge(Quantity quantity) {
  for (Edge edge : {Edge::rise, Edge::fall})
    for (Quantity member : edge_quantities(edge))
      if (member == quantity) return edge;
  return Edge::fall;
}

Quantity delay_quantity(Edge output) { return output == Edge::rise ? Quantity::cell_rise : Quantity::cell_fall; }

Quantity slew_quantity(Edge output) {
  return output == Edge::rise ? Quantity::rise_transition : Quantity::fall_transition;
}

Quantity delay_sigma_quantity(Edge output) {
  return output == Edge::rise ? Quantity::ocv_sigma_cell_rise : Quantity::ocv_sigma_cell_fall;
}

Quantity slew_sigma_quantity(Edge output) {
  return output == Edge::rise ? Quantity::ocv_sigma_rise_transition : Quantity::ocv_sigma_fall_transition;
}

Quantity mean_shift_quantity(Edge output) {
  return output == Edge::rise ? Quantity::ocv_mean_shift_cell_rise : Quantity::ocv_mean_shift_cell_fall;
}

bool sigma_quantity(Quantity quantity) {
  for (Edge edge : {Edge::rise, Edge::fall})
    if (quantity == delay_sigma_quantity(edge) || quantity == slew_sigma_quantity(edge)) return true;
  return false;
}

std::array<Quantity, 5> edge_quantities(Edge output) {
  return {delay_quantity(output), slew_quantity(output), delay_sigma_quantity(output), slew_sigma_quantity(output),
          mean_shift_quantity(output)};
}

bool TimingGroup::relates(const std::string& pin) const {
  return std::find(related_pins.begin(), related_pins.end(), pin) != related_pins.end();
}

bool TimingGroup::combinational() const { return timing_type.empty() || timing_type == "combinational"; }

const Table* TimingGroup::table(Quantity quantity) const {
  auto found = tables.find(quantity);
  return found == tables.end() ? nullptr : &found->second;
}

const Table* TimingGroup::delay(Edge output) const { return table(delay_quantity(output)); }

const Table* TimingGroup::slew(Edge output) const { return table(slew_quantity(output)); }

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

const Thresholds& Library::thresholds() const {
  if (!thresholds_) throw Error(thresholds_where_, thresholds_fault_);
  return *thresholds_;
}

Library build_library(Group tree, const std::string& path) {
  Library library;
  library.path = path;
  library.tree = std::move(tree);
  Builder(library.tree).run(library);
  return library;
}

Library read_library(const std::string& path) { return build_library(read_file(path), path); }

}  // namespace idelcalc::liberty
