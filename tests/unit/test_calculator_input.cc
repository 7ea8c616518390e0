#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <fstream>
#include <sstream>

#include "kits/kit.h"
#include "timing/command.h"
#include "kit_folder.h"

using namespace idelcalc::timing;

namespace {

std::string source(const std::string& relative) { return std::string(IDELCALC_SOURCE_DIR) + "/" + relative; }

std::string slurp(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// exit status and output of an idelcalc command line
std::pair<int, std::string> run_idelcalc(const std::string& arguments, const std::string& name) {
  std::string output = testing::TempDir() + name + ".txt";
  int status = std::system((std::string(IDELCALC_BINARY) + " " + arguments + " > '" + output + "' 2>&1").c_str());
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, slurp(output)};
}

const Library& tables() {
  static const Library library = read_library(source("tests/cases/timing/nokit_tables.lib"));
  return library;
}

const Library& sequential() {
  static const Library library = read_library(source("tests/cases/timing/nokit_sequential.lib"));
  return library;
}

// the merged library of make merge
const Library& sky130_merged() {
  static const Library library = read_library(source("build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib"));
  return library;
}

std::string kit_liberty() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

const TimingGroup& tables_group() { return tables().cell("nokit_tables")->pin("Y")->timing.at(0); }

Stage stage_of(const std::string& cell, const std::string& input, const std::string& output,
               std::map<std::string, bool> levels = {}) {
  Stage stage;
  stage.cell = cell;
  stage.input = input;
  stage.output = output;
  stage.side_levels = std::move(levels);
  return stage;
}

}  // namespace

// cell_rise: slews 0.1 0.2 0.4 ns by loads 0.01 0.02 0.05 pF; cell_fall the same with load first.
// Each end of each axis: on the point and just inside carry no mark, just past carries one, and
// the lookup is the one without marks
TEST(TimingGrid, JustInsideHasNoMarkJustPastHasOne) {
  const double step = 1e-9;
  const double slew_inside = 0.25e-9, load_inside = 0.03e-12;

  for (const Table* table : {tables_group().table(Quantity::cell_rise), tables_group().table(Quantity::cell_fall)}) {
    SCOPED_TRACE(table->axes[0].variable == Variable::input_slew ? "slew first" : "load first");
    for (const Axis& axis : table->axes) {
      bool slew_axis = axis.variable == Variable::input_slew;
      auto place_at = [&](double value) {
        return slew_axis ? table->place(value, load_inside) : table->place(slew_inside, value);
      };
      struct End {
        double point;
        double inward;  // the sign that moves into the grid
        Outside past;
      };
      for (const End& end : {End{axis.points.front(), 1, Outside::below}, End{axis.points.back(), -1, Outside::above}}) {
        SCOPED_TRACE((slew_axis ? "slew " : "load ") + std::to_string(end.point));
        EXPECT_TRUE(place_at(end.point).inside());
        EXPECT_TRUE(place_at(end.point * (1 + end.inward * step)).inside());
        GridPlace past = place_at(end.point * (1 - end.inward * step));
        EXPECT_EQ(slew_axis ? past.slew : past.load, end.past);
        EXPECT_EQ(slew_axis ? past.load : past.slew, Outside::none);
      }
    }

    // both axes at once, in both orders of below and above
    GridPlace corner = table->place(0.05e-9, 0.08e-12);
    EXPECT_EQ(corner.slew, Outside::below);
    EXPECT_EQ(corner.load, Outside::above);
    corner = table->place(0.5e-9, 0.005e-12);
    EXPECT_EQ(corner.slew, Outside::above);
    EXPECT_EQ(corner.load, Outside::below);
  }

  // tables on one axis mark that axis alone, a scalar table nothing
  GridPlace slew_only = tables_group().table(Quantity::rise_transition)->place(0.5e-9, 1e-9);
  EXPECT_EQ(slew_only.slew, Outside::above);
  EXPECT_EQ(slew_only.load, Outside::none);
  GridPlace load_only = tables_group().table(Quantity::fall_transition)->place(1e-15, 0.005e-12);
  EXPECT_EQ(load_only.slew, Outside::none);
  EXPECT_EQ(load_only.load, Outside::below);
  const TimingGroup& clocked = tables().cell("nokit_tables")->pin("Y")->timing.at(1);
  EXPECT_TRUE(clocked.table(Quantity::cell_rise)->place(1e-6, 1e-6).inside());
}

// a stage past the last slew index and under the first load index: the marks name the table and
// the axis, and the delay and slew are the tables' lookups
TEST(TimingGrid, StageMarksKeepTheValues) {
  const Cell& cell = *tables().cell("nokit_tables");
  Stage stage = stage_of("nokit_tables", "A", "Y");
  const double slew = 0.4e-9 * (1 + 1e-6), load = 0.01e-12 * (1 - 1e-6);

  for (SlewMode mode : {SlewMode::arc, SlewMode::opensta}) {
    SCOPED_TRACE(slew_mode_name(mode));
    StageResult rise = time_stage(cell, stage, Edge::rise, {slew, slew}, {load, load}, mode);
    EXPECT_EQ(rise.delay, tables_group().table(Quantity::cell_rise)->lookup(slew, load));
    EXPECT_EQ(rise.arc_slew, tables_group().table(Quantity::rise_transition)->lookup(slew, load));
    EXPECT_FALSE(rise.carried_place.has_value());
    StageMarks marks = stage_marks(rise);
    EXPECT_EQ(marks.text, "delay:slew>,load< slew:slew>");
    EXPECT_EQ(marks.lookups, 2);
    EXPECT_EQ(marks.off_grid, 2);
    EXPECT_FALSE(marks.negative);

    // the fall tables: load first, and the slew table on load alone
    StageResult fall = time_stage(cell, stage, Edge::fall, {slew, slew}, {load, load}, mode);
    EXPECT_EQ(fall.delay, tables_group().table(Quantity::cell_fall)->lookup(slew, load));
    EXPECT_EQ(stage_marks(fall).text, "delay:slew>,load< slew:load<");
  }

  // just inside on both axes
  const std::vector<Axis>& axes = tables_group().table(Quantity::cell_rise)->axes;
  double last_slew = axes[0].points.back(), first_load = axes[1].points.front();
  StageResult inside = time_stage(cell, stage, Edge::rise, {last_slew, last_slew}, {first_load, first_load});
  EXPECT_EQ(stage_marks(inside).text, "");
  EXPECT_EQ(stage_marks(inside).off_grid, 0);
}

// a delay below zero is marked, zero is not
TEST(TimingGrid, NegativeDelayMark) {
  StageResult stage;
  stage.delay = -1e-15;
  EXPECT_EQ(stage_marks(stage).text, "negative");
  EXPECT_TRUE(stage_marks(stage).negative);
  stage.delay = 0;
  EXPECT_EQ(stage_marks(stage).text, "");
  EXPECT_FALSE(stage_marks(stage).negative);
  stage.delay = -1e-15;
  stage.delay_place.slew = Outside::below;
  EXPECT_EQ(stage_marks(stage).text, "delay:slew< negative");
}

// sky130_aoi_slow at 20 ns: the first stage's delay, slew and sigma lookups lie past the last slew
// index and its delay is negative; the values stay the tables' lookups, and the table says so. Every
// stage's cell carries variation tables, so each stage makes three lookups
TEST(TimingGrid, SlowInputChainIsMarked) {
  Chain chain = read_chain(source("tests/cases/timing/grid/sky130_slow_input.chain"), testfiles::kit_folder());
  const Library& library = sky130_merged();
  for (Edge edge : {Edge::rise, Edge::fall}) {
    SCOPED_TRACE(edge_name(edge));
    PathResult path = propagate(chain, library, edge);
    double sum = 0;
    for (const StageResult& stage : path.stages) {
      const TimingGroup& group = *stage.arc.group;
      EXPECT_EQ(stage.delay, group.delay(stage.arc.output_edge)->lookup(stage.input_slew, stage.load));
      sum += stage.delay;
    }
    EXPECT_EQ(path.delay, sum);

    const StageResult& first = path.stages.front();
    EXPECT_EQ(first.delay_place.slew, Outside::above);
    EXPECT_EQ(first.slew_place.slew, Outside::above);
    EXPECT_TRUE(stage_marks(path.stages[1]).text.empty());
    std::ostringstream printed;
    print_path(printed, path);
    if (edge == Edge::rise) {
      EXPECT_LT(first.delay, 0);
      EXPECT_EQ(stage_marks(first).text, "delay:slew> slew:slew> sigma:slew> negative");
      EXPECT_NE(printed.str().find("3 of 9 lookups off the grid, 1 negative stage delay. Marks:"), std::string::npos)
          << printed.str();
    } else {
      EXPECT_GT(first.delay, 0);
      EXPECT_EQ(stage_marks(first).text, "delay:slew> slew:slew> sigma:slew>");
      EXPECT_NE(printed.str().find("3 of 9 lookups off the grid, 0 negative stage delays. Marks:"), std::string::npos)
          << printed.str();
    }
    EXPECT_NE(printed.str().find(stage_marks(first).text + "\n"), std::string::npos) << printed.str();
  }

  // a chain inside the grid says so
  Chain inside =
      parse_chain("kit sky130\nslew 40ps\nstage inv_1 A Y load 5fF\n", "inside.chain", testfiles::kit_folder());
  std::ostringstream printed;
  print_path(printed, propagate(inside, library, Edge::rise));
  EXPECT_NE(printed.str().find("0 of 3 lookups off the grid, 0 negative stage delays\n"), std::string::npos)
      << printed.str();
}

// in the opensta mode the slew that B's arc sets at zero slew is marked as the carried lookup
TEST(TimingGrid, CarriedSlewIsMarked) {
  Chain chain = read_chain(source("tests/cases/timing/grid/sky130_side_slew.chain"), testfiles::kit_folder());
  PathResult merged = propagate(chain, sky130_merged(), Edge::rise, SlewMode::opensta);
  const StageResult& nand = merged.stages.at(1);
  ASSERT_EQ(nand.slew_source.pin, "B");
  ASSERT_TRUE(nand.carried_place.has_value());
  EXPECT_EQ(nand.carried_place->slew, Outside::below);
  StageMarks marks = stage_marks(nand);
  EXPECT_EQ(marks.lookups, 4);
  EXPECT_NE(marks.text.find("carried:slew<"), std::string::npos) << marks.text;

  PathResult own = propagate(chain, sky130_merged(), Edge::rise);
  EXPECT_FALSE(own.stages.at(1).carried_place.has_value());
  EXPECT_EQ(stage_marks(own.stages.at(1)).lookups, 3);
}

// each state group names its cell and itself; the library's combinational cell is timed
TEST(TimingSequential, StateGroupsNameTheirCell) {
  EXPECT_EQ(sequential().cell("nokit_dff")->sequential, "ff (\"IQ\",\"IQ_N\")");
  EXPECT_EQ(sequential().cell("nokit_latch")->sequential, "latch (\"IQ\",\"IQ_N\")");
  EXPECT_EQ(sequential().cell("nokit_gate")->sequential, "statetable (\"CLK GATE\",\"M0\")");
  EXPECT_EQ(sequential().cell("nokit_inv")->sequential, "");

  struct Case {
    std::string cell, input, output;
    std::map<std::string, bool> levels;
    std::string group;
  };
  for (const Case& item : std::vector<Case>{{"nokit_dff", "D", "Q", {{"CLK", false}}, "ff (\"IQ\",\"IQ_N\")"},
                                            {"nokit_latch", "D", "Q", {{"GATE", true}}, "latch (\"IQ\",\"IQ_N\")"},
                                            {"nokit_gate", "CLK", "GCLK", {{"GATE", true}},
                                             "statetable (\"CLK GATE\",\"M0\")"}}) {
    try {
      choose_arc(*sequential().cell(item.cell), item.input, item.output, Edge::rise, item.levels);
      ADD_FAILURE() << item.cell << " was timed";
    } catch (const ArcError& error) {
      std::string text = error.what();
      EXPECT_NE(text.find(item.cell + " is a sequential cell"), std::string::npos) << text;
      EXPECT_NE(text.find("does not time its " + item.group + " group at line "), std::string::npos) << text;
    }
  }

  const Cell& inverter = *sequential().cell("nokit_inv");
  StageResult stage = time_stage(inverter, stage_of("nokit_inv", "A", "Y"), Edge::rise, {0.2e-9, 0.2e-9},
                                 {0.03e-12, 0.03e-12});
  // rise in, fall out: 0.04 0.10 / 0.07 0.15 at a third of the slews and half of the loads
  EXPECT_NEAR(stage.delay, (2.0 / 3 * (0.04 + 0.10) / 2 + 1.0 / 3 * (0.07 + 0.15) / 2) * 1e-9, 1e-18);
}

// dfxtp_1 of the kit's own library fails at its stage with the group named, and a combinational
// stage of the same library is timed
TEST(TimingSequential, KitFlipFlopStage) {
  Library library = read_library(kit_liberty());
  std::string path = source("tests/cases/timing/chains/sequential_stage.chain");
  Chain chain = read_chain(path, testfiles::kit_folder());
  try {
    propagate(chain, library, Edge::rise);
    ADD_FAILURE() << "dfxtp_1 was timed";
  } catch (const CaseError& error) {
    EXPECT_EQ(error.line(), 5);
    EXPECT_NE(std::string(error.what())
                  .find("sky130_fd_sc_hd__dfxtp_1 is a sequential cell, and the calculator does not time its "
                        "ff (\"IQ\",\"IQ_N\") group at line "),
              std::string::npos)
        << error.what();
  }

  Chain inverters = parse_chain("kit sky130\nslew 40ps\nstage inv_1 A Y load 1fF\nstage inv_2 A Y load 1fF\n",
                                "inverters.chain", testfiles::kit_folder());
  PathResult timed = propagate(inverters, library, Edge::rise);
  EXPECT_EQ(timed.stages.size(), 2u);
  EXPECT_GT(timed.delay, 0);

  auto [status, output] = run_idelcalc("delay '" + kit_liberty() + "' '" + path + "'", "sequential_stage");
  EXPECT_EQ(status, 1) << output;
  EXPECT_NE(output.find(path + ":5: sky130_fd_sc_hd__dfxtp_1 is a sequential cell"), std::string::npos) << output;
}

// a stage that names the cell with the kit's prefix is told the short name, in both kits
TEST(TimingCellNames, FullNameSuggestsTheShortOne) {
  Library sky130 = read_library(source("lib/sky130/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib"));
  Library sg13g2 = read_library(source("lib/sg13g2/typ_1p20V_25C/sg13g2_inv_1.lib"));
  struct Case {
    std::string file;
    const Library* library;
    int line;
    std::string words;
  };
  for (const Case& item : std::vector<Case>{
           {"full_cell_name.chain", &sky130, 5,
            "unknown cell sky130_fd_sc_hd__inv_1, a stage names the cell without the kit's prefix sky130_fd_sc_hd__, "
            "as inv_1"},
           {"sg13g2_full_cell_name.chain", &sg13g2, 4,
            "unknown cell sg13g2_inv_1, a stage names the cell without the kit's prefix sg13g2_, as inv_1"}}) {
    Chain chain = read_chain(source("tests/cases/timing/chains/" + item.file), testfiles::kit_folder());
    try {
      propagate(chain, *item.library, Edge::fall);
      ADD_FAILURE() << item.file << " was timed";
    } catch (const CaseError& error) {
      EXPECT_EQ(error.line(), item.line) << error.what();
      EXPECT_NE(std::string(error.what()).find(item.words), std::string::npos) << error.what();
    }
  }

  // the prefix alone is no cell name
  Chain bare =
      parse_chain("kit sg13g2\nslew 40ps\nstage sg13g2_ A Y load 1fF\n", "bare.chain", testfiles::kit_folder());
  try {
    propagate(bare, sg13g2, Edge::rise);
    ADD_FAILURE() << "sg13g2_ was timed";
  } catch (const CaseError& error) {
    EXPECT_NE(std::string(error.what()).find("has no sg13g2_sg13g2_"), std::string::npos) << error.what();
  }
}

// a corner the kit lacks lists the kit's corners, in the reader and in the command
TEST(KitCorners, UnknownCornerListsTheKitCorners) {
  std::string path = source("tests/cases/kits/nokit.toml");
  idelcalc::kits::Kit kit = idelcalc::kits::load_kit(path);
  EXPECT_EQ(kit.corner("nokit_high").name, "nokit_high");
  EXPECT_EQ(kit.corner("nokit_low").name, "nokit_low");
  const std::string words = "kit nokit has no corner nokit_middle, its corners are nokit_low, nokit_high";
  try {
    kit.corner("nokit_middle");
    ADD_FAILURE() << "nokit_middle was found";
  } catch (const std::runtime_error& error) {
    EXPECT_EQ(std::string(error.what()), path + ": " + words);
  }

  auto [status, output] = run_idelcalc("characterise --kit '" + path + "' --corner nokit_middle --out '" +
                                           testing::TempDir() + "nokit_corner'",
                                       "unknown_corner");
  EXPECT_EQ(status, 1) << output;
  EXPECT_NE(output.find(words), std::string::npos) << output;
}
