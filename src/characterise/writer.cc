#include "characterise/writer.h"

#include <algorithm>
#include <cstdio>
#include <cmath>
#include <cstdint>
#include <map>
#include <sstream>
#include <stdexcept>

namespace idelcalc::characterise {

namespace {

// the index of a pair's tables as template index text
struct TemplateIndex {
  std::string slews;
  std::string loads;
  size_t slew_count = 0;
  size_t load_count = 0;
};

// named by size and a hash of the index text, so that cell files written apart agree on the name of
// one grid and differ on two grids of one size
std::string template_name(const TemplateIndex& index) {
  std::uint32_t hash = 2166136261u;
  for (char c : index.slews + ";" + index.loads) {
    hash ^= static_cast<unsigned char>(c);
    hash *= 16777619u;
  }
  char text[16];
  std::snprintf(text, sizeof text, "%08x", hash);
  return "delay_template_" + std::to_string(index.slew_count) + "x" + std::to_string(index.load_count) + "_" + text;
}

// every unquoted number of the kit's header in the written form
void rewrite_numbers(liberty::Group& group) {
  for (auto& attribute : group.attributes)
    for (auto& value : attribute.values)
      if (!value.quoted && value.is_number()) value.text = written_number(value.number());
  for (auto& child : group.groups) rewrite_numbers(child);
}

// a table's own index, in the corner's units by its variables; every value is a time
void add_table(liberty::Group& timing, liberty::Quantity quantity, const liberty::Table& table, const Corner& corner,
               const std::string& template_name) {
  liberty::Group& group = timing.add_group(liberty::group_name(quantity), {template_name});
  if (liberty::sigma_quantity(quantity)) group.set("sigma_type", "early_and_late", false);
  const char* names[] = {"index_1", "index_2"};
  for (size_t k = 0; k < table.axes.size() && k < 2; ++k) {
    const liberty::Axis& axis = table.axes[k];
    double unit = axis.variable == liberty::Variable::input_slew ? corner.time_unit : corner.capacitance_unit;
    group.add_complex(names[k], {{joined(axis.points, unit), true}});
  }
  size_t columns = table.axes.empty() ? 1 : table.axes.back().points.size();
  std::vector<liberty::Value> rows;
  for (size_t start = 0; start < table.values.size(); start += columns) {
    std::vector<double> row(table.values.begin() + start, table.values.begin() + start + columns);
    rows.push_back({joined(row, corner.time_unit), true});
  }
  group.add_complex("values", rows);
}

// every quantity the states hold, rise first, each point from the state whose delay is largest there
void add_tables(liberty::Group& timing, const PairTables& tables, const Corner& corner, const std::string& name,
                const std::vector<size_t>& states) {
  for (liberty::Edge edge : {liberty::Edge::rise, liberty::Edge::fall}) {
    std::vector<const StateTables*> candidates;
    for (size_t state : states) candidates.push_back(&tables.values.at(state));
    StateTables slowest = slowest_table(candidates, edge);
    for (liberty::Quantity quantity : liberty::edge_quantities(edge)) {
      auto samples = slowest.find(quantity);
      bool nominal = quantity == liberty::delay_quantity(edge) || quantity == liberty::slew_quantity(edge);
      if (samples == slowest.end() && nominal)
        throw std::logic_error("a table pair has no " + liberty::group_name(quantity) + " values");
      if (samples == slowest.end()) continue;
      add_table(timing, quantity, grid_table(tables.slews, tables.loads, samples->second), corner, name);
    }
  }
}

// the comment goes first, ahead of the kit's header
void set_comment(liberty::Group& library, const std::string& command) {
  library.attributes.erase(std::remove_if(library.attributes.begin(), library.attributes.end(),
                                          [](const liberty::Attribute& a) { return a.name == "comment"; }),
                           library.attributes.end());
  library.attributes.insert(library.attributes.begin(),
                            liberty::Attribute{"comment", false, {{generated_by(command), true}}, {}});
}

liberty::Group without_comment(const liberty::Group& library) {
  liberty::Group bare = library;
  bare.groups.clear();
  for (const auto& group : library.groups)
    if (group.type != "cell" && group.type != "lu_table_template") bare.groups.push_back(group);
  bare.attributes.erase(std::remove_if(bare.attributes.begin(), bare.attributes.end(),
                                       [](const liberty::Attribute& a) { return a.name == "comment"; }),
                        bare.attributes.end());
  return bare;
}

std::string pg_pin_of(const Kit& kit, const std::string& type) {
  for (const auto& supply : kit.supplies)
    if (supply.pg_type == type) return supply.pin;
  throw std::runtime_error(kit.description_file + ": no supply of pg_type " + type);
}

}  // namespace

std::string joined(const std::vector<double>& values, double scale) {
  std::string out;
  for (double value : values) out += (out.empty() ? "" : ", ") + written_number(value / scale);
  return out;
}

std::string written_number(double value) {
  if (!std::isfinite(value)) throw std::runtime_error("a number of a written library is not finite");
  if (value == 0) value = 0;  // no -0
  char text[32];
  std::snprintf(text, sizeof text, "%.7g", value);
  return text;
}

std::string generated_by(const std::string& command) {
  if (command.empty() || command.find_first_of("\"\\\n") != std::string::npos)
    throw std::logic_error("the command of a written library is empty or cannot stand in a Liberty string");
  return "Generated by " + command;
}

liberty::Group library_header(const Corner& corner, const std::string& command) {
  liberty::Group library = corner.header;
  rewrite_numbers(library);
  set_comment(library, command);
  return library;
}

std::string grid_template(liberty::Group& library, const std::vector<double>& slews, const std::vector<double>& loads,
                          const Corner& corner) {
  if (slews.empty() || loads.empty()) throw std::logic_error(library.name() + ": a table grid has no index");
  TemplateIndex index{joined(slews, corner.time_unit), joined(loads, corner.capacitance_unit), slews.size(),
                      loads.size()};
  std::string name = template_name(index);

  // a name taken by another grid, as a merged file may bring, would put the tables on the wrong index
  if (const liberty::Group* known = library.child("lu_table_template", name)) {
    const liberty::Attribute* slew_index = known->attribute("index_1");
    const liberty::Attribute* load_index = known->attribute("index_2");
    if (!slew_index || !load_index || slew_index->values.size() != 1 || load_index->values.size() != 1 ||
        slew_index->values[0].text != index.slews || load_index->values[0].text != index.loads)
      throw liberty::Error(known->where, "lu_table_template " + name + " stands for another grid than (" + index.slews +
                                             "; " + index.loads + ")");
    return name;
  }

  // templates go ahead of the cells
  liberty::Group lookup_template;
  lookup_template.type = "lu_table_template";
  lookup_template.names = {name};
  lookup_template.set("variable_1", "input_net_transition", false);
  lookup_template.set("variable_2", "total_output_net_capacitance", false);
  lookup_template.add_complex("index_1", {{index.slews, true}});
  lookup_template.add_complex("index_2", {{index.loads, true}});
  auto cell = std::find_if(library.groups.begin(), library.groups.end(),
                           [](const liberty::Group& group) { return group.type == "cell"; });
  library.groups.insert(cell, std::move(lookup_template));
  return name;
}

void add_grid_table(liberty::Group& timing, liberty::Quantity quantity, const liberty::Table& table,
                    const Corner& corner, const std::string& template_name) {
  add_table(timing, quantity, table, corner, template_name);
}

std::string header_text(const liberty::Group& library) {
  std::ostringstream text;
  liberty::write(text, without_comment(library));
  return text.str();
}

liberty::Group cell_library(const Kit& kit, const Corner& corner, const CellJob& job, const std::string& command) {
  if (!job.failure.empty()) throw std::logic_error(job.cell + " failed and has no library");
  liberty::Group library = library_header(corner, command);

  // one template per table index, the kit's grid with the values refinement added; ABC's Liberty
  // reader aborts on a table whose index differs in size from its template's
  std::vector<std::string> names;
  for (const auto& tables : job.tables) {
    if (tables.slews.empty() || tables.loads.empty()) throw std::logic_error(job.cell + ": a table pair has no index");
    names.push_back(grid_template(library, tables.slews, tables.loads, corner));
  }
  if (names.size() != job.arcs.size()) throw std::logic_error(job.cell + ": arcs and table pairs differ in number");

  liberty::Group& cell = library.add_group("cell", {job.cell});
  cell.set("area", written_number(job.area), false);
  for (const auto& supply : kit.supplies) {
    liberty::Group& pg = cell.add_group("pg_pin", {supply.pin});
    pg.set("pg_type", supply.pg_type, false);
    pg.set("voltage_name", supply.pin, false);
  }
  const std::string power = pg_pin_of(kit, "primary_power");
  const std::string ground = pg_pin_of(kit, "primary_ground");

  for (const auto& input : job.pins.inputs) {
    liberty::Group& pin = cell.add_group("pin", {input});
    pin.set("direction", "input", false);
    pin.set("related_power_pin", power, false);
    pin.set("related_ground_pin", ground, false);
    auto found = job.capacitance.find(input);
    if (found == job.capacitance.end()) throw std::runtime_error(job.cell + ": no capacitance for " + input);
    double fall = found->second[0] / corner.capacitance_unit;
    double rise = found->second[1] / corner.capacitance_unit;
    pin.set("capacitance", written_number((rise + fall) / 2), false);
    pin.set("rise_capacitance", written_number(rise), false);
    pin.set("fall_capacitance", written_number(fall), false);
  }

  for (const auto& output : job.pins.outputs) {
    liberty::Group& pin = cell.add_group("pin", {output});
    pin.set("direction", "output", false);
    pin.set("function", job.functions.at(output), true);
    pin.set("related_power_pin", power, false);
    pin.set("related_ground_pin", ground, false);
    double largest = 0;
    for (size_t pair = 0; pair < job.arcs.size(); ++pair)
      if (job.arcs[pair].output == output) largest = std::max(largest, job.tables[pair].loads.back());
    if (largest > 0) pin.set("max_capacitance", written_number(largest / corner.capacitance_unit), false);

    for (size_t pair = 0; pair < job.arcs.size(); ++pair) {
      const ArcPair& arc = job.arcs[pair];
      if (arc.output != output) continue;
      const PairTables& tables = job.tables[pair];

      for (size_t state = 0; state < arc.states.size(); ++state) {
        const SideState& side = arc.states[state];
        if (side.levels.empty()) continue;
        liberty::Group& timing = pin.add_group("timing");
        timing.set("related_pin", arc.input, true);
        timing.set("timing_sense", side.positive ? "positive_unate" : "negative_unate", false);
        timing.set("timing_type", "combinational", false);
        timing.set("when", side.when(), true);
        timing.set("sdf_cond", side.sdf_cond(), true);
        add_tables(timing, tables, corner, names[pair], {state});
      }

      // one default group per sense with the slowest state at every point
      for (bool positive : {true, false}) {
        std::vector<size_t> states;
        for (size_t state = 0; state < arc.states.size(); ++state)
          if (arc.states[state].positive == positive) states.push_back(state);
        if (states.empty()) continue;
        liberty::Group& timing = pin.add_group("timing");
        timing.set("related_pin", arc.input, true);
        timing.set("timing_sense", positive ? "positive_unate" : "negative_unate", false);
        timing.set("timing_type", "combinational", false);
        add_tables(timing, tables, corner, names[pair], states);
      }
    }
  }
  return library;
}

liberty::Group merge_libraries(const std::vector<liberty::Library>& libraries, const std::string& command) {
  if (libraries.empty()) throw std::runtime_error("no cell library to merge");
  liberty::Group merged = without_comment(libraries.front().tree);

  std::string header = header_text(merged);
  set_comment(merged, command);
  std::vector<std::pair<std::string, size_t>> cells;
  for (size_t i = 0; i < libraries.size(); ++i) {
    if (header_text(libraries[i].tree) != header)
      throw std::runtime_error(libraries[i].path + ": header differs from " + libraries.front().path);
    if (libraries[i].cells.empty()) throw std::runtime_error(libraries[i].path + ": holds no cell");
    for (const auto& cell : libraries[i].cells) cells.push_back({cell.name, i});
  }

  // a name holds one grid in every file
  std::map<std::string, std::pair<std::string, size_t>> seen;
  for (size_t i = 0; i < libraries.size(); ++i)
    for (const auto& group : libraries[i].tree.groups) {
      if (group.type != "lu_table_template") continue;
      std::ostringstream text;
      liberty::write(text, group);
      auto [known, added] = seen.emplace(group.name(), std::make_pair(text.str(), i));
      if (added)
        merged.groups.push_back(group);
      else if (known->second.first != text.str())
        throw std::runtime_error(libraries[i].path + ": lu_table_template " + group.name() + " differs from the one in " +
                                 libraries[known->second.second].path);
    }
  std::stable_sort(cells.begin(), cells.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
  for (size_t i = 1; i < cells.size(); ++i)
    if (cells[i].first == cells[i - 1].first)
      throw std::runtime_error(libraries[cells[i].second].path + ": cell " + cells[i].first + " is also in " +
                               libraries[cells[i - 1].second].path);
  for (const auto& [name, file] : cells) merged.groups.push_back(*libraries[file].tree.child("cell", name));
  return merged;
}

}  // namespace idelcalc::characterise
