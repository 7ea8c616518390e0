#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>

#include "timing/chain.h"
#include "kit_folder.h"

namespace fs = std::filesystem;
using namespace idelcalc::timing;

namespace {

std::string source(const std::string& relative) { return std::string(IDELCALC_SOURCE_DIR) + "/" + relative; }

// the merged libraries of make merge
const Library& library_of(const std::string& kit) {
  static const Library sky130 = read_library(source("build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib"));
  static const Library sg13g2 = read_library(source("build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib"));
  return kit == "sky130" ? sky130 : sg13g2;
}

std::vector<double> points(const Table& table, Variable variable) {
  for (const Axis& axis : table.axes)
    if (axis.variable == variable) return axis.points;
  return {};
}

// what the chain cases of one kit reach
struct Reach {
  int cases = 0;
  std::set<std::string> outputs;  // cell and output pin
  std::map<std::string, std::set<std::string>> states;
  std::map<std::string, std::set<Sense>> senses;
  bool load_near_zero = false;
  bool load_past_last = false;
  bool slew_within = false;
  bool slew_under_first = false;
  bool slew_past_last = false;
  std::set<std::string> slow_conditional;  // cell and output timed at a slew in the last interval, then an inverter
  int slow_cases = 0;
};

// the outputs whose arcs from one input hold more than one when state or both senses
std::set<std::string> conditional_outputs(const Library& library) {
  std::set<std::string> outputs;
  for (const Cell& cell : library.cells)
    for (const Pin& pin : cell.pins) {
      std::map<std::string, std::set<std::string>> states;
      std::map<std::string, std::set<Sense>> senses;
      for (const TimingGroup& group : pin.timing)
        for (const std::string& related : group.related_pins) {
          if (group.when) states[related].insert(group.when->text());
          senses[related].insert(group.sense);
        }
      for (const auto& [related, whens] : states)
        if (whens.size() > 1 || senses[related].size() > 1) outputs.insert(cell.name + " " + pin.name);
    }
  return outputs;
}

// the chosen group's slew index holds the stage's input slew in its last interval
bool in_last_interval(const StageResult& stage) {
  std::vector<double> slews = points(*stage.arc.group->delay(stage.arc.output_edge), Variable::input_slew);
  return slews.size() > 1 && stage.input_slew > slews[slews.size() - 2] && stage.input_slew <= slews.back();
}

std::map<std::string, Reach> reach_of_cases() {
  std::map<std::string, Reach> reach;
  for (const auto& entry : fs::directory_iterator(source("tests/cases/chains"))) {
    if (entry.path().extension() != ".chain") continue;
    Chain chain = read_chain(entry.path().string(), testfiles::kit_folder());
    const Library& library = library_of(chain.kit.name);
    Reach& kit = reach[chain.kit.name];
    ++kit.cases;
    EXPECT_GE(chain.stages.size(), 3u) << chain.file;
    EXPECT_LE(chain.stages.size(), 6u) << chain.file;

    // a receiver inv_1 with a load of its own closes every case
    const Stage& last = chain.stages.back();
    EXPECT_EQ(last.cell, "inv_1") << chain.file;
    EXPECT_GT(last.load, 0) << chain.file;

    bool slow = true;
    std::string first;
    for (Edge edge : {Edge::rise, Edge::fall}) {
      PathResult path = propagate(chain, library, edge);
      const StageResult& stage = path.stages.front();
      first = stage.cell->name + " " + stage.stage->output;
      slow = slow && in_last_interval(stage) && chain.stages[1].cell == "inv_1";
    }
    if (slow && conditional_outputs(library).count(first)) {
      kit.slow_conditional.insert(first);
      ++kit.slow_cases;
    }

    for (Edge edge : {Edge::rise, Edge::fall}) {
      for (const StageResult& stage : propagate(chain, library, edge).stages) {
        std::string pair = stage.cell->name + " " + stage.stage->input + " " + stage.stage->output;
        kit.outputs.insert(stage.cell->name + " " + stage.stage->output);
        if (stage.arc.group->when) kit.states[pair].insert(stage.arc.group->when->text());
        kit.senses[pair].insert(stage.arc.sense);

        const Table& delay = *stage.arc.group->delay(stage.arc.output_edge);
        std::vector<double> loads = points(delay, Variable::load);
        std::vector<double> slews = points(delay, Variable::input_slew);
        kit.load_near_zero |= stage.stage->load <= 0.1e-15;
        kit.load_past_last |= stage.load > loads.back();
        kit.slew_within |= stage.input_slew >= slews.front() && stage.input_slew <= slews.back();
        kit.slew_under_first |= stage.input_slew < slews.front();
        kit.slew_past_last |= stage.input_slew > slews.back();
      }
    }
  }
  return reach;
}

}  // namespace

// six cases or more per kit, every output of every cell of the merged library, conditional arcs
// in more than one state, non-unate arcs of both senses, loads and slews off both ends of the tables,
// every conditional or non-unate output driven at a slew in the last interval into an inverter, and
// a receiver inv_1 at the end of every case
TEST(TimingChainCases, CoverBothKits) {
  std::map<std::string, Reach> reach = reach_of_cases();
  for (std::string kit : {"sky130", "sg13g2"}) {
    const Reach& cases = reach[kit];
    EXPECT_GE(cases.cases, 6) << kit;

    for (const Cell& cell : library_of(kit).cells) {
      for (const Pin& pin : cell.pins) {
        if (pin.direction != "output") continue;
        EXPECT_TRUE(cases.outputs.count(cell.name + " " + pin.name))
            << kit << ": no case uses " << cell.name << " " << pin.name;
      }
    }

    bool several_states = std::any_of(cases.states.begin(), cases.states.end(),
                                      [](const auto& entry) { return entry.second.size() > 1; });
    EXPECT_TRUE(several_states) << kit;
    bool both_senses = std::any_of(cases.senses.begin(), cases.senses.end(),
                                   [](const auto& entry) { return entry.second.size() > 1; });
    EXPECT_TRUE(both_senses) << kit;
    EXPECT_TRUE(cases.load_near_zero) << kit;
    EXPECT_TRUE(cases.load_past_last) << kit;
    EXPECT_TRUE(cases.slew_within) << kit;
    EXPECT_TRUE(cases.slew_under_first) << kit;
    EXPECT_TRUE(cases.slew_past_last) << kit;

    EXPECT_GE(cases.slow_cases, 4) << kit;
    for (const std::string& output : conditional_outputs(library_of(kit)))
      EXPECT_TRUE(cases.slow_conditional.count(output))
          << kit << ": no case drives " << output << " at a slew in the last interval into an inverter";
  }
}

// the conditional outputs found in the libraries are the ones the cases are written for
TEST(TimingChainCases, ConditionalOutputsOfBothKits) {
  EXPECT_EQ(conditional_outputs(library_of("sky130")),
            (std::set<std::string>{"sky130_fd_sc_hd__a2bb2oi_1 Y", "sky130_fd_sc_hd__fa_1 COUT",
                                   "sky130_fd_sc_hd__fa_1 SUM", "sky130_fd_sc_hd__mux2i_2 Y"}));
  EXPECT_EQ(conditional_outputs(library_of("sg13g2")),
            (std::set<std::string>{"sg13g2_a21oi_1 Y", "sg13g2_mux2_1 X", "sg13g2_xnor2_1 Y"}));
}

// each stage takes the slew the mode carries from the one before: the chosen group's own in the arc
// mode, the pin's largest in the opensta mode; sg13g2_xnor_slow shows the two apart
TEST(TimingChainCases, ModesCarryTheirOwnSlew) {
  bool apart = false;
  for (const auto& entry : fs::directory_iterator(source("tests/cases/chains"))) {
    if (entry.path().extension() != ".chain") continue;
    Chain chain = read_chain(entry.path().string(), testfiles::kit_folder());
    const Library& library = library_of(chain.kit.name);
    for (Edge edge : {Edge::rise, Edge::fall}) {
      PathResult arc = propagate(chain, library, edge);
      PathResult opensta = propagate(chain, library, edge, SlewMode::opensta);
      ASSERT_EQ(arc.mode, SlewMode::arc);
      ASSERT_EQ(arc.stages.size(), opensta.stages.size());
      for (std::size_t k = 0; k < arc.stages.size(); ++k) {
        const StageResult& stage = arc.stages[k];
        EXPECT_EQ(stage.output_slew, stage.arc_slew) << chain.file << " stage " << k + 1;
        EXPECT_EQ(stage.output_slew,
                  stage.arc.group->slew(stage.arc.output_edge)->lookup(stage.input_slew, stage.load))
            << chain.file << " stage " << k + 1;
        EXPECT_EQ(opensta.stages[k].output_slew, opensta.stages[k].pin_slews[edge_index(stage.arc.output_edge)]);
        EXPECT_GE(opensta.stages[k].output_slew, opensta.stages[k].arc_slew) << chain.file << " stage " << k + 1;
        if (k == 0) continue;
        EXPECT_EQ(stage.input_slew, arc.stages[k - 1].output_slew) << chain.file << " stage " << k + 1;
        EXPECT_EQ(opensta.stages[k].input_slew, opensta.stages[k - 1].output_slew) << chain.file << " stage " << k + 1;
      }
      if (chain.name == "sg13g2_xnor_slow" && opensta.stages[0].output_slew > 3 * arc.stages[0].output_slew)
        apart = true;
    }
  }
  EXPECT_TRUE(apart) << "sg13g2_xnor_slow no longer shows the modes apart";
}
