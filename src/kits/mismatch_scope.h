#pragma once

#include <string>
#include <vector>

#include "kits/kit.h"
#include "kits/mismatch.h"

namespace idelcalc::kits {

// what one device kind's mismatch model draws per instance, read from the kit's model files
struct KindScope {
  std::string kind;
  std::string model;
  std::string carried;  // the threshold parameter whose sigma the variation tables carry (delvto)
  std::string mismatch_switch;
  SwitchPlace switch_place = SwitchPlace::instance;
  std::vector<DrawnParameter> drawn;  // every drawn instance parameter, the carried one included

  // the drawn parameters that the tables leave out, in the order of the device line
  std::vector<std::string> others() const;
};

struct MismatchScope {
  std::string kit;
  std::string corner;
  std::vector<KindScope> kinds;  // in the order of the kit's [devices]

  const KindScope& kind(const std::string& name) const;
};

// every device kind of the kit under the corner's mismatch models. A corner without mismatch_models, a
// kind without a mismatch entry, a model file that cannot be read, a kind that draws no instance
// parameter or whose draws leave out the carried one fails, naming the kit description and the kind.
MismatchScope mismatch_scope(const Kit& kit, const Corner& corner);

// the tables' scope in one paragraph, for the comment of every variation file and the reports: that
// they carry the threshold parameter alone, and which other parameters the kit's mismatch model draws
std::string scope_sentence(const MismatchScope& scope);

}  // namespace idelcalc::kits
