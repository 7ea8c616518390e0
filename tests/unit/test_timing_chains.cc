#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>

#include "timing/chain.h"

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
};

std::map<std::string, Reach> reach_of_cases() {
  std::map<std::string, Reach> reach;
  for (const auto& entry : fs::directory_iterator(source("tests/cases/chains"))) {
    if (entry.path().extension() != ".chain") continue;
    Chain chain = read_chain(entry.path().string());
    const Library& library = library_of(chain.kit);
    Reach& kit = reach[chain.kit];
    ++kit.cases;
    EXPECT_GE(chain.stages.size(), 3u) << chain.file;
    EXPECT_LE(chain.stages.size(), 5u) << chain.file;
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
// in more than one state, non-unate arcs of both senses, loads and slews off both ends of the tables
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
  }
}
