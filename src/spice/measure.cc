#include "spice/measure.h"

#include <cmath>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace idelcalc::spice {

std::map<int, PointOutput> read_points(const std::string& output, const std::string& label) {
  static const std::regex marker("^@(point|tran|finer) (-?[0-9]+)\\s*$");
  static const std::regex value("^\\s*([A-Za-z_][A-Za-z0-9_()#.]*)\\s*=\\s*(\\S+)");
  static const std::regex measure_fault("^Error: measure|^ meas .* failed!|^Warning from checkvalid");
  // an alter that ngspice refuses (a PWL of more than about 900 values) leaves the last point's
  // source in place, so the analysis after it simulates the wrong input
  static const std::regex analysis_fault("rror|too small|aborted|singular|not converge|^alter:", std::regex::icase);

  std::map<int, PointOutput> points;
  std::istringstream in(output);
  std::string line;
  // a point's index may be negative, so whether one has begun is kept apart
  int current = 0;
  bool inside = false;
  bool after_analysis = false;
  std::vector<std::string> segment;  // lines since the last marker
  int number = 0;
  bool begun = false;

  // a point whose output stops before its analysis ends keeps the faults printed so far
  auto close_point = [&] {
    if (!inside || after_analysis) return;
    for (const auto& text : segment)
      if (std::regex_search(text, analysis_fault)) points[current].faults.push_back(text);
  };
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.rfind("@begin", 0) == 0) {
      begun = true;
      continue;
    }
    if (!begun) continue;
    if (line.rfind("@end", 0) == 0) {
      close_point();
      segment.clear();
      break;
    }
    std::smatch match;
    if (std::regex_match(line, match, marker)) {
      int index = std::stoi(match[2]);
      std::string kind = match[1];
      if (kind == "point") {
        close_point();
        if (points.count(index)) throw std::runtime_error(label + ": output line " + std::to_string(number) + ": point " + std::to_string(index) + " twice");
        points[index];
        current = index;
        inside = true;
        after_analysis = false;
      } else {
        if (!inside || index != current) throw std::runtime_error(label + ": output line " + std::to_string(number) + ": @" + kind + " " + std::to_string(index) + " outside its point");
        PointOutput& point = points[current];
        for (const auto& text : segment)
          if (std::regex_search(text, analysis_fault)) point.faults.push_back(text);
        if (kind == "tran") {
          after_analysis = true;
          point.completed = true;
        } else {
          // a finer analysis replaces the measures of the first
          point.values.clear();
        }
      }
      segment.clear();
      continue;
    }
    if (!inside) continue;
    PointOutput& point = points[current];
    if (std::regex_search(line, measure_fault)) continue;
    segment.push_back(line);
    if (!after_analysis) continue;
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
  close_point();
  for (auto& [index, point] : points)
    if (!point.faults.empty()) point.completed = false;
  return points;
}

std::string fault_text(const PointOutput& point) {
  if (point.faults.empty()) return "ngspice stopped before the analysis ended and printed no fault";
  std::string text;
  for (const auto& line : point.faults) {
    size_t start = line.find_first_not_of(" \t");
    text += (text.empty() ? "" : " / ") + (start == std::string::npos ? line : line.substr(start));
  }
  return text;
}

}  // namespace idelcalc::spice
