#pragma once

#include <unistd.h>

#include <algorithm>
#include <exception>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

namespace testfiles {

// the message of what a call throws, or nothing
template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

// an empty folder under the temporary folder, named by the test and this process
inline std::filesystem::path folder(const std::string& prefix, const std::string& name) {
  auto path = std::filesystem::temp_directory_path() / (prefix + name + "_" + std::to_string(::getpid()));
  std::filesystem::remove_all(path);
  std::filesystem::create_directories(path);
  return path;
}

inline std::string read(const std::filesystem::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// the text with the first place of from replaced; a text without it is a fault of the test
inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("'" + from + "' is not in the text");
  return text.replace(at, from.size(), to);
}

// the line number of the first place of fragment
inline int line_of(const std::string& text, const std::string& fragment) {
  auto at = text.find(fragment);
  if (at == std::string::npos) throw std::logic_error("'" + fragment + "' is not in the text");
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

}  // namespace testfiles
