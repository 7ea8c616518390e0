#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>

#include "testfiles.h"
#include "timing/opensta_compare.h"
#include "timing/opensta_report.h"
#include "timing/opensta_run.h"

using namespace idelcalc::timing;

namespace {

std::string case_path(const std::string& name) {
  return std::string(IDELCALC_SOURCE_DIR) + "/tests/cases/timing/" + name;
}

}  // namespace

namespace {

// a two-stage chain and its result as the calculator would give them, matching nokit_report.txt
struct ReportFixture {
  Chain chain;
  Cell inverter;
  Cell nand;
  Library library;
  std::map<Edge, PathResult> paths;

  ReportFixture() {
    chain.file = "nokit_report.chain";
    chain.stages.resize(2);
    chain.stages[0].input = "A";
    chain.stages[0].output = "Y";
    chain.stages[1].input = "A";
    chain.stages[1].output = "Y";
    chain.stages[1].side_levels = {{"B", true}};
    inverter.name = "nokit_inv";
    nand.name = "nokit_nand2";
    library.time_unit = 1e-9;
    library.capacitance_unit = 1e-12;
    paths[Edge::rise] = path(Edge::rise, {0.06, 0.05, 0.012}, {0.18, 0.2, 0.02});
    paths[Edge::fall] = path(Edge::fall, {0.12, 0.13, 0.0125}, {0.16, 0.15, 0.02});
  }

  PathResult path(Edge edge, std::array<double, 3> first, std::array<double, 3> second) {
    PathResult result;
    result.input_edge = edge;
    result.mode = SlewMode::opensta;
    Edge out = opposite(edge);
    for (std::size_t i = 0; i < 2; ++i) {
      const auto& values = i == 0 ? first : second;
      StageResult stage;
      stage.stage = &chain.stages[i];
      stage.cell = i == 0 ? &inverter : &nand;
      stage.arc.output_edge = out;
      stage.delay = values[0] * 1e-9;
      stage.output_slew = values[1] * 1e-9;
      stage.load = values[2] * 1e-12;
      result.delay += stage.delay;
      result.stages.push_back(stage);
      out = opposite(out);
    }
    return result;
  }
};

std::string report_text() { return testfiles::read(case_path("nokit_report.txt")); }

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("'" + from + "' is not in the report");
  return text.replace(at, from.size(), to);
}

}  // namespace

TEST(TimingReport, ReadsBothPaths) {
  ReportFixture fixture;
  auto reports = parse_report(report_text(), "nokit_report.txt", fixture.library);
  ASSERT_EQ(reports.size(), 2u);
  const ReportPath& rise = reports.at(Edge::rise);
  ASSERT_EQ(rise.pins.size(), 6u);
  EXPECT_EQ(rise.pins[2].pin, "u1/Y");
  EXPECT_EQ(rise.pins[2].cell, "nokit_inv");
  EXPECT_EQ(rise.pins[2].edge, Edge::fall);
  EXPECT_NEAR(*rise.pins[2].load, 0.012e-12, 1e-24);
  EXPECT_NEAR(rise.pins[2].slew, 0.05e-9, 1e-21);
  EXPECT_NEAR(rise.pins[2].delay, 0.06e-9, 1e-21);
  EXPECT_FALSE(rise.pins[1].load);
  EXPECT_NEAR(rise.arrival, 0.24e-9, 1e-21);
  EXPECT_NEAR(reports.at(Edge::fall).arrival, 0.28e-9, 1e-21);

  for (Edge edge : {Edge::rise, Edge::fall}) {
    std::vector<Check> checks = compare(fixture.chain, fixture.paths.at(edge), reports.at(edge));
    EXPECT_EQ(checks.size(), 7u);
    EXPECT_TRUE(misses(checks).empty());
  }
}

// just inside and just past 0.5 %, with the calculator above and below OpenSTA
TEST(TimingReport, BoundOnBothSides) {
  ReportFixture fixture;
  auto reports = parse_report(report_text(), "nokit_report.txt", fixture.library);
  for (double factor : {1.00499, 0.99501, 1.00501, 0.99499}) {
    PathResult path = fixture.paths.at(Edge::rise);
    path.stages[1].delay *= factor;
    path.stages[0].output_slew *= 2 - factor;
    std::vector<Check> beyond = misses(compare(fixture.chain, path, reports.at(Edge::rise)));
    bool inside = std::fabs(factor - 1) < accuracy_bound;
    EXPECT_EQ(beyond.size(), inside ? 0u : 2u) << factor;
  }
}

TEST(TimingReport, ZeroOrNotANumberMisses) {
  EXPECT_EQ(misses({{"delay", 1, 1e-12, 0.0, std::numeric_limits<double>::infinity()}}).size(), 1u);
  EXPECT_EQ(misses({{"delay", 1, 1e-12, 1e-12, std::nan("")}}).size(), 1u);

  ReportFixture fixture;
  std::string text = replaced(report_text(), "   0.020000000    0.200000000    0.180000000",
                              "   0.020000000    0.200000000    0.000000000");
  auto reports = parse_report(text, "nokit_report.txt", fixture.library);
  EXPECT_FALSE(misses(compare(fixture.chain, fixture.paths.at(Edge::rise), reports.at(Edge::rise))).empty());
}

namespace {

struct Garbled {
  std::string name;
  std::string text;
  std::string words;
};

void expect_report_error(const std::function<void()>& read, const Garbled& fault) {
  try {
    read();
    ADD_FAILURE() << fault.name << " passed";
  } catch (const ReportError& error) {
    EXPECT_NE(std::string(error.what()).find(fault.words), std::string::npos) << fault.name << ": " << error.what();
  }
}

}  // namespace

TEST(TimingReport, GarbledReportFails) {
  ReportFixture fixture;
  std::string text = report_text();
  std::string rise_path = text.substr(0, text.find("idelcalc edge fall"));
  std::string fall_path = text.substr(text.find("idelcalc edge fall"));
  std::string second_input = "                  0.050000000    0.000000000    0.060000000 v u2/A";
  std::vector<Garbled> faults{
      {"empty", "", "no section for input rise"},
      {"no fall section", rise_path, "no section for input fall"},
      {"no rise section", fall_path, "no section for input rise"},
      {"twice the rise section", rise_path + rise_path + fall_path, "second rise section"},
      {"no path", "idelcalc edge rise\nNo paths found.\n" + fall_path, "found no path for input rise"},
      {"bad number", replaced(text, "0.060000000    0.060000000", "0.06x000000    0.060000000"),
       "nokit_report.txt:13: '0.06x000000' in column Delay is not a number"},
      {"unparsed line", replaced(text, second_input, std::string(64, ' ') + "something else\n" + second_input),
       "unparsed line"},
      {"warning", "Warning: nokit.lib line 1, library not found.\n" + text, "OpenSTA: Warning"},
      {"error", text + "Error: nokit.tcl, 3 unknown command.\n", "OpenSTA: Error"},
      {"no arrival",
       replaced(text, "                                                0.240000000   data arrival time\n", ""),
       "no data arrival time for input rise"},
      {"no cap column", replaced(text, "           Cap           Slew", "                         Slew"),
       "column heading missing"},
      {"other startpoint", replaced(text, "Startpoint: in (input port)", "Startpoint: n1 (internal pin)"),
       "does not start at port in"},
      {"no ruled line", replaced(text, "Time   Description\n---", "Time   Description\n==="), "ruled line missing"},
  };
  for (const Garbled& fault : faults)
    expect_report_error([&] { parse_report(fault.text, "nokit_report.txt", fixture.library); }, fault);
}

TEST(TimingReport, OtherPinsOrEdgesFail) {
  ReportFixture fixture;
  std::string text = report_text();
  std::vector<Garbled> faults{
      {"pin left out",
       replaced(text, "                  0.050000000    0.000000000    0.060000000 v u2/A (nokit_nand2)\n", ""),
       "OpenSTA reports the pins in u1/A u1/Y u2/Y out"},
      {"other edge", replaced(text, "0.060000000 v u1/Y", "0.060000000 ^ u1/Y"), "stage 1 output fall against"},
      {"other cell", replaced(text, "0.060000000 v u1/Y (nokit_inv)", "0.060000000 v u1/Y (nokit_buf)"),
       "stage 1 is nokit_buf"},
      {"no load", replaced(text, "   0.012000000    0.050000000", "                  0.050000000"),
       "stage 1 has no load"},
  };
  for (const Garbled& fault : faults) {
    auto reports = parse_report(fault.text, "nokit_report.txt", fixture.library);
    expect_report_error([&] { compare(fixture.chain, fixture.paths.at(Edge::rise), reports.at(Edge::rise)); }, fault);
  }
  auto reports = parse_report(text, "nokit_report.txt", fixture.library);
  expect_report_error([&] { compare(fixture.chain, fixture.paths.at(Edge::rise), reports.at(Edge::fall)); },
                      {"fall report for the rise path", "", "the report is for input fall"});

  // the same figures timed in the arc mode are not compared
  PathResult arc = fixture.paths.at(Edge::rise);
  arc.mode = SlewMode::arc;
  expect_report_error([&] { compare(fixture.chain, arc, reports.at(Edge::rise)); },
                      {"arc mode path", "", "OpenSTA compares in the opensta mode"});
}

TEST(TimingReport, ToolThatCannotRunFails) {
  std::string script = case_path("nokit_report.txt");
  std::string output = testing::TempDir() + "timing_tool.txt";
  for (auto [tool, words] : std::vector<std::pair<std::string, std::string>>{
           {"nokit_sta", "nokit_sta is not on PATH"},
           {"false", "false exited with status 1"},
           {"true", "true wrote nothing"},
       })
    expect_report_error([&] { run_opensta(script, output, tool); }, {tool, "", words});
}
