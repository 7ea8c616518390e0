#pragma once

#include <string>
#include <vector>

#include "characterise/kit.h"
#include "characterise/sweep.h"
#include "liberty/model.h"

namespace idelcalc::characterise {

// a complete library holding one cell
liberty::Group cell_library(const Kit& kit, const Corner& corner, const CellJob& job);

// one library with one header from per-cell libraries of the same kit and corner
liberty::Group merge_libraries(const std::vector<liberty::Group>& libraries, const std::vector<std::string>& files);

}  // namespace idelcalc::characterise
