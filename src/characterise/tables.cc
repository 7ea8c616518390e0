#include "characterise/tables.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace idelcalc::characterise {

namespace {

size_t lower_interval(const std::vector<double>& axis, double value) {
  if (axis.size() < 2) return 0;
  size_t index = 0;
  while (index + 2 < axis.size() && axis[index + 1] <= value) ++index;
  return index;
}

double at(const PointValues& values, double slew, double load, bool delay) {
  auto found = values.find({slew, load});
  if (found == values.end()) throw std::logic_error("grid point without a simulated value");
  return delay ? found->second.delay : found->second.slew;
}

}  // namespace

double interpolate(const std::vector<double>& slews, const std::vector<double>& loads, const PointValues& values,
                   double slew, double load, bool delay) {
  size_t i = lower_interval(slews, slew);
  size_t j = lower_interval(loads, load);
  if (slews.size() < 2 || loads.size() < 2) throw std::logic_error("interpolation needs two points on each axis");
  double s0 = slews[i], s1 = slews[i + 1], l0 = loads[j], l1 = loads[j + 1];
  double x = (slew - s0) / (s1 - s0);
  double y = (load - l0) / (l1 - l0);
  double v00 = at(values, s0, l0, delay), v01 = at(values, s0, l1, delay);
  double v10 = at(values, s1, l0, delay), v11 = at(values, s1, l1, delay);
  return (1 - x) * (1 - y) * v00 + (1 - x) * y * v01 + x * (1 - y) * v10 + x * y * v11;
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
                             const std::vector<const PointValues*>& tables, const MissBound& bound,
                             const std::vector<const PointValues*>& delay_only) {
  auto all_slews = merged_axis(slews, slew_candidates);
  auto all_loads = merged_axis(loads, load_candidates);
  auto is_slew_candidate = [&](double s) {
    return std::find(slew_candidates.begin(), slew_candidates.end(), s) != slew_candidates.end();
  };
  auto is_load_candidate = [&](double l) {
    return std::find(load_candidates.begin(), load_candidates.end(), l) != load_candidates.end();
  };

  std::vector<double> slew_miss, load_miss;
  for (double s : all_slews)
    for (double l : all_loads) {
      bool on_slew = is_slew_candidate(s), on_load = is_load_candidate(l);
      if (!on_slew && !on_load) continue;
      bool missed = false;
      auto judge = [&](const PointValues& table, bool with_slew) {
        auto found = table.find({s, l});
        if (found == table.end()) throw std::logic_error("candidate point without a simulated value");
        for (bool delay : {true, false}) {
          if (!delay && !with_slew) continue;
          double simulated = delay ? found->second.delay : found->second.slew;
          if (misses(interpolate(slews, loads, table, s, l, delay), simulated, bound)) missed = true;
        }
      };
      for (const auto* table : tables) judge(*table, true);
      for (const auto* table : delay_only) judge(*table, false);
      if (!missed) continue;
      if (on_slew) slew_miss.push_back(s);
      if (on_load) load_miss.push_back(l);
    }
  Refinement out;
  out.slews = merged_axis({}, slew_miss);
  out.loads = merged_axis({}, load_miss);
  return out;
}

size_t slowest_state(const std::vector<const PointValues*>& states, const Point& point) {
  if (states.empty()) throw std::logic_error("no side state");
  size_t best = 0;
  double best_delay = -INFINITY;
  for (size_t i = 0; i < states.size(); ++i) {
    auto found = states[i]->find(point);
    if (found == states[i]->end()) throw std::logic_error("side state without a value at a point");
    if (found->second.delay > best_delay) {
      best_delay = found->second.delay;
      best = i;
    }
  }
  return best;
}

PointValues slowest_table(const std::vector<const PointValues*>& states) {
  if (states.empty()) throw std::logic_error("no side state");
  PointValues out;
  for (const auto& [point, value] : *states.front()) out[point] = states[slowest_state(states, point)]->at(point);
  return out;
}

}  // namespace idelcalc::characterise
