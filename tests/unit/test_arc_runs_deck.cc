#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "characterise/characteriser.h"
#include "kits/kit.h"
#include "nokit_bench.h"
#include "spice/deck_text.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "variation/shift_check.h"

using namespace idelcalc;

namespace {

struct RunsBench {
  std::filesystem::path folder;
  kits::Kit kit;
  const kits::Corner& corner;
  spice::Runner runner;
  characterise::Characteriser characteriser;
  characterise::CellJob job;

  explicit RunsBench(const std::string& name)
      : folder(nokit::scratch("runs_deck_" + name)),
        kit(kits::load_kit(nokit::source + "/kits/sky130.toml")),
        corner(kit.corner("tt_025C_1v80")),
        runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2, "ngspice", true}),
        characteriser(kit, corner, runner, {nokit::source + "/decks", "", 1}),
        job(characteriser.prepare("sky130_fd_sc_hd__inv_1")) {
    characteriser.derive_logic({&job});
  }

  const kits::Grid& grid() const { return job.tables[0].kit_grid; }
};

int count(const std::string& text, const std::string& part) {
  int found = 0;
  for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
  return found;
}

// the control lines of one point index, from its marker to the next
std::string point_block(const std::string& deck, int index) {
  std::string marker = "echo @point " + std::to_string(index) + "\n";
  size_t begin = deck.find(marker);
  if (begin == std::string::npos) return "";
  size_t end = deck.find("echo @point ", begin + marker.size());
  return deck.substr(begin, end == std::string::npos ? std::string::npos : end - begin);
}

double stop_time_of(const std::string& block) {
  std::smatch match;
  if (!std::regex_search(block, match, std::regex("when time > (\\S+)\n"))) return NAN;
  return std::stod(match[1]);
}

}  // namespace

// three runs of two points: every run stops after its edge, and each refines on its own
TEST(ArcRunsDeck, EveryRunStopsAfterItsEdge) {
  RunsBench bench("text");
  std::vector<characterise::Point> points = {{bench.grid().slews.front(), bench.grid().loads.front()},
                                             {bench.grid().slews.back(), bench.grid().loads.back()}};
  std::vector<std::string> setups = {"* run 0\n", "* run 1\n", "* run 2\n"};
  for (bool rise : {false, true}) {
    SCOPED_TRACE(rise ? "rise" : "fall");
    std::string deck = bench.characteriser.arc_runs_deck(bench.job, 0, 0, rise, points, "", setups,
                                                         variation::release2_step_scale);

    // slew thresholds of 20 % and 80 % of 1.8 V, the second one past the edge
    std::string stop = rise ? "stop when v(y) > 1.44 when time > " : "stop when v(y) < 0.36 when time > ";
    EXPECT_EQ(count(deck, stop), 3 * 2 * 2);
    EXPECT_EQ(count(deck, "delete all\n"), 3 * 2 * 2);
    EXPECT_EQ(count(deck, rise ? "v(y) < " : "v(y) > "), 0);
    EXPECT_EQ(count(deck, "finer_stop"), 0);
    for (int k = 0; k < 2; ++k) {
      std::string first = point_block(deck, k);
      for (int run = 0; run < 3; ++run) {
        std::string block = point_block(deck, run * 2 + k);
        EXPECT_EQ(count(block, "* run " + std::to_string(run) + "\n"), k == 0 ? 1 : 0) << run;
        EXPECT_EQ(count(block, "let finer = slew" + std::to_string(run * 2 + k) + " / "), 1) << run;
        EXPECT_EQ(count(block, "tran $&finer "), 1) << run;
        EXPECT_EQ(count(block, "echo @finer " + std::to_string(run * 2 + k) + "\n"), 1) << run;
        EXPECT_EQ(stop_time_of(block), stop_time_of(first)) << run;
      }

      // the input crosses 0.9 V half way through its ramp of 33 segments, so a run stops after the
      // 17th corner, the first one past the crossing
      double ramp = spice::ramp_time(bench.corner.thresholds, points[k].first, !rise);
      double corner = bench.kit.method.ramp_start + ramp * 17 / 33;
      EXPECT_EQ(spice::spice_value(stop_time_of(first)), spice::spice_value(corner));
      EXPECT_GT(bench.kit.method.ramp_start + ramp * 17 / 33, bench.kit.method.ramp_start + ramp / 2);
      EXPECT_LT(bench.kit.method.ramp_start + ramp * 16 / 33, bench.kit.method.ramp_start + ramp / 2);
      EXPECT_EQ(count(first, " " + spice::spice_value(corner) + " "), 1) << "the stop is a corner of the ramp";
    }
  }
}

// the tables' step keeps the tables' point, which does not stop early
TEST(ArcRunsDeck, TablesStepKeepsTheTablesPoint) {
  RunsBench bench("tables");
  std::vector<characterise::Point> points = {{bench.grid().slews.front(), bench.grid().loads.front()}};
  std::string deck = bench.characteriser.arc_runs_deck(bench.job, 0, 0, false, points, "", {"", ""}, 1);
  EXPECT_EQ(count(deck, "stop when"), 0);
  EXPECT_EQ(count(deck, "tran $&finer $&finer_stop 0 $&finer\n"), 2);

  // one setup at the decks' step is a deck of runs all the same
  std::string one = bench.characteriser.arc_runs_deck(bench.job, 0, 0, false, points, "", {""},
                                                      variation::release2_step_scale);
  EXPECT_EQ(count(one, "stop when"), 2);
  EXPECT_EQ(count(one, "tran $&finer "), 1);
}

// a later run with the same setup repeats the first run to the last printed digit, on a refined edge
// (the middle) and on one that is not (the rise into the last load, 1.9 ns), and both give what the
// tables' point gives at the same step, whose runs go on to their stop time
TEST(ArcRunsDeck, LaterRunRepeatsTheFirstAndTheRunToTheStopTime) {
  RunsBench bench("repeat");
  const kits::Grid& grid = bench.grid();
  std::vector<characterise::Point> points = {{grid.slews[grid.slews.size() / 2], grid.loads[grid.loads.size() / 2]},
                                             {grid.slews.front(), grid.loads.back()}};
  double scale = variation::release2_step_scale;
  spice::Deck deck{"inv_1 rise, two runs", bench.characteriser.arc_runs_deck(bench.job, 0, 0, true, points, "", {"", ""}, scale),
                   bench.kit.environment};
  auto results = bench.runner.run({deck});
  const std::string& output = results[0].output;
  EXPECT_EQ(count(output, "\n@finer 0\n"), 1) << "the middle is refined";
  EXPECT_EQ(count(output, "\n@finer 1\n"), 0) << "the largest load is not";
  EXPECT_EQ(count(output, "condition met"), 2 + 1 + 2 + 1) << "every run stops at its edge";

  auto measured = spice::read_points(output, deck.label);
  auto tables = bench.characteriser.measure_arc(bench.job, 0, 0, true, points, scale);
  double derate = bench.corner.thresholds.slew_derate;
  for (int k = 0; k < 2; ++k) {
    SCOPED_TRACE("point " + std::to_string(k));
    const auto& first = measured.at(k);
    const auto& later = measured.at(2 + k);
    ASSERT_TRUE(first.completed && later.completed);
    double delay = first.values.at("delay" + std::to_string(k));
    double slew = first.values.at("slew" + std::to_string(k));
    EXPECT_EQ(later.values.at("delay" + std::to_string(2 + k)), delay);
    EXPECT_EQ(later.values.at("slew" + std::to_string(2 + k)), slew);
    double table_delay = tables.at(liberty::delay_quantity(liberty::Edge::rise)).at(points[k]);
    double table_slew = tables.at(liberty::slew_quantity(liberty::Edge::rise)).at(points[k]);
    EXPECT_NEAR(delay, table_delay, 1e-6 * std::fabs(table_delay));
    EXPECT_NEAR(slew / derate, table_slew, 1e-6 * table_slew);
  }
}

// an edge that cannot end by the stop time leaves its measures missing in every run, and no run
// goes on to a finer step
TEST(ArcRunsDeck, EdgeThatDoesNotEndIsMissingInEveryRun) {
  RunsBench bench("missing");
  std::vector<characterise::Point> points = {{bench.grid().slews.front(), bench.grid().loads.back()}};
  spice::Deck deck{"inv_1 fall, cut short",
                   bench.characteriser.arc_runs_deck(bench.job, 0, 0, false, points, "", {"", "", ""},
                                                     variation::release2_step_scale, 0.001),
                   bench.kit.environment};
  auto results = bench.runner.run({deck});
  auto measured = spice::read_points(results[0].output, deck.label);
  EXPECT_EQ(count(results[0].output, "condition met"), 0);
  EXPECT_EQ(count(results[0].output, "@finer"), 0);
  for (int run = 0; run < 3; ++run) {
    SCOPED_TRACE("run " + std::to_string(run));
    ASSERT_TRUE(measured.count(run));
    EXPECT_TRUE(measured.at(run).completed);
    EXPECT_EQ(measured.at(run).values.count("slew" + std::to_string(run)), 0u);
  }
}
