#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/library.h"
#include "variation/variation_tables.h"
#include "nokit_bench.h"
#include "sensitivity_standin.h"
#include "testfiles.h"
#include "variation/full_mismatch.h"
#include "variation/sensitivity.h"
#include "variation/sensitivity_command.h"

using namespace idelcalc;
using namespace idelcalc::variation;
using standin::ps;
using standin::ff;
using standin::error_of;
using standin::has;
using standin::edge_of;
using standin::sigma_n;
using standin::sigma_p;
using standin::StandIn;
using testfiles::replaced;

namespace {

// the stand-in's model with other shift keys in place of its delvto shift
std::string model_with(const std::string& shifts) {
  return replaced(standin::model, "\"shift\": {\"XN\": [0.2, 0.01], \"XP\": [-0.3, 0.02]}", shifts);
}

// the first-order terms of the stand-in, ps per mV, against the table slew p (ps) and load c (fF)
struct Terms {
  std::function<double(double, double)> nmos;
  std::function<double(double, double)> pmos;
};

Terms constant(double nmos, double pmos) {
  return {[=](double, double) { return nmos; }, [=](double, double) { return pmos; }};
}

// the figures of a delvto run at a point: the p-channel sign of -1 turns +sigma into -sigma_p
void expect_delvto_figures(const PointFigures& figures, const Terms& delay, const Terms& slew) {
  double p = figures.point.slew / ps, c = figures.point.load / ff;
  SCOPED_TRACE("slew " + std::to_string(p) + " ps, load " + std::to_string(c) + " fF");
  double mv_n = sigma_n * 1e3, mv_p = sigma_p * 1e3;
  for (bool is_slew : {false, true}) {
    SCOPED_TRACE(is_slew ? "slew" : "delay");
    const Combination& combination = is_slew ? figures.slew : figures.delay;
    const Terms& terms = is_slew ? slew : delay;
    double nominal = is_slew ? 20 + 0.2 * p + c : 30 + 0.1 * p + 2 * c;
    EXPECT_NEAR(combination.nominal / ps, nominal, 1e-6);
    std::vector<double> deltas = {terms.nmos(p, c) * mv_n, -terms.pmos(p, c) * mv_p};
    ASSERT_EQ(combination.deltas.size(), 2u);
    EXPECT_NEAR(combination.deltas[0] / ps, deltas[0], 1e-6);
    EXPECT_NEAR(combination.deltas[1] / ps, deltas[1], 1e-6);
    EXPECT_NEAR(combination.independent / ps, std::hypot(deltas[0], deltas[1]), 1e-6);
  }
}

size_t named_unseen(const ArcEdge& edge) {
  return std::count_if(edge.points.begin(), edge.points.end(),
                       [](const PointFigures& figures) { return figures.point.name == "unseen"; });
}

// every point of the sigma grid has figures, and the points are the grid and the unseen point
void expect_grid_simulated(const ArcEdge& edge, const Terms& delay, const Terms& slew) {
  for (double s : edge.grid.slews)
    for (double l : edge.grid.loads) {
      const PointFigures* figures = edge.at(s, l);
      ASSERT_NE(figures, nullptr) << "no figures at " << s / ps << " ps, " << l / ff << " fF";
      expect_delvto_figures(*figures, delay, slew);
    }
  EXPECT_EQ(edge.points.size(), edge.grid.slews.size() * edge.grid.loads.size() + 1);
  EXPECT_EQ(named_unseen(edge), 1u);
  const PointFigures* unseen = edge.find("unseen");
  ASSERT_NE(unseen, nullptr);
  expect_delvto_figures(*unseen, delay, slew);
}

// the unseen point lies in the intervals just above the middle index of the sigma grid, and the checks
// are those of its figures against the grid's tables
void expect_unseen_of_grid(const ArcEdge& edge, double slew, double load) {
  const PointFigures* unseen = edge.find("unseen");
  ASSERT_NE(unseen, nullptr);
  // on two points the middle index is the last, and the only interval is taken
  size_t middle_slew = std::min(edge.grid.slews.size() / 2, edge.grid.slews.size() - 2);
  size_t middle_load = std::min(edge.grid.loads.size() / 2, edge.grid.loads.size() - 2);
  EXPECT_GT(unseen->point.slew, edge.grid.slews[middle_slew]);
  EXPECT_LT(unseen->point.slew, edge.grid.slews[middle_slew + 1]);
  EXPECT_GT(unseen->point.load, edge.grid.loads[middle_load]);
  EXPECT_LT(unseen->point.load, edge.grid.loads[middle_load + 1]);
  EXPECT_NEAR(unseen->point.slew, slew, 1e-9 * slew);
  EXPECT_NEAR(unseen->point.load, load, 1e-9 * load);

  ASSERT_EQ(edge.unseen.size(), 2u);
  for (bool is_slew : {false, true}) {
    SCOPED_TRACE(is_slew ? "slew" : "delay");
    const UnseenCheck& check = edge.unseen[is_slew];
    EXPECT_EQ(check.simulated, is_slew ? unseen->slew.independent : unseen->delay.independent);
    EXPECT_DOUBLE_EQ(check.interpolated, edge.sigma_table(is_slew).lookup(unseen->point.slew, unseen->point.load));
  }
}

void expect_axis(const std::vector<double>& axis, const std::vector<double>& expected, double unit) {
  ASSERT_EQ(axis.size(), expected.size());
  for (size_t i = 0; i < axis.size(); ++i) EXPECT_NEAR(axis[i] / unit, expected[i], 1e-9 * expected[i]) << i;
}

}  // namespace

// refinement of the sigma grid in a grid run on the 2 x 2 grid of nokit (slews 10 and 170 ps, loads 1
// and 17 fF, unseen point 90 ps and 9 fF)

// the slew sigma of the fall edge is |0.02 (c - 9)| ps per mV of XN, zero at the unseen load, which
// interpolation misses by about 1.65 ps; the rise edge holds on its own and gains the point with it.
// On the grid of 10, 90, 170 ps and 1, 9, 17 fF the new unseen point (130 ps, 13 fF) interpolates exactly.
TEST(SensitivityRefinement, SlewSigmaThroughZeroGainsOnePointOnEveryEdgeOfTheArc) {
  StandIn bench("refine_zero", "", "",
                model_with("\"shift\": {\"XN\": [0.2, 0], \"XP\": [-0.3, 0]}, "
                           "\"slew_shift\": {\"XN\": [\"0.02 if rise else 0.02 * (c - 9)\", 0], \"XP\": [0, 0]}"));
  ASSERT_EQ(bench.kit.method.refinement_rounds, 3);
  std::vector<ArcEdge> edges = bench.run(PointSet::grid);
  ASSERT_EQ(edges.size(), 2u);

  Terms delay = constant(0.2, -0.3);
  Terms fall_slew{[](double, double c) { return 0.02 * (c - 9); }, [](double, double) { return 0.0; }};
  Terms rise_slew = constant(0.02, 0);
  for (const auto& edge : edges) {
    SCOPED_TRACE(edge.label());
    ASSERT_EQ(edge.failure, "");
    EXPECT_EQ(edge.rounds, 1);
    expect_axis(edge.grid.slews, {10, 90, 170}, ps);
    expect_axis(edge.grid.loads, {1, 9, 17}, ff);
    expect_axis(edge.kit_grid.slews, {10, 170}, ps);
    expect_axis(edge.kit_grid.loads, {1, 17}, ff);
    expect_grid_simulated(edge, delay, edge.output_rise ? rise_slew : fall_slew);
    expect_unseen_of_grid(edge, 130 * ps, 13 * ff);
    EXPECT_TRUE(edge.unseen[0].holds && edge.unseen[1].holds);
  }
  EXPECT_EQ(edges[0].grid.slews, edges[1].grid.slews);
  EXPECT_EQ(edges[0].grid.loads, edges[1].grid.loads);

  // the first unseen point, now a grid point, has no slew sigma on the fall edge
  const ArcEdge& fall = edge_of(edges, false);
  const PointFigures* first_unseen = fall.at(fall.grid.slews[1], fall.grid.loads[1]);
  ASSERT_NE(first_unseen, nullptr);
  EXPECT_EQ(first_unseen->point.name, "");
  EXPECT_LT(first_unseen->slew.independent, 1e-6 * ps);

  // five points an edge in each of the two rounds: four gained and the new unseen point in the second
  EXPECT_EQ(bench.counts.points, 20);
}

// a delay sigma of 0.001 exp(c / 2) ps per mV of XN misses at every unseen point; the slew sigma does
// not move with slew or load. After the kit's three rounds the grid holds 10, 90, 130, 150, 170 ps and
// 1, 9, 13, 15, 17 fF, and the unseen point of that grid (140 ps, 14 fF) is judged once more and misses.
TEST(SensitivityRefinement, SigmaThatKeepsMissingStopsAtTheKitsRoundsJudgedOnceMore) {
  StandIn bench("refine_stop", "", "",
                model_with("\"shift\": {\"XN\": [\"0.001 * math.exp(c / 2)\", 0], \"XP\": [-0.3, 0]}, "
                           "\"slew_shift\": {\"XN\": [0.2, 0], \"XP\": [-0.3, 0]}"));
  std::vector<ArcEdge> edges = bench.run(PointSet::grid);
  ASSERT_EQ(edges.size(), 2u);

  Terms delay{[](double, double c) { return 0.001 * std::exp(c / 2); }, [](double, double) { return -0.3; }};
  Terms slew = constant(0.2, -0.3);
  for (const auto& edge : edges) {
    SCOPED_TRACE(edge.label());
    ASSERT_EQ(edge.failure, "");
    EXPECT_EQ(edge.rounds, 3);
    expect_axis(edge.grid.slews, {10, 90, 130, 150, 170}, ps);
    expect_axis(edge.grid.loads, {1, 9, 13, 15, 17}, ff);
    expect_grid_simulated(edge, delay, slew);
    expect_unseen_of_grid(edge, 140 * ps, 14 * ff);
    EXPECT_FALSE(edge.unseen[0].holds);
    EXPECT_TRUE(edge.unseen[1].holds);
    // cosh(0.5) - 1 of the sigma at 14 fF, which is about 11.3 ps
    EXPECT_GT(edge.unseen[0].interpolated - edge.unseen[0].simulated, 1 * ps);
  }
  EXPECT_EQ(edges[0].grid.slews, edges[1].grid.slews);
  EXPECT_EQ(edges[0].grid.loads, edges[1].grid.loads);

  // an edge simulates 5, then 4 + 1, 6 + 1 and 8 + 1 points
  EXPECT_EQ(bench.counts.points, 2 * (5 + 5 + 7 + 9));
}

// the same sigma under a kit of no rounds and of one round
TEST(SensitivityRefinement, RoundsFollowTheKit) {
  struct Case {
    int rounds;
    std::vector<double> slews, loads;
    double unseen_slew, unseen_load;
    int points;
  };
  for (const Case& item : {Case{0, {10, 170}, {1, 17}, 90, 9, 2 * 5}, Case{1, {10, 90, 170}, {1, 9, 17}, 130, 13, 2 * (5 + 5)}}) {
    SCOPED_TRACE(std::to_string(item.rounds) + " rounds");
    StandIn bench("refine_rounds_" + std::to_string(item.rounds), "", "",
                  model_with("\"shift\": {\"XN\": [\"0.001 * math.exp(c / 2)\", 0], \"XP\": [-0.3, 0]}, "
                             "\"slew_shift\": {\"XN\": [0.2, 0], \"XP\": [-0.3, 0]}"));
    bench.kit.method.refinement_rounds = item.rounds;
    std::vector<ArcEdge> edges = bench.run(PointSet::grid);
    ASSERT_EQ(edges.size(), 2u);
    for (const auto& edge : edges) {
      SCOPED_TRACE(edge.label());
      ASSERT_EQ(edge.failure, "");
      EXPECT_EQ(edge.rounds, item.rounds);
      expect_axis(edge.grid.slews, item.slews, ps);
      expect_axis(edge.grid.loads, item.loads, ff);
      expect_unseen_of_grid(edge, item.unseen_slew * ps, item.unseen_load * ff);
      EXPECT_FALSE(edge.unseen[0].holds);
    }
    EXPECT_EQ(bench.counts.points, item.points);
  }
}

// sigmas of 0.1 + 0.002 p + 0.03 c ps per mV of XN and -1.5 times that of XP, for delay and slew, are
// linear in slew and load, so interpolation meets the unseen point and no point is gained
TEST(SensitivityRefinement, SigmaLinearInSlewAndLoadGainsNoPoint) {
  StandIn bench("refine_linear", "", "",
                model_with("\"shift\": {\"XN\": [\"0.1 + 0.002 * p + 0.03 * c\", 0.01], "
                           "\"XP\": [\"-1.5 * (0.1 + 0.002 * p + 0.03 * c)\", 0.02]}"));
  std::vector<ArcEdge> edges = bench.run(PointSet::grid);
  ASSERT_EQ(edges.size(), 2u);
  Terms linear{[](double p, double c) { return 0.1 + 0.002 * p + 0.03 * c; },
               [](double p, double c) { return -1.5 * (0.1 + 0.002 * p + 0.03 * c); }};
  for (const auto& edge : edges) {
    SCOPED_TRACE(edge.label());
    ASSERT_EQ(edge.failure, "");
    EXPECT_EQ(edge.rounds, 0);
    EXPECT_EQ(edge.grid.slews, edge.kit_grid.slews);
    EXPECT_EQ(edge.grid.loads, edge.kit_grid.loads);
    expect_grid_simulated(edge, linear, linear);
    expect_unseen_of_grid(edge, 90 * ps, 9 * ff);
    for (const auto& check : edge.unseen) {
      EXPECT_TRUE(check.holds);
      EXPECT_NEAR(check.interpolated, check.simulated, 1e-6 * ps);
    }
  }
  EXPECT_EQ(bench.counts.points, 2 * 5);
}

// the gate-source route

// the stand-in moves delay and slew by 0.5 and 0.7 ps per mV of the gate sources of XN and XP, and by
// the delvto terms (0.2 and -0.3 ps per mV) only through delvto, so each route shows its own figures
TEST(SensitivityGateSource, GatePointsHoldTheNamedPointsFromTheGateSources) {
  StandIn bench("gate_route", "", "",
                model_with("\"shift\": {\"XN\": [0.2, 0.01], \"XP\": [-0.3, 0.02]}, "
                           "\"gate_shift\": {\"XN\": [0.5, 0.03], \"XP\": [0.7, -0.01]}"));
  SensitivityOptions options = bench.options(PointSet::named);
  options.gate_source = true;
  std::vector<ArcEdge> edges = bench.run(options);
  ASSERT_EQ(edges.size(), 2u);

  double mv_n = sigma_n * 1e3, mv_p = sigma_p * 1e3;
  std::vector<NamedPoint> named = named_points(edges[0].kit_grid);
  for (const auto& edge : edges) {
    SCOPED_TRACE(edge.label());
    ASSERT_EQ(edge.failure, "");
    ASSERT_EQ(edge.gate_points.size(), named.size());
    for (size_t k = 0; k < named.size(); ++k) {
      const PointFigures& figures = edge.gate_points[k];
      SCOPED_TRACE(named[k].name);
      EXPECT_EQ(figures.point.name, named[k].name);
      EXPECT_EQ(figures.point.slew, named[k].slew);
      EXPECT_EQ(figures.point.load, named[k].load);
      EXPECT_EQ(edge.find(named[k].name, true), &figures);
      double p = figures.point.slew / ps, c = figures.point.load / ff;

      // a gate source of +sigma raises the threshold of either channel, so neither delta changes sign
      std::vector<double> deltas = {0.5 * mv_n, 0.7 * mv_p};
      std::vector<double> seconds = {0.03 * mv_n * mv_n, -0.01 * mv_p * mv_p};
      for (bool is_slew : {false, true}) {
        SCOPED_TRACE(is_slew ? "slew" : "delay");
        const Combination& combination = is_slew ? figures.slew : figures.delay;
        double nominal = is_slew ? 20 + 0.2 * p + c : 30 + 0.1 * p + 2 * c;
        EXPECT_NEAR(combination.nominal / ps, nominal, 1e-6);
        ASSERT_EQ(combination.deltas.size(), 2u);
        for (size_t i = 0; i < 2; ++i) {
          EXPECT_NEAR(combination.deltas[i] / ps, deltas[i], 1e-6) << i;
          EXPECT_NEAR(combination.seconds[i] / ps, seconds[i], 1e-6) << i;
        }
        EXPECT_NEAR(combination.independent / ps, std::hypot(deltas[0], deltas[1]), 1e-6);
        EXPECT_NEAR(combination.mean / ps, nominal + seconds[0] + seconds[1], 1e-6);
      }
    }
    EXPECT_EQ(edge.find("unseen", true), nullptr);

    // the delvto route of the same run keeps the delvto terms
    ASSERT_EQ(edge.points.size(), named.size() + 1);
    for (const auto& figures : edge.points) expect_delvto_figures(figures, constant(0.2, -0.3), constant(0.2, -0.3));
  }

  // a deck per edge and route: six points of five runs by delvto and five by gate sources
  EXPECT_EQ(bench.counts.decks, 4);
  EXPECT_EQ(bench.counts.points, 2 * (6 + 5));
  EXPECT_EQ(bench.counts.transients, 2 * (6 + 5) * 5);
}

TEST(SensitivityGateSource, WithoutTheOptionNoGatePointIsRun) {
  StandIn bench("gate_off", "", "",
                model_with("\"shift\": {\"XN\": [0.2, 0.01], \"XP\": [-0.3, 0.02]}, "
                           "\"gate_shift\": {\"XN\": [0.5, 0.03], \"XP\": [0.7, -0.01]}"));
  std::vector<ArcEdge> edges = bench.run(PointSet::named);
  ASSERT_EQ(edges.size(), 2u);
  for (const auto& edge : edges) {
    ASSERT_EQ(edge.failure, "") << edge.label();
    EXPECT_TRUE(edge.gate_points.empty()) << edge.label();
  }
  EXPECT_EQ(bench.counts.decks, 2);
}

// the variation tables of a cell from its edges, against figures the test builds point by point

namespace {

const kits::Grid hand_grid{{10 * ps, 170 * ps}, {1 * ff, 17 * ff}};

// an edge of arc 0 (A1 to Y) whose figures at the four points of hand_grid, slew by slew, have the
// nominal delays given; every other figure is unique to the state, edge and point
ArcEdge hand_edge(size_t state, const std::string& when, bool positive, bool rise, const std::vector<double>& nominals) {
  ArcEdge edge;
  edge.cell = "nokit_o21ai";
  edge.pair = 0;
  edge.state = state;
  edge.output_rise = rise;
  edge.input = "A1";
  edge.output = "Y";
  edge.when = when;
  edge.sdf_cond = when.empty() ? "" : "cond_" + std::to_string(state);
  edge.positive = positive;
  edge.kit_grid = hand_grid;
  edge.grid = hand_grid;
  size_t k = 0;
  for (double slew : hand_grid.slews)
    for (double load : hand_grid.loads) {
      PointFigures figures;
      figures.point = {"", slew, load};
      double mark = 1 + state + 0.1 * k + (rise ? 0.01 : 0);
      figures.delay.nominal = nominals[k] * ps;
      figures.delay.independent = mark * ps;
      figures.delay.mean = (nominals[k] + mark / 10) * ps;
      figures.slew.independent = (mark + 5) * ps;
      edge.points.push_back(figures);
      ++k;
    }
  return edge;
}

// the two sigma tables of an edge in a group, against the figures of the edge of that state at each
// point; no mean shift is written
void expect_tables(const VariationGroup& group, bool rise, const std::vector<const ArcEdge*>& source) {
  liberty::Edge side = rise ? liberty::Edge::rise : liberty::Edge::fall;
  EXPECT_EQ(group.tables.count(liberty::mean_shift_quantity(side)), 0u);
  for (auto quantity : {liberty::delay_sigma_quantity(side), liberty::slew_sigma_quantity(side)}) {
    SCOPED_TRACE(liberty::group_name(quantity));
    auto found = group.tables.find(quantity);
    ASSERT_NE(found, group.tables.end());
    const VariationTable& table = found->second;
    EXPECT_EQ(table.slews, hand_grid.slews);
    EXPECT_EQ(table.loads, hand_grid.loads);
    ASSERT_EQ(table.values.size(), 2u);
    for (size_t i = 0; i < 2; ++i) {
      ASSERT_EQ(table.values[i].size(), 2u);
      for (size_t j = 0; j < 2; ++j) {
        const PointFigures* figures = source[2 * i + j]->at(hand_grid.slews[i], hand_grid.loads[j]);
        ASSERT_NE(figures, nullptr);
        double expected = quantity == liberty::delay_sigma_quantity(side) ? figures->delay.independent
                                                                           : figures->slew.independent;
        EXPECT_EQ(table.values[i][j], expected) << "at index " << i << ", " << j;
      }
    }
  }
}

const VariationGroup* group_of(const CellVariation& variation, const std::string& when, const std::string& sense) {
  for (const auto& group : variation.groups)
    if (group.when == when && group.timing_sense == sense) return &group;
  return nullptr;
}

}  // namespace

// state 0 (A2 & !B1) and state 1 (!A2 & B1) of one sense: on the rise edge state 1 is slower at the
// first and last points and state 0 at the second, and they tie at the third; the fall edge has the
// opposite. The default group takes each point from its own slower state and the tie from the state met
// first, in both orders of the states.
TEST(SensitivityCellVariation, DefaultGroupTakesEachPointFromItsSlowerStateInBothOrders) {
  std::vector<double> rise_first = {20, 50, 40, 80}, rise_second = {25, 45, 40, 90};
  ArcEdge first_rise = hand_edge(0, "A2&!B1", false, true, rise_first);
  ArcEdge first_fall = hand_edge(0, "A2&!B1", false, false, rise_second);
  ArcEdge second_rise = hand_edge(1, "!A2&B1", false, true, rise_second);
  ArcEdge second_fall = hand_edge(1, "!A2&B1", false, false, rise_first);

  for (bool reversed : {false, true}) {
    SCOPED_TRACE(reversed ? "state 1 first" : "state 0 first");
    std::vector<ArcEdge> edges = reversed ? std::vector<ArcEdge>{second_rise, second_fall, first_rise, first_fall}
                                          : std::vector<ArcEdge>{first_rise, first_fall, second_rise, second_fall};
    CellVariation variation = cell_variation_of(edges, "nokit_o21ai");
    EXPECT_EQ(variation.cell, "nokit_o21ai");
    ASSERT_EQ(variation.groups.size(), 3u);
    EXPECT_EQ(variation.groups[0].when, reversed ? "!A2&B1" : "A2&!B1");
    EXPECT_EQ(variation.groups[1].when, reversed ? "A2&!B1" : "!A2&B1");
    EXPECT_EQ(variation.groups[2].when, "");
    for (const auto& group : variation.groups) {
      EXPECT_EQ(group.output, "Y");
      EXPECT_EQ(group.related_pin, "A1");
      EXPECT_EQ(group.timing_sense, "negative_unate");
      EXPECT_EQ(group.timing_type, "combinational");
      EXPECT_EQ(group.tables.size(), 4u);
    }
    EXPECT_EQ(variation.groups[0].sdf_cond, reversed ? "cond_1" : "cond_0");

    const VariationGroup* state_0 = group_of(variation, "A2&!B1", "negative_unate");
    const VariationGroup* state_1 = group_of(variation, "!A2&B1", "negative_unate");
    const VariationGroup* fallback = group_of(variation, "", "negative_unate");
    ASSERT_TRUE(state_0 && state_1 && fallback);
    {
      SCOPED_TRACE("state 0");
      expect_tables(*state_0, true, {&first_rise, &first_rise, &first_rise, &first_rise});
      expect_tables(*state_0, false, {&first_fall, &first_fall, &first_fall, &first_fall});
    }
    {
      SCOPED_TRACE("state 1");
      expect_tables(*state_1, true, {&second_rise, &second_rise, &second_rise, &second_rise});
      expect_tables(*state_1, false, {&second_fall, &second_fall, &second_fall, &second_fall});
    }
    SCOPED_TRACE("default");
    const ArcEdge* tie_rise = reversed ? &second_rise : &first_rise;
    const ArcEdge* tie_fall = reversed ? &second_fall : &first_fall;
    expect_tables(*fallback, true, {&second_rise, &first_rise, tie_rise, &second_rise});
    expect_tables(*fallback, false, {&first_fall, &second_fall, tie_fall, &first_fall});
  }
}

// a state of each sense, as in a non-unate arc: each default group takes only the state of its sense,
// where the other is slower
TEST(SensitivityCellVariation, DefaultGroupOfEachSenseTakesOnlyItsOwnStates) {
  ArcEdge positive_rise = hand_edge(0, "!B1", true, true, {20, 20, 20, 20});
  ArcEdge positive_fall = hand_edge(0, "!B1", true, false, {20, 20, 20, 20});
  ArcEdge negative_rise = hand_edge(1, "B1", false, true, {90, 90, 90, 90});
  ArcEdge negative_fall = hand_edge(1, "B1", false, false, {90, 90, 90, 90});
  CellVariation variation = cell_variation_of({positive_rise, positive_fall, negative_rise, negative_fall}, "nokit_o21ai");
  ASSERT_EQ(variation.groups.size(), 4u);
  const VariationGroup* positive = group_of(variation, "", "positive_unate");
  const VariationGroup* negative = group_of(variation, "", "negative_unate");
  ASSERT_TRUE(positive && negative);
  expect_tables(*positive, true, {&positive_rise, &positive_rise, &positive_rise, &positive_rise});
  expect_tables(*positive, false, {&positive_fall, &positive_fall, &positive_fall, &positive_fall});
  expect_tables(*negative, true, {&negative_rise, &negative_rise, &negative_rise, &negative_rise});
  expect_tables(*negative, false, {&negative_fall, &negative_fall, &negative_fall, &negative_fall});
}

TEST(SensitivityCellVariation, FailedEdgeThrows) {
  std::vector<ArcEdge> edges = {hand_edge(0, "A2&!B1", false, true, {20, 50, 40, 80}),
                                hand_edge(0, "A2&!B1", false, false, {20, 50, 40, 80})};
  edges[1].points.clear();
  edges[1].failure = "nokit_o21ai A1 to Y fall points 0 to 4 by delvto: ngspice printed nothing";
  std::string error = error_of([&] { cell_variation_of(edges, "nokit_o21ai"); });
  EXPECT_TRUE(has(error, "nokit_o21ai A1 to Y when A2&!B1 fall has no figures")) << error;
  EXPECT_TRUE(has(error, "ngspice printed nothing")) << error;

  // a failed edge of another cell is not this cell's
  ArcEdge other = edges[1];
  other.cell = "nokit_inv";
  edges[1] = hand_edge(0, "A2&!B1", false, false, {20, 50, 40, 80});
  edges.push_back(other);
  EXPECT_NO_THROW(cell_variation_of(edges, "nokit_o21ai"));
}

// the second state on a grid with a load gained, and the fall edge of one state on its own grid
TEST(SensitivityCellVariation, EdgesOfOneArcOnDifferentGridsThrow) {
  std::vector<ArcEdge> edges = {hand_edge(0, "A2&!B1", false, true, {20, 50, 40, 80}),
                                hand_edge(0, "A2&!B1", false, false, {20, 50, 40, 80}),
                                hand_edge(1, "!A2&B1", false, true, {25, 45, 40, 90}),
                                hand_edge(1, "!A2&B1", false, false, {25, 45, 40, 90})};
  ASSERT_NO_THROW(cell_variation_of(edges, "nokit_o21ai"));
  for (size_t moved : {size_t(1), size_t(2)}) {
    SCOPED_TRACE(edges[moved].label());
    std::vector<ArcEdge> changed = edges;
    changed[moved].grid.loads = {1 * ff, 9 * ff, 17 * ff};
    for (double slew : hand_grid.slews) {
      PointFigures figures = changed[moved].points.front();
      figures.point = {"", slew, 9 * ff};
      changed[moved].points.push_back(figures);
    }
    std::string error = error_of([&] { cell_variation_of(changed, "nokit_o21ai"); });
    EXPECT_TRUE(has(error, changed[moved].label() + ": the edges of one arc lie on different sigma grids")) << error;
  }
}

TEST(SensitivityCellVariation, MissingPointEdgeOrCellThrows) {
  std::vector<ArcEdge> edges = {hand_edge(0, "A2&!B1", false, true, {20, 50, 40, 80}),
                                hand_edge(0, "A2&!B1", false, false, {20, 50, 40, 80})};
  std::vector<ArcEdge> point_lost = edges;
  point_lost[0].points.pop_back();
  EXPECT_TRUE(has(error_of([&] { cell_variation_of(point_lost, "nokit_o21ai"); }), "a point of the sigma grid has no figures"));

  std::vector<ArcEdge> rise_only = {edges[0]};
  EXPECT_TRUE(has(error_of([&] { cell_variation_of(rise_only, "nokit_o21ai"); }), "no fall edge to write"));

  EXPECT_TRUE(has(error_of([&] { cell_variation_of(edges, "nokit_inv"); }), "no arc edge of nokit_inv"));
}

// a named run and the written library

namespace {

struct Outcome {
  int status = -1;
  std::string out;
  std::string err;
};

// idelcalc sensitivity on the stand-in's kit, with the stand-in ngspice first on PATH
Outcome run_sensitivity(const StandIn& bench, const std::string& arguments) {
  std::string path = standin::variation_cases + "/ngspice_sensitivity:" + std::getenv("PATH");
  std::string command = "env PATH='" + path + "' " + IDELCALC_BINARY + " sensitivity --kit '" +
                        (bench.folder / "nokit.toml").string() + "' --corner typical --cell nokit_inv --cache '" +
                        (bench.folder / "cache").string() + "' --run '" + (bench.folder / "run").string() +
                        "' -j 1 --quiet " + arguments + " > '" + (bench.folder / "stdout").string() + "' 2> '" +
                        (bench.folder / "stderr").string() + "'";
  int status = std::system(command.c_str());
  Outcome outcome;
  outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  outcome.out = testfiles::read(bench.folder / "stdout");
  outcome.err = testfiles::read(bench.folder / "stderr");
  return outcome;
}

const std::string nokit_library = nokit::cases + "/nokit.lib";

// nokit.lib with sigma tables of nokit_inv on a 3 x 3 grid (10, 50, 170 ps by 1, 5, 17 fF) put into its
// timing group; each list is a table's values in ns, empty for no table
std::string with_sigma_tables(const std::string& delay_rise, const std::string& delay_fall, const std::string& slew_rise,
                              const std::string& slew_fall) {
  std::string text = testfiles::read(nokit_library);
  text = replaced(text, "  cell (nokit_inv) {",
                  "  lu_table_template (grid_3x3) {\n"
                  "    variable_1 : input_net_transition;\n"
                  "    variable_2 : total_output_net_capacitance;\n"
                  "    index_1 (\"0.01, 0.05, 0.17\");\n"
                  "    index_2 (\"0.001, 0.005, 0.017\");\n"
                  "  }\n"
                  "  cell (nokit_inv) {");
  std::string tables;
  auto add = [&](const std::string& name, const std::string& values) {
    if (values.empty()) return;
    tables += "        " + name + " (grid_3x3) {\n          sigma_type : early_and_late;\n          values (" + values +
              ");\n        }\n";
  };
  add("ocv_sigma_cell_rise", delay_rise);
  add("ocv_sigma_cell_fall", delay_fall);
  add("ocv_sigma_rise_transition", slew_rise);
  add("ocv_sigma_fall_transition", slew_fall);
  return replaced(text, "        timing_sense : negative_unate;\n",
                  "        timing_sense : negative_unate;\n" + tables);
}

// 1.0 + 0.005 p + 0.07 c ps, and 1 ps more
const std::string near_table =
    "\"0.00112, 0.0014, 0.00224\", \"0.00132, 0.0016, 0.00244\", \"0.00192, 0.0022, 0.00304\"";
const std::string far_table =
    "\"0.00212, 0.0024, 0.00324\", \"0.00232, 0.0026, 0.00344\", \"0.00292, 0.0032, 0.00404\"";

}  // namespace

TEST(SensitivityNamedRun, WithoutALibraryTheCommandFailsNamingLibrary) {
  StandIn bench("named_no_library");
  Outcome outcome = run_sensitivity(bench, "--points named");
  EXPECT_NE(outcome.status, 0);
  EXPECT_TRUE(has(outcome.err, "--library")) << outcome.err;
  EXPECT_FALSE(has(outcome.out, "arc edges")) << outcome.out;
}

TEST(SensitivityNamedRun, LibraryWithoutSigmaTablesFailsAtTheGroupLine) {
  StandIn bench("named_no_tables");
  Outcome outcome = run_sensitivity(bench, "--points named --library '" + nokit_library + "'");
  EXPECT_NE(outcome.status, 0);
  int line = testfiles::line_of(testfiles::read(nokit_library), "      timing () {");
  EXPECT_TRUE(has(outcome.err, nokit_library + ":" + std::to_string(line) + ": nokit_inv A to Y rise has no two-axis "
                                                                              "ocv_sigma_cell_rise"))
      << outcome.err;
}

// the slew sigma missing, the two sigmas on different grids and a sigma grid without the kit's last
// load fail in the engine at the group's line
TEST(SensitivityNamedRun, SlewSigmaMissingOrOnAnotherGridFailsAtTheGroupLine) {
  StandIn bench("named_slew_tables");
  struct Case {
    std::string name, text, message;
  };
  std::string other_grid = replaced(with_sigma_tables(near_table, far_table, near_table, far_table),
                                    "        ocv_sigma_rise_transition (grid_3x3) {\n",
                                    "        ocv_sigma_rise_transition (grid_3x3) {\n          index_2 (\"0.001, 0.009, 0.017\");\n");
  std::string no_kit_load = replaced(with_sigma_tables(near_table, far_table, near_table, far_table),
                                     "    index_2 (\"0.001, 0.005, 0.017\");\n", "    index_2 (\"0.001, 0.005, 0.012\");\n");
  for (const Case& item : {Case{"no_slew", with_sigma_tables(near_table, far_table, "", ""),
                                "nokit_inv A to Y rise has no two-axis ocv_sigma_rise_transition"},
                           Case{"other_grid", other_grid, "the delay and slew sigma of nokit_inv A to Y rise lie on different grids"},
                           Case{"no_kit_load", no_kit_load,
                                "the ocv_sigma_cell_rise of nokit_inv A to Y rise lacks points of the kit grid"}}) {
    SCOPED_TRACE(item.name);
    std::string path = (bench.folder / (item.name + ".lib")).string();
    nokit::write(path, item.text);
    liberty::Library library = liberty::read_library(path);
    SensitivityOptions options = bench.options(PointSet::named);
    options.written = &library;
    std::string error = error_of([&] { bench.run(options); });
    int line = testfiles::line_of(item.text, "      timing () {");
    EXPECT_TRUE(has(error, path + ":" + std::to_string(line) + ": " + item.message)) << error;
  }
}

// the tables' scope, read from the stand-in's mismatch models, in every variation file's comment and in
// the report, which ends with the full-mismatch figures
TEST(SensitivityGridRun, CommentAndReportSayWhatTheTablesCarry) {
  StandIn bench("grid_scope");
  std::string figures = (bench.folder / "full_mismatch.md").string();
  std::string section = full_mismatch_heading + "\n\nmade-up figures\n";
  nokit::write(figures, section);
  std::string report = (bench.folder / "report.md").string();
  Outcome outcome = run_sensitivity(bench, "--points grid --out '" + (bench.folder / "lib").string() + "' --report '" +
                                               report + "' --full-mismatch '" + figures + "'");
  ASSERT_EQ(outcome.status, 0) << outcome.out << outcome.err;

  std::string scope =
      "The ocv tables carry threshold variation only, the sigma of delvto. The kit's mismatch model (switch mm_ok) "
      "also draws, per instance, w on nmos. It draws delvto alone on pmos. The tables leave those out, so they are "
      "not the kit's full local variation.";
  std::string comment = read_variation((bench.folder / "lib" / "nokit_inv.variation.toml").string()).comment;
  EXPECT_EQ(comment.rfind("Generated by idelcalc sensitivity --kit ", 0), 0u) << comment;
  EXPECT_TRUE(has(comment, " --corner typical. " + scope)) << comment;
  std::string text = testfiles::read(report);
  EXPECT_TRUE(has(text, "\n\n" + scope + " The last section sets a Monte Carlo")) << text;
  EXPECT_EQ(text.substr(text.size() - section.size()), section) << text;

  // a figures file that is missing fails before the first deck
  Outcome missing = run_sensitivity(bench, "--points grid --report '" + report + "' --full-mismatch '" +
                                               (bench.folder / "absent.md").string() + "'");
  EXPECT_NE(missing.status, 0);
  EXPECT_TRUE(has(missing.err, "cannot read the full-mismatch figures")) << missing.err;
  EXPECT_FALSE(has(missing.out, "arc edges")) << missing.out;
}

// the sigma of the stand-in, hypot(0.2 mV_n, 0.3 mV_p) = 2.338 ps at every point, against written
// tables that interpolate to 2.32 ps (rise) and 3.32 ps (fall) at the unseen point of their grid
// (110 ps, 11 fF)
TEST(SensitivityNamedRun, UnseenPointOfTheWrittenGridIsJudgedAgainstTheWrittenTable) {
  StandIn bench("named_written");
  std::string path = (bench.folder / "written.lib").string();
  nokit::write(path, with_sigma_tables(near_table, far_table, near_table, far_table));
  liberty::Library library = liberty::read_library(path);
  SensitivityOptions options = bench.options(PointSet::named);
  options.written = &library;
  std::vector<ArcEdge> edges = bench.run(options);
  ASSERT_EQ(edges.size(), 2u);
  double sigma = std::hypot(0.2 * sigma_n * 1e3, 0.3 * sigma_p * 1e3) * ps;
  for (const auto& edge : edges) {
    SCOPED_TRACE(edge.label());
    ASSERT_EQ(edge.failure, "");
    expect_axis(edge.grid.slews, {10, 50, 170}, ps);
    expect_axis(edge.grid.loads, {1, 5, 17}, ff);
    expect_axis(edge.kit_grid.slews, {10, 170}, ps);
    EXPECT_EQ(edge.rounds, 0);
    ASSERT_EQ(edge.points.size(), 6u);
    const PointFigures* unseen = edge.find("unseen");
    ASSERT_NE(unseen, nullptr);
    EXPECT_NEAR(unseen->point.slew, 110 * ps, 1e-9 * ps);
    EXPECT_NEAR(unseen->point.load, 11 * ff, 1e-9 * ff);
    ASSERT_EQ(edge.unseen.size(), 2u);
    for (const auto& check : edge.unseen) {
      EXPECT_NEAR(check.simulated, sigma, 1e-6 * ps);
      EXPECT_NEAR(check.interpolated, (edge.output_rise ? 2.32 : 3.32) * ps, 1e-6 * ps);
      EXPECT_EQ(check.holds, edge.output_rise);
    }
  }
}

// the step scale against the input ramp's segments, ramp_segments / step_scale rounded

TEST(SensitivityStep, RampOfMoreThanTheMostSegmentsIsRefused) {
  StandIn bench("step_segments");
  ASSERT_EQ(bench.kit.method.ramp_segments, 10);
  auto construct = [&](double step_scale) {
    SensitivityOptions options = bench.options(PointSet::grid);
    options.step_scale = step_scale;
    Sensitivity sensitivity(bench.kit, bench.kit.corners.front(), bench.runner, options);
  };
  EXPECT_EQ(error_of([&] { construct(10.0 / spice::most_ramp_segments); }), "");
  EXPECT_EQ(error_of([&] { construct(10.0 / 400.4); }), "");
  std::string error = error_of([&] { construct(10.0 / 400.6); });
  EXPECT_TRUE(has(error, "gives the input ramp 401 segments, past the 400")) << error;
  error = error_of([&] { construct(10.0 / 401); });
  EXPECT_TRUE(has(error, "401 segments")) << error;

  // the kit's own segments at the tables' step
  bench.kit.method.ramp_segments = spice::most_ramp_segments;
  EXPECT_EQ(error_of([&] { construct(1); }), "");
  bench.kit.method.ramp_segments = spice::most_ramp_segments + 1;
  EXPECT_TRUE(has(error_of([&] { construct(1); }), "401 segments"));
}

TEST(SensitivityStep, ScaleOutsideZeroToOneIsRefused) {
  StandIn bench("step_range");
  auto construct = [&](double step_scale) {
    SensitivityOptions options = bench.options(PointSet::grid);
    options.step_scale = step_scale;
    Sensitivity sensitivity(bench.kit, bench.kit.corners.front(), bench.runner, options);
  };
  EXPECT_EQ(error_of([&] { construct(1); }), "");
  for (double step_scale : {0.0, -0.1, 1.0001, static_cast<double>(NAN)})
    EXPECT_TRUE(has(error_of([&] { construct(step_scale); }), "the step scale must lie in (0, 1]")) << step_scale;
}
