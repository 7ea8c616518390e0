#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <memory>

#include "characterise/characteriser.h"
#include "characterise/logic.h"
#include "kits/kit.h"
#include "spice/measure.h"
#include "spice/runner.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
using namespace idelcalc::kits;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;
const std::string cases = source + "/tests/cases/characterise/";
const std::string cell = "sky130_fd_sc_hd__inv_1";

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("idelcalc_failed_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// the sky130 kit with the stand-in ngspice, which replays one recorded output for the truth-table
// deck and one for every arc deck
struct Replay {
  Kit kit;
  fs::path folder;
  spice::Runner runner;
  std::unique_ptr<Characteriser> characteriser;

  Replay(const std::string& name, const std::string& truth, const std::string& arc)
      : kit(load_kit(source + "/kits/sky130.toml")),
        folder(scratch(name)),
        runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 1,
                                    cases + "ngspice_replays/ngspice", true}) {
    kit.environment["CELL_TRUTH_REPLAY"] = cases + truth;
    kit.environment["CELL_ARC_REPLAY"] = cases + arc;
    SweepOptions options;
    options.decks_folder = source + "/decks";
    characteriser = std::make_unique<Characteriser>(kit, kit.corner("tt_025C_1v80"), runner, options);
  }

  // the arc deck's first two points: the smallest slew at the two smallest loads
  std::vector<Point> two_points(const CellJob& job) const {
    const Grid& grid = job.tables.at(0).kit_grid;
    return {{grid.slews[0], grid.loads[0]}, {grid.slews[0], grid.loads[1]}};
  }

  std::string arc_failure() {
    CellJob job = characteriser->prepare(cell);
    characteriser->derive_logic({&job});
    try {
      characteriser->measure_arc(job, 0, 0, true, two_points(job), 1);
    } catch (const std::runtime_error& error) {
      return error.what();
    }
    return "";
  }

  std::string truth_failure() {
    CellJob job = characteriser->prepare(cell);
    try {
      characteriser->derive_logic({&job});
    } catch (const std::runtime_error& error) {
      return error.what();
    }
    return "";
  }
};

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// an arc point whose transient failed is reported with ngspice's own fault text and the point
TEST(FailedPoints, ArcFailureCarriesTheNgspiceFault) {
  Replay replay("timestep", "inv_truth.out", "inv_arc_timestep.out");
  std::string message = replay.arc_failure();
  ASSERT_FALSE(message.empty()) << "a failed transient was accepted";
  EXPECT_TRUE(has(message, "point 1 ")) << message;
  EXPECT_TRUE(has(message, "doAnalyses: TRAN:  Timestep too small")) << message;
  EXPECT_TRUE(has(message, "tran simulation(s) aborted")) << message;
  EXPECT_TRUE(has(message, "deck kept as")) << message;
  EXPECT_TRUE(fs::exists(replay.folder / "run" / "failed")) << message;
}

// a point that the output never reaches is a clear failure of that point
TEST(FailedPoints, MissingArcPointIsNamed) {
  Replay replay("missing", "inv_truth.out", "inv_arc_missing.out");
  std::string message = replay.arc_failure();
  ASSERT_FALSE(message.empty()) << "a missing point was accepted";
  EXPECT_TRUE(has(message, "point 1 ")) << message;
  EXPECT_TRUE(has(message, "ngspice printed nothing for this point")) << message;
}

// a point whose measure is missing on a completed analysis runs again alone, with a longer stop time;
// the replay gives the rerun's only point the values of its own point 0
TEST(FailedPoints, MissingMeasureRerunsThatPointAlone) {
  Replay replay("rerun", "inv_truth.out", "inv_arc_slew1_missing.out");
  CellJob job = replay.characteriser->prepare(cell);
  replay.characteriser->derive_logic({&job});
  std::vector<Point> points = replay.two_points(job);
  StateTables tables = replay.characteriser->measure_arc(job, 0, 0, true, points, 1);
  const Samples& slews = tables.at(liberty::Quantity::rise_transition);
  ASSERT_EQ(slews.size(), 2u);
  EXPECT_DOUBLE_EQ(slews.at(points[0]), 4.2103e-11 / replay.kit.corner("tt_025C_1v80").thresholds.slew_derate);
  EXPECT_DOUBLE_EQ(slews.at(points[1]), slews.at(points[0]));
  EXPECT_DOUBLE_EQ(tables.at(liberty::Quantity::cell_rise).at(points[1]), 3.1254e-11);
  // the truth table, the first run and one rerun
  EXPECT_EQ(replay.runner.counts().decks, 3);
}

// a measure still missing after the kit's reruns fails the arc with the point; fewer reruns in the
// kit give fewer decks
TEST(FailedPoints, MissingMeasureFailsAfterTheKitsReruns) {
  for (int reruns : {3, 1}) {
    Replay replay("reruns" + std::to_string(reruns), "inv_truth.out", "inv_arc_slew0_missing.out");
    replay.kit.method.reruns = reruns;
    std::string message = replay.arc_failure();
    EXPECT_TRUE(has(message, "measure of A to Y () output rise failed at slew ")) << message;
    EXPECT_TRUE(has(message, " after " + std::to_string(reruns) + " reruns with a longer stop time")) << message;
    EXPECT_EQ(replay.runner.counts().decks, 2 + reruns) << message;
  }
}

// output that stops inside a point keeps the fault printed before it stopped
TEST(FailedPoints, OutputCutInsideAPointKeepsItsFault) {
  Replay replay("cut", "inv_truth.out", "inv_arc_cut.out");
  std::string message = replay.arc_failure();
  ASSERT_FALSE(message.empty()) << "a cut output was accepted";
  EXPECT_TRUE(has(message, "point 1 ")) << message;
  EXPECT_TRUE(has(message, "singular matrix")) << message;

  auto points = spice::read_points("@begin\n@point 0\n@tran 0\ndelay0 = 1e-11\n@point 1\nError: singular matrix\n", "deck");
  ASSERT_EQ(points.size(), 2u);
  EXPECT_TRUE(points[0].completed);
  EXPECT_FALSE(points[1].completed);
  ASSERT_EQ(points[1].faults.size(), 1u);
  EXPECT_EQ(points[1].faults[0], "Error: singular matrix");
  points = spice::read_points("@begin\n@point 0\nError: singular matrix\n@point 1\n@tran 1\n@end\n", "deck");
  EXPECT_EQ(points[0].faults.size(), 1u);
  EXPECT_TRUE(points[1].completed);
}

// truth-table levels: within 10 % of the supply from either rail, on both sides of each rail

TEST(TruthLevels, JustInsideTenPercentOfEachRail) {
  EXPECT_EQ(logic_level(1.63, 1.8, 0.1, "x"), 1);
  EXPECT_EQ(logic_level(1.97, 1.8, 0.1, "x"), 1);
  EXPECT_EQ(logic_level(0.17, 1.8, 0.1, "x"), 0);
  EXPECT_EQ(logic_level(-0.17, 1.8, 0.1, "x"), 0);
  EXPECT_EQ(logic_level(1.8, 1.8, 0.1, "x"), 1);
  EXPECT_EQ(logic_level(0, 1.8, 0.1, "x"), 0);
}

TEST(TruthLevels, JustPastTenPercentOfEachRailFails) {
  for (double volts : {1.61, 1.99, 0.19, -0.19, 0.9}) {
    try {
      logic_level(volts, 1.8, 0.1, "nokit_inv output Y at input vector 1 (A=1)");
      ADD_FAILURE() << volts << " V was taken as a level";
    } catch (const std::runtime_error& error) {
      EXPECT_TRUE(has(error.what(), "nokit_inv output Y at input vector 1 (A=1)")) << error.what();
      char value[32];
      std::snprintf(value, sizeof value, "%.4g V", volts);
      EXPECT_TRUE(has(error.what(), value)) << error.what();
      EXPECT_TRUE(has(error.what(), "not within 10 % of a rail")) << error.what();
    }
  }
  EXPECT_THROW(logic_level(NAN, 1.8, 0.1, "x"), std::runtime_error);
}

// through the truth-table deck: levels just inside pass, one just past either rail fails the cell
// with the vector and the value
TEST(TruthLevels, TruthTableDeckJudgesEveryVector) {
  Replay inside("inside", "inv_truth_inside.out", "inv_arc_missing.out");
  EXPECT_EQ(inside.truth_failure(), "");

  Replay low("low", "inv_truth_low_past.out", "inv_arc_missing.out");
  std::string message = low.truth_failure();
  EXPECT_TRUE(has(message, cell + " output Y at input vector 1 (A=1)")) << message;
  EXPECT_TRUE(has(message, "0.19 V")) << message;

  Replay high("high", "inv_truth_high_past.out", "inv_arc_missing.out");
  message = high.truth_failure();
  EXPECT_TRUE(has(message, cell + " output Y at input vector 0 (A=0)")) << message;
  EXPECT_TRUE(has(message, "1.61 V")) << message;
}
