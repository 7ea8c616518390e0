#pragma once

#include <map>
#include <string>
#include <vector>

#include "timing/chain.h"
#include "timing/opensta_report.h"

namespace idelcalc::timing {

// the two passes of a write_pocv_tcl script's output, split at its marker line
struct PocvReports {
  std::map<Edge, ReportPath> mean;       // quantile 0
  std::map<Edge, ReportPath> one_sigma;  // quantile 1
};

PocvReports parse_pocv_report(const std::string& text, const std::string& source, const Library& library);

struct SigmaCheck {
  int stage = 0;          // 0 for the path
  double calculator = 0;  // root-sum-square of the stage sigmas up to the stage's output, seconds
  double opensta = 0;     // arrival at quantile 1 less the one at quantile 0
  double error = 0;       // relative to OpenSTA
};

// OpenSTA and the calculator read the same tables at slews within 0.5 % (the accuracy bound), so
// their sigmas agree far closer than 1 %, while one table read at twice its value misses by 100 %
// at the first stage that reads it
const double sigma_bound = 0.01;

// the sigma at every stage output and of the path; the path must be timed in the opensta slew mode
// and every stage must have its variation, and both reports must show the chain's pins and edges
std::vector<SigmaCheck> compare_sigma(const Chain& chain, const PathResult& path, const ReportPath& mean,
                                      const ReportPath& one_sigma);

// the checks beyond the bound; an error that is not a number is beyond it
std::vector<SigmaCheck> sigma_misses(const std::vector<SigmaCheck>& checks);

struct PocvOptions {
  std::string library;
  std::vector<std::string> chains;
  std::string kits_folder;
  std::string run_folder = "build/run/pocv";
  std::string tool = "sta";
};

// each chain in OpenSTA with POCV on against the calculator in the opensta slew mode, both input
// edges; exits 1 on a miss, a stage without ocv tables or a failed OpenSTA run
int pocv_check_command(const PocvOptions& options);

}  // namespace idelcalc::timing
