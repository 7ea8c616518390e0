#pragma once

#include <cstddef>
#include <map>
#include <utility>
#include <vector>

namespace idelcalc::characterise {

using Point = std::pair<double, double>;  // slew, load in seconds and farads

struct Measured {
  double delay = 0;
  double slew = 0;
};

using PointValues = std::map<Point, Measured>;

// bilinear on the grid, extrapolating from the end intervals
double interpolate(const std::vector<double>& slews, const std::vector<double>& loads, const PointValues& values,
                   double slew, double load, bool delay);

// the project's refinement bound: half of signoff's 5 % or 2 ps
struct MissBound {
  double percent = 2.5;
  double floor = 1e-12;
};
bool misses(double interpolated, double simulated, const MissBound& bound = {});

std::vector<double> midpoints(const std::vector<double>& axis);

struct Refinement {
  std::vector<double> slews;  // candidates that join the index
  std::vector<double> loads;
};

// candidates miss when any table of any state misses at any simulated point on their line; the
// tables of delay_only are judged on their delay alone
Refinement decide_refinement(const std::vector<double>& slews, const std::vector<double>& loads,
                             const std::vector<double>& slew_candidates, const std::vector<double>& load_candidates,
                             const std::vector<const PointValues*>& tables, const MissBound& bound = {},
                             const std::vector<const PointValues*>& delay_only = {});

// index of the state whose delay is largest at the point; the first on a tie
size_t slowest_state(const std::vector<const PointValues*>& states, const Point& point);

// the table of a default group: at every point the values of the state whose delay is largest there
PointValues slowest_table(const std::vector<const PointValues*>& states);

std::vector<double> merged_axis(std::vector<double> axis, const std::vector<double>& added);

}  // namespace idelcalc::characterise
