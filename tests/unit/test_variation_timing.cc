#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>

#include "kits/kit.h"
#include "timing/command.h"
#include "timing/opensta_input.h"
#include "timing/opensta_run.h"
#include "timing/pocv_check.h"
#include "variation/variation_tables.h"
#include "testfiles.h"

using namespace idelcalc;
using namespace idelcalc::timing;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;
const std::string case_folder = source + "/tests/cases/variation/";

fs::path scratch(const std::string& name) { return testfiles::folder("idelcalc_variation_timing_", name); }

void write(const fs::path& path, const std::string& text) { std::ofstream(path, std::ios::binary) << text; }

int run(const std::string& line) {
  int status = std::system(line.c_str());
  return status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// the made-up kit nokit names the library and cell prefix of the case
const kits::KitFolder& case_kits() {
  static const kits::KitFolder folder = kits::read_kit_folder(source + "/tests/cases/kits");
  return folder;
}

const Library& pocv_library() {
  static const Library library = read_library(case_folder + "pocv.lib");
  return library;
}

Chain pocv_chain() { return read_chain(case_folder + "pocv.chain", case_kits()); }

double ns(double seconds) { return seconds * 1e9; }

double pf(double farads) { return farads * 1e12; }

// the text without every group whose line starts with the indent and then the prefix
std::string without_groups(std::string text, const std::string& start) {
  for (std::size_t at; (at = text.find(start)) != std::string::npos;) {
    std::size_t end = text.find("\n        }\n", at);
    text.erase(at, end + 11 - at);
  }
  return text;
}

// the group of one table type in the inv's timing group
std::string without_inv_group(const std::string& text, const std::string& type) {
  std::size_t nand = text.find("cell (\"sg13g2_nokit_nand2\")");
  return without_groups(text.substr(0, nand), "        " + type + " (") + text.substr(nand);
}

std::string printed(const PathResult& path) {
  std::ostringstream out;
  print_path(out, path);
  return out.str();
}

}  // namespace

// input rise: inv A rise to Y fall at 50 ps and 56 + 4 fF, below the first slew (0.1 ns) and past the
// last load (0.05 pF); nand2 A fall to Y rise under B at the inv's slew and 30 fF, in the last interval
// of both axes. The NLDM tables are linear, so the inv delay is 0.02 + 0.3 * 0.05 + 2 * 0.06 ns and its
// slew 0.05 + 0.5 * 0.05 + 3 * 0.06 = 0.255 ns.
TEST(VariationTiming, StageAndPathAgainstHandCalculation) {
  for (SlewMode mode : {SlewMode::arc, SlewMode::opensta}) {
    SCOPED_TRACE(slew_mode_name(mode));
    PathResult path = propagate(pocv_chain(), pocv_library(), Edge::rise, mode);
    ASSERT_EQ(path.stages.size(), 2u);
    const StageResult& inv = path.stages[0];
    const StageResult& nand = path.stages[1];
    ASSERT_TRUE(inv.variation);
    ASSERT_TRUE(nand.variation);
    EXPECT_NEAR(pf(inv.load), 0.06, 1e-12);
    EXPECT_NEAR(ns(inv.delay), 0.155, 1e-12);
    EXPECT_NEAR(ns(nand.input_slew), 0.255, 1e-12);

    // inv: slew fraction -0.5 in 0.1..0.2, load fraction 4/3 in 0.02..0.05
    double shift = 1.5 * (-1.0 / 3) * 0.0013 + 1.5 * (4.0 / 3) * 0.0019 + -0.5 * (-1.0 / 3) * 0.0016 +
                   -0.5 * (4.0 / 3) * 0.0024;
    double sigma = 1.5 * (-1.0 / 3) * 0.0050 + 1.5 * (4.0 / 3) * 0.0080 + -0.5 * (-1.0 / 3) * 0.0059 +
                   -0.5 * (4.0 / 3) * 0.0094;
    EXPECT_NEAR(ns(inv.variation->shift), shift, 1e-12);
    EXPECT_NEAR(ns(inv.variation->shift), 0.00181666667, 1e-10);
    EXPECT_NEAR(ns(inv.variation->mean), 0.155 + shift, 1e-12);
    EXPECT_NEAR(ns(inv.variation->sigma), sigma, 1e-12);
    EXPECT_NEAR(ns(inv.variation->sigma), 0.00821666667, 1e-10);
    EXPECT_EQ(inv.variation->sigma_place.slew, Outside::below);
    EXPECT_EQ(inv.variation->sigma_place.load, Outside::above);

    // nand2, its group under B and not the slower default: slew fraction 0.275 in 0.2..0.4, load 1/3
    // in 0.02..0.05; delay 0.04 + 0.4 * 0.255 + 3 * 0.03 ns
    double nand_shift = 0.725 * (2.0 / 3) * 0.0023 + 0.725 * (1.0 / 3) * 0.0033 + 0.275 * (2.0 / 3) * 0.0030 +
                        0.275 * (1.0 / 3) * 0.0043;
    double nand_sigma = 0.725 * (2.0 / 3) * 0.0081 + 0.725 * (1.0 / 3) * 0.0110 + 0.275 * (2.0 / 3) * 0.0101 +
                        0.275 * (1.0 / 3) * 0.0142;
    EXPECT_NEAR(ns(nand.delay), 0.232, 1e-12);
    EXPECT_NEAR(ns(nand.variation->shift), nand_shift, 1e-12);
    EXPECT_NEAR(ns(nand.variation->mean), 0.232 + nand_shift, 1e-12);
    EXPECT_NEAR(ns(nand.variation->sigma), nand_sigma, 1e-12);
    EXPECT_NEAR(ns(nand.variation->sigma), 0.00972666667, 1e-10);
    EXPECT_TRUE(nand.variation->sigma_place.inside());

    // the path: means add, independent sigmas add in quadrature
    ASSERT_TRUE(path.variation);
    EXPECT_NEAR(ns(path.variation->mean), 0.155 + shift + 0.232 + nand_shift, 1e-12);
    EXPECT_NEAR(ns(path.variation->shift), shift + nand_shift, 1e-12);
    EXPECT_NEAR(ns(path.variation->sigma), std::sqrt(sigma * sigma + nand_sigma * nand_sigma), 1e-12);
    EXPECT_NEAR(ns(path.variation->sigma), 0.0127327, 1e-7);
  }
}

// input fall takes the rise tables of the inv and the fall tables of the nand2
TEST(VariationTiming, OtherEdgeReadsTheOtherTables) {
  PathResult path = propagate(pocv_chain(), pocv_library(), Edge::fall);
  ASSERT_TRUE(path.variation);

  // inv rise at fractions -0.5 and 4/3; nand2 fall at slew 0.06 + 0.6 * 0.05 + 4 * 0.06 = 0.33 ns, a
  // fraction of 0.65 in 0.2..0.4, and load 1/3
  double inv = 1.5 * (-1.0 / 3) * 0.0062 + 1.5 * (4.0 / 3) * 0.0095 + -0.5 * (-1.0 / 3) * 0.0071 +
               -0.5 * (4.0 / 3) * 0.0110;
  double nand = 0.35 * (2.0 / 3) * 0.0071 + 0.35 * (1.0 / 3) * 0.0098 + 0.65 * (2.0 / 3) * 0.0089 +
                0.65 * (1.0 / 3) * 0.0125;
  EXPECT_NEAR(ns(path.stages[1].input_slew), 0.33, 1e-12);
  EXPECT_NEAR(ns(path.stages[0].variation->sigma), inv, 1e-12);
  EXPECT_NEAR(ns(path.stages[1].variation->sigma), nand, 1e-12);
  EXPECT_NEAR(ns(path.variation->sigma), std::sqrt(inv * inv + nand * nand), 1e-12);
}

// a mean shift without its sigma fails at the timing group's line; a sigma without its mean shift
// gives the NLDM delay as the mean
TEST(VariationTiming, MeanShiftWithoutSigmaFailsAndSigmaAloneGivesTheDelay) {
  fs::path folder = scratch("pair");
  std::string text = testfiles::read(case_folder + "pocv.lib");
  int group_line = testfiles::line_of(text, "      timing ()");

  fs::path unsigned_path = folder / "without_ocv_sigma_cell_fall.lib";
  std::string spoiled = without_inv_group(text, "ocv_sigma_cell_fall");
  ASSERT_EQ(testfiles::line_of(spoiled, "      timing ()"), group_line);
  write(unsigned_path, spoiled);
  Library library = read_library(unsigned_path.string());
  try {
    propagate(pocv_chain(), library, Edge::rise);
    ADD_FAILURE() << "timed a group with ocv_mean_shift_cell_fall alone";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(error.where().file, unsigned_path.string());
    EXPECT_EQ(error.where().line, group_line);
    EXPECT_NE(std::string(error.what()).find(unsigned_path.string() + ":" + std::to_string(group_line) +
                                             ": sg13g2_nokit_inv timing group holds ocv_mean_shift_cell_fall but no "
                                             "ocv_sigma_cell_fall"),
              std::string::npos)
        << error.what();
  }
  // the rise tables of the group are whole, so the other input edge times
  EXPECT_TRUE(propagate(pocv_chain(), library, Edge::fall).variation);

  fs::path unshifted_path = folder / "without_ocv_mean_shift_cell_fall.lib";
  write(unshifted_path, without_inv_group(text, "ocv_mean_shift_cell_fall"));
  Library unshifted = read_library(unshifted_path.string());
  PathResult path = propagate(pocv_chain(), unshifted, Edge::rise);
  ASSERT_TRUE(path.stages[0].variation);
  EXPECT_FALSE(path.stages[0].variation->shifted);
  EXPECT_EQ(path.stages[0].variation->mean, path.stages[0].delay);
  EXPECT_TRUE(path.stages[1].variation->shifted);
  std::string shown = printed(path);
  EXPECT_NE(shown.find("none"), std::string::npos) << shown;
}

// the delay command prints the means and sigmas where every stage has them, and the table as before
// where the library holds none
TEST(VariationTiming, PrintedOnlyWithTables) {
  std::string varied = printed(propagate(pocv_chain(), pocv_library(), Edge::rise));
  EXPECT_NE(varied.find("mean shift (ps)  mean (ps)  sigma (ps)"), std::string::npos) << varied;
  EXPECT_NE(varied.find("path mean 391.6700 ps (delay plus mean shift), sigma 12.7327 ps"), std::string::npos) << varied;
  EXPECT_NE(varied.find("shift:slew<,load> sigma:slew<,load>"), std::string::npos) << varied;

  fs::path folder = scratch("printed");
  std::string text = testfiles::read(case_folder + "pocv.lib");
  fs::path bare_path = folder / "bare.lib";
  write(bare_path, without_groups(text, "        ocv_"));
  Library bare = read_library(bare_path.string());
  std::string plain = printed(propagate(pocv_chain(), bare, Edge::rise));
  EXPECT_EQ(plain.find("sigma"), std::string::npos) << plain;
  EXPECT_EQ(plain.find("mean"), std::string::npos) << plain;
  EXPECT_NE(plain.find("path delay 387.0000 ps\n2 of 4 lookups off the grid"), std::string::npos) << plain;

  // a stage without tables leaves the path without a mean and sigma, and says which
  fs::path partial_path = folder / "partial.lib";
  std::size_t nand = text.find("cell (\"sg13g2_nokit_nand2\")");
  write(partial_path, text.substr(0, nand) + without_groups(text.substr(nand), "        ocv_"));
  Library partial = read_library(partial_path.string());
  PathResult path = propagate(pocv_chain(), partial, Edge::rise);
  EXPECT_TRUE(path.stages[0].variation);
  EXPECT_FALSE(path.variation);
  std::string some = printed(path);
  EXPECT_NE(some.find("no path mean or sigma: the chosen timing group of stage 2 holds no ocv sigma of its output edge"),
            std::string::npos)
      << some;
  EXPECT_EQ(some.find("mean shift (ps)"), std::string::npos) << some;
}

TEST(PocvCheck, BoundJustInsideAndPast) {
  std::vector<SigmaCheck> checks{{1, 1.0099e-12, 1e-12, 0.0099},
                                 {2, 1.0101e-12, 1e-12, 0.0101},
                                 {3, 0.9899e-12, 1e-12, 0.0101},
                                 {4, 0.9901e-12, 1e-12, 0.0099},
                                 {0, 1e-12, 0, std::numeric_limits<double>::infinity()},
                                 {0, 1e-12, 1e-12, std::nan("")}};
  std::vector<SigmaCheck> beyond = sigma_misses(checks);
  ASSERT_EQ(beyond.size(), 4u);
  EXPECT_EQ(beyond[0].stage, 2);
  EXPECT_EQ(beyond[1].stage, 3);
  EXPECT_EQ(sigma_bound, 0.01);
}

TEST(PocvCheck, ReportWithoutOrWithTwoMarkersFails) {
  for (const std::string& text : {std::string("idelcalc edge rise\n"),
                                  std::string("a\nidelcalc quantile 1\nb\nidelcalc quantile 1\n")}) {
    try {
      parse_pocv_report(text, "opensta.txt", pocv_library());
      ADD_FAILURE() << "read: " << text;
    } catch (const ReportError& error) {
      EXPECT_NE(std::string(error.what()).find("idelcalc quantile 1"), std::string::npos) << error.what();
    }
  }

  // the second pass counts its lines from the marker on
  fs::path folder = scratch("marker");
  Chain chain = pocv_chain();
  std::string verilog = (folder / "pocv.v").string(), tcl = (folder / "pocv.tcl").string();
  std::ostringstream netlist, script;
  write_verilog(netlist, chain, pocv_library());
  write_pocv_tcl(script, chain, pocv_library(), verilog);
  write(verilog, netlist.str());
  write(tcl, script.str());
  std::string report = run_opensta(tcl, (folder / "opensta.txt").string());
  EXPECT_NO_THROW(parse_pocv_report(report, "opensta.txt", pocv_library()));
  std::string warned = testfiles::replaced(report, "idelcalc quantile 1\n", "idelcalc quantile 1\nWarning 1: made up\n");
  int line = testfiles::line_of(warned, "Warning 1");
  try {
    parse_pocv_report(warned, "opensta.txt", pocv_library());
    ADD_FAILURE() << "a warning after the marker was read";
  } catch (const ReportError& error) {
    EXPECT_NE(std::string(error.what()).find("opensta.txt:" + std::to_string(line) + ": OpenSTA: Warning 1"),
              std::string::npos)
        << error.what();
  }
}

// the command on the case: every stage and the path of both edges within the bound
TEST(PocvCheck, CommandPassesOnTheCase) {
  fs::path folder = scratch("command");
  std::string output = (folder / "output.txt").string();
  EXPECT_EQ(run(std::string(IDELCALC_BINARY) + " pocv-check '" + case_folder + "pocv.lib' '" + case_folder +
                "pocv.chain' --kits '" + source + "/tests/cases/kits' --run '" + folder.string() + "' > '" + output +
                "' 2>&1"),
            0)
      << testfiles::read(output);
  EXPECT_NE(testfiles::read(output).find("pocv-check: 6 of 6 sigmas within 1.0000 % of OpenSTA's, 0 paths"),
            std::string::npos)
      << testfiles::read(output);
}

// OpenSTA reads a copy whose nand2 sigmas are doubled while the calculator reads the case: the inv
// stage agrees, and the nand2 stage and the path miss on both edges
TEST(PocvCheck, DoubledSigmaMisses) {
  fs::path folder = scratch("doubled");
  Chain chain = pocv_chain();
  Library doubled = read_library(case_folder + "pocv_nand2_sigma_doubled.lib");
  std::string verilog = (folder / "pocv.v").string();
  std::string tcl = (folder / "pocv.tcl").string();
  std::ostringstream netlist, script;
  write_verilog(netlist, chain, doubled);
  write_pocv_tcl(script, chain, doubled, verilog);
  write(verilog, netlist.str());
  write(tcl, script.str());
  std::string report = (folder / "opensta.txt").string();
  PocvReports reports = parse_pocv_report(run_opensta(tcl, report), report, pocv_library());

  for (Edge edge : {Edge::rise, Edge::fall}) {
    SCOPED_TRACE(edge_name(edge));
    PathResult path = propagate(chain, pocv_library(), edge, SlewMode::opensta);
    std::vector<SigmaCheck> checks = compare_sigma(chain, path, reports.mean.at(edge), reports.one_sigma.at(edge));
    ASSERT_EQ(checks.size(), 3u);
    EXPECT_LT(checks[0].error, 1e-5);
    std::vector<SigmaCheck> beyond = sigma_misses(checks);
    ASSERT_EQ(beyond.size(), 2u);
    EXPECT_EQ(beyond[0].stage, 2);
    EXPECT_EQ(beyond[1].stage, 0);
    for (const SigmaCheck& check : beyond) EXPECT_GT(check.error, 0.3);

    // OpenSTA's own path sigma is the root-sum-square with the nand2 sigma doubled
    double inv = path.stages[0].variation->sigma, nand = path.stages[1].variation->sigma;
    EXPECT_NEAR(checks[2].opensta, std::sqrt(inv * inv + 4 * nand * nand), 1e-6 * checks[2].opensta);
  }
}

// a library without ocv tables cannot be checked, and the command fails
TEST(PocvCheck, StageWithoutTablesFails) {
  fs::path folder = scratch("without");
  fs::path bare = folder / "bare.lib";
  write(bare, without_groups(testfiles::read(case_folder + "pocv.lib"), "        ocv_"));
  std::string output = (folder / "output.txt").string();
  EXPECT_EQ(run(std::string(IDELCALC_BINARY) + " pocv-check '" + bare.string() + "' '" + case_folder +
                "pocv.chain' --kits '" + source + "/tests/cases/kits' --run '" + folder.string() + "' > '" + output +
                "' 2>&1"),
            1);
  std::string text = testfiles::read(output);
  EXPECT_NE(text.find("stage 1: the timing group at line"), std::string::npos) << text;
  EXPECT_NE(text.find("so the check cannot run"), std::string::npos) << text;
  EXPECT_NE(text.find("0 of 0 sigmas within 1.0000 % of OpenSTA's, 2 paths could not be checked"), std::string::npos)
      << text;
}

// a variation file written on the sky130 header joins the committed nand2_1 cell file, OpenSTA reads the
// merged library without a warning, and its POCV sigma agrees with the calculator's on a chain of it.
// The ocv values are made up.
TEST(PocvCheck, MergedSky130CellReadByOpenSta) {
  fs::path folder = scratch("sky130");
  const std::string cell = "sky130_fd_sc_hd__nand2_1";
  kits::Kit kit = kits::load_kit(source + "/kits/sky130.toml");
  const kits::Corner& corner = kit.corner("tt_025C_1v80");
  std::string nldm = source + "/lib/sky130/tt_025C_1v80/" + cell + ".lib";
  liberty::Group tree = liberty::read_file(nldm);

  variation::CellVariation made{cell, {}};
  int order = 0;
  for (const liberty::Group* timing : tree.child("cell", cell)->child("pin", "Y")->children("timing")) {
    variation::VariationGroup group{"Y",
                                    timing->text("related_pin"),
                                    timing->text("when"),
                                    timing->text("sdf_cond"),
                                    timing->text("timing_sense"),
                                    timing->text("timing_type"),
                                    {}};
    kits::Grid grid = kits::kit_grid(corner, cell, group.related_pin, "Y");
    ++order;
    for (liberty::Quantity quantity : liberty::quantities) {
      if (!variation::variation_quantity(quantity)) continue;
      variation::VariationTable table{grid.slews, grid.loads, {}};
      for (std::size_t i = 0; i < grid.slews.size(); ++i) {
        table.values.emplace_back();
        for (std::size_t j = 0; j < grid.loads.size(); ++j)
          table.values.back().push_back(order * 0.3e-12 + 0.02 * grid.slews[i] + 30 * grid.loads[j] +
                                        i * j * 0.01e-12);
      }
      group.tables.emplace(quantity, table);
    }
    made.groups.push_back(group);
  }
  ASSERT_EQ(made.groups.size(), 4u);
  std::string variation_path = variation::write_variation(folder.string(), corner, made, "idelcalc test", "The ocv tables carry made-up variation only.");

  fs::path merged = folder / "merged.lib";
  std::string merge_output = (folder / "merge.txt").string();
  ASSERT_EQ(run(std::string(IDELCALC_BINARY) + " merge --out '" + merged.string() + "' '" + nldm + "' '" +
                variation_path + "' > '" + merge_output + "' 2>&1"),
            0)
      << testfiles::read(merge_output);

  std::string sta_output = (folder / "sta.txt").string();
  ASSERT_EQ(run("LIBERTY='" + merged.string() + "' sta -no_init -no_splash -exit '" + source +
                "/sta/read_liberty.tcl' > '" + sta_output + "' 2>&1"),
            0)
      << testfiles::read(sta_output);
  std::string read = testfiles::read(sta_output);
  EXPECT_NE(read.find("OpenSTA read_liberty: " + merged.string()), std::string::npos) << read;
  EXPECT_EQ(read.find("Warning"), std::string::npos) << read;
  EXPECT_EQ(read.find("Error"), std::string::npos) << read;

  fs::path chain = folder / "nand2.chain";
  write(chain, "kit sky130\nslew 120ps\nstage nand2_1 B Y A=1 load 6fF\nstage nand2_1 A Y B=1 load 9fF\n");
  std::string output = (folder / "pocv.txt").string();
  EXPECT_EQ(run(std::string(IDELCALC_BINARY) + " pocv-check '" + merged.string() + "' '" + chain.string() +
                "' --run '" + folder.string() + "' > '" + output + "' 2>&1"),
            0)
      << testfiles::read(output);
  EXPECT_NE(testfiles::read(output).find("6 of 6 sigmas within"), std::string::npos) << testfiles::read(output);
}
