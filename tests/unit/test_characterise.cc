#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>

#include "characterise/logic.h"
#include "characterise/pending.h"
#include "characterise/tables.h"
#include "spice/measure.h"
#include "spice/netlist.h"
#include "spice/runner.h"
#include "units/units.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
namespace fs = std::filesystem;

namespace {

// the bound that both shipped kits give
const MissBound bound{2.5, 1e-12};

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("idelcalc_test_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

void write(const fs::path& path, const std::string& text) {
  std::ofstream out(path);
  out << text;
}

}  // namespace

// slowest side state

namespace {

using liberty::Edge;

void put(StateTables& tables, const Point& point, double delay, double slew) {
  record(tables, Edge::rise, point, delay, slew);
}

// every table of a side state, as the refinement judges them
std::vector<const Samples*> every(const StateTables& tables) {
  std::vector<const Samples*> out;
  for (const auto& [quantity, samples] : tables) out.push_back(&samples);
  return out;
}

}  // namespace

TEST(SideState, SlowestFirstThenSecond) {
  StateTables first, second;
  put(first, {1, 1}, 20e-12, 1e-12);
  put(second, {1, 1}, 10e-12, 1e-12);
  EXPECT_EQ(slowest_state({&first, &second}, Edge::rise, {1, 1}), 0u);
  EXPECT_EQ(slowest_state({&second, &first}, Edge::rise, {1, 1}), 1u);
}

TEST(SideState, SlowestDiffersByPoint) {
  StateTables first, second;
  put(first, {1, 1}, 20e-12, 0);
  put(second, {1, 1}, 19e-12, 0);
  put(first, {2, 1}, 30e-12, 0);
  put(second, {2, 1}, 31e-12, 0);
  EXPECT_EQ(slowest_state({&first, &second}, Edge::rise, {1, 1}), 0u);
  EXPECT_EQ(slowest_state({&first, &second}, Edge::rise, {2, 1}), 1u);
}

TEST(SideState, NegativeDelaysPickTheLargest) {
  StateTables first, second;
  put(first, {1, 1}, -70e-12, 0);
  put(second, {1, 1}, -10e-12, 0);
  EXPECT_EQ(slowest_state({&first, &second}, Edge::rise, {1, 1}), 1u);
  EXPECT_EQ(slowest_state({&second, &first}, Edge::rise, {1, 1}), 0u);
}

TEST(SideState, MissingPointFails) {
  StateTables first;
  EXPECT_THROW(slowest_state({&first}, Edge::rise, {1, 1}), std::logic_error);
  put(first, {2, 1}, 1e-12, 1e-12);
  EXPECT_THROW(slowest_state({&first}, Edge::rise, {1, 1}), std::logic_error);
  EXPECT_THROW(slowest_state({&first}, Edge::fall, {2, 1}), std::logic_error);
  EXPECT_THROW(slowest_state({}, Edge::rise, {1, 1}), std::logic_error);
}

// refinement bound

TEST(Refinement, MissesJustPastHalfTheBound) {
  EXPECT_TRUE(misses(102.6e-12, 100e-12, bound));
  EXPECT_FALSE(misses(102.4e-12, 100e-12, bound));
  EXPECT_TRUE(misses(97.4e-12, 100e-12, bound));
  EXPECT_FALSE(misses(97.6e-12, 100e-12, bound));
  // below 40 ps the 1 ps floor governs
  EXPECT_TRUE(misses(11.1e-12, 10e-12, bound));
  EXPECT_FALSE(misses(10.9e-12, 10e-12, bound));
}

TEST(Refinement, InsertsMidpointJustPastItsBoundOnly) {
  std::vector<double> slews = {0, 2}, loads = {0, 2};
  StateTables values;
  for (double s : {0.0, 1.0, 2.0})
    for (double l : {0.0, 1.0, 2.0}) put(values, {s, l}, 100e-12 * (1 + s + l), 50e-12);
  // bilinear gives 200 ps at slew 1, load 0 and 300 ps at slew 1, load 1
  put(values, {1, 0}, 200e-12 + 5.2e-12, 50e-12);  // 2.54 % off: joins
  put(values, {0, 1}, 200e-12 + 4.8e-12, 50e-12);  // 2.34 % off: stays out
  put(values, {1, 1}, 300e-12, 50e-12);
  Refinement added = decide_refinement(slews, loads, {1}, {1}, every(values), bound);
  ASSERT_EQ(added.slews.size(), 1u);
  EXPECT_EQ(added.slews[0], 1);
  EXPECT_TRUE(added.loads.empty());
}

TEST(Refinement, SlewTableMissAlsoCounts) {
  std::vector<double> slews = {0, 2}, loads = {0, 2};
  StateTables values;
  for (double s : {0.0, 1.0, 2.0})
    for (double l : {0.0, 1.0, 2.0}) put(values, {s, l}, 100e-12, 100e-12 * (1 + l));
  values[liberty::Quantity::rise_transition][{0, 1}] += 6e-12;
  Refinement added = decide_refinement(slews, loads, {1}, {1}, every(values), bound);
  EXPECT_TRUE(added.slews.empty());
  ASSERT_EQ(added.loads.size(), 1u);
}

TEST(Refinement, MissingCandidateValueFails) {
  StateTables values;
  for (double s : {0.0, 2.0})
    for (double l : {0.0, 2.0}) put(values, {s, l}, 1e-12, 1e-12);
  EXPECT_THROW(decide_refinement({0, 2}, {0, 2}, {1}, {}, every(values), bound), std::logic_error);
}

TEST(Refinement, MidpointsAndMerge) {
  EXPECT_EQ(midpoints({1, 3, 7}), (std::vector<double>{2, 5}));
  EXPECT_EQ(merged_axis({1, 3}, {2, 3}), (std::vector<double>{1, 2, 3}));
}

// interpolation inside one cell

TEST(Interpolation, HandCalculatedCell) {
  Samples values;
  values[{1, 10}] = 1;
  values[{1, 20}] = 2;
  values[{2, 10}] = 4;
  values[{2, 20}] = 8;
  // x 0.25, y 0.5: 0.75*0.5*1 + 0.75*0.5*2 + 0.25*0.5*4 + 0.25*0.5*8 = 2.625
  EXPECT_NEAR(grid_table({1, 2}, {10, 20}, values).lookup(1.25, 15), 2.625, 1e-12);
  values.erase({2, 20});
  EXPECT_THROW(grid_table({1, 2}, {10, 20}, values), std::logic_error);
}

// function and arcs

TEST(Logic, MinimalSumOfProducts) {
  std::vector<std::string> inputs = {"A", "B"};
  EXPECT_EQ(minimal_sum_of_products({"A"}, {1, 0}), "(!A)");
  EXPECT_EQ(minimal_sum_of_products(inputs, {1, 0, 0, 0}), "(!A&!B)");
  EXPECT_EQ(minimal_sum_of_products(inputs, {0, 1, 1, 0}), "(!A&B) | (A&!B)");
  EXPECT_EQ(minimal_sum_of_products(inputs, {1, 1, 1, 0}), "(!A) | (!B)");
  std::vector<int> nor4(16, 0);
  nor4[0] = 1;
  EXPECT_EQ(minimal_sum_of_products({"A", "B", "C", "D"}, nor4), "(!A&!B&!C&!D)");
}

// terms that share a mask, share a value, or differ in both; the minimiser's sets rely on a strict
// ordering of them
TEST(Logic, ImplicantOrderIsStrict) {
  const std::vector<Implicant> terms = {{0b000, 0b000}, {0b001, 0b000}, {0b010, 0b000}, {0b000, 0b001},
                                        {0b010, 0b001}, {0b001, 0b010}, {0b000, 0b011}, {0b100, 0b011}};
  for (size_t i = 0; i < terms.size(); ++i) {
    Implicant same = terms[i];
    EXPECT_FALSE(terms[i] < same) << i;
    EXPECT_FALSE(same < terms[i]) << i;
    for (size_t j = 0; j < terms.size(); ++j) {
      if (i == j) continue;
      EXPECT_NE(terms[i] < terms[j], terms[j] < terms[i]) << i << " against " << j;
    }
  }

  for (bool reversed : {false, true}) {
    SCOPED_TRACE(reversed ? "inserted in reverse" : "inserted in order");
    std::set<Implicant> set;
    for (int round = 0; round < 2; ++round)
      for (size_t i = 0; i < terms.size(); ++i) set.insert(terms[reversed ? terms.size() - 1 - i : i]);
    EXPECT_EQ(set.size(), terms.size());
    for (const auto& term : terms) EXPECT_EQ(set.count(term), 1u) << term.value << " " << term.mask;
  }
}

TEST(Logic, ArcsOfNor2) {
  CellPins pins{{"A", "B"}, {"Y"}};
  TruthTable table{{"Y", {1, 0, 0, 0}}};
  auto arcs = enumerate_arcs(pins, table);
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].input, "A");
  ASSERT_EQ(arcs[0].states.size(), 1u);
  EXPECT_FALSE(arcs[0].states[0].positive);
  EXPECT_EQ(arcs[0].states[0].when(), "!B");
  EXPECT_EQ(arcs[0].states[0].sdf_cond(), "B == 1'b0");
}

TEST(Logic, XorHasTwoSensesPerInput) {
  CellPins pins{{"A", "B"}, {"Y"}};
  TruthTable table{{"Y", {0, 1, 1, 0}}};
  auto arcs = enumerate_arcs(pins, table);
  ASSERT_EQ(arcs.size(), 2u);
  ASSERT_EQ(arcs[0].states.size(), 2u);
  EXPECT_TRUE(arcs[0].states[0].positive);
  EXPECT_EQ(arcs[0].states[0].when(), "!B");
  EXPECT_FALSE(arcs[0].states[1].positive);
  EXPECT_EQ(arcs[0].states[1].when(), "B");
}

TEST(Logic, ShortColumnFails) {
  CellPins pins{{"A", "B"}, {"Y"}};
  TruthTable table{{"Y", {1, 0}}};
  EXPECT_THROW(enumerate_arcs(pins, table), std::runtime_error);
}

// netlist import

TEST(Netlist, ImportsAndRenders) {
  auto folder = scratch("netlist");
  write(folder / "cells.spice",
        "* cells\n.subckt nokit_inv A VGND VPWR Y\nX0 Y A VGND VGND nmos_model w=1u l=0.15u\n"
        "X1 Y A VPWR VPWR pmos_model\n+ w=2u l=0.15u\nC1 A Y 0.1f\n.ends\n");
  auto subckt = spice::import_subckt((folder / "cells.spice").string(), "nokit_inv");
  ASSERT_EQ(subckt.devices.size(), 3u);
  EXPECT_EQ(subckt.devices[1].parameter("w"), "2u");
  EXPECT_EQ(subckt.devices[2].kind, 'c');
  EXPECT_NE(subckt.render().find("X1 Y A VPWR VPWR pmos_model w=2u l=0.15u"), std::string::npos);
  EXPECT_THROW(spice::import_subckt((folder / "cells.spice").string(), "nokit_nand"), std::runtime_error);
  EXPECT_THROW(spice::import_subckt((folder / "none.spice").string(), "nokit_inv"), std::runtime_error);
}

TEST(Netlist, GarbledDeviceNamesItsLine) {
  auto folder = scratch("netlist_bad");
  write(folder / "cells.spice", ".subckt nokit_inv A Y\nX0 Y A nmos_model w=1u\n.ends\n");
  try {
    spice::import_subckt((folder / "cells.spice").string(), "nokit_inv");
    FAIL() << "garbled device was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("cells.spice:2:"), std::string::npos) << error.what();
  }
  write(folder / "open.spice", ".subckt nokit_inv A Y\nX0 Y A Y Y nmos_model w=1u\n");
  EXPECT_THROW(spice::import_subckt((folder / "open.spice").string(), "nokit_inv"), std::runtime_error);
}

TEST(Netlist, SpiceNumbers) {
  EXPECT_DOUBLE_EQ(units::parse("650000u", units::Dimension::none), 0.65);
  EXPECT_DOUBLE_EQ(units::parse("130.00n", units::Dimension::none), 130e-9);
  EXPECT_DOUBLE_EQ(units::parse("2meg", units::Dimension::none), 2e6);
  EXPECT_THROW(units::parse("abc", units::Dimension::none), units::Error);
  EXPECT_THROW(units::parse("1q", units::Dimension::none), units::Error);
}

// ngspice output

TEST(Measure, ReadsPointsAndMissingMeasures) {
  std::string output =
      "Circuit: x\n@begin\n@point 0\nNo. of Data Rows : 82\n@tran 0\n"
      "delay0              =  4.642371e-11 targ=  1.6e-10 trig=  1.1e-10\n"
      "slew0               =  4.534502e-11 targ=  1.8e-10 trig=  1.4e-10\n"
      "@point 1\n@tran 1\nError: measure  delay1  trig(TARG) : out of interval\n"
      " meas tran delay1 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n"
      "@point 2\ndoAnalyses: TRAN:  Timestep too small\n@tran 2\n@end\nStack = 0 bytes.\n";
  auto points = spice::read_points(output, "deck");
  ASSERT_EQ(points.size(), 3u);
  EXPECT_TRUE(points[0].completed);
  EXPECT_DOUBLE_EQ(points[0].values["delay0"], 4.642371e-11);
  EXPECT_TRUE(points[1].completed);
  EXPECT_EQ(points[1].values.count("delay1"), 0u);
  EXPECT_FALSE(points[2].completed);
}

TEST(Measure, FinerAnalysisReplacesTheFirst) {
  std::string output =
      "@begin\n@point 0\n@tran 0\ndelay0 = 3e-11\nslew0 = 1.5e-11\n@finer 0\ndelay0 = 2.9e-11\nslew0 = 1.37e-11\n"
      "@point 1\n@tran 1\ndelay1 = 3e-11\nslew1 = 1.5e-11\n"
      "Error: measure  slew1  trig(TRIG) : out of interval\n@finer 1\n"
      "@point 2\n@tran 2\ndelay2 = 3e-11\nslew2 = 1.5e-11\ndoAnalyses: TRAN:  Timestep too small\n@finer 2\n"
      "delay2 = 2.9e-11\nslew2 = 1.4e-11\n@end\n";
  auto points = spice::read_points(output, "deck");
  EXPECT_DOUBLE_EQ(points[0].values["slew0"], 1.37e-11);
  EXPECT_TRUE(points[0].completed);
  // the finer run's measures failed, so the coarse ones must not stand in
  EXPECT_TRUE(points[1].completed);
  EXPECT_TRUE(points[1].values.empty());
  EXPECT_FALSE(points[2].completed);
  EXPECT_THROW(spice::read_points("@begin\n@point 0\n@tran 0\n@finer 1\n", "deck"), std::runtime_error);
}

// ngspice refuses an alter of too long a PWL and runs the analysis on the source it had, so the
// point fails, in its first run and in its finer one, while its neighbours stand
TEST(Measure, RefusedAlterFailsThePoint) {
  std::string output =
      "@begin\n@point 0\nalter: too many args.\n@tran 0\ndelay0 = 3e-11\nslew0 = 1.5e-11\n"
      "@point 1\n@tran 1\ndelay1 = 3e-11\nslew1 = 1.5e-11\n"
      "@point 2\n@tran 2\ndelay2 = 3e-11\nslew2 = 1.5e-11\nalter: too many args.\n@finer 2\n"
      "delay2 = 2.9e-11\nslew2 = 1.4e-11\n@end\n";
  auto points = spice::read_points(output, "deck");
  EXPECT_FALSE(points[0].completed);
  ASSERT_EQ(points[0].faults.size(), 1u);
  EXPECT_EQ(points[0].faults[0], "alter: too many args.");
  EXPECT_TRUE(points[1].completed);
  EXPECT_FALSE(points[2].completed);
}

TEST(Measure, GarbledValueFails) {
  EXPECT_THROW(spice::read_points("@begin\n@point 0\n@tran 0\ndelay0 = 4.6e-1x1\n", "deck"), std::runtime_error);
  EXPECT_THROW(spice::read_points("Error: no begin\n", "deck"), std::runtime_error);
  EXPECT_THROW(spice::read_points("@begin\n@point 0\n@tran 1\n", "deck"), std::runtime_error);
}

TEST(Measure, SetupErrorsBeforeTheFirstAnalysis) {
  auto found = spice::setup_errors("Error opening osdi lib \"x.osdi\"\nUnknown model type psp103va - ignored\n@begin\nError: measure\n");
  EXPECT_EQ(found.size(), 2u);
  EXPECT_TRUE(spice::setup_errors("Circuit: fine\n@begin\n").empty());
}

// pending list

TEST(Pending, RowsAndAccuracyGates) {
  auto rows = parse_pending(
      "sky130_hd:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present  not built yet, next part\n\n"
      "idelcalc:plan:calculator  the delay calculator is not built yet\n",
      "pending");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[1].line, 3);
  EXPECT_TRUE(accuracy_rows(rows).empty());

  auto gates = parse_pending("sg13g2:arcs:sg13g2_buf_8/x  misses by 6 %\nidelcalc:chains:c1  misses by 11 %\n", "p");
  EXPECT_EQ(accuracy_rows(gates).size(), 2u);
  EXPECT_EQ(accuracy_rows(parse_pending("sg13g2:reference  median 26 %\n", "p")).size(), 1u);
}

TEST(Pending, GarbledRowsFail) {
  EXPECT_THROW(parse_pending("nokey  reason here\n", "p"), std::runtime_error);
  EXPECT_THROW(parse_pending("sg13g2:liberty\n", "p"), std::runtime_error);
  EXPECT_THROW(read_pending("/nonexistent/pending"), std::runtime_error);
}
