#pragma once

#include <string>
#include <vector>

#include "characterise/job.h"
#include "kits/kit.h"
#include "liberty/library.h"

namespace idelcalc::characterise {

// a complete library holding one cell, whose comment names the command that wrote it
liberty::Group cell_library(const Kit& kit, const Corner& corner, const CellJob& job, const std::string& command);

// one library with one header from per-cell libraries of the same kit and corner; the cell files'
// comments are left out of the header comparison and the merged file names its own command
liberty::Group merge_libraries(const std::vector<liberty::Library>& libraries, const std::string& command);

// every number of a written library: seven significant digits, as ngspice prints its measures
std::string written_number(double value);

// the library-level comment of a written file
std::string generated_by(const std::string& command);

}  // namespace idelcalc::characterise
