#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "kit_folder.h"
#include "testfiles.h"
#include "timing/chain.h"

namespace liberty = idelcalc::liberty;
using namespace idelcalc::timing;

namespace {

std::string case_path(const std::string& name) {
  return std::string(IDELCALC_SOURCE_DIR) + "/tests/cases/timing/" + name;
}

double ns(double seconds) { return seconds * 1e9; }

const Library& tables() {
  static const Library library = read_library(case_path("nokit_tables.lib"));
  return library;
}

const Library& arcs() {
  static const Library library = read_library(case_path("nokit_arcs.lib"));
  return library;
}

const Cell& cell(const Library& library, const std::string& name) {
  const Cell* found = library.cell(name);
  if (!found) throw std::runtime_error("no cell " + name);
  return *found;
}

const TimingGroup& group(const Library& library, const std::string& cell_name, const std::string& pin, std::size_t k) {
  return cell(library, cell_name).pin(pin)->timing.at(k);
}

// inv_1 and nand2_1 of the committed sky130 cell files, as one library
const Library& sky130_cells() {
  static const Library library = [] {
    std::string folder = std::string(IDELCALC_SOURCE_DIR) + "/lib/sky130/tt_025C_1v80/";
    liberty::Group merged = liberty::read_file(folder + "sky130_fd_sc_hd__inv_1.lib");
    liberty::Group other = liberty::read_file(folder + "sky130_fd_sc_hd__nand2_1.lib");
    for (const liberty::Group& group : other.groups)
      if (group.type == "cell" || (group.type == "lu_table_template" && !merged.child(group.type, group.name())))
        merged.groups.push_back(group);
    return build_library(merged, "sky130_cells");
  }();
  return library;
}

bool evaluate(const std::string& text, const std::map<std::string, bool>& levels) {
  return Expression::parse(text).evaluate(levels);
}

}  // namespace

// cell_rise: slews 0.1 0.2 0.4 ns by loads 0.01 0.02 0.05 pF, rows 0.10 0.16 0.31 / 0.13 0.21 0.38 / 0.19 0.30 0.52
TEST(TimingTable, OffTheGridInBothAxes) {
  const Table& table = *group(tables(), "nokit_tables", "Y", 0).table(Quantity::cell_rise);

  // slew 0.125 in the first interval (0.25), load 0.018 in the first (0.8):
  // 0.75*0.2*0.10 + 0.75*0.8*0.16 + 0.25*0.2*0.13 + 0.25*0.8*0.21
  EXPECT_NEAR(ns(table.lookup(0.125e-9, 0.018e-12)), 0.1595, 1e-12);
}

TEST(TimingTable, LastInterval) {
  const Table& table = *group(tables(), "nokit_tables", "Y", 0).table(Quantity::cell_rise);

  // slew 0.35 at 0.75 of 0.2..0.4, load 0.026 at 0.2 of 0.02..0.05:
  // 0.25*0.8*0.21 + 0.25*0.2*0.38 + 0.75*0.8*0.30 + 0.75*0.2*0.52
  EXPECT_NEAR(ns(table.lookup(0.35e-9, 0.026e-12)), 0.319, 1e-12);
}

TEST(TimingTable, BeyondBothEnds) {
  const Table& table = *group(tables(), "nokit_tables", "Y", 0).table(Quantity::cell_rise);

  // slew 0.5 at 1.5 of the last interval, load 0.005 at -0.5 of the first:
  // -0.5*1.5*0.13 + -0.5*-0.5*0.21 + 1.5*1.5*0.19 + 1.5*-0.5*0.30
  EXPECT_NEAR(ns(table.lookup(0.5e-9, 0.005e-12)), 0.1575, 1e-12);

  // slew 0.05 at -0.5 of the first interval, load 0.08 at 2 of the last:
  // 1.5*-1*0.16 + 1.5*2*0.31 + -0.5*-1*0.21 + -0.5*2*0.38
  EXPECT_NEAR(ns(table.lookup(0.05e-9, 0.08e-12)), 0.415, 1e-12);
}

TEST(TimingTable, OnTheGrid) {
  const Table& table = *group(tables(), "nokit_tables", "Y", 0).table(Quantity::cell_rise);
  EXPECT_NEAR(ns(table.lookup(0.1e-9, 0.01e-12)), 0.10, 1e-12);
  EXPECT_NEAR(ns(table.lookup(0.2e-9, 0.02e-12)), 0.21, 1e-12);
  EXPECT_NEAR(ns(table.lookup(0.4e-9, 0.05e-12)), 0.52, 1e-12);
  EXPECT_NEAR(ns(table.lookup(0.4e-9, 0.01e-12)), 0.19, 1e-12);
}

// cell_fall holds the same table with load as variable_1 and the template's index
TEST(TimingTable, LoadAsFirstVariable) {
  const TimingGroup& timing = group(tables(), "nokit_tables", "Y", 0);
  const Table& fall = *timing.table(Quantity::cell_fall);
  const Table& rise = *timing.table(Quantity::cell_rise);
  ASSERT_EQ(fall.axes.size(), 2u);
  EXPECT_EQ(fall.axes[0].variable, Variable::load);
  EXPECT_EQ(fall.axes[1].variable, Variable::input_slew);
  for (auto [slew, load] : std::vector<std::pair<double, double>>{
           {0.125e-9, 0.018e-12}, {0.35e-9, 0.026e-12}, {0.5e-9, 0.005e-12}, {0.05e-9, 0.08e-12}, {0.2e-9, 0.02e-12}})
    EXPECT_NEAR(ns(fall.lookup(slew, load)), ns(rise.lookup(slew, load)), 1e-12)
        << slew << " " << load;
  EXPECT_NEAR(ns(fall.lookup(0.125e-9, 0.018e-12)), 0.1595, 1e-12);
}

// rise_transition on slew only: 0.05 0.09 0.20 at 0.1 0.2 0.4 ns
TEST(TimingTable, OneDimensionalOnSlew) {
  const Table& table = *group(tables(), "nokit_tables", "Y", 0).table(Quantity::rise_transition);
  EXPECT_NEAR(ns(table.lookup(0.15e-9, 0.0)), 0.07, 1e-12);
  EXPECT_NEAR(ns(table.lookup(0.3e-9, 1e-12)), 0.145, 1e-12);
  EXPECT_NEAR(ns(table.lookup(0.6e-9, 0.0)), -1 * 0.09 + 2 * 0.20, 1e-12);
  EXPECT_NEAR(ns(table.lookup(0.05e-9, 0.0)), 1.5 * 0.05 - 0.5 * 0.09, 1e-12);
}

// fall_transition on load only: 0.04 0.07 0.16 at 0.01 0.02 0.05 pF
TEST(TimingTable, OneDimensionalOnLoad) {
  const Table& table = *group(tables(), "nokit_tables", "Y", 0).table(Quantity::fall_transition);
  EXPECT_NEAR(ns(table.lookup(5e-9, 0.035e-12)), 0.115, 1e-12);
  EXPECT_NEAR(ns(table.lookup(0.0, 0.001e-12)), 1.9 * 0.04 - 0.9 * 0.07, 1e-12);
  EXPECT_NEAR(ns(table.lookup(0.0, 0.08e-12)), -1 * 0.07 + 2 * 0.16, 1e-12);
}

TEST(TimingTable, Scalar) {
  const Table& table = *group(tables(), "nokit_tables", "Y", 1).table(Quantity::cell_rise);
  EXPECT_TRUE(table.axes.empty());
  EXPECT_NEAR(ns(table.lookup(0.0, 0.0)), 0.042, 1e-12);
  EXPECT_NEAR(ns(table.lookup(3e-9, 1e-12)), 0.042, 1e-12);
}

// the table's own two-point index replaces the template's three points
TEST(TimingTable, OwnIndexOverridesTemplate) {
  const Table& table = *group(tables(), "nokit_tables", "Y", 1).table(Quantity::cell_fall);
  ASSERT_EQ(table.axes[0].points.size(), 2u);

  // 0.75*0.2*0.1 + 0.75*0.8*0.2 + 0.25*0.2*0.3 + 0.25*0.8*0.4
  EXPECT_NEAR(ns(table.lookup(0.125e-9, 0.018e-12)), 0.23, 1e-12);

  // slew 0.3 and load 0.03 both at 2 of the only interval: 0.1 - 2*0.2 - 2*0.3 + 4*0.4
  EXPECT_NEAR(ns(table.lookup(0.3e-9, 0.03e-12)), 0.7, 1e-12);
}

// the same cell_rise in ps and fF
TEST(TimingTable, LibraryUnits) {
  Library library = read_library(case_path("nokit_units.lib"));
  EXPECT_DOUBLE_EQ(library.time_unit, 1e-12);
  EXPECT_DOUBLE_EQ(library.capacitance_unit, 1e-15);
  const TimingGroup& timing = library.cells.at(0).pin("Y")->timing.at(0);
  EXPECT_NEAR(ns(timing.table(Quantity::cell_rise)->lookup(0.125e-9, 0.018e-12)), 0.1595, 1e-12);
  const Pin& input = *library.cells.at(0).pin("A");
  EXPECT_DOUBLE_EQ(*input.load(Edge::rise), 2.5e-15);
  EXPECT_DOUBLE_EQ(*input.load(Edge::fall), 2e-15);
}

TEST(TimingLibrary, FaultsNameTheLine) {
  struct Fault {
    std::string file;
    int line;
    std::string words;
  };
  for (const Fault& fault : std::vector<Fault>{
           {"missing_template.lib", 22, "lu_table_template nokit_missing, which is missing"},
           {"bad_shape.lib", 23, "3 rows of 2 values"},
           {"decreasing_index.lib", 23, "not strictly increasing"},
           {"bad_variable.lib", 6, "input_transition_time is not supported"},
           {"bad_time_unit.lib", 3, "time_unit"},
           {"bad_capacitance_unit.lib", 4, "picofarad"},
           {"bad_when.lib", 21, "operand missing"},
           {"bad_function.lib", 18, "unexpected 'B'"},
           {"bad_sense.lib", 21, "unknown timing_sense rising"},
           {"no_time_unit.lib", 1, "no time_unit"},
       }) {
    std::string path = case_path("liberty/" + fault.file);
    try {
      read_library(path);
      ADD_FAILURE() << fault.file << " was read without error";
    } catch (const liberty::Error& error) {
      EXPECT_EQ(error.where().line, fault.line) << error.what();
      EXPECT_NE(std::string(error.what()).find(fault.words), std::string::npos) << error.what();
    }
  }
}

TEST(TimingExpression, Precedence) {
  // & above |
  EXPECT_FALSE(evaluate("A | B & C", {{"A", false}, {"B", true}, {"C", false}}));
  EXPECT_TRUE(evaluate("A | B & C", {{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_FALSE(evaluate("A + B * C", {{"A", false}, {"B", true}, {"C", false}}));

  // ^ above &, and above |
  EXPECT_FALSE(evaluate("A & B ^ C", {{"A", false}, {"B", false}, {"C", true}}));
  EXPECT_TRUE(evaluate("A ^ B | C", {{"A", true}, {"B", false}, {"C", true}}));

  // ! on the next operand only
  EXPECT_TRUE(evaluate("!A & B", {{"A", false}, {"B", true}}));
  EXPECT_FALSE(evaluate("!A & B", {{"A", true}, {"B", true}}));
  EXPECT_FALSE(evaluate("!(A & B)", {{"A", true}, {"B", true}}));
  EXPECT_TRUE(evaluate("!!A", {{"A", true}}));
  EXPECT_TRUE(evaluate("(A1_N&!B1) | (A2_N&!B2)", {{"A1_N", false}, {"B1", true}, {"A2_N", true}, {"B2", false}}));
}

TEST(TimingExpression, Constants) {
  EXPECT_TRUE(evaluate("1", {}));
  EXPECT_FALSE(evaluate("0", {}));
  EXPECT_TRUE(evaluate("A | 1", {{"A", false}}));
  EXPECT_FALSE(evaluate("A & 0", {{"A", true}}));
  EXPECT_TRUE(evaluate("!0", {}));
}

TEST(TimingExpression, Names) {
  EXPECT_EQ(Expression::parse("(A&!B[0]) | (B[0]^C) | A").names(), (std::vector<std::string>{"A", "B[0]", "C"}));
  EXPECT_TRUE(Expression::parse("1").names().empty());
}

// a pin without a level fails even where the other operand decides
TEST(TimingExpression, MissingLevelFails) {
  EXPECT_THROW(evaluate("A & B", {{"A", false}}), ExpressionError);
  EXPECT_THROW(evaluate("B | A", {{"A", true}}), ExpressionError);
}

TEST(TimingExpression, GarbledFails) {
  for (const char* text : {"", "A &", "(A", "A)", "A B", "A $ B", "2", "!", "A | | B", "()"})
    EXPECT_THROW(Expression::parse(text), ExpressionError) << "'" << text << "'";
}

// nokit_xor2: when !B positive 0.011/0.012, when B negative 0.013/0.014, defaults 0.015/0.016 and 0.017/0.018
TEST(TimingArc, WhenGroupOfEachSense) {
  const Cell& xor2 = cell(arcs(), "nokit_xor2");

  ArcChoice choice = choose_arc(xor2, "A", "Y", Edge::rise, {{"B", false}});
  EXPECT_EQ(choice.sense, Sense::positive_unate);
  EXPECT_EQ(choice.output_edge, Edge::rise);
  EXPECT_EQ(choice.group->when->text(), "!B");
  EXPECT_NEAR(ns(choice.group->table(Quantity::cell_rise)->lookup(0, 0)), 0.011, 1e-12);

  choice = choose_arc(xor2, "A", "Y", Edge::rise, {{"B", true}});
  EXPECT_EQ(choice.sense, Sense::negative_unate);
  EXPECT_EQ(choice.output_edge, Edge::fall);
  EXPECT_NEAR(ns(choice.group->table(Quantity::cell_fall)->lookup(0, 0)), 0.014, 1e-12);

  choice = choose_arc(xor2, "A", "Y", Edge::fall, {{"B", true}});
  EXPECT_EQ(choice.output_edge, Edge::rise);
  EXPECT_NEAR(ns(choice.group->table(Quantity::cell_rise)->lookup(0, 0)), 0.013, 1e-12);
}

// two groups without when of opposite sense, in both orders: the function decides
TEST(TimingArc, DefaultPairFollowsTheFunction) {
  for (const char* name : {"nokit_xnor2", "nokit_xnor2_swapped"}) {
    const Cell& xnor2 = cell(arcs(), name);
    ArcChoice choice = choose_arc(xnor2, "A", "Y", Edge::rise, {{"B", false}});
    EXPECT_EQ(choice.sense, Sense::negative_unate) << name;
    EXPECT_EQ(choice.output_edge, Edge::fall) << name;
    EXPECT_NEAR(ns(choice.group->table(Quantity::cell_fall)->lookup(0, 0)), 0.024, 1e-12) << name;

    choice = choose_arc(xnor2, "A", "Y", Edge::rise, {{"B", true}});
    EXPECT_EQ(choice.sense, Sense::positive_unate) << name;
    EXPECT_EQ(choice.output_edge, Edge::rise) << name;
    EXPECT_NEAR(ns(choice.group->table(Quantity::cell_rise)->lookup(0, 0)), 0.021, 1e-12) << name;
  }
}

// nokit_mux2 A0: when !A1&!S 0.031, a three_state_enable group under the same when, default 0.032
TEST(TimingArc, WhenReplacesDefault) {
  const Cell& mux2 = cell(arcs(), "nokit_mux2");
  ArcChoice choice = choose_arc(mux2, "A0", "X", Edge::rise, {{"S", false}, {"A1", false}});
  ASSERT_TRUE(choice.group->when);
  EXPECT_NEAR(ns(choice.group->table(Quantity::cell_rise)->lookup(0, 0)), 0.031, 1e-12);

  // no when holds
  choice = choose_arc(mux2, "A0", "X", Edge::rise, {{"S", false}, {"A1", true}});
  EXPECT_FALSE(choice.group->when);
  EXPECT_NEAR(ns(choice.group->table(Quantity::cell_rise)->lookup(0, 0)), 0.032, 1e-12);
}

TEST(TimingArc, NoArcFails) {
  auto expect_failure = [](const Cell& cell, const std::string& input, const std::string& output,
                           const std::map<std::string, bool>& levels, const std::string& words) {
    try {
      choose_arc(cell, input, output, Edge::rise, levels);
      ADD_FAILURE() << cell.name << " " << input << " found an arc";
    } catch (const ArcError& error) {
      EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
      EXPECT_NE(std::string(error.what()).find(cell.name), std::string::npos) << error.what();
    }
  };
  expect_failure(cell(arcs(), "nokit_mux2"), "A0", "X", {{"S", true}, {"A1", false}}, "does not depend on A0");
  expect_failure(cell(arcs(), "nokit_or2"), "A", "Y", {{"B", false}}, "the function shows positive_unate");
  expect_failure(cell(arcs(), "nokit_and2"), "A", "Y", {{"B", true}}, "all apply");
  expect_failure(cell(arcs(), "nokit_and2"), "B", "Y", {{"A", true}}, "names C");
  expect_failure(cell(arcs(), "nokit_buf"), "A", "Y", {}, "has no function");
  expect_failure(cell(arcs(), "nokit_xor2"), "A", "Y", {}, "side pin B has no level");
  expect_failure(cell(arcs(), "nokit_xor2"), "A", "Y", {{"B", false}, {"C", true}}, "C is not a side input");
  expect_failure(cell(arcs(), "nokit_xor2"), "Q", "Y", {{"B", false}}, "no input pin Q");
  expect_failure(cell(arcs(), "nokit_xor2"), "A", "B", {}, "no output pin B");
}

// nokit_nand2 A to Y with B high; rise and fall transitions on slews 0.1 0.2 0.4 ns:
// A when B 0.05 0.09 0.20 and 0.04 0.06 0.10, A default 0.06 0.08 0.18 and 0.03 0.05 0.12,
// B when A 0.07 0.10 0.15 and 0.09 0.08 0.07; the same groups stand reversed in nokit_nand2_reversed
TEST(TimingStage, OpenStaModeTakesTheLargestOfEveryArc) {
  for (const char* name : {"nokit_nand2", "nokit_nand2_reversed"}) {
    const Cell& nand2 = cell(arcs(), name);
    Stage stage;
    stage.input = "A";
    stage.output = "Y";
    stage.side_levels = {{"B", true}};
    EdgeValues loads{0.01e-12, 0.01e-12};

    // input rise 0.1 ns, fall 0.4 ns; rise output from A fall: 0.20 when B, 0.18 default, B at
    // zero slew 2*0.07 - 0.10; fall output from A rise: 0.04, 0.03, B at zero slew 2*0.09 - 0.08
    StageResult result = time_stage(nand2, stage, Edge::rise, {0.1e-9, 0.4e-9}, loads, SlewMode::opensta);
    EXPECT_NEAR(ns(result.pin_slews[edge_index(Edge::rise)]), 0.20, 1e-12) << name;
    EXPECT_NEAR(ns(result.pin_slews[edge_index(Edge::fall)]), 0.10, 1e-12) << name;
    EXPECT_EQ(result.arc.output_edge, Edge::fall);
    EXPECT_NEAR(ns(result.delay), 0.072, 1e-12) << name;
    EXPECT_NEAR(ns(result.arc_slew), 0.04, 1e-12) << name;
    EXPECT_NEAR(ns(result.output_slew), 0.10, 1e-12) << name;
    EXPECT_EQ(result.slew_source.pin, "B") << name;
    EXPECT_EQ(result.slew_source.edge, Edge::rise) << name;

    // both input slews 0.1 ns: the default group, whose when does not exist, sets the rise slew
    result = time_stage(nand2, stage, Edge::fall, {0.1e-9, 0.1e-9}, loads, SlewMode::opensta);
    EXPECT_EQ(result.arc.output_edge, Edge::rise);
    EXPECT_NEAR(ns(result.delay), 0.071, 1e-12) << name;
    EXPECT_NEAR(ns(result.arc_slew), 0.05, 1e-12) << name;
    EXPECT_NEAR(ns(result.output_slew), 0.06, 1e-12) << name;
    EXPECT_EQ(result.slew_source.pin, "A") << name;
    EXPECT_EQ(result.slew_source.edge, Edge::fall) << name;
    EXPECT_FALSE(result.slew_source.group->when) << name;
  }
}

// nokit_xnor2_states B to Y, transitions on slews 0.1 0.2 0.4 ns: when A (positive) rise 0.05 0.10
// 0.30, fall 0.06 0.11 0.25; when !A (negative) rise 0.12 0.13 0.14, fall 0.09 0.10 0.11; the A
// groups 0.02 and 0.021 at any slew. nokit_xnor2_states_reversed lists the same groups backwards.
TEST(TimingStage, ModesOnAConditionalNonUnateArc) {
  struct Point {
    bool a;          // the side level
    double slew;     // ns, both input edges
    double own;      // the chosen group's slew, ns
    double largest;  // over every arc into Y
    const char* largest_when;
  };
  // input rise: with A high the output rises on the when-A group, with A low it falls on when-!A
  const Point points[] = {
      {true, 0.1, 0.05, 0.12, "!A"},   // the group that does not hold is larger
      {true, 0.4, 0.30, 0.30, "A"},    // the chosen group is larger
      {false, 0.1, 0.09, 0.09, "!A"},  // the chosen group is larger
      {false, 0.4, 0.11, 0.25, "A"},   // the group that does not hold is larger
  };
  for (const char* name : {"nokit_xnor2_states", "nokit_xnor2_states_reversed"}) {
    const Cell& xnor2 = cell(arcs(), name);
    for (const Point& point : points) {
      Stage stage;
      stage.input = "B";
      stage.output = "Y";
      stage.side_levels = {{"A", point.a}};
      std::string where = std::string(name) + (point.a ? " A=1" : " A=0") + " at " + std::to_string(point.slew) + " ns";
      EdgeValues slews{point.slew * 1e-9, point.slew * 1e-9};
      EdgeValues loads{0.01e-12, 0.01e-12};
      Edge out = point.a ? Edge::rise : Edge::fall;

      StageResult arc = time_stage(xnor2, stage, Edge::rise, slews, loads);
      ASSERT_EQ(arc.arc.output_edge, out) << where;
      ASSERT_TRUE(arc.arc.group->when) << where;
      EXPECT_EQ(arc.arc.group->when->text(), point.a ? "A" : "!A") << where;
      EXPECT_NEAR(ns(arc.arc_slew), point.own, 1e-12) << where;
      EXPECT_NEAR(ns(arc.output_slew), point.own, 1e-12) << where;
      EXPECT_NEAR(ns(arc.pin_slews[edge_index(out)]), point.own, 1e-12) << where;
      EXPECT_TRUE(std::isnan(arc.pin_slews[edge_index(opposite(out))])) << where;
      EXPECT_EQ(arc.slew_source.group, arc.arc.group) << where;

      StageResult merged = time_stage(xnor2, stage, Edge::rise, slews, loads, SlewMode::opensta);
      EXPECT_EQ(merged.arc.group, arc.arc.group) << where;
      EXPECT_NEAR(ns(merged.delay), ns(arc.delay), 1e-12) << where;
      EXPECT_NEAR(ns(merged.arc_slew), point.own, 1e-12) << where;
      EXPECT_NEAR(ns(merged.output_slew), point.largest, 1e-12) << where;
      ASSERT_TRUE(merged.slew_source.group->when) << where;
      EXPECT_EQ(merged.slew_source.group->when->text(), point.largest_when) << where;
      EXPECT_EQ(merged.slew_source.pin, "B") << where;
    }
  }
}

TEST(TimingStage, SlewModeNames) {
  EXPECT_EQ(find_slew_mode("arc"), SlewMode::arc);
  EXPECT_EQ(find_slew_mode("opensta"), SlewMode::opensta);
  EXPECT_FALSE(find_slew_mode("nokit"));
  EXPECT_FALSE(find_slew_mode(""));
  EXPECT_EQ(slew_mode_name(SlewMode::opensta), "opensta");
}

TEST(TimingChain, ParsesTheFormat) {
  Chain chain = parse_chain(
      "# comment line\n"
      "kit sky130   # trailing comment\n"
      "\n"
      "slew 1.5ns\n"
      "stage inv_1 A Y load 0fF\n"
      "stage nand2_1 B Y A=1 load 12.5fF\n"
      "stage nor2_1 A Y B=0 load 0.2pF\n",
      "nokit.chain", testfiles::kit_folder());
  EXPECT_EQ(chain.kit.name, "sky130");
  EXPECT_EQ(chain.kit_line, 2);
  EXPECT_EQ(chain.name, "nokit");
  EXPECT_DOUBLE_EQ(chain.slew, 1.5e-9);
  ASSERT_EQ(chain.stages.size(), 3u);
  EXPECT_EQ(chain.stages[1].cell, "nand2_1");
  EXPECT_EQ(chain.stages[1].input, "B");
  EXPECT_EQ(chain.stages[1].side_levels, (std::map<std::string, bool>{{"A", true}}));
  EXPECT_DOUBLE_EQ(chain.stages[1].load, 12.5e-15);
  EXPECT_EQ(chain.stages[1].line, 6);
  EXPECT_DOUBLE_EQ(chain.stages[2].load, 0.2e-12);
  EXPECT_EQ(chain.stages[2].side_levels, (std::map<std::string, bool>{{"B", false}}));
}

TEST(TimingChain, GarbledCasesNameTheLine) {
  struct Fault {
    std::string file;
    int line;
    std::string words;
  };
  for (const Fault& fault : std::vector<Fault>{
           {"unknown_keyword.chain", 3, "unknown keyword 'stages'"},
           {"missing_load.chain", 4, "stage takes"},
           {"bad_level.chain", 4, "side level 'B=2'"},
           {"level_twice.chain", 4, "side pin B given twice"},
           {"time_in_farads.chain", 2, "'40fF' is not a time"},
           {"load_without_unit.chain", 4, "'2' is not a capacitance"},
           {"negative_load.chain", 3, "'-1fF' is negative"},
           {"second_kit.chain", 3, "second kit line, the first is line 1"},
           {"unknown_kit.chain", 1, "unknown kit nokit"},
           {"no_stage.chain", 3, "no stage line"},
           {"no_slew.chain", 2, "no slew line"},
           {"no_kit.chain", 3, "no kit line"},
           {"same_pin.chain", 3, "input and output are both A"},
       }) {
    std::string path = case_path("chains/" + fault.file);
    try {
      read_chain(path, testfiles::kit_folder());
      ADD_FAILURE() << fault.file << " was read without error";
    } catch (const CaseError& error) {
      EXPECT_EQ(error.file(), path);
      EXPECT_EQ(error.line(), fault.line) << error.what();
      std::string prefix = path + ":" + std::to_string(fault.line) + ": ";
      EXPECT_EQ(std::string(error.what()).rfind(prefix, 0), 0u) << error.what();
      EXPECT_NE(std::string(error.what()).find(fault.words), std::string::npos) << error.what();
    }
  }
}

TEST(TimingChain, CasesTheLibraryLacks) {
  struct Fault {
    std::string file;
    int line;
    std::string words;
  };
  for (const Fault& fault : std::vector<Fault>{
           {"unknown_cell.chain", 4, "unknown cell nokit_inv_1"},
           {"missing_input.chain", 3, "sky130_fd_sc_hd__inv_1 has no input pin B"},
           {"missing_output.chain", 4, "sky130_fd_sc_hd__inv_1 has no output pin Z"},
           {"missing_side_level.chain", 4, "side pins without a level: B"},
           {"side_not_a_pin.chain", 3, "has no input pin C for a side level"},
           {"insensitive.chain", 4, "does not depend on A"},
           {"wrong_kit.chain", 2, "kit sg13g2 needs a sg13g2_stdcell library"},
       }) {
    std::string path = case_path("chains/" + fault.file);
    Chain chain = read_chain(path, testfiles::kit_folder());
    for (Edge edge : {Edge::rise, Edge::fall}) {
      try {
        propagate(chain, sky130_cells(), edge);
        ADD_FAILURE() << fault.file << " propagated without error";
      } catch (const CaseError& error) {
        EXPECT_EQ(error.line(), fault.line) << error.what();
        EXPECT_NE(std::string(error.what()).find(fault.words), std::string::npos) << error.what();
      }
    }
  }
}

TEST(TimingChain, MissingCaseFails) {
  EXPECT_THROW(read_chain(case_path("chains/nokit_missing.chain"), testfiles::kit_folder()), CaseError);
}

// a folder of the sg13g2 description alone
std::string sg13g2_only() {
  auto folder = testfiles::folder("idelcalc_kits_", "sg13g2_only");
  std::ofstream(folder / "sg13g2.toml") << testfiles::read(std::string(IDELCALC_SOURCE_DIR) + "/kits/sg13g2.toml");
  return folder.string();
}

// the kits named in an error are those of the folder read, not a fixed list
TEST(TimingChain, UnknownKitListsTheKitsFound) {
  const std::string source_kits = std::string(IDELCALC_SOURCE_DIR) + "/kits";
  const std::string stage = "slew 40ps\nstage inv_1 A Y load 1fF\n";
  auto expect_error = [&](const std::string& text, const idelcalc::kits::KitFolder& kits, const std::string& message) {
    try {
      parse_chain(text, "nokit.chain", kits);
      ADD_FAILURE() << text << " was read without error";
    } catch (const CaseError& error) {
      EXPECT_EQ(std::string(error.what()), message);
    }
  };
  expect_error("kit nokit\n" + stage, testfiles::kit_folder(),
               "nokit.chain:1: unknown kit nokit, the kits in " + source_kits + " are sg13g2, sky130");
  expect_error("kit\n" + stage, testfiles::kit_folder(), "nokit.chain:1: kit takes one name, one of sg13g2, sky130");

  std::string folder = sg13g2_only();
  idelcalc::kits::KitFolder one = idelcalc::kits::read_kit_folder(folder);
  expect_error("kit sky130\n" + stage, one, "nokit.chain:1: unknown kit sky130, the kits in " + folder + " are sg13g2");
  expect_error("kit nokit\n" + stage, one, "nokit.chain:1: unknown kit nokit, the kits in " + folder + " are sg13g2");
  Chain chain = parse_chain("kit sg13g2\n" + stage, "nokit.chain", one);
  EXPECT_EQ(chain.kit.name, "sg13g2");
  EXPECT_EQ(chain.kit.cell_prefix, "sg13g2_");
  EXPECT_EQ(chain.kit.library, "sg13g2_stdcell");
  EXPECT_EQ(chain.kit.description_file, folder + "/sg13g2.toml");
}

// the command exits non-zero and names the file and line
TEST(TimingCommand, FaultsExitNonZero) {
  std::string library = std::string(IDELCALC_SOURCE_DIR) + "/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib";
  std::string output = testing::TempDir() + "timing_command.txt";
  for (auto [file, line] :
       std::vector<std::pair<std::string, int>>{{"unknown_cell.chain", 4}, {"bad_level.chain", 4}}) {
    std::string path = case_path("chains/" + file);
    int status = std::system(
        (std::string(IDELCALC_BINARY) + " delay '" + library + "' '" + path + "' > '" + output + "' 2>&1").c_str());
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 1) << file;
    EXPECT_NE(testfiles::read(output).find(path + ":" + std::to_string(line) + ": "), std::string::npos) << testfiles::read(output);
  }
}

// the delay command names its kits from --kits, and from the source tree's kits without it
TEST(TimingCommand, KitsFolderOption) {
  std::string library = std::string(IDELCALC_SOURCE_DIR) + "/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib";
  std::string folder = sg13g2_only();
  std::string chain = folder + "/nokit.chain";
  std::ofstream(chain) << "kit sky130\nslew 40ps\nstage inv_1 A Y load 1fF\n";
  std::string output = testing::TempDir() + "timing_kits.txt";
  auto run = [&](const std::string& arguments) {
    int status = std::system((std::string(IDELCALC_BINARY) + " delay '" + library + "' '" + chain + "'" + arguments +
                              " > '" + output + "' 2>&1")
                                 .c_str());
    EXPECT_TRUE(WIFEXITED(status));
    return WEXITSTATUS(status);
  };
  EXPECT_EQ(run(" --kits '" + folder + "'"), 1);
  EXPECT_NE(testfiles::read(output).find(chain + ":"), std::string::npos) << testfiles::read(output);
  EXPECT_NE(testfiles::read(output).find("unknown kit sky130, the kits in " + folder + " are sg13g2"),
            std::string::npos)
      << testfiles::read(output);
  EXPECT_EQ(run(" --kits '" + folder + "/absent'"), 1);
  EXPECT_NE(testfiles::read(output).find(folder + "/absent: cannot read the kit folder"), std::string::npos)
      << testfiles::read(output);
  EXPECT_EQ(run(""), 0) << testfiles::read(output);
  EXPECT_NE(testfiles::read(output).find(", kit sky130, library "), std::string::npos) << testfiles::read(output);
}

TEST(TimingCommand, UnknownSlewModeFails) {
  std::string library = std::string(IDELCALC_SOURCE_DIR) + "/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib";
  std::string output = testing::TempDir() + "timing_slews.txt";
  for (const char* command : {"delay", "chains"}) {
    int status = std::system((std::string(IDELCALC_BINARY) + " " + command + " '" + library + "' '" +
                              case_path("chains/unknown_cell.chain") + "' --slews nokit > '" + output + "' 2>&1")
                                 .c_str());
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_NE(WEXITSTATUS(status), 0) << command;
    EXPECT_NE(testfiles::read(output).find("unknown slew mode 'nokit'"), std::string::npos) << testfiles::read(output);
  }
}
