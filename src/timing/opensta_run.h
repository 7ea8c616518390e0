#pragma once

#include <string>

#include "timing/opensta_report.h"

namespace idelcalc::timing {

// runs the script in OpenSTA and returns its output, also written to report_path; a tool that
// does not start or exits non-zero fails with a ReportError
std::string run_opensta(const std::string& script, const std::string& report_path, const std::string& tool = "sta");

}  // namespace idelcalc::timing
