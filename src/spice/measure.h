#pragma once

#include <map>
#include <string>
#include <vector>

namespace idelcalc::spice {

struct PointOutput {
  bool completed = false;  // the analysis ran to its end
  std::map<std::string, double> values;
  std::vector<std::string> faults;  // errors printed by the analysis itself
};

// splits a run's output at its @point and @tran markers and reads "name = number" lines
std::map<int, PointOutput> read_points(const std::string& output, const std::string& label);

// ngspice's own lines for a point whose analysis did not finish
std::string fault_text(const PointOutput& point);

}  // namespace idelcalc::spice
