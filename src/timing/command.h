#pragma once

#include <iosfwd>
#include <string>

#include "timing/chain.h"

namespace idelcalc::timing {

struct DelayOptions {
  std::string library;
  std::string chain;
  std::string verilog;  // netlist for OpenSTA, written when named
  std::string tcl;      // OpenSTA script, written when named
  SlewMode slews = SlewMode::arc;
  bool parse_only = false;
};

void print_path(std::ostream& out, const PathResult& path);
int delay_command(const DelayOptions& options);

}  // namespace idelcalc::timing
