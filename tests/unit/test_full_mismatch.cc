#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "spice/runner.h"
#include "testfiles.h"
#include "variation/full_mismatch.h"
#include "variation/sensitivity_command.h"

using namespace idelcalc;
using namespace idelcalc::variation;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;
constexpr double ps = 1e-12;

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

using testfiles::error_of;

// a deck's output with the delays in ps, sample by sample and point by point
std::string output_of(const std::vector<std::vector<std::string>>& samples, const std::string& seed = "7") {
  std::string text = "Circuit: made up\n@begin\n@seed " + seed + "\n";
  int index = 0;
  for (const auto& points : samples)
    for (const auto& delay : points) {
      std::string number = std::to_string(index++);
      text += "@point " + number + "\nCircuit: made up\n@tran " + number + "\n";
      if (!delay.empty()) text += "delay" + number + " = " + delay + "\nslew" + number + " = 2.0e-11\n";
    }
  return text + "@end\n";
}

const std::string section = full_mismatch_heading + "\n\nmade-up figures\n";

}  // namespace

// 10, 12, 14 and 16 ps lie 3, 1, 1 and 3 ps from their mean of 13 ps, so the sigma is sqrt(20 / 3) ps with the
// n - 1 divisor and sqrt(20 / 4) ps without it
TEST(FullMismatchSigma, SampleSigmaByHand) {
  double sigma = sample_sigma({10 * ps, 12 * ps, 14 * ps, 16 * ps}, "made up");
  EXPECT_NEAR(sigma, std::sqrt(20.0 / 3) * ps, 1e-18);
  EXPECT_GT(std::fabs(sigma - std::sqrt(5.0) * ps), 0.3 * ps);
  EXPECT_NEAR(sample_sigma({16 * ps, 10 * ps}, "made up"), std::sqrt(18.0) * ps, 1e-18);
  EXPECT_EQ(sample_sigma({5 * ps, 5 * ps, 5 * ps}, "made up"), 0);
  EXPECT_TRUE(has(error_of([] { sample_sigma({10 * ps}, "one"); }), "one: a sample sigma needs two samples"));
  EXPECT_TRUE(has(error_of([] { sample_sigma({10 * ps, NAN, 12 * ps}, "gap"); }), "gap: sample 2 has no delay"));
}

TEST(FullMismatchRead, DelaysBySampleAndPoint) {
  std::string output = output_of({{"1.0e-10", "3.0e-10"}, {"1.2e-10", "3.3e-10"}, {"1.4e-10", "3.6e-10"}});
  SampleDelays read = read_sample_delays(output, "deck", 3, 2, 7);
  EXPECT_FALSE(read.missing);
  ASSERT_EQ(read.delays.size(), 2u);
  EXPECT_EQ(read.delays[0], (std::vector<double>{1.0e-10, 1.2e-10, 1.4e-10}));
  EXPECT_EQ(read.delays[1], (std::vector<double>{3.0e-10, 3.3e-10, 3.6e-10}));
}

// a missing measure marks the read for a rerun and leaves no number; a garbled one, a failed point, a
// sample that printed nothing and a missing or other seed fail
TEST(FullMismatchRead, MissingOrGarbledMeasureFails) {
  SampleDelays missing = read_sample_delays(output_of({{"1.0e-10"}, {""}, {"1.4e-10"}}), "deck", 3, 1, 7);
  EXPECT_TRUE(missing.missing);
  EXPECT_TRUE(std::isnan(missing.delays[0][1]));
  EXPECT_TRUE(has(error_of([&] { sample_sigma(missing.delays[0], "deck at middle"); }), "sample 2 has no delay"));

  std::string garbled = error_of([] { read_sample_delays(output_of({{"1.0e-10"}, {"1.2.3e-10"}}), "deck", 2, 1, 7); });
  EXPECT_TRUE(has(garbled, "deck: output line 12: unreadable value 'delay1 = 1.2.3e-10'")) << garbled;

  std::string failed = testfiles::replaced(output_of({{"1.0e-10"}, {"1.2e-10"}}), "@tran 1\n",
                                           "Error: singular matrix\n@tran 1\n");
  std::string fault = error_of([&] { read_sample_delays(failed, "deck", 2, 1, 7); });
  EXPECT_TRUE(has(fault, "deck: sample 2 point 0 failed: Error: singular matrix")) << fault;

  std::string cut = error_of([] { read_sample_delays(output_of({{"1.0e-10"}}), "deck", 2, 1, 7); });
  EXPECT_TRUE(has(cut, "deck: sample 2 point 0: ngspice printed nothing")) << cut;

  std::string other = error_of([] { read_sample_delays(output_of({{"1.0e-10"}, {"1.2e-10"}}, "8"), "deck", 2, 1, 7); });
  EXPECT_TRUE(has(other, "ngspice drew with seed 8, not the deck's 7")) << other;
  std::string unseeded = testfiles::replaced(output_of({{"1.0e-10"}, {"1.2e-10"}}), "@seed 7\n", "");
  EXPECT_TRUE(has(error_of([&] { read_sample_delays(unseeded, "deck", 2, 1, 7); }), "no @seed line"));
  EXPECT_TRUE(has(error_of([] { read_sample_delays("", "deck", 2, 1, 7); }), "no @seed line"));
}

TEST(FullMismatchArcs, ParsedWithAndWithoutTheSideState) {
  ArcChoice buf = parse_arc_choice("sg13g2_buf_8:A:rise");
  EXPECT_EQ(buf.cell, "sg13g2_buf_8");
  EXPECT_EQ(buf.input, "A");
  EXPECT_TRUE(buf.output_rise);
  EXPECT_FALSE(buf.when_given);
  ArcChoice a21oi = parse_arc_choice("sg13g2_a21oi_1:A1:fall:A2&!B1");
  EXPECT_FALSE(a21oi.output_rise);
  EXPECT_EQ(a21oi.when, "A2&!B1");
  EXPECT_EQ(a21oi.text(), "sg13g2_a21oi_1:A1:fall:A2&!B1");
  EXPECT_TRUE(has(error_of([] { parse_arc_choice("sg13g2_buf_8:A"); }), "too few parts"));
  EXPECT_TRUE(has(error_of([] { parse_arc_choice("sg13g2_buf_8:A:up"); }), "'up' is neither rise nor fall"));
  EXPECT_TRUE(has(error_of([] { parse_arc_choice("sg13g2_buf_8:A:rise:"); }), "an empty side state"));
  EXPECT_TRUE(has(error_of([] { parse_arc_choice(":A:rise"); }), "no cell or no input"));
}

TEST(FullMismatchSection, FiguresAndRatioOfAMadeUpRow) {
  FullMismatchRun run;
  run.command = "idelcalc full-mismatch --made-up";
  run.scope = "The made-up scope.";
  run.samples = 100;
  run.seed = 1;
  run.step_scale = 0.3;
  run.decks = 1;
  FullMismatchRow row{"buf_8 A to X rise", "middle", 192.5e-12, 64.8e-15, 301.25e-12, 8.5e-12, 5e-12};
  std::string text = full_mismatch_section(run, {row});
  EXPECT_EQ(text.rfind(full_mismatch_heading + "\n\nThe made-up scope.\n\n", 0), 0u) << text;
  EXPECT_TRUE(has(text, "| buf_8 A to X rise | middle | 192.5 | 64.8 | 301.250 | 8.500 | 5.000 | 1.700 |")) << text;
  EXPECT_TRUE(has(text, "scatters by about 7 % at this count")) << text;
  EXPECT_TRUE(has(text, "`setseed 1`")) << text;
  EXPECT_TRUE(has(text, "written by `idelcalc full-mismatch --made-up`")) << text;
}

// the section ends a report that lacks it, and replaces its own text in one that holds it, up to the
// next section
TEST(FullMismatchSection, AddedOrReplacedInTheReport) {
  std::string report = "# Report\n\n## Arcs\n\nrows\n";
  std::string added = with_section(report, section);
  EXPECT_EQ(added, report + "\n" + section);
  EXPECT_EQ(with_section(added, section), added);
  std::string other = full_mismatch_heading + "\n\nother figures\n";
  EXPECT_EQ(with_section(added, other), report + "\n" + other);

  std::string middle = "# Report\n\n" + section + "\n## Extremes\n\nranks\n";
  EXPECT_EQ(with_section(middle, other), "# Report\n\n" + other + "\n## Extremes\n\nranks\n");
  EXPECT_EQ(with_section("# Report", section), "# Report\n\n" + section);
  EXPECT_TRUE(has(error_of([] { with_section("# Report\n", "## Other\n"); }), "must start with"));
}

TEST(FullMismatchSection, FiguresFileMissingOrWithoutItsHeadingFails) {
  fs::path folder = testfiles::folder("idelcalc_full_", "figures");
  EXPECT_TRUE(has(error_of([&] { read_section((folder / "absent.md").string()); }), "cannot read the full-mismatch figures"));
  spice::write_atomic(folder / "other.md", "## Other\n");
  EXPECT_TRUE(has(error_of([&] { read_section((folder / "other.md").string()); }), "must start with"));
  spice::write_atomic(folder / "good.md", section);
  EXPECT_EQ(read_section((folder / "good.md").string()), section);
}

// a report of no edges still says what the tables carry and ends with the section
TEST(FullMismatchSection, SensitivityReportCarriesTheScopeAndTheSection) {
  kits::Kit kit = kits::load_kit(source + "/tests/cases/kits/nokit.toml");
  SensitivityCommandOptions options;
  options.command = "idelcalc sensitivity --made-up";
  std::string scope = "The ocv tables carry made-up variation only.";
  std::string report = sensitivity_report(kit, kit.corners.front(), {}, {}, {}, options, 1, scope, section);
  EXPECT_TRUE(has(report, "\n\n" + scope + " The last section sets a Monte Carlo")) << report;
  EXPECT_EQ(report.substr(report.size() - section.size()), section);
  EXPECT_EQ(with_section(report, section), report);
  std::string plain = sensitivity_report(kit, kit.corners.front(), {}, {}, {}, options, 1, scope);
  EXPECT_TRUE(has(plain, "\n\n" + scope + "\n\n")) << plain;
  EXPECT_FALSE(has(plain, full_mismatch_heading));
}

// the decks draw: four samples of sg13g2 inv_1 spread with the kit's switch on every instance and not at
// all with it off
namespace {

struct Outcome {
  int status = -1;
  std::string out;
  std::string err;
};

Outcome run_full(const fs::path& folder, const std::string& arguments) {
  std::string command = std::string(IDELCALC_BINARY) + " full-mismatch --kit " + source +
                        "/kits/sg13g2.toml --corner typ_1p20V_25C --library " + source +
                        "/build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib --cache '" + (folder / "cache").string() +
                        "' --run '" + (folder / "run").string() + "' -j 2 --quiet " + arguments + " > '" +
                        (folder / "stdout").string() + "' 2> '" + (folder / "stderr").string() + "'";
  int status = std::system(command.c_str());
  Outcome outcome;
  outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  outcome.out = testfiles::read(folder / "stdout");
  outcome.err = testfiles::read(folder / "stderr");
  return outcome;
}

std::vector<double> sigmas_of(const std::string& out) {
  static const std::regex line("full-model sigma (\\S+) ps of 4 samples");
  std::vector<double> out_values;
  for (auto it = std::sregex_iterator(out.begin(), out.end(), line); it != std::sregex_iterator(); ++it)
    out_values.push_back(std::stod((*it)[1].str()));
  return out_values;
}

}  // namespace

TEST(FullMismatchSpice, SpreadOnlyWithTheSwitchOn) {
  fs::path folder = testfiles::folder("idelcalc_full_", "spice");
  std::string arc = "--arc sg13g2_inv_1:A:fall --samples 4";
  Outcome off = run_full(folder, arc + " --switch off");
  ASSERT_EQ(off.status, 0) << off.out << off.err;
  Outcome on = run_full(folder, arc + " --switch on --figures '" + (folder / "figures.md").string() + "'");
  ASSERT_EQ(on.status, 0) << on.out << on.err;

  std::vector<double> still = sigmas_of(off.out), drawn = sigmas_of(on.out);
  ASSERT_EQ(still.size(), 2u) << off.out;
  ASSERT_EQ(drawn.size(), 2u) << on.out;
  for (size_t k = 0; k < 2; ++k) {
    EXPECT_EQ(still[k], 0) << off.out;
    EXPECT_GT(drawn[k], 0.5) << on.out;
  }
  std::string figures = testfiles::read(folder / "figures.md");
  EXPECT_EQ(figures.rfind(full_mismatch_heading + "\n", 0), 0u) << figures;
  EXPECT_TRUE(has(figures, "`mm_ok=1` on every instance")) << figures;
  EXPECT_TRUE(has(figures, "| inv_1 A to Y fall | middle |")) << figures;
  EXPECT_TRUE(has(figures, "w, l and factuo on lv_nmos")) << figures;
}

TEST(FullMismatchSpice, ArcOutsideTheCellsOrStatesFails) {
  fs::path folder = testfiles::folder("idelcalc_full_", "arcs");
  Outcome state = run_full(folder, "--arc 'sg13g2_a21oi_1:B1:fall' --samples 2");
  EXPECT_EQ(state.status, 1);
  EXPECT_TRUE(has(state.err, "several side states of sg13g2_a21oi_1 B1 to Y; its side states are !A1&!A2, A1&!A2, "
                             "!A1&A2")) << state.err;
  Outcome named = run_full(folder, "--arc 'sg13g2_a21oi_1:A1:fall:B1' --samples 2");
  EXPECT_EQ(named.status, 1);
  EXPECT_TRUE(has(named.err, "no side state B1")) << named.err;
  Outcome sky = run_full(folder, "--arc sky130_fd_sc_hd__inv_1:A:fall --samples 2");
  EXPECT_EQ(sky.status, 1);
  EXPECT_TRUE(has(sky.err, "is not a cell of")) << sky.err;
}
