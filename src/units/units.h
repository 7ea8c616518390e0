#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>

namespace idelcalc::units {

class Error : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// none is a bare SPICE number, whose letters after the scale are ignored as ngspice ignores them
enum class Dimension { none, time, capacitance, voltage };

enum class Unit { optional, required };

// a number with an optional SPICE scale (t, g, meg, k, m, u, n, p, f, a, and mil for none) followed
// by the dimension's own letter (s, f or v), in any case: 650000u, 1.2e-16, 40ps, 1ns, 0.5fF, 1.8V.
// The result is in seconds, farads or volts. A letter that can be a scale is one, so 1f is a
// femtofarad, and with the unit required it fails rather than read as one farad.
double parse(std::string_view text, Dimension dimension, Unit unit = Unit::optional);

// a plain decimal number, a leading plus allowed; none where the whole text is not one
std::optional<double> number(std::string_view text);

std::string dimension_name(Dimension dimension);

}  // namespace idelcalc::units
