#pragma once

#include <optional>
#include <string>
#include <unordered_map>
#include <vector>

#include "liberty/model.h"
#include "timing/expression.h"
#include "timing/table.h"

namespace idelcalc::timing {

enum class Edge { rise, fall };
enum class Sense { positive_unate, negative_unate, non_unate };

Edge opposite(Edge edge);
std::string edge_name(Edge edge);
std::string sense_name(Sense sense);

struct TimingGroup {
  std::vector<std::string> related_pins;
  Sense sense = Sense::non_unate;  // a group without timing_sense is left to the function
  std::string timing_type;
  std::optional<Expression> when;
  std::optional<Table> cell_rise;
  std::optional<Table> cell_fall;
  std::optional<Table> rise_transition;
  std::optional<Table> fall_transition;
  int line = 0;

  bool relates(const std::string& pin) const;
  bool combinational() const;
  const std::optional<Table>& delay(Edge output) const;
  const std::optional<Table>& slew(Edge output) const;
};

struct Pin {
  std::string name;
  std::string direction;
  std::optional<double> capacitance;  // farads
  std::optional<double> rise_capacitance;
  std::optional<double> fall_capacitance;
  std::optional<Expression> function;
  std::vector<TimingGroup> timing;
  int line = 0;

  // rise_capacitance or fall_capacitance for the edge arriving at the pin, else capacitance
  std::optional<double> load(Edge arriving) const;
};

struct Cell {
  std::string name;
  std::vector<Pin> pins;
  int line = 0;
  std::string sequential;  // the first ff, latch or statetable group, as ff ("IQ","IQ_N"); empty if none
  int sequential_line = 0;

  const Pin* pin(const std::string& pin_name) const;
};

class Library {
 public:
  std::string name;
  std::string path;
  double time_unit = 0;         // seconds per library time unit
  double capacitance_unit = 0;  // farads per library capacitance unit
  std::vector<Cell> cells;

  const Cell* cell(const std::string& cell_name) const;
  void index_cells();

 private:
  std::unordered_map<std::string, std::size_t> index_;
};

// names a sequential cell and the group the calculator does not time, or is empty
std::string sequential_reason(const Cell& cell);

// delay and slew tables, pin capacitance and functions of every cell; errors name file and line
Library build_library(const liberty::Group& library, const std::string& path);
Library read_library(const std::string& path);

double time_unit_seconds(const std::string& text);
double capacitance_unit_farads(const liberty::Attribute& attribute);

}  // namespace idelcalc::timing
