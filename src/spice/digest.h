#pragma once

#include <string>
#include <vector>

namespace idelcalc::spice {

std::string sha256_hex(const std::string& text);
std::string file_sha256(const std::string& path);

// every file a model line reaches through .lib and .include, in reading order
std::vector<std::string> nested_model_files(const std::string& model_line, const std::string& base_folder);

}  // namespace idelcalc::spice
