#pragma once

#include <string>

#include "kits/kit.h"

namespace testfiles {

// the kit descriptions of the source tree, which the chain cases name
inline const idelcalc::kits::KitFolder& kit_folder() {
  static const idelcalc::kits::KitFolder folder =
      idelcalc::kits::read_kit_folder(std::string(IDELCALC_SOURCE_DIR) + "/kits");
  return folder;
}

}  // namespace testfiles
