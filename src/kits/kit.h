#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "liberty/model.h"

namespace idelcalc::kits {

struct Supply {
  std::string pin;
  std::string level;  // "vdd" or "0"
  std::string pg_type;
};

struct DeviceKind {
  std::string name;
  std::string model;
  char channel = 'n';
};

struct Thresholds {
  double input_rise = 50, input_fall = 50;
  double output_rise = 50, output_fall = 50;
  double slew_lower_rise = 20, slew_upper_rise = 80;
  double slew_lower_fall = 20, slew_upper_fall = 80;
  double slew_derate = 1;
};

struct Corner {
  std::string name;
  std::string liberty_path;
  std::vector<std::string> model_lines;
  std::vector<std::string> osdi;

  // from the kit's Liberty header of this corner
  std::string library_name;
  double voltage = 0;
  double temperature = 25;
  double process = 1;
  double time_unit = 1e-9;
  double capacitance_unit = 1e-12;
  Thresholds thresholds;
  liberty::Group header;  // library group holding only the attributes written back
};

struct Grid {
  std::vector<double> slews;  // seconds
  std::vector<double> loads;  // farads
};

struct Kit {
  std::string name;
  std::string library;
  std::string netlist;
  std::string lef;
  std::vector<std::string> cells;
  std::vector<Supply> supplies;
  std::vector<DeviceKind> devices;
  std::map<std::string, std::string> environment;
  std::vector<Corner> corners;
  std::string description_file;

  const Corner& corner(const std::string& corner_name) const;
  const Supply* supply(const std::string& pin) const;
  double area(const std::string& cell) const;
};

std::string expand_path(const std::string& text);

// reads the description and the Liberty header of every corner
Kit load_kit(const std::string& description_path);

// the kit's index values for one arc of one cell
Grid kit_grid(const Corner& corner, const std::string& cell, const std::string& input, const std::string& output);

// the kit's whole Liberty file of a corner, parsed once per process
const liberty::Group& kit_library(const Corner& corner);

double unit_scale(const std::string& text, const std::string& base_unit);

// delay and slew thresholds and the slew derate of a library header
Thresholds read_thresholds(const liberty::Group& library);

}  // namespace idelcalc::kits
