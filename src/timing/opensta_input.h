#pragma once

#include <cstddef>
#include <iosfwd>
#include <string>

#include "timing/chain.h"

namespace idelcalc::timing {

// stage k is instance uk, nets run n1, n2 and so on, the chain runs from port in to port out, and
// each side pin has its own port sk_PIN under set_case_analysis
void write_verilog(std::ostream& out, const Chain& chain, const Library& library);
void write_tcl(std::ostream& out, const Chain& chain, const Library& library, const std::string& verilog_path);

// the report_checks of both input edges, each after its line "idelcalc edge rise" or "idelcalc edge fall"
void write_report_commands(std::ostream& out);

// the script with OpenSTA's POCV on in its normal mode: both paths at quantile 0, then the marker line,
// then both paths again at quantile 1
void write_pocv_tcl(std::ostream& out, const Chain& chain, const Library& library, const std::string& verilog_path);
const char* const pocv_marker = "idelcalc quantile 1";

std::string module_name(const Chain& chain);

// the instance of a stage in the netlist, u1 for the first
std::string instance_name(std::size_t stage);

}  // namespace idelcalc::timing
