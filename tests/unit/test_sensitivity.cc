#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/characteriser.h"
#include "characterise/pending.h"
#include "nokit_bench.h"
#include "sensitivity_standin.h"
#include "spice/measure.h"
#include "spice/netlist.h"
#include "testfiles.h"
#include "variation/combine.h"
#include "variation/sensitivity.h"
#include "variation/sensitivity_command.h"
#include "variation/shift.h"
#include "variation/shift_check.h"

using namespace idelcalc;
using namespace idelcalc::variation;
using standin::ps;
using standin::ff;
using standin::error_of;
using standin::has;

// combination of the one-sigma runs

// three devices with Delta +2, -1 and +0.5 ps and second-order shifts +0.3, -0.1 and +0.05 ps about
// a nominal of 30 ps, so that each run is nominal + second +/- Delta
TEST(SensitivityCombine, ThreeDevicesAgainstTheHandFigures) {
  std::vector<DeviceRuns> runs = {{'n', 32.3 * ps, 28.3 * ps}, {'p', 28.9 * ps, 30.9 * ps}, {'n', 30.55 * ps, 29.55 * ps}};
  Combination combination = combine(30 * ps, runs);
  ASSERT_EQ(combination.deltas.size(), 3u);
  ASSERT_EQ(combination.seconds.size(), 3u);
  EXPECT_NEAR(combination.deltas[0], 2 * ps, 1e-18);
  EXPECT_NEAR(combination.deltas[1], -1 * ps, 1e-18);
  EXPECT_NEAR(combination.deltas[2], 0.5 * ps, 1e-18);
  EXPECT_NEAR(combination.seconds[0], 0.3 * ps, 1e-18);
  EXPECT_NEAR(combination.seconds[1], -0.1 * ps, 1e-18);
  EXPECT_NEAR(combination.seconds[2], 0.05 * ps, 1e-18);
  EXPECT_EQ(combination.nominal, 30 * ps);

  // sqrt(4 + 1 + 0.25), |2 - 1 + 0.5| and 2 + 1 + 0.5 all differ
  double independent = std::sqrt(5.25) * ps, correlated = 1.5 * ps, magnitudes = 3.5 * ps;
  EXPECT_NEAR(combination.independent, independent, 1e-18);
  EXPECT_NEAR(combination.correlated, correlated, 1e-18);
  EXPECT_GT(std::fabs(combination.independent - magnitudes), 1 * ps);
  EXPECT_GT(std::fabs(combination.correlated - magnitudes), 1 * ps);
  EXPECT_GT(std::fabs(combination.independent - combination.correlated), 0.7 * ps);

  // 30 + 0.3 - 0.1 + 0.05
  EXPECT_NEAR(combination.mean, 30.25 * ps, 1e-18);
}

TEST(SensitivityCombine, NoNumberOrNoDeviceThrows) {
  std::vector<DeviceRuns> good = {{'n', 32 * ps, 28 * ps}, {'p', 29 * ps, 31 * ps}};
  EXPECT_NO_THROW(combine(30 * ps, good));
  EXPECT_THROW(combine(30 * ps, {}), std::invalid_argument);
  EXPECT_THROW(combine(NAN, good), std::invalid_argument);
  for (int device = 0; device < 2; ++device)
    for (bool plus : {true, false}) {
      std::vector<DeviceRuns> broken = good;
      (plus ? broken[device].plus : broken[device].minus) = NAN;
      EXPECT_THROW(combine(30 * ps, broken), std::invalid_argument) << device << (plus ? " plus" : " minus");
    }
  std::vector<DeviceRuns> infinite = good;
  infinite[1].minus = INFINITY;
  EXPECT_THROW(combine(30 * ps, infinite), std::invalid_argument);
  std::vector<DeviceRuns> channel = good;
  channel[0].channel = 'x';
  EXPECT_THROW(combine(30 * ps, channel), std::invalid_argument);
}

// ratios and picks

TEST(SensitivityCombine, SpreadRatioNeedsAMeanOfTenPicoseconds) {
  EXPECT_FALSE(spread_ratio(1 * ps, 9.999 * ps));
  ASSERT_TRUE(spread_ratio(1 * ps, 10 * ps));
  EXPECT_NEAR(*spread_ratio(1 * ps, 10 * ps), 0.3, 1e-12);
  EXPECT_NEAR(*spread_ratio(2 * ps, 40 * ps), 0.15, 1e-12);
  EXPECT_FALSE(spread_ratio(1 * ps, -20 * ps));
  EXPECT_THROW(spread_ratio(NAN, 20 * ps), std::invalid_argument);
  EXPECT_THROW(spread_ratio(1 * ps, NAN), std::invalid_argument);
}

TEST(SensitivityCombine, WorseOfInBothOrdersAndWithASideMissing) {
  Worse second = worse_of(0.1, 0.2);
  EXPECT_EQ(second.which, 1);
  EXPECT_EQ(*second.ratio, 0.2);
  Worse first = worse_of(0.2, 0.1);
  EXPECT_EQ(first.which, 0);
  EXPECT_EQ(*first.ratio, 0.2);

  Worse only_second = worse_of(std::nullopt, 0.1);
  EXPECT_EQ(only_second.which, 1);
  EXPECT_EQ(*only_second.ratio, 0.1);
  Worse only_first = worse_of(0.1, std::nullopt);
  EXPECT_EQ(only_first.which, 0);
  EXPECT_EQ(*only_first.ratio, 0.1);
  Worse neither = worse_of(std::nullopt, std::nullopt);
  EXPECT_EQ(neither.which, -1);
  EXPECT_FALSE(neither.ratio);

  EXPECT_EQ(worse_of(0.1, 0.1).which, 0);
}

TEST(SensitivityCombine, LargestContributorByMagnitudeInBothOrders) {
  EXPECT_EQ(largest_contributor({1 * ps, -3 * ps, 2 * ps}), 1u);
  EXPECT_EQ(largest_contributor({-3 * ps, 1 * ps, 2 * ps}), 0u);
  EXPECT_EQ(largest_contributor({2 * ps, -3 * ps}), 1u);
  EXPECT_EQ(largest_contributor({-3 * ps, 2 * ps}), 0u);
  EXPECT_EQ(largest_contributor({-2 * ps, 3 * ps}), 1u);
  EXPECT_EQ(largest_contributor({3 * ps, -2 * ps}), 0u);

  // a tie goes to the first, whatever the signs
  EXPECT_EQ(largest_contributor({1 * ps, 2 * ps, -2 * ps}), 1u);
  EXPECT_EQ(largest_contributor({1 * ps, -2 * ps, 2 * ps}), 1u);
  EXPECT_THROW(largest_contributor({}), std::invalid_argument);
}

// the unseen point and the read-back

namespace {

liberty::Table flat(double value) {
  return liberty::Table::on_grid({10 * ps, 170 * ps}, {1 * ff, 17 * ff}, {value, value, value, value});
}

const NamedPoint between{"unseen", 90 * ps, 9 * ff};

}  // namespace

// at 10 ps the 5 % bound (0.5 ps) is above the floor
TEST(SensitivityUnseen, FivePercentJustInsideAndJustPast) {
  for (double interpolated : {10.49, 9.51}) EXPECT_TRUE(check_unseen(flat(interpolated * ps), between, 10 * ps).holds) << interpolated;
  for (double interpolated : {10.51, 9.49}) EXPECT_FALSE(check_unseen(flat(interpolated * ps), between, 10 * ps).holds) << interpolated;
  UnseenCheck check = check_unseen(flat(10.49 * ps), between, 10 * ps);
  EXPECT_NEAR(check.interpolated, 10.49 * ps, 1e-24);
  EXPECT_EQ(check.simulated, 10 * ps);
}

// at 2 ps the floor of 0.2 ps is above 5 % (0.1 ps)
TEST(SensitivityUnseen, FloorJustInsideAndJustPast) {
  for (double interpolated : {2.19, 1.81}) EXPECT_TRUE(check_unseen(flat(interpolated * ps), between, 2 * ps).holds) << interpolated;
  for (double interpolated : {2.21, 1.79}) EXPECT_FALSE(check_unseen(flat(interpolated * ps), between, 2 * ps).holds) << interpolated;
}

TEST(SensitivityUnseen, NoNumberThrows) {
  EXPECT_THROW(check_unseen(flat(2 * ps), between, NAN), std::runtime_error);
  EXPECT_THROW(check_unseen(flat(NAN), between, 2 * ps), std::runtime_error);
}

TEST(SensitivityReadBack, TenthOfAPercentJustInsideAndJustPast) {
  EXPECT_TRUE(read_back_holds(5.0049 * ps, 5 * ps));
  EXPECT_TRUE(read_back_holds(4.9951 * ps, 5 * ps));
  EXPECT_FALSE(read_back_holds(5.0051 * ps, 5 * ps));
  EXPECT_FALSE(read_back_holds(4.9949 * ps, 5 * ps));
  EXPECT_FALSE(read_back_holds(NAN, 5 * ps));
  EXPECT_FALSE(read_back_holds(5 * ps, NAN));
}

namespace {

// 3 x 3 on slew then load, value 100 i + j at index (i, j)
liberty::Table indexed() {
  std::vector<double> values;
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) values.push_back(100 * i + j);
  return liberty::Table::on_grid({10 * ps, 30 * ps, 70 * ps}, {1 * ff, 3 * ff, 8 * ff}, values);
}

}  // namespace

TEST(SensitivityReadBack, ValueAtIndexFindsThePointByItsValues) {
  liberty::Table table = indexed();
  EXPECT_EQ(value_at_index(table, 30 * ps, 8 * ff), 102);
  EXPECT_EQ(value_at_index(table, 70 * ps, 1 * ff), 200);
  EXPECT_EQ(value_at_index(table, 30 * ps * (1 + 5e-7), 8 * ff), 102);
  EXPECT_FALSE(value_at_index(table, 30 * ps * (1 + 2e-6), 8 * ff));
  EXPECT_FALSE(value_at_index(table, 50 * ps, 8 * ff));
  EXPECT_FALSE(value_at_index(table, 30 * ps, 5 * ff));

  // load first: the axes are read by their variable, not their place
  liberty::Table transposed;
  transposed.axes = {{liberty::Variable::load, {1 * ff, 3 * ff, 8 * ff}}, {liberty::Variable::input_slew, {10 * ps, 30 * ps, 70 * ps}}};
  for (int j = 0; j < 3; ++j)
    for (int i = 0; i < 3; ++i) transposed.values.push_back(100 * i + j);
  EXPECT_EQ(value_at_index(transposed, 30 * ps, 8 * ff), 102);
  EXPECT_EQ(value_at_index(transposed, 70 * ps, 1 * ff), 200);

  liberty::Table one_axis;
  one_axis.axes = {{liberty::Variable::input_slew, {10 * ps, 30 * ps}}};
  one_axis.values = {1, 2};
  EXPECT_FALSE(value_at_index(one_axis, 10 * ps, 1 * ff));
}

// named points

namespace {

const kits::Grid seven{{5 * ps, 10 * ps, 20 * ps, 40 * ps, 80 * ps, 160 * ps, 320 * ps},
                       {1 * ff, 2 * ff, 4 * ff, 8 * ff, 16 * ff, 32 * ff, 64 * ff}};
const kits::Grid two{{10 * ps, 170 * ps}, {1 * ff, 17 * ff}};

void expect_point(const NamedPoint& point, const std::string& name, double slew, double load) {
  EXPECT_EQ(point.name, name);
  EXPECT_DOUBLE_EQ(point.slew, slew) << name;
  EXPECT_DOUBLE_EQ(point.load, load) << name;
}

}  // namespace

TEST(SensitivityPoints, NamedAndUnseenOnASevenBySevenGrid) {
  auto named = named_points(seven);
  ASSERT_EQ(named.size(), 5u);
  expect_point(named[0], "first slew, first load", 5 * ps, 1 * ff);
  expect_point(named[1], "first slew, last load", 5 * ps, 64 * ff);
  expect_point(named[2], "middle", 40 * ps, 8 * ff);
  expect_point(named[3], "last slew, first load", 320 * ps, 1 * ff);
  expect_point(named[4], "last slew, last load", 320 * ps, 64 * ff);
  expect_point(unseen_point(seven), "unseen", 60 * ps, 12 * ff);

  auto grid = grid_points(seven);
  ASSERT_EQ(grid.size(), 49u);
  expect_point(grid[0], "first slew, first load", 5 * ps, 1 * ff);
  expect_point(grid[1], "", 5 * ps, 2 * ff);
  expect_point(grid[6], "first slew, last load", 5 * ps, 64 * ff);
  expect_point(grid[7], "", 10 * ps, 1 * ff);
  expect_point(grid[24], "middle", 40 * ps, 8 * ff);
  expect_point(grid[42], "last slew, first load", 320 * ps, 1 * ff);
  expect_point(grid[48], "last slew, last load", 320 * ps, 64 * ff);
  EXPECT_EQ(std::count_if(grid.begin(), grid.end(), [](const NamedPoint& point) { return !point.name.empty(); }), 5);
}

// on two points an axis has no interval above its middle index, so the unseen point lies in the only one
TEST(SensitivityPoints, NamedAndUnseenOnTheSmallestGrid) {
  auto named = named_points(two);
  ASSERT_EQ(named.size(), 5u);
  expect_point(named[0], "first slew, first load", 10 * ps, 1 * ff);
  expect_point(named[1], "first slew, last load", 10 * ps, 17 * ff);
  expect_point(named[2], "middle", 170 * ps, 17 * ff);
  expect_point(named[3], "last slew, first load", 170 * ps, 1 * ff);
  expect_point(named[4], "last slew, last load", 170 * ps, 17 * ff);
  expect_point(unseen_point(two), "unseen", 90 * ps, 9 * ff);
}

// the middle shares its point with the last corner there; the summary of a grid run needs it by name
TEST(SensitivityPoints, GridPointsOfTheSmallestGridKeepTheMiddle) {
  auto grid = grid_points(two);
  ASSERT_EQ(grid.size(), 4u);
  expect_point(grid[0], "first slew, first load", 10 * ps, 1 * ff);
  expect_point(grid[1], "first slew, last load", 10 * ps, 17 * ff);
  expect_point(grid[2], "last slew, first load", 170 * ps, 1 * ff);
  expect_point(grid[3], "middle", 170 * ps, 17 * ff);
}

TEST(SensitivityPoints, GridOfOneSlewOrOneLoadFails) {
  kits::Grid one_slew{{10 * ps}, {1 * ff, 17 * ff}};
  kits::Grid one_load{{10 * ps, 170 * ps}, {1 * ff}};
  for (const kits::Grid& grid : {one_slew, one_load}) {
    EXPECT_THROW(named_points(grid), std::runtime_error);
    EXPECT_THROW(unseen_point(grid), std::runtime_error);
    EXPECT_THROW(grid_points(grid), std::runtime_error);
  }
}

// deck plan, reader and combination

namespace {

// nokit_inv's fall edge with its two devices, without figures
ArcEdge made_up_edge() {
  ArcEdge edge;
  edge.cell = "nokit_inv";
  edge.input = "A";
  edge.output = "Y";
  edge.output_rise = false;
  edge.devices = {{"XN", "nmos", 'n', 2e-3}, {"XP", "pmos", 'p', 3e-3}};
  return edge;
}

// count points at slews of 10, 11, 12 ps and so on
std::vector<NamedPoint> numbered_points(size_t count) {
  std::vector<NamedPoint> points;
  for (size_t k = 0; k < count; ++k) points.push_back({"", (10.0 + k) * ps, 1 * ff});
  return points;
}

// ngspice's output for indices 0 to count - 1, delay (10 + index) ps and slew (20 + index) ps, after
// the nominal delvto of nokit_inv's two devices where preamble is set
std::string deck_output(size_t count, bool preamble = true) {
  std::string text = "@begin\n";
  if (preamble) text += "@point -1\n@tran -1\ndelvto_nominal_0 = 0\ndelvto_nominal_1 = 0\n";
  for (size_t index = 0; index < count; ++index) {
    std::string i = std::to_string(index);
    text += "@point " + i + "\n@tran " + i + "\ndelay" + i + " = " + std::to_string(10 + index) + "e-12\nslew" + i +
            " = " + std::to_string(20 + index) + "e-12\n";
  }
  return text + "@end\n";
}

}  // namespace

// two devices give five runs a point, so 25 transients hold five points and 24 hold four
TEST(SensitivityPlan, PointsSplitIntoDecksOfWholePoints) {
  std::vector<ArcEdge> edges = {made_up_edge()};
  std::vector<SensitivityRequest> requests = {{0, false, numbered_points(13)}, {0, true, numbered_points(2)}};
  std::vector<PlannedDeck> decks = plan_decks(edges, requests, 25);
  ASSERT_EQ(decks.size(), 4u);

  struct Expected {
    size_t request, first, count;
    std::string label;
  };
  const std::vector<Expected> expected = {{0, 0, 5, "nokit_inv A to Y fall points 0 to 4 by delvto"},
                                          {0, 5, 5, "nokit_inv A to Y fall points 5 to 9 by delvto"},
                                          {0, 10, 3, "nokit_inv A to Y fall points 10 to 12 by delvto"},
                                          {1, 0, 2, "nokit_inv A to Y fall points 0 to 1 by gate source"}};
  int transients = 0;
  for (size_t d = 0; d < decks.size(); ++d) {
    SCOPED_TRACE(d);
    EXPECT_EQ(decks[d].request, expected[d].request);
    EXPECT_EQ(decks[d].first, expected[d].first);
    ASSERT_EQ(decks[d].points.size(), expected[d].count);
    EXPECT_EQ(decks[d].points.front().slew, requests[expected[d].request].points[expected[d].first].slew);
    EXPECT_EQ(decks[d].label, expected[d].label);
    EXPECT_EQ(decks[d].transients(), static_cast<int>(5 * expected[d].count));
    transients += decks[d].transients();
  }
  EXPECT_EQ(transients, 15 * 5);

  const std::vector<Shifts> runs = {{}, {{"XN", 2e-3}}, {{"XN", -2e-3}}, {{"XP", 3e-3}}, {{"XP", -3e-3}}};
  for (const auto& deck : decks) EXPECT_EQ(deck.runs, runs);

  // 13 points in fours, and at least one point where a deck holds fewer transients than a point's runs
  EXPECT_EQ(plan_decks(edges, requests, 24).size(), 5u);
  EXPECT_EQ(plan_decks(edges, requests, 5).size(), 15u);
  EXPECT_EQ(plan_decks(edges, requests, 4).size(), 15u);
  EXPECT_EQ(plan_decks(edges, requests, 1000).size(), 2u);
  EXPECT_TRUE(plan_decks(edges, {{0, false, {}}}, 25).empty());
}

TEST(SensitivityPlan, NoTransientOrNoSuchEdgeFails) {
  std::vector<ArcEdge> edges = {made_up_edge()};
  std::vector<SensitivityRequest> requests = {{0, false, numbered_points(3)}};
  EXPECT_NO_THROW(plan_decks(edges, requests, 1));
  EXPECT_THROW(plan_decks(edges, requests, 0), std::runtime_error);
  EXPECT_THROW(plan_decks(edges, {{1, false, numbered_points(3)}}, 25), std::out_of_range);
}

// point k of run r is index 2 r + k of a deck of two points
TEST(SensitivityDeckReader, FiguresOfEveryRunAndPoint) {
  standin::StandIn bench("reader");
  spice::Subckt cell = spice::import_subckt(bench.kit.netlist, "nokit_inv");
  ThresholdShift delvto(bench.kit, cell, Route::delvto);
  std::vector<ArcEdge> edges = {made_up_edge()};
  PlannedDeck deck = plan_decks(edges, {{0, false, numbered_points(2)}}, 1000).at(0);
  ASSERT_EQ(deck.runs.size(), 5u);

  RunFigures figures = read_deck(deck_output(10), deck, delvto, 0.5);
  EXPECT_FALSE(figures.missing);
  ASSERT_EQ(figures.delay.size(), 2u);
  ASSERT_EQ(figures.slew.size(), 2u);
  for (size_t k = 0; k < 2; ++k)
    for (size_t r = 0; r < 5; ++r) {
      double index = static_cast<double>(2 * r + k);
      EXPECT_NEAR(figures.delay[k][r], (10 + index) * ps, 1e-24) << k << " " << r;
      EXPECT_NEAR(figures.slew[k][r], (20 + index) * ps / 0.5, 1e-24) << k << " " << r;
    }

  // the gate-source route prints no nominal delvto
  ThresholdShift gate(bench.kit, cell, Route::gate_source);
  EXPECT_FALSE(read_deck(deck_output(10, false), deck, gate, 0.5).missing);
}

TEST(SensitivityDeckReader, MissingMeasureAsksForARerun) {
  standin::StandIn bench("reader_missing");
  spice::Subckt cell = spice::import_subckt(bench.kit.netlist, "nokit_inv");
  ThresholdShift delvto(bench.kit, cell, Route::delvto);
  std::vector<ArcEdge> edges = {made_up_edge()};
  PlannedDeck deck = plan_decks(edges, {{0, false, numbered_points(2)}}, 1000).at(0);

  for (const char* line : {"delay7 = 17e-12\n", "slew7 = 27e-12\n"}) {
    SCOPED_TRACE(line);
    RunFigures figures = read_deck(testfiles::replaced(deck_output(10), line, ""), deck, delvto, 0.5);
    EXPECT_TRUE(figures.missing);
    EXPECT_TRUE(std::isnan(figures.delay[1][3]));
    EXPECT_TRUE(std::isnan(figures.slew[1][3]));
    EXPECT_NEAR(figures.delay[0][3], 16 * ps, 1e-24);
    EXPECT_NEAR(figures.delay[1][4], 19 * ps, 1e-24);
  }
}

TEST(SensitivityDeckReader, GarbledOrAbsentOutputFailsNamingTheDeck) {
  standin::StandIn bench("reader_damaged");
  spice::Subckt cell = spice::import_subckt(bench.kit.netlist, "nokit_inv");
  ThresholdShift delvto(bench.kit, cell, Route::delvto);
  std::vector<ArcEdge> edges = {made_up_edge()};
  PlannedDeck deck = plan_decks(edges, {{0, false, numbered_points(2)}}, 1000).at(0);
  const std::string good = deck_output(10);
  using testfiles::replaced;

  struct Case {
    std::string output, message;
  };
  const std::vector<Case> cases = {
      {replaced(good, "delay3 = 13e-12", "delay3 = 1.3.e-12"), "unreadable value 'delay3 = 1.3.e-12'"},
      {replaced(good, "slew5 = 25e-12", "slew5 = nan"), "unreadable value 'slew5 = nan'"},
      {replaced(good, "@point 9\n@tran 9\ndelay9 = 19e-12\nslew9 = 29e-12\n", ""), "run 4 point 1: ngspice printed nothing"},
      {replaced(good, "@tran 4\n", ""), "run 2 point 0 failed"},
      {replaced(good, "slew4 = 24e-12", "slew4 = 0"), "run 2 point 0 measured a slew of zero or less"},
      {replaced(good, "slew4 = 24e-12", "slew4 = -1e-30"), "run 2 point 0 measured a slew of zero or less"},
      {deck_output(10, false), "ngspice printed no nominal delvto"},
      {"ngspice: cannot open file\n", "the run never reached its first analysis"},
  };
  for (const Case& item : cases) {
    SCOPED_TRACE(item.message);
    std::string error = error_of([&] { read_deck(item.output, deck, delvto, 0.5); });
    EXPECT_TRUE(has(error, "nokit_inv A to Y fall points 0 to 1 by delvto")) << error;
    EXPECT_TRUE(has(error, item.message)) << error;
  }

  // just past a slew of zero
  RunFigures tiny = read_deck(replaced(good, "slew4 = 24e-12", "slew4 = 1e-30"), deck, delvto, 0.5);
  EXPECT_DOUBLE_EQ(tiny.slew[0][2], 2e-30);
}

TEST(SensitivityCombineRuns, EachPointFromItsNominalAndDeviceRuns) {
  ArcEdge edge = made_up_edge();
  std::vector<NamedPoint> points = numbered_points(2);
  RunFigures runs;
  runs.delay = {{30 * ps, 32 * ps, 28 * ps, 29 * ps, 31 * ps}, {40 * ps, 43 * ps, 37 * ps, 38 * ps, 42 * ps}};
  runs.slew = {{20 * ps, 21 * ps, 19 * ps, 19 * ps, 21 * ps}, {25 * ps, 26 * ps, 24 * ps, 23 * ps, 27 * ps}};

  std::vector<PointFigures> figures = combine_runs(points, edge.devices, runs);
  ASSERT_EQ(figures.size(), 2u);
  const double delay_deltas[2][2] = {{2, -1}, {3, -2}};
  const double slew_deltas[2][2] = {{1, -1}, {1, -2}};
  for (size_t k = 0; k < 2; ++k) {
    SCOPED_TRACE(k);
    EXPECT_EQ(figures[k].point.slew, points[k].slew);
    EXPECT_EQ(figures[k].delay.nominal, runs.delay[k][0]);
    EXPECT_EQ(figures[k].slew.nominal, runs.slew[k][0]);
    ASSERT_EQ(figures[k].delay.deltas.size(), 2u);
    ASSERT_EQ(figures[k].slew.deltas.size(), 2u);
    for (size_t i = 0; i < 2; ++i) {
      EXPECT_NEAR(figures[k].delay.deltas[i], delay_deltas[k][i] * ps, 1e-18) << i;
      EXPECT_NEAR(figures[k].slew.deltas[i], slew_deltas[k][i] * ps, 1e-18) << i;
    }
  }

  // a run short, a point short, or a run without a number
  RunFigures short_run = runs;
  short_run.slew[1].pop_back();
  EXPECT_THROW(combine_runs(points, edge.devices, short_run), std::logic_error);
  EXPECT_THROW(combine_runs(numbered_points(3), edge.devices, runs), std::logic_error);
  RunFigures unmeasured = runs;
  unmeasured.delay[0][3] = NAN;
  EXPECT_THROW(combine_runs(points, edge.devices, unmeasured), std::invalid_argument);
}

// the sigma grid of an edge

namespace {

PointFigures figures(const std::string& name, double slew, double load, double delay_sigma, double slew_sigma) {
  PointFigures out;
  out.point = {name, slew, load};
  out.delay.independent = delay_sigma;
  out.slew.independent = slew_sigma;
  return out;
}

}  // namespace

// slews 10, 30, 70 ps and loads 1, 3, 8 fF, every value different; the points are stored out of grid order
TEST(SensitivityTable, SigmaTableInterpolatesOffTheGridInTheLastInterval) {
  const double delay[3][3] = {{1.0, 1.4, 2.1}, {1.7, 2.6, 3.9}, {2.3, 3.8, 6.5}};
  const double slew[3][3] = {{0.5, 0.9, 1.6}, {1.1, 2.0, 3.3}, {1.6, 3.1, 5.2}};
  ArcEdge edge;
  edge.cell = "nokit_inv";
  edge.grid = {{10 * ps, 30 * ps, 70 * ps}, {1 * ff, 3 * ff, 8 * ff}};
  for (int i = 2; i >= 0; --i)
    for (int j = 0; j < 3; ++j)
      edge.points.push_back(figures("", edge.grid.slews[i], edge.grid.loads[j], delay[i][j] * ps, slew[i][j] * ps));

  liberty::Table delay_table = edge.sigma_table(false);
  liberty::Table slew_table = edge.sigma_table(true);

  // 60 ps and 4 fF: 0.75 of the last slew interval and 0.2 of the last load interval
  // 0.25 0.8 2.6 + 0.25 0.2 3.9 + 0.75 0.8 3.8 + 0.75 0.2 6.5 = 3.97
  EXPECT_NEAR(delay_table.lookup(60 * ps, 4 * ff), 3.97 * ps, 1e-24);
  // 0.25 0.8 2.0 + 0.25 0.2 3.3 + 0.75 0.8 3.1 + 0.75 0.2 5.2 = 3.205
  EXPECT_NEAR(slew_table.lookup(60 * ps, 4 * ff), 3.205 * ps, 1e-24);

  // past the last index on both axes, 1.5 and 1.4 of the last intervals, as OpenSTA extrapolates:
  // 0.2 2.6 - 0.7 3.9 - 0.6 3.8 + 2.1 6.5 = 9.16
  EXPECT_NEAR(delay_table.lookup(90 * ps, 10 * ff), 9.16 * ps, 1e-24);

  EXPECT_EQ(delay_table.at(0, 2), 2.1 * ps);
  EXPECT_EQ(delay_table.at(2, 0), 2.3 * ps);

  edge.points.pop_back();
  EXPECT_THROW(edge.sigma_table(false), std::runtime_error);
}

// the summary of an edge

namespace {

PointFigures summary_point(const std::string& name, double slew, double load, double mean, double independent,
                           double correlated) {
  PointFigures out;
  out.point = {name, slew, load};
  out.delay.nominal = mean;
  out.delay.mean = mean;
  out.delay.deltas = {independent};
  out.delay.independent = independent;
  out.delay.correlated = correlated;
  return out;
}

}  // namespace

// the largest ratio skips the point whose mean is under 10 ps and the unseen point, both of which
// hold a larger ratio; the largest independent and correlated ratios lie at different points
TEST(SensitivitySummary, RatiosContributorAndMeanShiftInBothOrders) {
  PointFigures middle = summary_point("middle", 40 * ps, 8 * ff, 50 * ps, 3.5 * ps, 0.5 * ps);
  middle.delay.nominal = 49.6 * ps;
  middle.delay.deltas = {1 * ps, -3 * ps, 1.5 * ps};
  std::vector<PointFigures> points = {
      summary_point("first slew, first load", 5 * ps, 1 * ff, 8 * ps, 2 * ps, 2 * ps),
      middle,
      summary_point("last slew, last load", 320 * ps, 64 * ff, 200 * ps, 16 * ps, 2 * ps),
      summary_point("", 80 * ps, 16 * ff, 100 * ps, 5 * ps, 4 * ps),
      summary_point("unseen", 60 * ps, 12 * ff, 100 * ps, 30 * ps, 30 * ps),
  };
  for (bool reversed : {false, true}) {
    SCOPED_TRACE(reversed ? "reversed" : "in grid order");
    ArcEdge edge;
    edge.cell = "nokit_o21ai";
    edge.points = points;
    if (reversed) std::reverse(edge.points.begin(), edge.points.end());
    EdgeSummary summary = summarise(edge);
    ASSERT_TRUE(summary.middle_independent && summary.middle_correlated);
    EXPECT_NEAR(*summary.middle_independent, 3 * 3.5 / 50, 1e-12);
    EXPECT_NEAR(*summary.middle_correlated, 3 * 0.5 / 50, 1e-12);
    ASSERT_TRUE(summary.largest_independent && summary.largest_correlated);
    EXPECT_NEAR(*summary.largest_independent, 3 * 16.0 / 200, 1e-12);
    EXPECT_EQ(summary.largest_at, "slew 320 ps, load 64 fF");
    EXPECT_NEAR(*summary.largest_correlated, 3 * 4.0 / 100, 1e-12);
    EXPECT_EQ(summary.contributor, 1u);
    EXPECT_NEAR(summary.contributor_share, 9 / 12.25, 1e-12);
    EXPECT_NEAR(summary.mean_shift, 0.4 * ps, 1e-20);
  }
}

TEST(SensitivitySummary, NoMeanOfTenPicosecondsGivesNoRatio) {
  ArcEdge edge;
  edge.points = {summary_point("middle", 10 * ps, 1 * ff, 9.999 * ps, 1 * ps, 1 * ps),
                 summary_point("", 20 * ps, 1 * ff, 5 * ps, 1 * ps, 1 * ps)};
  EdgeSummary summary = summarise(edge);
  EXPECT_FALSE(summary.middle_independent);
  EXPECT_FALSE(summary.largest_independent);
  EXPECT_FALSE(summary.largest_correlated);
  EXPECT_EQ(summary.largest_at, "");
}

TEST(SensitivitySummary, NoMiddlePointThrows) {
  ArcEdge edge;
  edge.cell = "nokit_inv";
  edge.points = {summary_point("unseen", 10 * ps, 1 * ff, 20 * ps, 1 * ps, 1 * ps)};
  EXPECT_TRUE(has(error_of([&] { summarise(edge); }), "no figures at the middle point"));
}

// the engine on the stand-in ngspice of nokit, which moves delay and slew with each device's delvto

namespace {

using standin::edge_of;
using standin::sigma_n;
using standin::sigma_p;
using standin::StandIn;

// the figures that the stand-in's model gives at a point, in ps
void expect_standin_figures(const PointFigures& figures) {
  SCOPED_TRACE(figures.point.name);
  double mv_n = sigma_n * 1e3, mv_p = sigma_p * 1e3;
  double slew = figures.point.slew / ps, load = figures.point.load / ff;

  // the p-channel sign of -1 turns +sigma into a delvto of -sigma_p
  std::vector<double> deltas = {0.2 * mv_n, 0.3 * mv_p};
  std::vector<double> seconds = {0.01 * mv_n * mv_n, 0.02 * mv_p * mv_p};
  for (const Combination* combination : {&figures.delay, &figures.slew}) {
    bool is_slew = combination == &figures.slew;
    SCOPED_TRACE(is_slew ? "slew" : "delay");
    double nominal = is_slew ? 20 + 0.2 * slew + load : 30 + 0.1 * slew + 2 * load;
    EXPECT_NEAR(combination->nominal / ps, nominal, 1e-6);
    ASSERT_EQ(combination->deltas.size(), 2u);
    for (size_t i = 0; i < 2; ++i) {
      EXPECT_NEAR(combination->deltas[i] / ps, deltas[i], 1e-6) << i;
      EXPECT_NEAR(combination->seconds[i] / ps, seconds[i], 1e-6) << i;
    }
    EXPECT_NEAR(combination->independent / ps, std::hypot(deltas[0], deltas[1]), 1e-6);
    EXPECT_NEAR(combination->correlated / ps, deltas[0] + deltas[1], 1e-6);
    EXPECT_NEAR(combination->mean / ps, nominal + seconds[0] + seconds[1], 1e-6);
  }
}

const std::vector<std::string> named_in_order = {"first slew, first load", "first slew, last load", "middle",
                                                 "last slew, first load",  "last slew, last load",  "unseen"};

}  // namespace

// each device's runs come back as its own Delta and second-order shift, with the kit's sign, at every
// named point of both edges
TEST(SensitivityStandIn, ShiftsComeBackAsDeltaAndSecondPerDevice) {
  StandIn bench("figures");
  std::vector<ArcEdge> edges = bench.run(PointSet::named);
  ASSERT_EQ(edges.size(), 2u);
  for (const auto& edge : edges) {
    SCOPED_TRACE(edge.label());
    ASSERT_EQ(edge.failure, "");
    ASSERT_EQ(edge.devices.size(), 2u);
    EXPECT_EQ(edge.devices[0].name, "XN");
    EXPECT_EQ(edge.devices[0].channel, 'n');
    EXPECT_NEAR(edge.devices[0].sigma, sigma_n, 1e-9 * sigma_n);
    EXPECT_EQ(edge.devices[1].name, "XP");
    EXPECT_EQ(edge.devices[1].channel, 'p');
    EXPECT_NEAR(edge.devices[1].sigma, sigma_p, 1e-9 * sigma_p);
    ASSERT_EQ(edge.points.size(), named_in_order.size());
    for (size_t k = 0; k < edge.points.size(); ++k) {
      EXPECT_EQ(edge.points[k].point.name, named_in_order[k]);
      expect_standin_figures(edge.points[k]);
    }
    EXPECT_TRUE(edge.unseen.empty());
  }
}

// a grid run on the 2 x 2 grid of nokit: a sigma that does not move with slew or load interpolates
// exactly, so the unseen point holds without a gained point, and the edge can be summarised
TEST(SensitivityStandIn, GridRunOnTheSmallestGridIsJudgedAndSummarised) {
  StandIn bench("grid");
  std::vector<ArcEdge> edges = bench.run(PointSet::grid);
  ASSERT_EQ(edges.size(), 2u);
  for (const auto& edge : edges) {
    SCOPED_TRACE(edge.label());
    ASSERT_EQ(edge.failure, "");
    EXPECT_EQ(edge.points.size(), 5u);
    EXPECT_EQ(edge.rounds, 0);
    ASSERT_EQ(edge.unseen.size(), 2u);
    EXPECT_TRUE(edge.unseen[0].holds && edge.unseen[1].holds);
    for (const auto& figures : edge.points) expect_standin_figures(figures);
    EdgeSummary summary;
    ASSERT_NO_THROW(summary = summarise(edge));
    EXPECT_EQ(summary.contributor, 0u);
  }
}

// a damaged output of the fall deck fails the fall edge with the deck's name and leaves it without
// figures, while the rise edge keeps its own
TEST(SensitivityStandIn, DamagedOutputFailsTheEdgeAndNamesTheDeck) {
  struct Case {
    std::string fault, message;
  };
  for (const Case& item : {Case{"missing", "a delay or slew is still missing after 3 reruns"},
                           Case{"garbled", "unreadable value 'delay6 = 1.2.3e-11'"},
                           Case{"cut", "run 1 point 0: ngspice printed nothing"},
                           Case{"nominal", "no nominal delvto of XN"}}) {
    SCOPED_TRACE(item.fault);
    StandIn bench(item.fault, item.fault, "output fall");
    std::vector<ArcEdge> edges;
    ASSERT_NO_THROW(edges = bench.run(PointSet::named));
    ASSERT_EQ(edges.size(), 2u);
    const ArcEdge& fall = edge_of(edges, false);
    EXPECT_TRUE(has(fall.failure, "nokit_inv A to Y fall points 0 to 5 by delvto")) << fall.failure;
    EXPECT_TRUE(has(fall.failure, item.message)) << fall.failure;
    EXPECT_TRUE(fall.points.empty());
    EXPECT_THROW(summarise(fall), std::runtime_error);
    const ArcEdge& rise = edge_of(edges, true);
    EXPECT_EQ(rise.failure, "");
    EXPECT_EQ(rise.points.size(), named_in_order.size());
  }
}

// sg13g2 in ngspice

namespace {

struct Bench {
  std::filesystem::path folder;
  kits::Kit kit;
  const kits::Corner& corner;
  spice::Runner runner;
  characterise::Characteriser characteriser;
  characterise::CellJob job;

  Bench(const std::string& name, const std::string& kit_name, const std::string& corner_name, const std::string& cell)
      : folder(nokit::scratch("sensitivity_" + name)),
        kit(kits::load_kit(nokit::source + "/kits/" + kit_name + ".toml")),
        corner(kit.corner(corner_name)),
        runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 3, "ngspice", true}),
        characteriser(kit, corner, runner, {nokit::source + "/decks", "", 1}),
        job(characteriser.prepare(cell)) {
    characteriser.derive_logic({&job});
  }

  NamedPoint named(const std::string& name) const {
    for (const auto& point : named_points(job.tables[0].kit_grid))
      if (point.name == name) return point;
    throw std::logic_error("no point " + name);
  }
  NamedPoint middle() const { return named("middle"); }
};

struct Sg13g2 : Bench {
  explicit Sg13g2(const std::string& name) : Bench(name, "sg13g2", "typ_1p20V_25C", "sg13g2_inv_1") {}
};

size_t device_index(const ArcEdge& edge, const std::string& name) {
  for (size_t i = 0; i < edge.devices.size(); ++i)
    if (edge.devices[i].name == name) return i;
  throw std::logic_error(edge.label() + " has no device " + name);
}

}  // namespace

// the engine's delay at +sigma of a device, nominal + Delta + second-order shift, against the delvto
// run of the shift check's probe at the same shift, point and step scale. A named run of the command
// takes a written library to judge its unseen point; the engine runs without one and leaves the
// unseen point unjudged, which is how it runs here.
TEST(SensitivitySpice, PlusSigmaDelayMatchesTheShiftCheckProbe) {
  Sg13g2 bench("probe");
  SensitivityOptions options;
  options.points = PointSet::named;
  options.decks_folder = nokit::source + "/decks";
  // the comparison needs the same step on both sides, and the tables' own step keeps the run short
  options.step_scale = 1;
  // one point a deck, so that the twelve decks share the cores
  options.deck_transients = 5;
  Sensitivity sensitivity(bench.kit, bench.corner, bench.runner, options);
  std::vector<ArcEdge> edges = sensitivity.run({"sg13g2_inv_1"});
  ASSERT_EQ(edges.size(), 2u);
  for (const auto& edge : edges) {
    ASSERT_EQ(edge.failure, "") << edge.label();
    EXPECT_TRUE(edge.unseen.empty());
  }

  // the n-channel device on the output fall and the p-channel one on the output rise, as the probe runs them
  std::vector<DelayProbe> probes;
  std::vector<double> engine, nominal;
  for (const spice::Device* device : probe_devices(bench.kit, bench.job.subckt)) {
    char channel = device_kind(bench.kit, bench.job.subckt, *device).channel;
    const ArcEdge& edge = edge_of(edges, channel == 'p');
    size_t i = device_index(edge, device->name);
    const PointFigures* middle = edge.find("middle");
    ASSERT_NE(middle, nullptr);
    engine.push_back(middle->delay.nominal + middle->delay.deltas[i] + middle->delay.seconds[i]);
    nominal.push_back(middle->delay.nominal);
    probes.emplace_back(bench.characteriser, bench.kit, bench.job, *device, channel, std::vector<double>{edge.devices[i].sigma},
                        options.step_scale);
    ASSERT_EQ(probes.back().points()[0].name, "the middle of the kit grid");
    ASSERT_EQ(probes.back().points()[0].point.first, middle->point.slew);
    ASSERT_EQ(probes.back().points()[0].point.second, middle->point.load);
  }
  std::vector<spice::Deck> decks;
  for (const auto& probe : probes) decks.push_back(probe.deck());
  auto results = bench.runner.run(decks);
  for (size_t p = 0; p < probes.size(); ++p) {
    SCOPED_TRACE(decks[p].label);
    DelayProbe::Result result = probes[p].read(results[p].output);
    double probe_plus = result.delvto[0][0];
    std::printf("%s at the middle: engine d0 %.4f ps, d(+sigma) %.4f ps; probe d0 %.4f ps, d(+sigma) %.4f ps (%+.4f %%)\n",
                decks[p].label.c_str(), nominal[p] / ps, engine[p] / ps, result.nominal[0] / ps, probe_plus / ps,
                (engine[p] / probe_plus - 1) * 100);
    EXPECT_NEAR(engine[p], probe_plus, 0.001 * probe_plus);
    EXPECT_NEAR(nominal[p], result.nominal[0], 0.001 * result.nominal[0]);
  }
}

// the step test of the sensitivity decks: at their step (release2_step_scale) against a step ten times
// finer, the independent sigma of delay and slew must hold within a fifth of the unseen-point gate, and
// the sum of the second-order shifts (the mean shift) within 20 % or 0.04 ps

namespace {

constexpr double sigma_percent = 1;
constexpr double sigma_floor = 0.04 * ps;
constexpr double shift_percent = 20;
constexpr double shift_floor = 0.04 * ps;

// delay and slew of one edge at one point, combined over every device
struct StepFigures {
  Combination delay;
  Combination slew;
};

StepFigures point_runs(Bench& bench, double step_scale, const NamedPoint& point, bool rise,
                       const std::vector<SensitivityDevice>& devices) {
  ThresholdShift shift(bench.kit, bench.job.subckt, Route::delvto);
  std::vector<std::string> setups = {shift.apply({})};
  for (const auto& device : devices) {
    setups.push_back(shift.apply({{device.name, device.sigma}}));
    setups.push_back(shift.apply({{device.name, -device.sigma}}));
  }
  spice::Deck deck{bench.job.cell + " " + std::string(rise ? "rise" : "fall") + " at " + point.name + ", step scale " +
                       spice::spice_value(step_scale),
                   bench.characteriser.arc_runs_deck(bench.job, 0, 0, rise, {{point.slew, point.load}}, shift.preamble(),
                                                     setups, step_scale),
                   bench.kit.environment};
  auto results = bench.runner.run({deck});
  auto points = spice::read_points(results[0].output, deck.label);
  shift.nominal(points, deck.label);
  std::vector<double> delays, slews;
  for (int run = 0; run < static_cast<int>(setups.size()); ++run) {
    auto found = points.find(run);
    if (found == points.end() || !found->second.completed)
      throw std::runtime_error(deck.label + ": run " + std::to_string(run) + " failed");
    auto delay = found->second.values.find("delay" + std::to_string(run));
    auto slew = found->second.values.find("slew" + std::to_string(run));
    if (delay == found->second.values.end() || slew == found->second.values.end())
      throw std::runtime_error(deck.label + ": run " + std::to_string(run) + " has no delay or slew");
    delays.push_back(delay->second);
    slews.push_back(slew->second / bench.corner.thresholds.slew_derate);
  }
  std::vector<DeviceRuns> delay_runs, slew_runs;
  for (size_t i = 0; i < devices.size(); ++i) {
    delay_runs.push_back({devices[i].channel, delays[1 + 2 * i], delays[2 + 2 * i]});
    slew_runs.push_back({devices[i].channel, slews[1 + 2 * i], slews[2 + 2 * i]});
  }
  return {combine(delays[0], delay_runs), combine(slews[0], slew_runs)};
}

bool within(double value, double reference, double percent, double floor) {
  return std::fabs(value - reference) <= std::max(std::fabs(reference) * percent / 100, floor);
}

// sigma misses and mean-shift misses of one run against the reference, printed
std::pair<int, int> step_misses(const StepFigures& run, const StepFigures& reference, const std::string& name) {
  int sigma = 0, shift = 0;
  for (bool slew : {false, true}) {
    const Combination& own = slew ? run.slew : run.delay;
    const Combination& fine = slew ? reference.slew : reference.delay;
    double own_shift = own.mean - own.nominal, fine_shift = fine.mean - fine.nominal;
    std::printf("%s %s: sigma %.4f ps against %.4f ps, mean shift %.4f ps against %.4f ps\n", name.c_str(),
                slew ? "slew" : "delay", own.independent / ps, fine.independent / ps, own_shift / ps, fine_shift / ps);
    sigma += !within(own.independent, fine.independent, sigma_percent, sigma_floor);
    shift += !within(own_shift, fine_shift, shift_percent, shift_floor);
  }
  return {sigma, shift};
}

// the case's sigma and mean-shift misses at the decks' step and, where asked, at the tables' step
struct StepCase {
  std::pair<int, int> deck;
  std::pair<int, int> tables;
};

StepCase step_case(Bench& bench, const NamedPoint& point, bool rise, bool with_tables) {
  SensitivityOptions options;
  Sensitivity sensitivity(bench.kit, bench.corner, bench.runner, options);
  std::vector<SensitivityDevice> devices = sensitivity.devices(bench.job.subckt);
  std::string name = bench.job.cell + (rise ? " rise" : " fall") + " at " + point.name;
  StepFigures reference = point_runs(bench, release2_step_scale / 10, point, rise, devices);
  StepCase out;
  out.deck = step_misses(point_runs(bench, release2_step_scale, point, rise, devices), reference,
                         name + ", step scale " + spice::spice_value(release2_step_scale));
  if (with_tables) out.tables = step_misses(point_runs(bench, 1, point, rise, devices), reference, name + ", step scale 1");
  return out;
}

// a listed miss passes while its row stands on the pending list; a row whose case holds is stale
void expect_listed(const std::string& key, bool missed) {
  bool listed = false;
  for (const auto& row : characterise::read_pending(nokit::source + "/signoff/pending")) listed = listed || row.key == key;
  if (missed && listed) std::printf("listed miss %s, on signoff/pending\n", key.c_str());
  EXPECT_FALSE(missed && !listed) << "miss not on the pending list: " << key;
  EXPECT_FALSE(!missed && listed) << "row " << key << " stands but its case holds";
}

}  // namespace

// inv_8 at the last slew and load, where the tables' step misses the fall slew sigma by a fifth: the
// sigmas hold at the decks' step and miss at the tables' step
TEST(SensitivitySpice, DeckStepHoldsSigmaWhereTheTablesStepMisses) {
  Bench bench("step_inv8_fall", "sky130", "tt_025C_1v80", "sky130_fd_sc_hd__inv_8");
  StepCase result = step_case(bench, bench.named("last slew, last load"), false, true);
  EXPECT_EQ(result.deck.first, 0);
  EXPECT_GT(result.tables.first, 0);
}

// the rise of the same point, where the review of the decks' step saw the slew mean shift change sign:
// the sigmas hold, and the mean shift is a listed miss while the mean shift tables wait for a finer step
TEST(SensitivitySpice, DeckStepMeanShiftIsAListedMiss) {
  Bench bench("step_inv8_rise", "sky130", "tt_025C_1v80", "sky130_fd_sc_hd__inv_8");
  StepCase result = step_case(bench, bench.named("last slew, last load"), true, false);
  EXPECT_EQ(result.deck.first, 0);
  expect_listed("idelcalc:plan:mean-shift", result.deck.second > 0);
}

TEST(SensitivitySpice, DeckStepHoldsSigmaAtTheMiddleOfBothEdges) {
  Sg13g2 bench("step_middle");
  for (bool rise : {false, true}) {
    SCOPED_TRACE(rise ? "rise" : "fall");
    EXPECT_EQ(step_case(bench, bench.middle(), rise, false).deck.first, 0);
  }
}
