#pragma once

#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "liberty/library.h"

namespace idelcalc::kits {

struct Supply {
  std::string pin;
  std::string level;  // "vdd" or a voltage
  std::string pg_type;
  double volts = 0;   // the level where it is not vdd

  double voltage(double vdd) const { return level == "vdd" ? vdd : volts; }
};

// where the kit states a device's mismatch: the model file that holds its subckt, the instance
// parameter that carries the draw and the global coefficient that scales it
struct DeviceMismatch {
  std::string file;
  std::string parameter;
  std::string coefficient;
};

struct DeviceKind {
  std::string name;
  std::string model;
  char channel = 'n';
  std::optional<DeviceMismatch> mismatch;
};

using liberty::Thresholds;

struct Corner {
  std::string name;
  std::vector<std::string> liberty_paths;
  std::vector<std::shared_ptr<const liberty::Library>> libraries;  // one per path
  std::vector<std::string> model_lines;
  std::vector<std::string> mismatch_model_lines;  // the same models with the kit's mismatch switch on
  std::vector<std::string> osdi;

  // from the header of the corner's first Liberty file, which every other file must match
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

// the kit's index values for one arc of one cell, from the one Liberty file of the corner that holds it
Grid kit_grid(const Corner& corner, const std::string& cell, const std::string& input, const std::string& output);

// a kit Liberty file, gzipped or not, read once per process
std::shared_ptr<const liberty::Library> kit_library(const std::string& path);

}  // namespace idelcalc::kits
