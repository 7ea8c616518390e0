#pragma once

#include <iosfwd>
#include <string>

#include "timing/chain.h"

namespace idelcalc::timing {

struct DelayOptions {
  std::string library;
  std::string chain;
  std::string kits_folder;  // the kit descriptions that a chain case names its kit from
  std::string verilog;  // netlist for OpenSTA, written when named
  std::string tcl;      // OpenSTA script, written when named
  SlewMode slews = SlewMode::arc;
  bool parse_only = false;
};

// the lookups of a stage that left their table's index, as delay:slew> or carried:load<, and a
// negative delay
struct StageMarks {
  std::string text;
  int lookups = 0;
  int off_grid = 0;
  bool negative = false;
};

StageMarks stage_marks(const StageResult& stage);

void print_path(std::ostream& out, const PathResult& path);
int delay_command(const DelayOptions& options);

}  // namespace idelcalc::timing
