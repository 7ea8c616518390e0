#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "timing/chain.h"

namespace idelcalc::timing {

// a failed OpenSTA run, an unreadable report or a report that does not match the chain
class ReportError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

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
// error or warning fails; first_line is the line number of the text's first line in the source
std::map<Edge, ReportPath> parse_report(const std::string& text, const std::string& source, const Library& library,
                                        int first_line = 1);

}  // namespace idelcalc::timing
