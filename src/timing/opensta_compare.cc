#include "timing/opensta_compare.h"

#include <cmath>
#include <limits>

#include "timing/opensta_input.h"

namespace idelcalc::timing {

namespace {

double relative(double calculator, double opensta) {
  if (opensta == 0) return calculator == 0 ? 0 : std::numeric_limits<double>::infinity();
  return std::fabs(calculator - opensta) / std::fabs(opensta);
}

}  // namespace

std::vector<Check> compare(const Chain& chain, const PathResult& path, const ReportPath& report) {
  auto error = [&](const std::string& reason) {
    return ReportError(chain.file + ": input " + edge_name(path.input_edge) + ": " + reason);
  };
  if (report.input_edge != path.input_edge) throw error("the report is for input " + edge_name(report.input_edge));
  if (path.mode != SlewMode::opensta)
    throw error("the calculator ran in the " + slew_mode_name(path.mode) +
                " slew mode, OpenSTA compares in the opensta mode");

  // pins in order: the port, each stage's input and output, the port
  std::vector<std::string> expected{"in"};
  for (std::size_t i = 0; i < chain.stages.size(); ++i) {
    expected.push_back(instance_name(i) + "/" + chain.stages[i].input);
    expected.push_back(instance_name(i) + "/" + chain.stages[i].output);
  }
  expected.push_back("out");
  std::vector<std::string> found;
  for (const ReportPin& pin : report.pins) found.push_back(pin.pin);
  if (found != expected) {
    std::string listed;
    for (const std::string& pin : found) listed += " " + pin;
    throw error("OpenSTA reports the pins" + listed + ", not the chain's");
  }
  if (report.pins.front().edge != path.input_edge) throw error("OpenSTA starts with the other edge");

  std::vector<Check> checks;
  for (std::size_t i = 0; i < path.stages.size(); ++i) {
    const StageResult& stage = path.stages[i];
    const ReportPin& output = report.pins[2 * i + 2];
    int number = static_cast<int>(i + 1);
    if (output.cell != stage.cell->name)
      throw error("stage " + std::to_string(number) + " is " + output.cell + " in OpenSTA's report");
    if (output.edge != stage.arc.output_edge)
      throw error("stage " + std::to_string(number) + " output " + edge_name(stage.arc.output_edge) +
                  " against OpenSTA's " + edge_name(output.edge));
    if (!output.load) throw error("stage " + std::to_string(number) + " has no load in OpenSTA's report");
    checks.push_back({"delay", number, stage.delay, output.delay, relative(stage.delay, output.delay)});
    checks.push_back({"slew", number, stage.output_slew, output.slew, relative(stage.output_slew, output.slew)});
    checks.push_back({"load", number, stage.load, *output.load, relative(stage.load, *output.load)});
  }
  checks.push_back({"path delay", 0, path.delay, report.arrival, relative(path.delay, report.arrival)});
  return checks;
}

std::vector<Check> misses(const std::vector<Check>& checks) {
  std::vector<Check> beyond;
  for (const Check& check : checks)
    if (!(check.error <= accuracy_bound)) beyond.push_back(check);
  return beyond;
}

}  // namespace idelcalc::timing
