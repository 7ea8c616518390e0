#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "chains/compare.h"
#include "chains/deck.h"
#include "chains/simulate.h"
#include "spice/deck_text.h"
#include "spice/netlist.h"
#include "kit_folder.h"

namespace fs = std::filesystem;
using namespace idelcalc;
using namespace idelcalc::chains;
using timing::Edge;

namespace {

std::string source(const std::string& relative) { return std::string(IDELCALC_SOURCE_DIR) + "/" + relative; }

std::string read(const fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("idelcalc_chains_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

std::string merged_library(const std::string& kit) {
  if (kit == "sky130") return source("build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib");
  return source("build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib");
}

// a one-stage path with made-up figures
struct MadeUp {
  timing::Cell cell;
  timing::Stage stage;
  timing::PathResult path;

  MadeUp(double delay, double slew, timing::SlewMode mode = timing::SlewMode::arc) {
    cell.name = "nokit_inv";
    stage.cell = "inv";
    stage.input = "A";
    stage.output = "Y";
    timing::StageResult result;
    result.stage = &stage;
    result.cell = &cell;
    result.arc.output_edge = Edge::fall;
    result.delay = delay;
    result.arc_slew = slew;
    result.output_slew = slew;
    path.input_edge = Edge::rise;
    path.mode = mode;
    path.stages.push_back(result);
    path.delay = delay;
  }
};

Measured measured(double delay, double slew) {
  Measured value;
  value.ok = true;
  value.delay = delay;
  value.slew = slew;
  value.stage_delays = {delay};
  value.stage_slews = {slew};
  return value;
}

EdgeRow judged(double calculator_delay, double calculator_slew, double spice_delay, double spice_slew) {
  MadeUp made(calculator_delay, calculator_slew);
  return judge("nokit_case", "nokit", made.path, measured(spice_delay, spice_slew));
}

// a row in the arc mode with the opensta mode beside it
EdgeRow judged_both(double arc_delay, double opensta_delay, double spice_delay) {
  MadeUp arc(arc_delay, 100e-12);
  MadeUp opensta(opensta_delay, 300e-12, timing::SlewMode::opensta);
  EdgeRow row = judge("nokit_case", "nokit", arc.path, measured(spice_delay, 100e-12));
  add_beside(row, opensta.path);
  return row;
}

Measured read_case(const std::string& file, int index, double derate = 1) {
  return read_edge(read(source("tests/cases/chains_spice/" + file)), "chain two_stages", index, 2, derate);
}

// the kit, corner, library and calculator paths of one chain case
struct CaseSetup {
  kits::Kit kit;
  const kits::Corner* corner = nullptr;
  timing::Library library;
  timing::Chain chain;
  std::unique_ptr<DeckWriter> writer;

  CaseSetup(const std::string& chain_file, const std::string& version = "ngspice-45") {
    chain = timing::read_chain(chain_file, testfiles::kit_folder());
    kit = kits::load_kit(chain.kit.description_file);
    library = timing::read_library(merged_library(chain.kit.name));
    for (const auto& candidate : kit.corners)
      if (candidate.library_name == library.name) corner = &candidate;
    if (!corner) throw std::runtime_error("no corner for " + library.name);
    writer = std::make_unique<DeckWriter>(kit, *corner, library.thresholds(), version, source("decks"));
  }

  ChainCase item() {
    ChainCase value;
    value.chain = chain;
    value.library = &library;
    value.writer = writer.get();
    for (Edge edge : {Edge::rise, Edge::fall}) value.paths.push_back(timing::propagate(chain, library, edge));
    return value;
  }

  std::string deck() {
    ChainCase value = item();
    return writer->deck(chain, {plan_of(value.paths[0]), plan_of(value.paths[1])}, 1, 1);
  }
};

int run(const std::string& command) {
  int status = std::system(command.c_str());
  return status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

// the bound, on made-up numbers: 10 % of the ngspice path delay, on the path delay alone

TEST(ChainsCompare, PathDelayJustPastTheBoundFails) {
  for (double calculator : {1100.2e-12, 899.8e-12}) {
    EdgeRow row = judged(calculator, 100e-12, 1000e-12, 100e-12);
    EXPECT_FALSE(row.pass) << calculator;
    EXPECT_NE(row.reason.find("path delay"), std::string::npos) << row.reason;
    EXPECT_NE(row.reason.find("arc slew mode"), std::string::npos) << row.reason;
  }
}

TEST(ChainsCompare, PathDelayJustInsideTheBoundPasses) {
  for (double calculator : {1099.8e-12, 900.2e-12}) {
    EdgeRow row = judged(calculator, 100e-12, 1000e-12, 100e-12);
    EXPECT_TRUE(row.pass) << calculator << ": " << row.reason;
  }
}

// the slew error is relative to ngspice's slew and decides nothing: 150 ps and 50 ps against
// 100 ps are both 50 % off
TEST(ChainsCompare, OutputSlewIsReportedNotBounded) {
  for (double calculator : {150e-12, 50e-12}) {
    EdgeRow row = judged(1000e-12, calculator, 1000e-12, 100e-12);
    EXPECT_TRUE(row.pass) << calculator << ": " << row.reason;
    EXPECT_NEAR(row.bounded.slew_error, 0.5, 1e-9) << calculator;
    EXPECT_NEAR(row.bounded.delay_error, 0, 1e-12);
  }
  EXPECT_NEAR(judged(1000e-12, 101e-12, 1000e-12, 100e-12).bounded.slew_error, 0.01, 1e-9);
}

// the bounded mode alone decides, whichever of the two misses
TEST(ChainsCompare, BoundIsOnTheBoundedMode) {
  EdgeRow inside = judged_both(1050e-12, 1150e-12, 1000e-12);
  EXPECT_TRUE(inside.pass) << inside.reason;
  ASSERT_TRUE(inside.beside);
  EXPECT_EQ(inside.bounded.mode, timing::SlewMode::arc);
  EXPECT_EQ(inside.beside->mode, timing::SlewMode::opensta);
  EXPECT_NEAR(inside.beside->delay_error, 0.15, 1e-9);
  EXPECT_NEAR(inside.beside->slew_error, 2.0, 1e-9);
  ASSERT_EQ(inside.stages.size(), 1u);
  ASSERT_TRUE(inside.stages[0].beside);
  EXPECT_NEAR(inside.stages[0].beside->output_slew, 300e-12, 1e-21);

  EdgeRow past = judged_both(1150e-12, 1050e-12, 1000e-12);
  EXPECT_FALSE(past.pass);
  EXPECT_NEAR(past.beside->delay_error, 0.05, 1e-9);
}

TEST(ChainsCompare, BesideMustBeTheOtherModeOfTheSamePath) {
  MadeUp arc(1000e-12, 100e-12);
  EdgeRow row = judge("nokit_case", "nokit", arc.path, measured(1000e-12, 100e-12));
  EXPECT_THROW(add_beside(row, arc.path), std::logic_error);
  MadeUp opensta(1000e-12, 100e-12, timing::SlewMode::opensta);
  opensta.path.stages.push_back(opensta.path.stages.front());
  EXPECT_THROW(add_beside(row, opensta.path), std::logic_error);
  opensta.path.stages.pop_back();
  opensta.path.input_edge = Edge::fall;
  EXPECT_THROW(add_beside(row, opensta.path), std::logic_error);
}

TEST(ChainsCompare, FailedMeasureFails) {
  MadeUp made(1000e-12, 100e-12);
  Measured failed;
  failed.failure = "chain nokit point 1: measure slew1_2 failed";
  EdgeRow row = judge("nokit_case", "nokit", made.path, failed);
  EXPECT_FALSE(row.pass);
  EXPECT_EQ(row.reason, failed.failure);
  EXPECT_TRUE(std::isnan(row.bounded.delay_error));
  EXPECT_TRUE(std::isnan(row.bounded.slew_error));

  // a measure that claims success without its figures
  Measured empty;
  empty.ok = true;
  EXPECT_FALSE(judge("nokit_case", "nokit", made.path, empty).pass);
}

TEST(ChainsCompare, StageCountOtherThanTheChainsFails) {
  MadeUp made(1000e-12, 100e-12);
  Measured value = measured(1000e-12, 100e-12);
  value.stage_delays.push_back(1e-12);
  value.stage_slews.push_back(1e-12);
  EdgeRow row = judge("nokit_case", "nokit", made.path, value);
  EXPECT_FALSE(row.pass);
  EXPECT_NE(row.reason.find("2 stages of 1"), std::string::npos) << row.reason;
}

TEST(ChainsCompare, ErrorsThatAreNotNumbersAreOutside) {
  EXPECT_TRUE(std::isinf(relative_error(1e-12, 0)));
  EXPECT_EQ(relative_error(0, 0), 0);
  EXPECT_TRUE(std::isnan(relative_error(NAN, 1e-12)));
  EXPECT_FALSE(within_bound(NAN));
  EXPECT_FALSE(within_bound(INFINITY));
  EXPECT_FALSE(judged(NAN, 100e-12, 1000e-12, 100e-12).pass);
  EXPECT_FALSE(judged(1000e-12, 100e-12, 0, 100e-12).pass);
}

TEST(ChainsCompare, WorstIsTheLargerInBothOrders) {
  EdgeRow small = judged_both(1050e-12, 1120e-12, 1000e-12);
  small.bounded.slew_error = 0.02;
  EdgeRow large = judged_both(1080e-12, 1110e-12, 1000e-12);
  large.bounded.slew_error = 0.09;
  EdgeRow failed = small;
  failed.spice.ok = false;
  failed.bounded.delay_error = failed.bounded.slew_error = NAN;
  for (const auto& rows : {std::vector<EdgeRow>{small, large, failed}, std::vector<EdgeRow>{failed, large, small}}) {
    ASSERT_NE(worst_delay(rows), nullptr);
    EXPECT_NEAR(worst_delay(rows)->bounded.delay_error, 0.08, 1e-9);
    EXPECT_NEAR(worst_slew(rows)->bounded.slew_error, 0.09, 1e-9);
    ASSERT_NE(worst_beside_delay(rows), nullptr);
    EXPECT_NEAR(worst_beside_delay(rows)->beside->delay_error, 0.12, 1e-9);
  }
  EXPECT_EQ(worst_delay({failed}), nullptr);
  EXPECT_EQ(worst_beside_delay({judged(1000e-12, 100e-12, 1000e-12, 100e-12)}), nullptr);
}

TEST(ChainsCompare, ReportListsEveryRowAndTheStagesOfAMiss) {
  EdgeRow inside = judged_both(1050e-12, 1060e-12, 1000e-12);
  EdgeRow past = judged_both(1200e-12, 1060e-12, 1000e-12);
  past.case_name = "nokit_past";
  add_opensta(past, 1200e-12, 102e-12);
  EdgeRow beside_past = judged_both(1050e-12, 1160e-12, 1000e-12);
  beside_past.case_name = "nokit_beside_past";
  RunNote note;
  note.command = "idelcalc chains nokit.lib nokit_case.chain";
  note.date = "2026-12-19 00:00 UTC";
  note.commit = "0000000";
  note.ngspice = "ngspice-45";
  std::ostringstream text;
  write_report(text, {inside, past, beside_past}, note);
  std::string report = text.str();
  for (const char* wanted :
       {"```\nidelcalc chains nokit.lib nokit_case.chain\n```", "commit 0000000", "| nokit_case | rise",
        "| nokit_past | rise", "2 of 3 case edges pass", "| no |", "## Failures", "path delay of the arc mode",
        "Slews are reported and not bounded.",
        "| Arc mode (ps) | Arc mode error | OpenSTA mode (ps) | OpenSTA mode error |",
        "| 1000.00 | 1200.00 | +20.00 % | 1060.00 | +6.00 % | 1200.00 | no |",
        "| 100.00 | 100.00 | +0.00 % | 300.00 | +200.00 % | 102.00 |", "### nokit_past, input rise",
        "### nokit_beside_past, input rise", "| 1 | nokit_inv | A rise to Y fall |", "16.00 % in the opensta mode"})
    EXPECT_NE(report.find(wanted), std::string::npos) << wanted << "\n" << report;
  EXPECT_EQ(report.find("### nokit_case,"), std::string::npos) << report;
  EXPECT_EQ(report.find("Of the path delay"), std::string::npos) << report;
}

// measures of a run's output

TEST(ChainsMeasure, FinerRunReplacesTheFirst) {
  Measured rise = read_case("two_stages.out", 0, 0.5);
  ASSERT_TRUE(rise.ok) << rise.failure;
  EXPECT_DOUBLE_EQ(rise.delay, 61e-12);
  EXPECT_DOUBLE_EQ(rise.slew, 42e-12 / 0.5);
  EXPECT_EQ(rise.stage_delays, (std::vector<double>{26e-12, 35e-12}));
  Measured fall = read_case("two_stages.out", 1);
  ASSERT_TRUE(fall.ok) << fall.failure;
  EXPECT_DOUBLE_EQ(fall.delay, 70e-12);
  EXPECT_DOUBLE_EQ(fall.slew, 50e-12);
}

TEST(ChainsMeasure, MissingMeasureFailsAndAsksForALongerRun) {
  for (const auto& [file, name] : {std::pair<std::string, std::string>{"missing_slew.out", "slew1_2"},
                                   {"missing_delay.out", "delay1"}}) {
    Measured value = read_case(file, 1);
    EXPECT_FALSE(value.ok) << file;
    EXPECT_TRUE(value.retry) << file;
    EXPECT_NE(value.failure.find("measure " + name + " failed"), std::string::npos) << value.failure;
    EXPECT_TRUE(read_case(file, 0).ok) << file;
  }
}

TEST(ChainsMeasure, GarbledOutputFails) {
  for (int index : {0, 1}) {
    Measured value = read_case("garbled.out", index);
    EXPECT_FALSE(value.ok);
    EXPECT_FALSE(value.retry);
    EXPECT_NE(value.failure.find("unreadable value"), std::string::npos) << value.failure;
  }
  Measured negative = read_case("negative_slew.out", 0);
  EXPECT_FALSE(negative.ok);
  EXPECT_FALSE(negative.retry);
  EXPECT_NE(negative.failure.find("slew0_2"), std::string::npos) << negative.failure;
}

TEST(ChainsMeasure, FailedTransientFails) {
  Measured value = read_case("timestep.out", 1);
  EXPECT_FALSE(value.ok);
  EXPECT_FALSE(value.retry);
  EXPECT_NE(value.failure.find("Timestep too small"), std::string::npos) << value.failure;
  EXPECT_TRUE(read_case("timestep.out", 0).ok);
}

TEST(ChainsMeasure, RunCutShortFails) {
  Measured begun = read_case("no_begin.out", 0);
  EXPECT_FALSE(begun.ok);
  EXPECT_NE(begun.failure.find("never reached its first analysis"), std::string::npos) << begun.failure;
  Measured first = read_case("cut_short.out", 0);
  EXPECT_FALSE(first.ok);
  EXPECT_TRUE(first.retry);
  Measured second = read_case("cut_short.out", 1);
  EXPECT_FALSE(second.ok);
  EXPECT_FALSE(second.retry);
  EXPECT_NE(second.failure.find("no output"), std::string::npos) << second.failure;
}

// thresholds of the library header

TEST(ChainsDeck, ThresholdsComeFromTheLibraryHeader) {
  std::string header =
      "library (nokit) {\n time_unit : 1ns; capacitive_load_unit (1, pf);\n"
      " input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;\n"
      " output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;\n"
      " slew_lower_threshold_pct_rise : 10; slew_upper_threshold_pct_rise : 90;\n"
      " slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;\n";
  auto library = [](const std::string& text) {
    return liberty::build_library(liberty::read_text(text, "nokit.lib"), "nokit.lib");
  };
  auto t = library(header + " slew_derate_from_library : 0.5;\n}\n").thresholds();
  EXPECT_EQ(t.slew_lower_rise, 10);
  EXPECT_EQ(t.slew_upper_fall, 80);
  EXPECT_EQ(t.slew_derate, 0.5);
  EXPECT_THROW(library(header + "}\n").thresholds(), liberty::Error);
  std::string reversed =
      std::regex_replace(header, std::regex("upper_threshold_pct_rise : 90"), "upper_threshold_pct_rise : 5");
  EXPECT_THROW(library(reversed + " slew_derate_from_library : 1;\n}\n").thresholds(), liberty::Error);
}

// the deck of a chain case

TEST(ChainsDeck, KitSubcktsModelsAndWiringAsCharacterised) {
  CaseSetup setup(source("tests/cases/chains/sky130_carry.chain"));
  std::string deck = setup.deck();

  // the characteriser's provenance and model text, so the digests key the cache
  std::string provenance = spice::provenance(*setup.corner, "ngspice-45", spice::ngspice_init_file());
  EXPECT_NE(deck.find(provenance.substr(0, provenance.size() - 1)), std::string::npos);
  EXPECT_NE(provenance.find(" sha256 "), std::string::npos);
  std::string models = spice::expand_model_line(setup.corner->model_lines.front());
  EXPECT_NE(deck.find(models.substr(0, models.size() - 1)), std::string::npos);

  // each cell once, as the kit netlist has it
  std::set<std::string> cells;
  for (const auto& stage : setup.chain.stages) cells.insert("sky130_fd_sc_hd__" + stage.cell);
  for (const auto& cell : cells) {
    std::string text = spice::import_subckt(setup.kit.netlist, cell).render();
    size_t at = deck.find(text);
    EXPECT_NE(at, std::string::npos) << cell;
    EXPECT_EQ(deck.find(text, at + 1), std::string::npos) << cell;
  }

  // the instances: fa_1 ports A B CIN VGND VNB VPB VPWR COUT SUM, the unused output open
  EXPECT_NE(deck.find("\nx1 in s1_b s1_cin vgnd vnb vpb vpwr n1 o1_sum sky130_fd_sc_hd__fa_1\n"), std::string::npos)
      << deck;
  EXPECT_NE(deck.find("\nx2 s2_a s2_b n1 vgnd vnb vpb vpwr n2 o2_sum sky130_fd_sc_hd__fa_1\n"), std::string::npos);
  EXPECT_NE(deck.find("\nvside_s1_b s1_b 0 1.8\n"), std::string::npos);
  EXPECT_NE(deck.find("\nvside_s1_cin s1_cin 0 0\n"), std::string::npos);

  // the lumped loads alone, none for a zero load
  std::regex capacitor("\ncload([0-9]+) (\\S+) 0 (\\S+)");
  int count = 0;
  for (auto it = std::sregex_iterator(deck.begin(), deck.end(), capacitor); it != std::sregex_iterator(); ++it) {
    size_t stage = std::stoul((*it)[1]) - 1;
    ASSERT_LT(stage, setup.chain.stages.size());
    EXPECT_EQ((*it)[2], net_of(setup.chain, stage));
    EXPECT_DOUBLE_EQ(std::stod((*it)[3]), setup.chain.stages[stage].load);
    ++count;
  }
  int loaded = 0;
  for (const auto& stage : setup.chain.stages) loaded += stage.load > 0 ? 1 : 0;
  EXPECT_EQ(count, loaded);
  std::string circuit = deck.substr(deck.rfind(".ends"));
  int lines = 0;
  std::regex line("\n[cC]");
  for (auto it = std::sregex_iterator(circuit.begin(), circuit.end(), line); it != std::sregex_iterator(); ++it) ++lines;
  EXPECT_EQ(lines, count);
}

TEST(ChainsDeck, RampAndStepForBothInputEdges) {
  CaseSetup setup(source("tests/cases/chains/sky130_mux.chain"));
  std::string deck = setup.deck();
  std::regex ramp("alter @vin\\[pwl\\] = \\[ 0 (\\S+) (\\S+) \\S+ (\\S+) (\\S+) 1 \\S+ \\]\ntran (\\S+) ");
  std::vector<std::smatch> found;
  for (auto it = std::sregex_iterator(deck.begin(), deck.end(), ramp); it != std::sregex_iterator(); ++it)
    found.push_back(*it);
  ASSERT_EQ(found.size(), 2u);
  const kits::Thresholds& t = setup.writer->thresholds();
  for (size_t index = 0; index < 2; ++index) {
    bool rise = index == 0;
    double lower = rise ? t.slew_lower_rise : t.slew_lower_fall;
    double upper = rise ? t.slew_upper_rise : t.slew_upper_fall;
    double ramp_time = std::stod(found[index][3]) - std::stod(found[index][2]);
    EXPECT_NEAR(ramp_time * (upper - lower) / 100, setup.chain.slew * t.slew_derate, 1e-18);
    EXPECT_EQ(std::stod(found[index][1]), rise ? 0 : 1.8);
    EXPECT_EQ(std::stod(found[index][4]), rise ? 1.8 : 0);
    EXPECT_NEAR(std::stod(found[index][5]), std::min(5e-12, ramp_time / 10), 1e-20);
  }
  EXPECT_NE(deck.find("meas tran delay0 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1"), std::string::npos);
  EXPECT_NE(deck.find("meas tran delay1 trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1"), std::string::npos);
  EXPECT_NE(deck.find("meas tran slew0_6 trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1"), std::string::npos);
  EXPECT_NE(deck.find("meas tran slew1_5 trig v(n5) val=1.44 fall=1 targ v(n5) val=0.36 fall=1"), std::string::npos);
}

TEST(ChainsDeck, ZeroSlewHasNoRamp) {
  CaseSetup setup(source("tests/cases/chains_spice/zero_slew.chain"));
  EXPECT_THROW(setup.deck(), std::runtime_error);
}

TEST(ChainsDeck, Sg13g2LoadsTheKitsOsdiUnderItsPdk) {
  CaseSetup setup(source("tests/cases/chains_spice/sg13g2_short.chain"));
  std::string deck = setup.deck();
  ASSERT_FALSE(setup.corner->osdi.empty());
  for (const auto& path : setup.corner->osdi) EXPECT_NE(deck.find("\npre_osdi " + path + "\n"), std::string::npos) << path;
  EXPECT_EQ(setup.writer->kit().environment.at("PDK"), "ihp-sg13g2");
}

// runs through stand-ins for ngspice

TEST(ChainsRun, RunThatFailsFailsItsCase) {
  fs::path folder = scratch("exits");
  std::string ngspice = source("tests/cases/chains_spice/ngspice_exits/ngspice");
  spice::Runner runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2, ngspice, true});
  CaseSetup setup(source("tests/cases/chains_spice/two_stages.chain"), runner.version());
  std::vector<ChainCase> cases{setup.item()};
  simulate(cases, runner, SimulateOptions{});
  EXPECT_NE(cases[0].failure.find("unknown subckt"), std::string::npos) << cases[0].failure;
  for (size_t index = 0; index < 2; ++index) {
    Measured value = cases[0].measured[index];
    if (!cases[0].failure.empty()) value.failure = cases[0].failure;
    EXPECT_FALSE(judge("two_stages", "sky130", cases[0].paths[index], value).pass);
  }
}

TEST(ChainsRun, MissingMeasureFailsAfterItsReruns) {
  fs::path folder = scratch("missing");
  ::setenv("CHAIN_REPLAY", source("tests/cases/chains_spice/missing_slew.out").c_str(), 1);
  std::string ngspice = source("tests/cases/chains_spice/ngspice_replays/ngspice");
  spice::Runner runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2, ngspice, true});
  CaseSetup setup(source("tests/cases/chains_spice/two_stages.chain"), runner.version());
  std::vector<ChainCase> cases{setup.item()};
  simulate(cases, runner, SimulateOptions{});
  EXPECT_TRUE(cases[0].failure.empty()) << cases[0].failure;
  EXPECT_TRUE(cases[0].measured[0].ok) << cases[0].measured[0].failure;
  EXPECT_FALSE(cases[0].measured[1].ok);
  EXPECT_FALSE(cases[0].measured[1].retry);
  EXPECT_NE(cases[0].measured[1].failure.find("after 3 reruns"), std::string::npos) << cases[0].measured[1].failure;
  EXPECT_EQ(runner.counts().decks, 4);
  EXPECT_FALSE(judge("two_stages", "sky130", cases[0].paths[1], cases[0].measured[1]).pass);
}

TEST(ChainsRun, GarbledRunFailsWithoutRerun) {
  fs::path folder = scratch("garbled");
  ::setenv("CHAIN_REPLAY", source("tests/cases/chains_spice/garbled.out").c_str(), 1);
  std::string ngspice = source("tests/cases/chains_spice/ngspice_replays/ngspice");
  spice::Runner runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2, ngspice, true});
  CaseSetup setup(source("tests/cases/chains_spice/two_stages.chain"), runner.version());
  std::vector<ChainCase> cases{setup.item()};
  simulate(cases, runner, SimulateOptions{});
  EXPECT_EQ(runner.counts().decks, 1);
  for (size_t index = 0; index < 2; ++index) {
    EXPECT_FALSE(cases[0].measured[index].ok);
    EXPECT_FALSE(judge("two_stages", "sky130", cases[0].paths[index], cases[0].measured[index]).pass);
  }
}

// the command fails where a check cannot run

TEST(ChainsCommand, FailsOnARunThatFailsAndOnAnUnknownFile) {
  fs::path folder = scratch("command");
  std::string chain = source("tests/cases/chains_spice/two_stages.chain");
  std::string base = std::string(IDELCALC_BINARY) + " chains '" + merged_library("sky130") + "' --quiet --cache '" +
                     (folder / "cache").string() + "' --run '" + (folder / "run").string() + "' ";
  std::string path = "PATH='" + source("tests/cases/chains_spice/ngspice_exits") + ":" + std::getenv("PATH") + "' ";
  EXPECT_EQ(run(path + base + "'" + chain + "' > '" + (folder / "exits.txt").string() + "' 2>&1"), 1);
  EXPECT_NE(read(folder / "exits.txt").find("two_stages input rise: FAIL"), std::string::npos)
      << read(folder / "exits.txt");
  EXPECT_EQ(run(base + "'" + source("tests/cases/chains_spice/two_stages.out") + "' > '" +
                (folder / "unknown.txt").string() + "' 2>&1"),
            1);
  EXPECT_NE(read(folder / "unknown.txt").find("neither a library"), std::string::npos) << read(folder / "unknown.txt");
  EXPECT_NE(run("PATH=/nonexistent " + base + "'" + chain + "' > /dev/null 2>&1"), 0);
}
