#include "variation/device_sigma.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "spice/netlist.h"
#include "spice/deck_text.h"
#include "spice/text.h"

namespace idelcalc::variation {

namespace {

bool same(double one, double other) { return std::fabs(one - other) <= 1e-9 * std::max(std::fabs(one), std::fabs(other)); }

double device_number(const spice::Device& device, const std::string& key, const std::string& where) {
  std::string text = device.parameter(key);
  auto value = kits::spice_number(text);
  if (!value || *value <= 0)
    throw std::runtime_error(where + ": " + device.name + " has no readable " + key + " ('" + text + "')");
  return *value;
}

DeviceSize size_of(const kits::Kit& kit, const spice::Subckt& subckt, const spice::Device& device, double scale) {
  std::string where = subckt.file + ":" + std::to_string(device.line);
  const kits::DeviceKind* kind = nullptr;
  for (const auto& candidate : kit.devices)
    if (spice::lower(candidate.model) == spice::lower(device.model)) kind = &candidate;
  if (!kind)
    throw std::runtime_error(where + ": " + device.name + " of " + subckt.name + " uses model " + device.model +
                             ", which no [devices] entry of " + kit.description_file + " names");
  DeviceSize size;
  size.kind = kind->name;
  size.width = device_number(device, "w", where) * scale / 1e-6;
  size.length = device_number(device, "l", where) * scale / 1e-6;
  bool has_m = !device.parameter("m").empty(), has_mult = !device.parameter("mult").empty();
  if (has_m && has_mult) throw std::runtime_error(where + ": " + device.name + " gives both m and mult");
  if (has_m || has_mult) size.multiplier = device_number(device, has_m ? "m" : "mult", where);
  return size;
}

}  // namespace

std::vector<DeviceSize> device_sizes(const kits::Kit& kit, const std::vector<std::string>& cells, double scale) {
  std::vector<DeviceSize> sizes;
  for (const auto& cell : cells) {
    spice::Subckt subckt = spice::import_subckt(kit.netlist, cell);
    for (const auto& device : subckt.devices) {
      if (device.kind != 'm') continue;
      DeviceSize size = size_of(kit, subckt, device, scale);

      auto found = std::find_if(sizes.begin(), sizes.end(), [&](const DeviceSize& other) {
        return other.kind == size.kind && same(other.width, size.width) && same(other.length, size.length) &&
               same(other.multiplier, size.multiplier);
      });
      if (found == sizes.end()) {
        size.parameters = device.parameters;
        size.example = cell + " " + device.name;
        sizes.push_back(size);
        found = sizes.end() - 1;
      }
      ++found->devices;
      if (std::find(found->cells.begin(), found->cells.end(), cell) == found->cells.end()) found->cells.push_back(cell);
    }
  }
  return sizes;
}

double fit_area_coefficient(const std::vector<double>& implied) {
  if (implied.empty()) throw std::runtime_error("the area law has no size to fit");
  double inverse = 0, inverse_square = 0;
  for (double value : implied) {
    if (!(value > 0)) throw std::runtime_error("the area law cannot fit a coefficient that is not positive");
    inverse += 1 / value;
    inverse_square += 1 / (value * value);
  }
  return inverse / inverse_square;
}

bool fit_holds(double fitted, double kit) { return std::fabs(fitted - kit) <= fit_limit * std::fabs(kit); }

bool sample_holds(double used, double spread) { return std::fabs(used - spread) <= sample_limit * std::fabs(spread); }

size_t worst_error(const std::vector<double>& errors) {
  if (errors.empty()) throw std::runtime_error("no error to pick the worst of");
  size_t worst = 0;
  for (size_t index = 1; index < errors.size(); ++index)
    if (std::fabs(errors[index]) > std::fabs(errors[worst])) worst = index;
  return worst;
}

const SizeSigma* KitSigmas::find(const std::string& kind, double width, double length, double multiplier) const {
  for (const auto& entry : kinds) {
    if (entry.kind.name != kind) continue;
    for (const auto& size : entry.sizes)
      if (same(size.size.width, width) && same(size.size.length, length) && same(size.size.multiplier, multiplier))
        return &size;
  }
  return nullptr;
}

double used_sigma(const KitSigmas& sigmas, const kits::Kit& kit, const spice::Subckt& cell, const spice::Device& device) {
  DeviceSize size = size_of(kit, cell, device, sigmas.scale);
  const SizeSigma* found = sigmas.find(size.kind, size.width, size.length, size.multiplier);
  if (!found)
    throw std::runtime_error(cell.file + ":" + std::to_string(device.line) + ": " + device.name + " of " + cell.name +
                             " (" + size.kind + ", W " + spice::spice_value(size.width) + " um, L " + spice::spice_value(size.length) +
                             " um, m " + spice::spice_value(size.multiplier) + ") has a size that no cell of " +
                             kit.description_file + " holds, so it has no sigma");
  return found->used;
}

KitSigmas device_sigmas(const kits::Kit& kit, const kits::Corner& corner) {
  kits::ModelText text = kits::mismatch_model_text(kit, corner);
  KitSigmas out;
  out.kit = kit.name;
  out.corner = corner.name;
  out.scale = text.scale;
  out.model_files = text.files;
  std::vector<DeviceSize> sizes = device_sizes(kit, kit.cells, text.scale);

  for (const auto& kind : kit.devices) {
    kits::MismatchModel model = kits::kind_mismatch_model(kit, corner, kind, text);
    const kits::DeviceMismatch& source = *kind.mismatch;

    KindSigma entry;
    entry.kind = kind;
    entry.coefficient = kits::global_value(text, source.coefficient);
    entry.coefficient_place = text.parameters.at(spice::lower(source.coefficient)).front().place;
    entry.expression = model.subckt.expression;
    entry.expression_place = model.subckt.expression_place;

    std::vector<double> implied;
    for (const auto& size : sizes) {
      if (size.kind != kind.name) continue;
      SizeSigma sigma;
      sigma.size = size;
      kits::KitSigma kit_value = kits::kit_sigma(model, size.parameters);
      sigma.kit = kit_value.sigma;
      sigma.draws = kit_value.draws;
      implied.push_back(sigma.kit * std::sqrt(size.area()));
      entry.sizes.push_back(sigma);
    }
    if (!implied.empty()) entry.area_coefficient = fit_area_coefficient(implied);
    for (auto& sigma : entry.sizes) {
      sigma.fitted = entry.area_coefficient / std::sqrt(sigma.size.area());
      sigma.uses_fit = fit_holds(sigma.fitted, sigma.kit);
      sigma.used = sigma.uses_fit ? sigma.fitted : sigma.kit;
    }
    out.kinds.push_back(entry);
    out.models.push_back(std::move(model));
  }
  return out;
}

}  // namespace idelcalc::variation
