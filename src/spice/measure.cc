#include "spice/measure.h"

#include <cmath>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace idelcalc::spice {

std::map<int, PointOutput> read_points(const std::string& output, const std::string& label) {
  static const std::regex marker("^@(point|tran) (-?[0-9]+)\\s*$");
  static const std::regex value("^\\s*([A-Za-z_][A-Za-z0-9_()#.]*)\\s*=\\s*(\\S+)");
  static const std::regex measure_fault("^Error: measure|^ meas .* failed!|^Warning from checkvalid");
  static const std::regex analysis_fault("rror|too small|aborted|singular|not converge", std::regex::icase);

  std::map<int, PointOutput> points;
  std::istringstream in(output);
  std::string line;
  int current = -1;
  bool after_analysis = false;
  int number = 0;
  bool begun = false;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.rfind("@begin", 0) == 0) {
      begun = true;
      continue;
    }
    if (!begun) continue;
    if (line.rfind("@end", 0) == 0) break;
    std::smatch match;
    if (std::regex_match(line, match, marker)) {
      int index = std::stoi(match[2]);
      if (match[1] == "point") {
        if (points.count(index)) throw std::runtime_error(label + ": output line " + std::to_string(number) + ": point " + std::to_string(index) + " twice");
        points[index];
        current = index;
        after_analysis = false;
      } else {
        if (index != current) throw std::runtime_error(label + ": output line " + std::to_string(number) + ": @tran " + std::to_string(index) + " outside its point");
        after_analysis = true;
        points[current].completed = true;
      }
      continue;
    }
    if (current < 0) continue;
    PointOutput& point = points[current];
    if (std::regex_search(line, measure_fault)) continue;
    if (!after_analysis) {
      if (std::regex_search(line, analysis_fault)) point.faults.push_back(line);
      continue;
    }
    if (std::regex_search(line, measure_fault)) continue;
    if (std::regex_search(line, match, value)) {
      std::string text = match[2];
      size_t used = 0;
      double number_value = NAN;
      try {
        number_value = std::stod(text, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != text.size() || !std::isfinite(number_value))
        throw std::runtime_error(label + ": output line " + std::to_string(number) + ": unreadable value '" + line + "'");
      point.values[match[1]] = number_value;
    }
  }
  if (!begun) throw std::runtime_error(label + ": the run never reached its first analysis");
  for (auto& [index, point] : points)
    if (!point.faults.empty()) point.completed = false;
  return points;
}

}  // namespace idelcalc::spice
