#pragma once

#include <string>
#include <vector>

namespace idelcalc::spice {

std::string lower(std::string text);

// whitespace-separated words of a SPICE line, with quotes removed
std::vector<std::string> words(const std::string& line);

// a number in a printf form of one double, such as "%.9g"
std::string formatted(const char* pattern, double value);

// a number with a fixed count of decimals
std::string fixed(double value, int digits);

// one number through a printf pattern, such as "%.4f ps"
std::string format(const char* pattern, double value);

// kit paths as the reports show them: $PDK_ROOT in place of its value, where it is set
std::string under_pdk_root(std::string text);

// the date in UTC, as the reports give it
std::string today();

}  // namespace idelcalc::spice
