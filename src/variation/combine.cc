#include "variation/combine.h"

#include <cmath>
#include <stdexcept>

namespace idelcalc::variation {

Combination combine(double nominal, const std::vector<DeviceRuns>& runs) {
  if (runs.empty()) throw std::invalid_argument("a combination needs at least one device");
  if (!std::isfinite(nominal)) throw std::invalid_argument("the nominal run gave no number");
  Combination out;
  out.nominal = nominal;
  double squares = 0, common = 0, shift = 0;
  for (const auto& run : runs) {
    if (!std::isfinite(run.plus) || !std::isfinite(run.minus))
      throw std::invalid_argument("a one-sigma run gave no number");
    if (run.channel != 'n' && run.channel != 'p') throw std::invalid_argument("a device is neither n- nor p-channel");
    double delta = (run.plus - run.minus) / 2;
    double second = (run.plus + run.minus) / 2 - nominal;
    out.deltas.push_back(delta);
    out.seconds.push_back(second);
    squares += delta * delta;
    shift += second;

    // the runs move algebraic thresholds, so one common shift is the plain sum: an n-channel
    // magnitude rises while a p-channel one falls
    common += delta;
  }
  out.independent = std::sqrt(squares);
  out.correlated = std::abs(common);
  out.mean = nominal + shift;
  return out;
}

std::optional<double> spread_ratio(double sigma, double mean) {
  if (!std::isfinite(sigma) || !std::isfinite(mean)) throw std::invalid_argument("a spread ratio of no number");
  if (mean < least_mean) return std::nullopt;
  return 3 * sigma / mean;
}

Worse worse_of(const std::optional<double>& first, const std::optional<double>& second) {
  if (first && (!second || *first >= *second)) return {first, 0};
  if (second) return {second, 1};
  return {};
}

std::size_t largest_contributor(const std::vector<double>& deltas) {
  if (deltas.empty()) throw std::invalid_argument("no device to pick the largest contributor from");
  std::size_t largest = 0;
  for (std::size_t i = 1; i < deltas.size(); ++i)
    if (std::abs(deltas[i]) > std::abs(deltas[largest])) largest = i;
  return largest;
}

}  // namespace idelcalc::variation
