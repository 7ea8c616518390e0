#pragma once

#include <vector>

namespace idelcalc::timing {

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
  std::vector<double> values;  // seconds, row major with the last axis fastest

  double lookup(double slew, double load) const;

  // an axis point is inside, so the last index value is the last value without a mark
  GridPlace place(double slew, double load) const;
};

}  // namespace idelcalc::timing
