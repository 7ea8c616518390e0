#pragma once

#include <cstddef>
#include <optional>
#include <vector>

namespace idelcalc::variation {

// a 3 sigma over mu is taken only where the mean is at least this large
constexpr double least_mean = 10e-12;

// one device's runs at +sigma and -sigma of its algebraic threshold
struct DeviceRuns {
  char channel = 'n';
  double plus = 0;
  double minus = 0;
};

struct Combination {
  double nominal = 0;
  std::vector<double> deltas;   // (plus - minus) / 2 per device
  std::vector<double> seconds;  // (plus + minus) / 2 - nominal per device
  double independent = 0;       // root-sum-square of the deltas
  double correlated = 0;        // every algebraic threshold moving together
  double mean = 0;              // nominal plus the second-order shifts
};

Combination combine(double nominal, const std::vector<DeviceRuns>& runs);

// 3 sigma / mu, or nothing where mu is below least_mean
std::optional<double> spread_ratio(double sigma, double mean);

// the larger of two ratios, where either may be missing; the first on a tie
struct Worse {
  std::optional<double> ratio;
  int which = -1;  // 0 the first, 1 the second, -1 neither
};
Worse worse_of(const std::optional<double>& first, const std::optional<double>& second);

// the device whose delta has the largest magnitude; the first on a tie
std::size_t largest_contributor(const std::vector<double>& deltas);

}  // namespace idelcalc::variation
