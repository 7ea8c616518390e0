#include "characterise/tables.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace idelcalc::characterise {

using liberty::Edge;
using liberty::Quantity;

void record(StateTables& tables, Edge output, const Point& point, double delay, double slew) {
  tables[liberty::delay_quantity(output)][point] = delay;
  tables[liberty::slew_quantity(output)][point] = slew;
}

bool simulated(const StateTables& tables, Edge output, const Point& point) {
  auto found = tables.find(liberty::delay_quantity(output));
  return found != tables.end() && found->second.count(point) > 0;
}

liberty::Table grid_table(const std::vector<double>& slews, const std::vector<double>& loads, const Samples& samples) {
  if (slews.size() < 2 || loads.size() < 2) throw std::logic_error("interpolation needs two points on each axis");
  std::vector<double> values;
  for (double slew : slews)
    for (double load : loads) {
      auto found = samples.find({slew, load});
      if (found == samples.end()) throw std::logic_error("grid point without a simulated value");
      values.push_back(found->second);
    }
  return liberty::Table::on_grid(slews, loads, std::move(values));
}

bool misses(double interpolated, double simulated, const MissBound& bound) {
  double allowed = std::max(std::fabs(simulated) * bound.percent / 100, bound.floor);
  return std::fabs(interpolated - simulated) > allowed;
}

std::vector<double> midpoints(const std::vector<double>& axis) {
  std::vector<double> out;
  for (size_t i = 0; i + 1 < axis.size(); ++i) out.push_back((axis[i] + axis[i + 1]) / 2);
  return out;
}

std::vector<double> merged_axis(std::vector<double> axis, const std::vector<double>& added) {
  axis.insert(axis.end(), added.begin(), added.end());
  std::sort(axis.begin(), axis.end());
  axis.erase(std::unique(axis.begin(), axis.end()), axis.end());
  return axis;
}

Refinement decide_refinement(const std::vector<double>& slews, const std::vector<double>& loads,
                             const std::vector<double>& slew_candidates, const std::vector<double>& load_candidates,
                             const std::vector<const Samples*>& tables, const MissBound& bound) {
  auto all_slews = merged_axis(slews, slew_candidates);
  auto all_loads = merged_axis(loads, load_candidates);
  auto is_slew_candidate = [&](double s) {
    return std::find(slew_candidates.begin(), slew_candidates.end(), s) != slew_candidates.end();
  };
  auto is_load_candidate = [&](double l) {
    return std::find(load_candidates.begin(), load_candidates.end(), l) != load_candidates.end();
  };
  std::vector<liberty::Table> grids;
  for (const Samples* table : tables) grids.push_back(grid_table(slews, loads, *table));

  std::vector<double> slew_miss, load_miss;
  for (double s : all_slews)
    for (double l : all_loads) {
      bool on_slew = is_slew_candidate(s), on_load = is_load_candidate(l);
      if (!on_slew && !on_load) continue;
      bool missed = false;
      for (size_t k = 0; k < tables.size(); ++k) {
        auto found = tables[k]->find({s, l});
        if (found == tables[k]->end()) throw std::logic_error("candidate point without a simulated value");
        if (misses(grids[k].lookup(s, l), found->second, bound)) missed = true;
      }
      if (!missed) continue;
      if (on_slew) slew_miss.push_back(s);
      if (on_load) load_miss.push_back(l);
    }
  Refinement out;
  out.slews = merged_axis({}, slew_miss);
  out.loads = merged_axis({}, load_miss);
  return out;
}

size_t slowest_state(const std::vector<const StateTables*>& states, Edge output, const Point& point) {
  if (states.empty()) throw std::logic_error("no side state");
  size_t best = 0;
  double best_delay = -INFINITY;
  for (size_t i = 0; i < states.size(); ++i) {
    auto table = states[i]->find(liberty::delay_quantity(output));
    if (table == states[i]->end()) throw std::logic_error("side state without a delay table");
    auto found = table->second.find(point);
    if (found == table->second.end()) throw std::logic_error("side state without a value at a point");
    if (found->second > best_delay) {
      best_delay = found->second;
      best = i;
    }
  }
  return best;
}

StateTables slowest_table(const std::vector<const StateTables*>& states, Edge output) {
  if (states.empty()) throw std::logic_error("no side state");
  StateTables out;
  auto delays = states.front()->find(liberty::delay_quantity(output));
  if (delays == states.front()->end()) return out;
  for (const auto& [point, delay] : delays->second) {
    const StateTables& slowest = *states[slowest_state(states, output, point)];
    for (Quantity quantity : liberty::edge_quantities(output)) {
      auto table = slowest.find(quantity);
      if (table == slowest.end()) continue;
      auto found = table->second.find(point);
      if (found == table->second.end()) throw std::logic_error("side state without a value at a point");
      out[quantity][point] = found->second;
    }
  }
  return out;
}

}  // namespace idelcalc::characterise
