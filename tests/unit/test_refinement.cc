#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "characterise/logic.h"
#include "characterise/tables.h"
#include "nokit_bench.h"

using namespace idelcalc;
using namespace idelcalc::characterise;

namespace {

// the bound that both shipped kits give
const MissBound bound{2.5, 1e-12};

using liberty::Edge;
using liberty::Quantity;

// a table that bilinear interpolation reproduces on any grid
StateTables plane(const std::vector<double>& slews, const std::vector<double>& loads, double offset) {
  StateTables values;
  for (double s : slews)
    for (double l : loads) record(values, Edge::rise, {s, l}, offset + 10e-12 * s + 5e-12 * l, 20e-12 + 2e-12 * s);
  return values;
}

void put(StateTables& tables, const Point& point, double delay, double slew) {
  record(tables, Edge::rise, point, delay, slew);
}

// every table of the states, as the refinement judges them
std::vector<const Samples*> every(const std::vector<const StateTables*>& states) {
  std::vector<const Samples*> out;
  for (const StateTables* state : states)
    for (const auto& [quantity, samples] : *state) out.push_back(&samples);
  return out;
}

const std::vector<double> grid = {0, 2};
const std::vector<double> with_middle = {0, 1, 2};

// kit grid of every nokit arc: slews 10 and 170 ps, loads 1 and 17 fF
std::vector<double> slews_at(const std::vector<double>& fractions) {
  std::vector<double> out;
  for (double u : fractions) out.push_back((10 + 160 * u) * 1e-12);
  return out;
}

std::vector<double> loads_at(const std::vector<double>& fractions) {
  std::vector<double> out;
  for (double w : fractions) out.push_back((1 + 16 * w) * 1e-15);
  return out;
}

void expect_axis(const std::vector<double>& axis, const std::vector<double>& expected) {
  ASSERT_EQ(axis.size(), expected.size());
  for (size_t i = 0; i < axis.size(); ++i) EXPECT_NEAR(axis[i], expected[i], 1e-9 * expected.back()) << "index " << i;
}

const double* near(const Samples& values, double slew, double load) {
  for (const auto& [point, value] : values)
    if (std::fabs(point.first - slew) < 1e-18 && std::fabs(point.second - load) < 1e-21) return &value;
  return nullptr;
}

bool has_point(const Samples& values, double slew, double load) { return near(values, slew, load) != nullptr; }

// u and w are the slew and load as parts of the kit grid
const std::string u = "((p - 10) / 160)";
const std::string w = "((c - 1) / 16)";

std::string model(const std::string& delay, const std::string& function = "1 - a") {
  return "{\"function\": {\"y\": \"" + function + "\"}, \"delay\": \"" + delay +
         "\", \"slew\": \"50\", \"capacitance\": \"2\", \"settle\": \"0\"}";
}

const std::string o21ai = "1 - ((a1 | a2) & b1)";

// the side levels of B1's states in the order of its arc, as a1 and a2
std::vector<std::pair<int, int>> b1_states(const std::vector<ArcPair>& arcs) {
  std::vector<std::pair<int, int>> out;
  for (const auto& arc : arcs)
    if (arc.input == "B1")
      for (const auto& state : arc.states) out.push_back({state.levels.at("A1"), state.levels.at("A2")});
  return out;
}

std::vector<std::pair<int, int>> b1_states() {
  CellPins pins{{"A1", "A2", "B1"}, {"Y"}};
  std::vector<int> column;
  for (unsigned vector = 0; vector < 8; ++vector) column.push_back(!(((vector & 1) || (vector & 2)) && (vector & 4)));
  return b1_states(enumerate_arcs(pins, {{"Y", column}}));
}

const PairTables& tables_of(const CellJob& job, const std::string& input) {
  for (size_t pair = 0; pair < job.arcs.size(); ++pair)
    if (job.arcs[pair].input == input) return job.tables[pair];
  throw std::runtime_error("no arc from " + input);
}

}  // namespace

// one state or one edge missing, in either place of the list

TEST(Refinement, OnlyTheSecondStateMissesInEitherOrder) {
  StateTables plain = plane(with_middle, with_middle, 100e-12);
  StateTables bent = plain;
  bent[Quantity::cell_rise][{1, 0}] += 6e-12;
  for (bool bent_first : {false, true}) {
    SCOPED_TRACE(bent_first ? "bent state first" : "bent state second");
    std::vector<const StateTables*> states = {&plain, &bent};
    if (bent_first) std::swap(states[0], states[1]);
    Refinement added = decide_refinement(grid, grid, {1}, {1}, every(states), bound);
    EXPECT_EQ(added.slews, (std::vector<double>{1}));
    EXPECT_TRUE(added.loads.empty());
  }
  Refinement none = decide_refinement(grid, grid, {1}, {1}, every({&plain, &plain}), bound);
  EXPECT_TRUE(none.slews.empty() && none.loads.empty());
}

TEST(Refinement, OnlyOneEdgeMissesInEitherOrder) {
  StateTables fall = plane(with_middle, with_middle, 100e-12);
  StateTables rise = plane(with_middle, with_middle, 140e-12);
  rise[Quantity::rise_transition][{0, 1}] -= 3e-12;
  for (bool rise_first : {false, true}) {
    SCOPED_TRACE(rise_first ? "rise first" : "fall first");
    std::vector<const StateTables*> edges = {&fall, &rise};
    if (rise_first) std::swap(edges[0], edges[1]);
    Refinement added = decide_refinement(grid, grid, {1}, {1}, every(edges), bound);
    EXPECT_TRUE(added.slews.empty());
    EXPECT_EQ(added.loads, (std::vector<double>{1}));
  }
}

// the default group's table, the slowest state at every point

TEST(Refinement, SlowestTableTakesEachPointFromItsSlowestStateInBothOrders) {
  StateTables first, second;
  put(first, {1, 1}, 30e-12, 5e-12);
  put(second, {1, 1}, 20e-12, 7e-12);
  put(first, {2, 1}, 40e-12, 6e-12);
  put(second, {2, 1}, 50e-12, 9e-12);
  for (bool swapped : {false, true}) {
    SCOPED_TRACE(swapped ? "second listed first" : "first listed first");
    std::vector<const StateTables*> states = {&first, &second};
    if (swapped) std::swap(states[0], states[1]);
    StateTables slowest = slowest_table(states, Edge::rise);
    ASSERT_EQ(slowest.size(), 2u);
    ASSERT_EQ(slowest.at(Quantity::cell_rise).size(), 2u);
    EXPECT_EQ(slowest.at(Quantity::cell_rise).at({1, 1}), 30e-12);
    EXPECT_EQ(slowest.at(Quantity::rise_transition).at({1, 1}), 5e-12);
    EXPECT_EQ(slowest.at(Quantity::cell_rise).at({2, 1}), 50e-12);
    EXPECT_EQ(slowest.at(Quantity::rise_transition).at({2, 1}), 9e-12);
  }
  StateTables short_state;
  put(short_state, {1, 1}, 1e-12, 1e-12);
  EXPECT_THROW(slowest_table({&first, &short_state}, Edge::rise), std::logic_error);
  EXPECT_THROW(slowest_table({}, Edge::rise), std::logic_error);
}

// two planes that cross: each state is exact on any grid, their upper envelope is not
TEST(Refinement, CrossingStatesMissOnlyInTheirSlowestTable) {
  StateTables rising, falling;
  for (double s : with_middle)
    for (double l : with_middle) {
      put(rising, {s, l}, 100e-12 + 20e-12 * s, 30e-12);
      put(falling, {s, l}, 140e-12 - 20e-12 * s, 30e-12);
    }
  Refinement alone = decide_refinement(grid, grid, {1}, {1}, every({&rising, &falling}), bound);
  EXPECT_TRUE(alone.slews.empty() && alone.loads.empty());
  for (bool swapped : {false, true}) {
    std::vector<const StateTables*> states = {&rising, &falling};
    if (swapped) std::swap(states[0], states[1]);
    // 120 ps at the middle slew against 140 ps interpolated
    StateTables slowest = slowest_table(states, Edge::rise);
    std::vector<const Samples*> judged = every(states);
    judged.push_back(&slowest.at(Quantity::cell_rise));
    Refinement added = decide_refinement(grid, grid, {1}, {1}, judged, bound);
    EXPECT_EQ(added.slews, (std::vector<double>{1})) << (swapped ? "falling first" : "rising first");
  }
}

// where the slowest state changes, the default group's slew jumps to the other state's slew; only
// its delay is judged, because no added index value removes a jump
TEST(Refinement, SlowestTableIsJudgedOnItsDelayAlone) {
  StateTables first, second;
  for (double s : with_middle)
    for (double l : with_middle) {
      put(first, {s, l}, 100e-12 + 0.1e-12 * s, 30e-12);
      put(second, {s, l}, 100.1e-12 - 0.1e-12 * s, 60e-12);
    }
  StateTables slowest = slowest_table({&first, &second}, Edge::rise);
  ASSERT_EQ(slowest.at(Quantity::rise_transition).at({0, 0}), 60e-12);
  ASSERT_EQ(slowest.at(Quantity::rise_transition).at({2, 0}), 30e-12);
  std::vector<const Samples*> judged = every({&first, &second});
  judged.push_back(&slowest.at(Quantity::cell_rise));
  Refinement added = decide_refinement(grid, grid, {1}, {1}, judged, bound);
  EXPECT_TRUE(added.slews.empty() && added.loads.empty());
  Refinement with_slew = decide_refinement(grid, grid, {1}, {1}, every({&first, &second, &slowest}), bound);
  EXPECT_FALSE(with_slew.slews.empty());
}

// the whole refinement on the stand-in ngspice

// every value of a dyadic depth one deeper than its neighbours is 10 % above their line, so each
// round finds new misses on both axes and only the round limit stops it
TEST(Refinement, RoundLimitStopsARefinementThatNeverSettles) {
  auto depth = [](const std::string& x) {
    return "min(d for d in range(40) if abs(" + x + " * 2**d - round(" + x + " * 2**d)) < 1e-6)";
  };
  std::string delay = "100 * (1 + 0.1 * " + depth(u) + " + 0.1 * " + depth(w) + ")";
  for (int steps : {1, 3}) {
    SCOPED_TRACE(std::to_string(steps) + " rounds");
    nokit::Bench bench("rounds" + std::to_string(steps), model(delay));
    // three rounds are the kit's own figure
    auto characteriser = steps == 3 ? bench.characteriser() : bench.characteriser(steps);
    EXPECT_EQ(bench.kit.method.refinement_rounds, steps);
    auto jobs = characteriser.run({"nokit_inv"});
    ASSERT_EQ(jobs.size(), 1u);
    ASSERT_EQ(jobs[0].failure, "");
    const PairTables& tables = jobs[0].tables[0];

    std::vector<double> expected;
    int parts = 1 << steps;
    for (int k = 0; k <= parts; ++k) expected.push_back(static_cast<double>(k) / parts);
    expect_axis(tables.slews, slews_at(expected));
    expect_axis(tables.loads, loads_at(expected));
    EXPECT_EQ(tables.added_points, 2 * (parts - 1));

    // the candidates of the next round are never simulated
    ASSERT_EQ(tables.values[0].size(), 4u);
    for (const auto& [quantity, samples] : tables.values[0])
      EXPECT_EQ(samples.size(), static_cast<size_t>((parts + 1) * (parts + 1))) << liberty::group_name(quantity);
    EXPECT_FALSE(has_point(tables.values[0].at(Quantity::cell_rise), slews_at({0.5 / parts})[0], loads_at({0})[0]));
  }
}

// the slew midpoint joins; of its halves only the lower one misses, and the next round simulates the
// halves beside that value alone
TEST(Refinement, AroundStepSimulatesTheHalvesBesideEachAddedValue) {
  // 100 ps rising to 130 ps at u = 1/4, flat to 1/2, falling to 100 ps at u = 1
  std::string delay = "100 + (120 * " + u + " if " + u + " < 0.25 else 30 if " + u + " < 0.5 else 30 - 60 * (" + u +
                      " - 0.5))";
  nokit::Bench bench("around", model(delay));
  auto characteriser = bench.characteriser();
  auto jobs = characteriser.run({"nokit_inv"});
  ASSERT_EQ(jobs[0].failure, "");
  const PairTables& tables = jobs[0].tables[0];
  expect_axis(tables.slews, slews_at({0, 0.25, 0.5, 1}));
  // a miss where a slew and a load candidate cross adds both, so the load axis follows the slew misses
  expect_axis(tables.loads, loads_at({0, 0.25, 0.5, 0.75, 1}));

  const Samples& fall = tables.values[0].at(Quantity::cell_fall);
  double load = loads_at({0})[0];
  EXPECT_TRUE(has_point(fall, slews_at({0.75})[0], load));
  EXPECT_TRUE(has_point(fall, slews_at({0.125})[0], load));
  EXPECT_TRUE(has_point(fall, slews_at({0.375})[0], load));
  EXPECT_FALSE(has_point(fall, slews_at({0.625})[0], load));
  EXPECT_FALSE(has_point(fall, slews_at({0.875})[0], load));
}

// B1 of nokit_o21ai has three negative states; one of them misses at the slew midpoint on one edge
TEST(Refinement, OneStateAndEdgeOfManyAddsTheMidpoint) {
  auto states = b1_states();
  ASSERT_EQ(states.size(), 3u);
  for (auto [place, rise] : {std::pair{1, 1}, std::pair{0, 0}}) {
    SCOPED_TRACE("state " + std::to_string(place) + (rise ? " rise" : " fall"));
    auto [a1, a2] = states[place];

    // 100 ps, and 10 ps more at the middle slew in the chosen state and edge
    std::string delay = "100 + (10 * (1 - abs(2 * " + u + " - 1)) if pin == 'b1' and (a1, a2) == (" +
                        std::to_string(a1) + ", " + std::to_string(a2) + ") and rise == " + std::to_string(rise) +
                        " else 0)";
    nokit::Bench bench("one_state", model(delay, o21ai));
    auto characteriser = bench.characteriser();
    auto jobs = characteriser.run({"nokit_o21ai"});
    ASSERT_EQ(jobs[0].failure, "");
    ASSERT_EQ(b1_states(jobs[0].arcs), states);
    expect_axis(tables_of(jobs[0], "B1").slews, slews_at({0, 0.5, 1}));
    expect_axis(tables_of(jobs[0], "A1").slews, slews_at({0, 1}));
  }
}

// two states of B1 whose delays cross at the middle slew: each is a plane, their slowest is not
TEST(Refinement, DefaultGroupThatBendsAddsTheMidpointInBothOrders) {
  for (bool swapped : {false, true}) {
    SCOPED_TRACE(swapped ? "rising state second" : "rising state first");
    auto states = b1_states();
    ASSERT_EQ(states.size(), 3u);
    auto up = states[swapped ? 1 : 0], down = states[swapped ? 0 : 1];
    auto side = [](std::pair<int, int> levels) {
      return "(a1, a2) == (" + std::to_string(levels.first) + ", " + std::to_string(levels.second) + ")";
    };

    std::string delay = "(100 + 40 * " + u + " if " + side(up) + " else 140 - 40 * " + u + " if " + side(down) +
                        " else 60) if pin == 'b1' else 100";
    nokit::Bench bench("crossing", model(delay, o21ai));
    auto characteriser = bench.characteriser();
    auto jobs = characteriser.run({"nokit_o21ai"});
    ASSERT_EQ(jobs[0].failure, "");
    const PairTables& tables = tables_of(jobs[0], "B1");
    expect_axis(tables.slews, slews_at({0, 0.5, 1}));

    // the slowest at the middle slew is 120 ps, where the kit grid alone interpolates 140 ps
    const auto& values = tables.values;
    double middle = slews_at({0.5})[0], load = loads_at({0})[0];
    double slowest = 0;
    for (const auto& state : values) {
      const double* found = near(state.at(Quantity::cell_fall), middle, load);
      ASSERT_NE(found, nullptr);
      slowest = std::max(slowest, *found);
    }
    EXPECT_NEAR(slowest, 120e-12, 1e-15);
  }
}
