#pragma once

#include <array>
#include <map>
#include <optional>
#include <string>
#include <string_view>
#include <unordered_map>
#include <vector>

#include "liberty/expression.h"
#include "liberty/model.h"
#include "liberty/table.h"

namespace idelcalc::liberty {

enum class Edge { rise, fall };
enum class Sense { positive_unate, negative_unate, non_unate };

Edge opposite(Edge edge);
std::string edge_name(Edge edge);
std::string sense_name(Sense sense);

// the tables of a timing group, each named by its output edge; the sigma and mean shift groups are
// release 2's
enum class Quantity {
  cell_rise,
  cell_fall,
  rise_transition,
  fall_transition,
  ocv_sigma_cell_rise,
  ocv_sigma_cell_fall,
  ocv_sigma_rise_transition,
  ocv_sigma_fall_transition,
  ocv_mean_shift_cell_rise,
  ocv_mean_shift_cell_fall,
};

extern const std::array<Quantity, 10> quantities;

std::string group_name(Quantity quantity);
std::optional<Quantity> find_quantity(std::string_view group);
Edge output_edge(Quantity quantity);
Quantity delay_quantity(Edge output);
Quantity slew_quantity(Edge output);
Quantity delay_sigma_quantity(Edge output);
Quantity slew_sigma_quantity(Edge output);
Quantity mean_shift_quantity(Edge output);

// the ocv_sigma groups, which carry a sigma_type
bool sigma_quantity(Quantity quantity);

// the quantities of one output edge in the order a timing group is written
std::array<Quantity, 5> edge_quantities(Edge output);

// percent of the supply, and the factor from a measured slew to the written one
struct Thresholds {
  double input_rise = 50, input_fall = 50;
  double output_rise = 50, output_fall = 50;
  double slew_lower_rise = 20, slew_upper_rise = 80;
  double slew_lower_fall = 20, slew_upper_fall = 80;
  double slew_derate = 1;
};

// the default operating_conditions group, or the last one where the header names none
struct OperatingConditions {
  std::string name;
  std::optional<double> voltage;
  std::optional<double> temperature;
  std::optional<double> process;
  Group group;
};

struct TimingGroup {
  std::vector<std::string> related_pins;
  Sense sense = Sense::non_unate;  // a group without timing_sense is left to the function
  std::string timing_type;
  std::optional<Expression> when;
  std::map<Quantity, Table> tables;
  int line = 0;

  bool relates(const std::string& pin) const;
  bool combinational() const;
  const Table* table(Quantity quantity) const;
  const Table* delay(Edge output) const;
  const Table* slew(Edge output) const;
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
  Group tree;                   // the file as read, for the header copies and the merge
  double time_unit = 0;         // seconds per library time unit
  double capacitance_unit = 0;  // farads per library capacitance unit
  std::optional<OperatingConditions> conditions;
  std::vector<Cell> cells;

  const Cell* cell(const std::string& cell_name) const;
  void index_cells();

  // the delay and slew thresholds and the slew derate; each must be in the header
  const Thresholds& thresholds() const;

 private:
  friend class Builder;
  std::unordered_map<std::string, std::size_t> index_;
  std::optional<Thresholds> thresholds_;
  Location thresholds_where_;
  std::string thresholds_fault_;  // why the header holds no thresholds
};

// names a sequential cell and the group the calculator does not time, or is empty
std::string sequential_reason(const Cell& cell);

// the header, the tables of every quantity, pin capacitance and functions of every cell; errors
// name file and line
Library build_library(Group tree, const std::string& path);
Library read_library(const std::string& path);

}  // namespace idelcalc::liberty
