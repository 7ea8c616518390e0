#pragma once

#include <iosfwd>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "timing/chain.h"

namespace idelcalc::timing {

// stage k is instance uk, nets run n1, n2 and so on, the chain runs from port in to port out, and
// each side pin has its own port sk_PIN under set_case_analysis
void write_verilog(std::ostream& out, const Chain& chain, const Library& library);
void write_tcl(std::ostream& out, const Chain& chain, const Library& library, const std::string& verilog_path);

std::string module_name(const Chain& chain);

class ReportError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// runs the script in OpenSTA and returns its output, also written to report_path; a tool that
// does not start or exits non-zero fails
std::string run_opensta(const std::string& script, const std::string& report_path, const std::string& tool = "sta");

struct ReportPin {
  std::string pin;
  std::string cell;
  Edge edge = Edge::rise;
  std::optional<double> load;  // farads
  double slew = 0;             // seconds
  double delay = 0;
  double time = 0;
  int line = 0;
};

struct ReportPath {
  Edge input_edge = Edge::rise;
  std::vector<ReportPin> pins;
  double arrival = 0;
};

// both paths of the script's output; a missing section, a line it cannot read or any OpenSTA
// error or warning fails
std::map<Edge, ReportPath> parse_report(const std::string& text, const std::string& source, const Library& library);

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
