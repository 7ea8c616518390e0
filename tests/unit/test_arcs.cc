#include <gtest/gtest.h>

#include <functional>
#include <sstream>

#include "characterise/logic.h"
#include "characterise/writer.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
using liberty::Edge;

namespace {

TruthTable table_of(const CellPins& pins, const std::string& output, const std::function<int(std::vector<int>)>& logic) {
  std::vector<int> column;
  for (unsigned vector = 0; vector < (1u << pins.inputs.size()); ++vector) {
    std::vector<int> levels;
    for (size_t bit = 0; bit < pins.inputs.size(); ++bit) levels.push_back(vector >> bit & 1);
    column.push_back(logic(levels));
  }
  return {{output, column}};
}

std::vector<std::string> described(const ArcPair& arc) {
  std::vector<std::string> out;
  for (const auto& state : arc.states) out.push_back((state.positive ? "+ " : "- ") + state.when());
  return out;
}

}  // namespace

// sg13g2_xnor2_1: Y = !(A ^ B)
TEST(Arcs, Xnor2StatesAndFunction) {
  CellPins pins{{"A", "B"}, {"Y"}};
  auto arcs = enumerate_arcs(pins, table_of(pins, "Y", [](std::vector<int> v) { return !(v[0] ^ v[1]); }));
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].input, "A");
  EXPECT_EQ(described(arcs[0]), (std::vector<std::string>{"- !B", "+ B"}));
  EXPECT_EQ(arcs[1].input, "B");
  EXPECT_EQ(described(arcs[1]), (std::vector<std::string>{"- !A", "+ A"}));
  EXPECT_EQ(minimal_sum_of_products(pins.inputs, table_of(pins, "Y", [](std::vector<int> v) {
                                      return !(v[0] ^ v[1]);
                                    }).at("Y")),
            "(!A&!B) | (A&B)");
}

// sky130_fd_sc_hd__a2bb2oi_1: Y = !((!A1_N & !A2_N) | (B1 & B2))
TEST(Arcs, A2bb2oiStatesPerInput) {
  CellPins pins{{"A1_N", "A2_N", "B1", "B2"}, {"Y"}};
  auto arcs = enumerate_arcs(pins, table_of(pins, "Y", [](std::vector<int> v) {
                                 return !((!v[0] && !v[1]) || (v[2] && v[3]));
                               }));
  ASSERT_EQ(arcs.size(), 4u);
  // A1_N follows Y while A2_N is low and B1 and B2 are not both high
  EXPECT_EQ(arcs[0].input, "A1_N");
  EXPECT_EQ(described(arcs[0]),
            (std::vector<std::string>{"+ !A2_N&!B1&!B2", "+ !A2_N&B1&!B2", "+ !A2_N&!B1&B2"}));
  EXPECT_EQ(arcs[1].input, "A2_N");
  EXPECT_EQ(described(arcs[1]),
            (std::vector<std::string>{"+ !A1_N&!B1&!B2", "+ !A1_N&B1&!B2", "+ !A1_N&!B1&B2"}));
  // B1 opposes Y while B2 is high and A1_N or A2_N is high
  EXPECT_EQ(arcs[2].input, "B1");
  EXPECT_EQ(described(arcs[2]),
            (std::vector<std::string>{"- A1_N&!A2_N&B2", "- !A1_N&A2_N&B2", "- A1_N&A2_N&B2"}));
  EXPECT_EQ(arcs[3].input, "B2");
  EXPECT_EQ(described(arcs[3]),
            (std::vector<std::string>{"- A1_N&!A2_N&B1", "- !A1_N&A2_N&B1", "- A1_N&A2_N&B1"}));
}

// the default group carries the slowest state at every point, whichever state comes first
TEST(Arcs, DefaultGroupTakesTheSlowestStateInBothOrders) {
  Kit kit;
  kit.supplies = {{"VDD", "vdd", "primary_power"}, {"VSS", "0", "primary_ground"}};
  Corner corner;
  corner.header.type = "library";
  corner.header.names = {"nokit_typical"};
  const std::vector<double> slews = {1e-11, 1e-10}, loads = {1e-15, 1e-14};
  auto fill = [&](StateTables& values, Edge edge, double delay, double slew) {
    for (double s : slews)
      for (double l : loads) record(values, edge, {s, l}, delay, slew);
  };
  StateTables filled;
  fill(filled, Edge::fall, 10e-12, 20e-12);
  fill(filled, Edge::rise, 10e-12, 20e-12);

  for (bool swapped : {false, true}) {
    SCOPED_TRACE(swapped ? "slower state second" : "slower state first");
    CellJob job;
    job.cell = "nokit_gate";
    job.pins = {{"A", "B"}, {"Y"}};
    job.functions["Y"] = "(!A&!B) | (!A&B)";
    job.capacitance["A"] = {1e-15, 1e-15};
    job.capacitance["B"] = {1e-15, 1e-15};
    job.arcs = {ArcPair{"A", "Y", {SideState{{{"B", 0}}, false}, SideState{{{"B", 1}}, false}}}};
    PairTables tables;
    tables.kit_grid = {slews, loads};
    tables.slews = slews;
    tables.loads = loads;
    // rise: the first state is slower at 10 ps, the second at 100 ps
    StateTables first = filled, second = filled;
    fill(first, Edge::rise, 60e-12, 10e-12);
    fill(second, Edge::rise, 60e-12, 10e-12);
    record(first, Edge::rise, {1e-11, 1e-15}, 30e-12, 5e-12);
    record(second, Edge::rise, {1e-11, 1e-15}, 20e-12, 7e-12);
    record(first, Edge::rise, {1e-10, 1e-15}, 40e-12, 5e-12);
    record(second, Edge::rise, {1e-10, 1e-15}, 50e-12, 9e-12);
    tables.values = {swapped ? second : first, swapped ? first : second};
    job.tables = {tables};

    liberty::Group library = cell_library(kit, corner, job, "idelcalc characterise --kit nokit.toml --corner typical");
    const liberty::Group* pin = library.child("cell", "nokit_gate")->child("pin", "Y");
    ASSERT_NE(pin, nullptr);
    const liberty::Group* fallback = nullptr;
    int conditional = 0;
    for (const auto* timing : pin->children("timing")) {
      if (timing->attribute("when")) ++conditional;
      else fallback = timing;
    }
    EXPECT_EQ(conditional, 2);
    ASSERT_NE(fallback, nullptr);
    auto rise = liberty::table_values(*fallback->children("cell_rise").front()->attribute("values"));
    auto transition = liberty::table_values(*fallback->children("rise_transition").front()->attribute("values"));
    EXPECT_NEAR(rise[0][0], 0.030, 1e-9);
    EXPECT_NEAR(rise[1][0], 0.050, 1e-9);
    EXPECT_NEAR(transition[0][0], 0.005, 1e-9);
    EXPECT_NEAR(transition[1][0], 0.009, 1e-9);
  }
}
