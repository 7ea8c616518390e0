#pragma once

#include <vector>

namespace idelcalc::liberty {

enum class Variable { input_slew, load };

// where a lookup value lies against an axis's index points
enum class Outside { none, below, above };

struct GridPlace {
  Outside slew = Outside::none;
  Outside load = Outside::none;

  bool inside() const { return slew == Outside::none && load == Outside::none; }
};

struct Axis {
  Variable variable = Variable::input_slew;
  std::vector<double> points;  // seconds or farads, increasing
};

// NLDM lookup as OpenSTA does it: each value is placed in the interval whose lower point is the
// last one not above it, clamped to the first and last interval, and the fraction is left
// unclamped, so that values off the grid are extrapolated from the end intervals
struct Table {
  std::vector<Axis> axes;      // none for a scalar table, else one or two
  std::vector<double> values;  // row major with the last axis fastest; seconds for the time tables

  // a table on input slew then load, values row by row
  static Table on_grid(std::vector<double> slews, std::vector<double> loads, std::vector<double> values);

  double lookup(double slew, double load) const;

  // an axis point is inside, so the last index value is the last value without a mark
  GridPlace place(double slew, double load) const;

  // the value stored at index point (first, second) of a two-axis table
  double at(std::size_t first, std::size_t second) const;
};

}  // namespace idelcalc::liberty
