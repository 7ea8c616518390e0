#include "liberty/table.h"

#include <algorithm>
#include <stdexcept>
#include <utility>

namespace idelcalc::liberty {

namespace {

struct Place {
  std::size_t lower = 0;
  std::size_t upper = 0;
  double fraction = 0;
};

Place interval(const std::vector<double>& points, double value) {
  if (points.size() < 2) return {};
  std::size_t last = points.size() - 2;
  auto above = std::upper_bound(points.begin(), points.end(), value);
  std::size_t lower = above == points.begin() ? 0 : std::min<std::size_t>(above - points.begin() - 1, last);
  return {lower, lower + 1, (value - points[lower]) / (points[lower + 1] - points[lower])};
}

double coordinate(const Axis& axis, double slew, double load) {
  return axis.variable == Variable::input_slew ? slew : load;
}

Outside outside(const std::vector<double>& points, double value) {
  if (points.empty()) return Outside::none;
  if (value < points.front()) return Outside::below;
  if (value > points.back()) return Outside::above;
  return Outside::none;
}

}  // namespace

Table Table::on_grid(std::vector<double> slews, std::vector<double> loads, std::vector<double> values) {
  if (values.size() != slews.size() * loads.size()) throw std::logic_error("grid table values do not fill its index");
  Table table;
  table.axes = {{Variable::input_slew, std::move(slews)}, {Variable::load, std::move(loads)}};
  table.values = std::move(values);
  return table;
}

double Table::lookup(double slew, double load) const {
  if (axes.empty()) return values.at(0);

  Place first = interval(axes[0].points, coordinate(axes[0], slew, load));
  if (axes.size() == 1) return (1 - first.fraction) * values.at(first.lower) + first.fraction * values.at(first.upper);

  Place second = interval(axes[1].points, coordinate(axes[1], slew, load));
  std::size_t row = axes[1].points.size();
  double low_low = values.at(first.lower * row + second.lower);
  double low_high = values.at(first.lower * row + second.upper);
  double high_low = values.at(first.upper * row + second.lower);
  double high_high = values.at(first.upper * row + second.upper);
  return (1 - first.fraction) * (1 - second.fraction) * low_low + (1 - first.fraction) * second.fraction * low_high +
         first.fraction * (1 - second.fraction) * high_low + first.fraction * second.fraction * high_high;
}

GridPlace Table::place(double slew, double load) const {
  GridPlace result;
  for (const Axis& axis : axes) {
    Outside side = outside(axis.points, coordinate(axis, slew, load));
    (axis.variable == Variable::input_slew ? result.slew : result.load) = side;
  }
  return result;
}

double Table::at(std::size_t first, std::size_t second) const {
  if (axes.size() != 2) throw std::logic_error("index point of a table without two axes");
  return values.at(first * axes[1].points.size() + second);
}

}  // namespace idelcalc::liberty
