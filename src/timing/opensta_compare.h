#pragma once

#include <string>
#include <vector>

#include "timing/chain.h"
#include "timing/opensta_report.h"

namespace idelcalc::timing {

struct Check {
  std::string quantity;  // delay, slew, load or path delay
  int stage = 0;         // 0 for the path
  double calculator = 0;
  double opensta = 0;
  double error = 0;  // relative to OpenSTA
};

// every stage's delay, output slew and load and the path delay; the pins and edges must agree, and
// the path must be timed in the opensta slew mode
std::vector<Check> compare(const Chain& chain, const PathResult& path, const ReportPath& report);

// the bound of the comparison, relative to OpenSTA's value
const double accuracy_bound = 0.005;

// the checks beyond the bound; an error that is not a number is beyond it
std::vector<Check> misses(const std::vector<Check>& checks);

}  // namespace idelcalc::timing
