#pragma once

#include <cstddef>
#include <map>
#include <utility>
#include <vector>

#include "liberty/library.h"

namespace idelcalc::characterise {

using Point = std::pair<double, double>;  // slew, load in seconds and farads

// the simulated values of one table, by point
using Samples = std::map<Point, double>;

// the tables of one side state of an arc, by quantity
using StateTables = std::map<liberty::Quantity, Samples>;

// the delay and the derated slew of one point of one output edge
void record(StateTables& tables, liberty::Edge output, const Point& point, double delay, double slew);

// whether the output edge's delay at the point is known
bool simulated(const StateTables& tables, liberty::Edge output, const Point& point);

// the samples on the grid as a table of the calculator's lookup; every grid point must be simulated
liberty::Table grid_table(const std::vector<double>& slews, const std::vector<double>& loads, const Samples& samples);

// a lookup misses a simulated value when it is off by more than percent of it and by more than floor
struct MissBound {
  double percent;
  double floor;  // seconds
};
bool misses(double interpolated, double simulated, const MissBound& bound);

std::vector<double> midpoints(const std::vector<double>& axis);

struct Refinement {
  std::vector<double> slews;  // candidates that join the index
  std::vector<double> loads;
};

// candidates miss when any of the tables, looked up on the grid, misses at any simulated point on
// their line
Refinement decide_refinement(const std::vector<double>& slews, const std::vector<double>& loads,
                             const std::vector<double>& slew_candidates, const std::vector<double>& load_candidates,
                             const std::vector<const Samples*>& tables, const MissBound& bound);

// index of the state whose delay of the output edge is largest at the point; the first on a tie
size_t slowest_state(const std::vector<const StateTables*>& states, liberty::Edge output, const Point& point);

// the tables of a default group for one output edge: at every point every quantity of that edge
// from the state whose delay is largest there
StateTables slowest_table(const std::vector<const StateTables*>& states, liberty::Edge output);

std::vector<double> merged_axis(std::vector<double> axis, const std::vector<double>& added);

}  // namespace idelcalc::characterise
