#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "characterise/tables.h"
#include "liberty/table.h"

using namespace idelcalc;

namespace {

// a table with curvature on both axes and a different offset at every point, so that the four
// corners of every cell differ and a neighbouring cell extends to a different value
const std::vector<double> slews = {1, 2, 4, 7};
const std::vector<double> loads = {0.5, 1.5, 3, 6};

double delay_at(size_t i, size_t j) {
  double x = slews[i], y = loads[j];
  return x * x + 3 * y * y + x * y * y + 0.013 * (4 * i + j);
}

double slew_at(size_t i, size_t j) {
  double x = slews[i], y = loads[j];
  return 2 * x + y * y * std::sqrt(x) - 0.007 * (3 * j + i);
}

// bilinear over the corners of cell (i, j), extended past its edges
double bilinear(double (*value)(size_t, size_t), size_t i, size_t j, double x, double y) {
  double t = (x - slews[i]) / (slews[i + 1] - slews[i]);
  double u = (y - loads[j]) / (loads[j + 1] - loads[j]);
  return (1 - t) * (1 - u) * value(i, j) + (1 - t) * u * value(i, j + 1) + t * (1 - u) * value(i + 1, j) +
         t * u * value(i + 1, j + 1);
}

struct Probe {
  std::string name;
  double slew, load;
  size_t cell_slew, cell_load;  // the cell that must be chosen
};

// cell 1 of 3 is a middle one, cell 2 the last; below the first index the first cell extends, above
// the last index the last cell
const std::vector<Probe> probes = {
    {"middle cell off the grid on both axes", 3.1, 2.2, 1, 1},
    {"last interval on both axes", 5.5, 4.5, 2, 2},
    {"middle slew, last load interval", 2.6, 5.2, 1, 2},
    {"below the first index on both axes", 0.4, 0.2, 0, 0},
    {"above the last index on both axes", 9.5, 8.0, 2, 2},
    {"below on slew, above on load", 0.4, 8.0, 0, 2},
    {"above on slew, below on load", 9.5, 0.2, 2, 0},
    {"middle cell, below on load", 3.1, 0.2, 1, 0},
    {"exactly on the last index on both axes", 7, 6, 2, 2},
};

// the expected value must differ from that of every neighbouring cell, or a wrong choice would pass
void expect_other_cells_differ(double (*value)(size_t, size_t), const Probe& probe) {
  double expected = bilinear(value, probe.cell_slew, probe.cell_load, probe.slew, probe.load);
  for (int di = -1; di <= 1; ++di)
    for (int dj = -1; dj <= 1; ++dj) {
      int i = static_cast<int>(probe.cell_slew) + di, j = static_cast<int>(probe.cell_load) + dj;
      if ((di == 0 && dj == 0) || i < 0 || j < 0 || i > 2 || j > 2) continue;
      EXPECT_GT(std::fabs(bilinear(value, i, j, probe.slew, probe.load) - expected), 1e-3)
          << probe.name << ": cell " << i << ", " << j << " gives the same value";
    }
}

// the refinement's samples of one quantity
characterise::Samples samples(double (*value)(size_t, size_t)) {
  characterise::Samples values;
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) values[{slews[i], loads[j]}] = value(i, j);
  return values;
}

liberty::Table library_table(double (*value)(size_t, size_t), bool load_first) {
  liberty::Table table;
  liberty::Axis slew_axis{liberty::Variable::input_slew, slews};
  liberty::Axis load_axis{liberty::Variable::load, loads};
  table.axes = load_first ? std::vector<liberty::Axis>{load_axis, slew_axis}
                          : std::vector<liberty::Axis>{slew_axis, load_axis};
  if (load_first) {
    for (size_t j = 0; j < loads.size(); ++j)
      for (size_t i = 0; i < slews.size(); ++i) table.values.push_back(value(i, j));
  } else {
    for (size_t i = 0; i < slews.size(); ++i)
      for (size_t j = 0; j < loads.size(); ++j) table.values.push_back(value(i, j));
  }
  return table;
}

}  // namespace

TEST(Interpolation, EveryProbeSeparatesItsCellFromTheNeighbours) {
  for (const auto& probe : probes) {
    expect_other_cells_differ(delay_at, probe);
    expect_other_cells_differ(slew_at, probe);
  }
}

// the table the refinement builds from its samples, delay and slew
TEST(Interpolation, RefinementTableChoosesTheCellOffTheGridAndBeyond) {
  liberty::Table delays = characterise::grid_table(slews, loads, samples(delay_at));
  liberty::Table slew_table = characterise::grid_table(slews, loads, samples(slew_at));
  for (const auto& probe : probes) {
    double delay = bilinear(delay_at, probe.cell_slew, probe.cell_load, probe.slew, probe.load);
    double slew = bilinear(slew_at, probe.cell_slew, probe.cell_load, probe.slew, probe.load);
    EXPECT_NEAR(delays.lookup(probe.slew, probe.load), delay, 1e-9) << probe.name;
    EXPECT_NEAR(slew_table.lookup(probe.slew, probe.load), slew, 1e-9) << probe.name;
  }
}

// the lookup on a table read from Liberty, with either variable first
TEST(Interpolation, CalculatorTableChoosesTheCellOffTheGridAndBeyond) {
  for (bool load_first : {false, true}) {
    liberty::Table delay = library_table(delay_at, load_first);
    liberty::Table slew = library_table(slew_at, load_first);
    for (const auto& probe : probes) {
      std::string where = probe.name + (load_first ? ", load first" : ", slew first");
      EXPECT_NEAR(delay.lookup(probe.slew, probe.load),
                  bilinear(delay_at, probe.cell_slew, probe.cell_load, probe.slew, probe.load), 1e-9)
          << where;
      EXPECT_NEAR(slew.lookup(probe.slew, probe.load),
                  bilinear(slew_at, probe.cell_slew, probe.cell_load, probe.slew, probe.load), 1e-9)
          << where;
    }
  }
}

// a value exactly on an inner index starts the cell above it, which gives the grid value
TEST(Interpolation, InnerIndexValueGivesTheGridValue) {
  liberty::Table delay = library_table(delay_at, false);
  EXPECT_EQ(characterise::grid_table(slews, loads, samples(delay_at)).lookup(2, 1.5), delay.lookup(2, 1.5));
  EXPECT_NEAR(delay.lookup(2, 1.5), delay_at(1, 1), 1e-12);
  EXPECT_NEAR(delay.lookup(4, 3), delay_at(2, 2), 1e-12);
}
