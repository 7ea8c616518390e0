#include "characterise/writer.h"

#include <algorithm>
#include <cstdio>
#include <functional>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace idelcalc::characterise {

namespace {

// seven significant digits, as ngspice prints its measures
std::string number(double value) {
  if (!std::isfinite(value)) throw std::runtime_error("a table value is not finite");
  char text[32];
  std::snprintf(text, sizeof text, "%.7g", value);
  return text;
}

std::string joined(const std::vector<double>& values, double scale) {
  std::string out;
  for (double value : values) out += (out.empty() ? "" : ", ") + number(value / scale);
  return out;
}

std::string template_name(size_t slews, size_t loads) {
  return "delay_template_" + std::to_string(slews) + "x" + std::to_string(loads);
}

void add_table(liberty::Group& timing, const std::string& type, const PairTables& tables, const Corner& corner,
               const std::function<double(double, double)>& value) {
  liberty::Group& table = timing.add_group(type, {template_name(tables.slews.size(), tables.loads.size())});
  table.add_complex("index_1", {{joined(tables.slews, corner.time_unit), true}});
  table.add_complex("index_2", {{joined(tables.loads, corner.capacitance_unit), true}});
  std::vector<liberty::Value> rows;
  for (double slew : tables.slews) {
    std::vector<double> row;
    for (double load : tables.loads) row.push_back(value(slew, load));
    rows.push_back({joined(row, corner.time_unit), true});
  }
  table.add_complex("values", rows);
}

const Measured& lookup(const PointValues& values, double slew, double load) {
  auto found = values.find({slew, load});
  if (found == values.end()) throw std::logic_error("table point was not simulated");
  return found->second;
}

void add_tables(liberty::Group& timing, const PairTables& tables, const Corner& corner,
                const std::vector<size_t>& states) {
  for (int rise = 1; rise >= 0; --rise) {
    std::vector<const PointValues*> candidates;
    for (size_t state : states) candidates.push_back(&tables.values[state][rise]);
    auto pick = [&](double slew, double load) -> const Measured& {
      return lookup(*candidates[slowest_state(candidates, {slew, load})], slew, load);
    };
    add_table(timing, rise ? "cell_rise" : "cell_fall", tables, corner,
              [&](double s, double l) { return pick(s, l).delay; });
    add_table(timing, rise ? "rise_transition" : "fall_transition", tables, corner,
              [&](double s, double l) { return pick(s, l).slew; });
  }
}

std::string pg_pin_of(const Kit& kit, const std::string& type) {
  for (const auto& supply : kit.supplies)
    if (supply.pg_type == type) return supply.pin;
  throw std::runtime_error(kit.description_file + ": no supply of pg_type " + type);
}

}  // namespace

liberty::Group cell_library(const Kit& kit, const Corner& corner, const CellJob& job) {
  if (!job.failure.empty()) throw std::logic_error(job.cell + " failed and has no library");
  liberty::Group library = corner.header;

  std::set<std::pair<size_t, size_t>> sizes;
  for (const auto& tables : job.tables) sizes.insert({tables.slews.size(), tables.loads.size()});
  for (auto [slews, loads] : sizes) {
    liberty::Group& lookup_template = library.add_group("lu_table_template", {template_name(slews, loads)});
    lookup_template.set("variable_1", "input_net_transition", false);
    lookup_template.set("variable_2", "total_output_net_capacitance", false);
    std::vector<double> first, second;
    for (size_t i = 1; i <= slews; ++i) first.push_back(static_cast<double>(i));
    for (size_t i = 1; i <= loads; ++i) second.push_back(static_cast<double>(i));
    lookup_template.add_complex("index_1", {{joined(first, 1), true}});
    lookup_template.add_complex("index_2", {{joined(second, 1), true}});
  }

  liberty::Group& cell = library.add_group("cell", {job.cell});
  cell.set("area", number(job.area), false);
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
    pin.set("capacitance", number((rise + fall) / 2), false);
    pin.set("rise_capacitance", number(rise), false);
    pin.set("fall_capacitance", number(fall), false);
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
    if (largest > 0) pin.set("max_capacitance", number(largest / corner.capacitance_unit), false);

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
        add_tables(timing, tables, corner, {state});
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
        add_tables(timing, tables, corner, states);
      }
    }
  }
  return library;
}

liberty::Group merge_libraries(const std::vector<liberty::Group>& libraries, const std::vector<std::string>& files) {
  if (libraries.empty()) throw std::runtime_error("no cell library to merge");
  liberty::Group merged = libraries.front();
  merged.groups.clear();
  for (const auto& group : libraries.front().groups)
    if (group.type != "cell" && group.type != "lu_table_template") merged.groups.push_back(group);

  std::ostringstream header;
  liberty::Group bare = merged;
  liberty::write(header, bare);
  std::vector<std::pair<std::string, size_t>> cells;
  std::vector<std::pair<const liberty::Group*, size_t>> templates;
  for (size_t i = 0; i < libraries.size(); ++i) {
    liberty::Group other = libraries[i];
    other.groups.clear();
    for (const auto& group : libraries[i].groups)
      if (group.type != "cell" && group.type != "lu_table_template") other.groups.push_back(group);
    std::ostringstream text;
    liberty::write(text, other);
    if (text.str() != header.str())
      throw std::runtime_error(files[i] + ": header differs from " + files.front());
    size_t held = cells.size();
    for (const auto& group : libraries[i].groups) {
      if (group.type == "cell") cells.push_back({group.name(), i});
      if (group.type == "lu_table_template") templates.push_back({&group, i});
    }
    if (cells.size() == held) throw std::runtime_error(files[i] + ": holds no cell");
  }

  // a template name stands for its index, so two of one name must be equal
  std::map<std::string, std::pair<std::string, size_t>> seen;
  for (const auto& [group, file] : templates) {
    std::ostringstream text;
    liberty::write(text, *group);
    auto [found, added] = seen.insert({group->name(), {text.str(), file}});
    if (added) merged.groups.push_back(*group);
    else if (found->second.first != text.str())
      throw std::runtime_error(files[file] + ": lu_table_template " + group->name() + " differs from the one in " +
                               files[found->second.second]);
  }
  std::stable_sort(cells.begin(), cells.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
  for (size_t i = 1; i < cells.size(); ++i)
    if (cells[i].first == cells[i - 1].first)
      throw std::runtime_error(files[cells[i].second] + ": cell " + cells[i].first + " is also in " +
                               files[cells[i - 1].second]);
  for (const auto& [name, file] : cells) merged.groups.push_back(*libraries[file].child("cell", name));
  return merged;
}

}  // namespace idelcalc::characterise
