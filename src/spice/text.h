#pragma once

#include <string>
#include <vector>

namespace idelcalc::spice {

std::string lower(std::string text);

// whitespace-separated words of a SPICE line, with quotes removed
std::vector<std::string> words(const std::string& line);

}  // namespace idelcalc::spice
