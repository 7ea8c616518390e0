#include <gtest/gtest.h>

#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "spice/runner.h"
#include "variation/sensitivity.h"
#include "variation/sensitivity_command.h"

using namespace idelcalc;
using namespace idelcalc::variation;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

struct Figures {
  double mean;         // ps
  double independent;  // ps
  double correlated;   // ps
  std::vector<double> deltas;  // ps
  double shift = 0;    // mu - d0, ps
};

PointFigures point(const std::string& name, double slew, const Figures& figures) {
  PointFigures out;
  out.point = {name, slew, 8 * ff};
  out.delay.mean = figures.mean * ps;
  out.delay.nominal = (figures.mean - figures.shift) * ps;
  out.delay.independent = figures.independent * ps;
  out.delay.correlated = figures.correlated * ps;
  for (double delta : figures.deltas) out.delay.deltas.push_back(delta * ps);
  return out;
}

ArcEdge edge(const std::string& cell, bool output_rise, const Figures& middle) {
  ArcEdge out;
  out.cell = cell;
  out.output_rise = output_rise;
  out.input = "A";
  out.output = "Y";
  out.devices = {{"XN", "nfet_01v8", 'n', 3e-3}, {"XP", "pfet_01v8_hvt", 'p', 4e-3}};
  out.points = {point("middle", 40 * ps, middle)};
  return out;
}

std::string report(const std::vector<ArcEdge>& edges) {
  kits::Kit kit;
  kit.name = "nokit";
  kit.cell_prefix = "nokit_";
  kit.method.refinement_rounds = 2;
  kits::Corner corner;
  corner.name = "tt";
  SensitivityCommandOptions options;
  options.command = "idelcalc sensitivity";
  return sensitivity_report(kit, corner, edges, SensitivityCounts{}, spice::RunnerCounts{}, options, 1,
                            "The tables carry the threshold variation of the nokit devices only.");
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) out.push_back(line);
  return out;
}

// the one line that starts with prefix, or nothing
std::string row_of(const std::string& text, const std::string& prefix) {
  std::string found;
  int count = 0;
  for (const auto& line : lines_of(text))
    if (line.compare(0, prefix.size(), prefix) == 0) found = line, ++count;
  return count == 1 ? found : "";
}

// the rank rows of the extremes table
std::vector<std::string> extremes(const std::string& text) {
  std::vector<std::string> out;
  bool inside = false;
  for (const auto& line : lines_of(text)) {
    if (line.rfind("## ", 0) == 0) inside = line == "## Extremes";
    else if (inside && (line.rfind("| largest", 0) == 0 || line.rfind("| smallest", 0) == 0)) out.push_back(line);
  }
  return out;
}

// one arc of cell nokit_NAME whose worse edge is the fall, with 3 sigma / mu of 3 * sigma percent
std::vector<ArcEdge> arc(const std::string& name, double sigma) {
  return {edge("nokit_" + name, true, {100, sigma / 2, 0.5, {sigma / 2}}),
          edge("nokit_" + name, false, {100, sigma, 0.5, {sigma}})};
}

std::vector<ArcEdge> arcs(const std::vector<std::pair<std::string, double>>& list) {
  std::vector<ArcEdge> out;
  for (const auto& [name, sigma] : list)
    for (const auto& one : arc(name, sigma)) out.push_back(one);
  return out;
}

}  // namespace

// the two routes differ at the middle and at a second point: every column but the last reads delvto,
// the last gives delvto and then gate source, rise and then fall
TEST(Release2Report, EveryArcColumnFromItsOwnRoute) {
  ArcEdge rise = edge("nokit_inv", true, {50, 1.234, 0.5, {1.0, -0.6}, 0.125});
  rise.points.push_back(point("", 80 * ps, {100, 2, 4, {2, 0}}));
  rise.gate_points = {point("middle", 40 * ps, {60, 2.345, 0.9, {-0.2, 2.0}, -0.5}),
                      point("", 80 * ps, {100, 40, 40, {40, 0}})};
  ArcEdge fall = edge("nokit_inv", false, {40, 3.456, 1.2, {0.5, -3.0}, 0.321});
  fall.points.push_back(point("", 80 * ps, {100, 9, 1, {0, 9}}));
  fall.gate_points = {point("middle", 40 * ps, {45, 4.567, 2.0, {3.0, 0.1}, 0.7}),
                      point("", 80 * ps, {100, 40, 40, {40, 0}})};

  // fall worse at the middle (3 3.456 / 40), largest independent fall's second point (3 9 / 100),
  // largest correlated rise's (3 4 / 100), XP at 9 / 9.25 of fall's variance
  std::string expected =
      "| inv | A to Y |  | fall | 25.92 % | 9.00 % | 27.00 % | 12.00 % | XP (pfet_01v8_hvt, 97 %) | +0.321 | "
      "1.234 and 2.345; 3.456 and 4.567 |";
  EXPECT_EQ(row_of(report({rise, fall}), "| inv |"), expected);
  EXPECT_EQ(row_of(report({fall, rise}), "| inv |"), expected);

  // the rise worse, its gate source not run
  rise.points[0] = point("middle", 40 * ps, {50, 4.6, 0.5, {1.0, -4.0}, -0.125});
  rise.gate_points.clear();
  EXPECT_EQ(row_of(report({rise, fall}), "| inv |"),
            "| inv | A to Y |  | rise | 27.60 % | 3.00 % | 27.60 % | 12.00 % | XP (pfet_01v8_hvt, 94 %) | -0.125 | "
            "not run; 3.456 and 4.567 |");
}

// each arc once: the larger half up to three, then the smallest of the rest up to three
TEST(Release2Report, ExtremesOfOneTwoThreeAndSevenArcsInBothOrders) {
  const std::vector<std::pair<std::string, double>> seven = {{"a", 2}, {"b", 5}, {"c", 3}, {"d", 1},
                                                             {"e", 4}, {"f", 6}, {"g", 2.5}};
  auto rank = [](const std::string& place, const std::string& name, const std::string& ratio) {
    return "| " + place + " | " + name + " A to Y fall | " + ratio + " |";
  };
  struct Case {
    size_t arcs;
    std::vector<std::string> rows;
  };
  const std::vector<Case> cases = {
      {1, {rank("largest 1", "a", "6.00 %")}},
      {2, {rank("largest 1", "b", "15.00 %"), rank("smallest 1", "a", "6.00 %")}},
      {3, {rank("largest 1", "b", "15.00 %"), rank("largest 2", "c", "9.00 %"), rank("smallest 1", "a", "6.00 %")}},
      {4,
       {rank("largest 1", "b", "15.00 %"), rank("largest 2", "c", "9.00 %"), rank("smallest 1", "d", "3.00 %"),
        rank("smallest 2", "a", "6.00 %")}},
      {7,
       {rank("largest 1", "f", "18.00 %"), rank("largest 2", "b", "15.00 %"), rank("largest 3", "e", "12.00 %"),
        rank("smallest 1", "d", "3.00 %"), rank("smallest 2", "a", "6.00 %"), rank("smallest 3", "g", "7.50 %")}},
  };
  for (const auto& one : cases)
    for (bool reversed : {false, true}) {
      SCOPED_TRACE(std::to_string(one.arcs) + (reversed ? " arcs, reversed" : " arcs"));
      std::vector<std::pair<std::string, double>> list(seven.begin(), seven.begin() + one.arcs);
      if (reversed) std::reverse(list.begin(), list.end());
      EXPECT_EQ(extremes(report(arcs(list))), one.rows);
    }
  EXPECT_EQ(extremes(report({})), std::vector<std::string>{});
}
