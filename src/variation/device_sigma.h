#pragma once

#include <string>
#include <utility>
#include <vector>

#include "kits/kit.h"
#include "kits/mismatch.h"
#include "spice/netlist.h"

namespace idelcalc::variation {

// a fitted sigma within this share of the kit's own value at a size is used there
constexpr double fit_limit = 0.10;

// the sigma used at a size must lie within this share of the kit's sampled spread
constexpr double sample_limit = 0.15;

// one device size of the characterised cells
struct DeviceSize {
  std::string kind;  // the kit's device kind
  double width = 0;  // um
  double length = 0;  // um
  double multiplier = 1;
  std::vector<std::pair<std::string, std::string>> parameters;  // as the first such device line writes them
  std::vector<std::string> cells;
  int devices = 0;
  std::string example;  // cell and device of the first such line

  double area() const { return width * length * multiplier; }
};

// every transistor of the cells, grouped by kind, W, L and m in the order first met; scale is the unit
// of W and L on the device lines in metres
std::vector<DeviceSize> device_sizes(const kits::Kit& kit, const std::vector<std::string>& cells, double scale);

// the area-law coefficient that minimises the sum of (A / a_i - 1)^2 over the sizes, where a_i is the
// coefficient that the kit's own sigma implies at size i: A = sum(1 / a_i) / sum(1 / a_i^2)
double fit_area_coefficient(const std::vector<double>& implied);

// the fitted sigma where it lies within fit_limit of the kit's, else the kit's
bool fit_holds(double fitted, double kit);

// the sigma used against the sampled spread, within sample_limit
bool sample_holds(double used, double spread);

// the index of the error of largest magnitude, the first where two are equal
size_t worst_error(const std::vector<double>& errors);

struct SizeSigma {
  DeviceSize size;
  double kit = 0;  // volts, the kit's expression at this size
  double fitted = 0;  // volts, the area law with the fitted coefficient
  bool uses_fit = false;
  double used = 0;  // volts
  int draws = 0;
};

struct KindSigma {
  kits::DeviceKind kind;
  std::string coefficient_place;  // file:line of the coefficient
  double coefficient = 0;  // its value in the kit
  std::string expression;  // the instance parameter's text in the subckt
  std::string expression_place;
  double area_coefficient = 0;  // fitted A_vt, volt um
  std::vector<SizeSigma> sizes;
};

struct KitSigmas {
  std::string kit;
  std::string corner;
  double scale = 1;
  std::vector<std::string> model_files;
  std::vector<KindSigma> kinds;
  std::vector<kits::MismatchModel> models;  // one a kind, in the same order

  const SizeSigma* find(const std::string& kind, double width, double length, double multiplier) const;
};

// the kit's sigma at every device size of its characterised cells, the fit and the choice per size
KitSigmas device_sigmas(const kits::Kit& kit, const kits::Corner& corner);

// the sigma used for one transistor of a cell, found by its kind and size; a size that the kit's
// cells do not hold fails
double used_sigma(const KitSigmas& sigmas, const kits::Kit& kit, const spice::Subckt& cell, const spice::Device& device);

}  // namespace idelcalc::variation
