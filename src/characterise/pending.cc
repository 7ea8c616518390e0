#include "characterise/pending.h"

#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace idelcalc::characterise {

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& path) {
  std::vector<PendingRow> rows;
  std::istringstream in(text);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream words(line);
    PendingRow row;
    row.line = number;
    words >> row.key;
    std::getline(words, row.reason);
    size_t start = row.reason.find_first_not_of(" \t");
    row.reason = start == std::string::npos ? "" : row.reason.substr(start);
    while (!row.reason.empty() && (row.reason.back() == '\r' || row.reason.back() == ' ')) row.reason.pop_back();
    std::string where = path + ":" + std::to_string(number) + ": ";
    size_t colon = row.key.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == row.key.size())
      throw std::runtime_error(where + "key '" + row.key + "' is not NAME:CHECK or NAME:CHECK:ITEM");
    if (row.reason.empty()) throw std::runtime_error(where + "row " + row.key + " has no reason");
    rows.push_back(row);
  }
  return rows;
}

std::vector<PendingRow> read_pending(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot read the pending list");
  std::ostringstream text;
  text << in.rdbuf();
  return parse_pending(text.str(), path);
}

std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow>& rows) {
  static const std::set<std::string> gates = {"arcs", "reference", "calculator", "chains",
                                              "sigma", "montecarlo", "timestep", "device-sigma",
                                              "unseen", "read-back", "pocv"};
  std::vector<PendingRow> out;
  for (const auto& row : rows) {
    size_t first = row.key.find(':');
    size_t second = row.key.find(':', first + 1);
    std::string check = row.key.substr(first + 1, second == std::string::npos ? std::string::npos : second - first - 1);
    if (gates.count(check)) out.push_back(row);
  }
  return out;
}

}  // namespace idelcalc::characterise
