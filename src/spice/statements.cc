#include "spice/statements.h"

#include <fstream>
#include <stdexcept>

namespace idelcalc::spice {

namespace {

std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t");
  return text.substr(first, last - first + 1);
}

}  // namespace

std::string Statement::place(size_t offset) const {
  int number = lines.empty() ? 0 : lines.front().second;
  for (const auto& [start, line] : lines)
    if (start <= offset) number = line;
  return file + ":" + std::to_string(number);
}

std::vector<Statement> statements(const std::string& path, const std::string& what) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot read the " + what);
  std::vector<Statement> out;
  std::string text;
  int number = 0;
  while (std::getline(in, text)) {
    ++number;
    if (!text.empty() && text.back() == '\r') text.pop_back();
    std::string line = trim(text);
    if (line.empty() || line[0] == '*') continue;

    // in-line comments: ';' anywhere, '$' after a blank
    size_t cut = line.find(';');
    for (size_t i = 1; i < line.size() && i < cut; ++i)
      if (line[i] == '$' && (line[i - 1] == ' ' || line[i - 1] == '\t')) {
        cut = i;
        break;
      }
    line = trim(line.substr(0, cut));
    if (line.empty()) continue;
    if (line[0] == '+') {
      if (out.empty()) throw std::runtime_error(path + ":" + std::to_string(number) + ": continuation with no line before it");
      out.back().text += " ";
      out.back().lines.emplace_back(out.back().text.size(), number);
      out.back().text += line.substr(1);
      continue;
    }
    out.push_back({line, path, {{0, number}}});
  }
  return out;
}

}  // namespace idelcalc::spice
