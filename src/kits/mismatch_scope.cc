#include "kits/mismatch_scope.h"

#include <algorithm>
#include <stdexcept>

#include "spice/text.h"

namespace idelcalc::kits {

namespace {

// a, b and c
std::string listed(const std::vector<std::string>& names) {
  std::string text;
  for (size_t i = 0; i < names.size(); ++i) text += (i == 0 ? "" : i + 1 == names.size() ? " and " : ", ") + names[i];
  return text;
}

// the distinct values in the order first met
template <typename Field>
std::vector<std::string> distinct(const MismatchScope& scope, Field field) {
  std::vector<std::string> out;
  for (const auto& kind : scope.kinds) {
    std::string value = field(kind);
    if (std::find(out.begin(), out.end(), value) == out.end()) out.push_back(value);
  }
  return out;
}

}  // namespace

std::vector<std::string> KindScope::others() const {
  std::vector<std::string> out;
  for (const auto& parameter : drawn)
    if (parameter.name != spice::lower(carried)) out.push_back(parameter.name);
  return out;
}

const KindScope& MismatchScope::kind(const std::string& name) const {
  for (const auto& entry : kinds)
    if (entry.kind == name) return entry;
  throw std::runtime_error("kit " + kit + " has no device kind " + name + " in its mismatch scope");
}

MismatchScope mismatch_scope(const Kit& kit, const Corner& corner) {
  MismatchScope scope;
  scope.kit = kit.name;
  scope.corner = corner.name;
  ModelText text;
  try {
    text = mismatch_model_text(kit, corner);
  } catch (const std::exception& error) {
    throw std::runtime_error(kit.description_file + ": the mismatch models of corner " + corner.name +
                             " cannot be read, so the variation tables' scope is unknown: " + error.what());
  }
  for (const auto& kind : kit.devices) {
    std::string what = kit.description_file + ": mismatch of " + kind.name;
    KindScope entry;
    entry.kind = kind.name;
    entry.model = kind.model;
    try {
      MismatchModel model = kind_mismatch_model(kit, corner, kind, text);
      entry.carried = spice::lower(kind.mismatch->parameter);
      entry.mismatch_switch = kind.mismatch->mismatch_switch;
      entry.switch_place = switch_place(model, entry.mismatch_switch);
      entry.drawn = drawn_parameters(model, entry.mismatch_switch);
    } catch (const std::exception& error) {
      throw std::runtime_error(what + ": " + error.what());
    }
    if (entry.drawn.empty())
      throw std::runtime_error(what + ": subckt " + kind.model + " of " + kind.mismatch->file +
                               " draws no instance parameter under the mismatch switch " + entry.mismatch_switch +
                               ", so the variation tables' scope is unknown");
    if (std::none_of(entry.drawn.begin(), entry.drawn.end(),
                     [&](const DrawnParameter& parameter) { return parameter.name == entry.carried; }))
      throw std::runtime_error(what + ": subckt " + kind.model + " draws " + listed(entry.others()) + " but not " +
                               entry.carried + ", the parameter whose sigma the tables carry");
    scope.kinds.push_back(entry);
  }
  if (scope.kinds.empty()) throw std::runtime_error(kit.description_file + ": no [devices] entry, so no mismatch scope");
  return scope;
}

std::string scope_sentence(const MismatchScope& scope) {
  if (scope.kinds.empty()) throw std::logic_error("a mismatch scope without a device kind");
  std::vector<std::string> carried = distinct(scope, [](const KindScope& kind) { return kind.carried; });
  std::vector<std::string> switches = distinct(scope, [](const KindScope& kind) { return kind.mismatch_switch; });
  std::vector<std::string> kinds;
  bool others = false;
  for (const auto& kind : scope.kinds) {
    kinds.push_back(kind.kind);
    others = others || !kind.others().empty();
  }

  std::string text = "The ocv tables carry threshold variation only, the sigma of " + listed(carried) +
                     ". The kit's mismatch model (switch " + listed(switches) + ")";
  if (!others)
    return text + " draws " + listed(carried) + " alone on " + listed(kinds) +
           ", so the tables cover every instance parameter that it draws.";

  std::vector<std::string> drawn, alone;
  for (const auto& kind : scope.kinds) {
    if (kind.others().empty()) alone.push_back(kind.kind);
    else drawn.push_back(listed(kind.others()) + " on " + kind.kind);
  }
  text += " also draws, per instance, " + listed(drawn) + ".";
  if (!alone.empty()) text += " It draws " + listed(carried) + " alone on " + listed(alone) + ".";
  return text + " The tables leave those out, so they are not the kit's full local variation.";
}

}  // namespace idelcalc::kits
