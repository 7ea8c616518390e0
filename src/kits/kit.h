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
// parameter that carries the threshold draw, the global coefficient that scales it, and the kit's
// mismatch switch, a parameter of the subckt (sg13g2 mm_ok) or a global one (sky130 MC_MM_SWITCH)
// that gates every mismatch draw of the subckt
struct DeviceMismatch {
  std::string file;
  std::string parameter;
  std::string coefficient;
  std::string mismatch_switch;
};

struct DeviceKind {
  std::string name;
  std::string model;
  char channel = 'n';

  // the model's own delvto moves the algebraic threshold by delvto_sign times its change; it sits on
  // delvto_instance inside the model subckt, or on the netlist's own M line where that is empty
  int delvto_sign = 1;
  std::string delvto_instance;

  // the measured DC threshold shift under delvto over the shift itself (the shift check's
  // delvto_dc_ratio, at its default definition of the threshold); empty where the description gives
  // none, which the shift check fails
  std::optional<double> delvto_dc_ratio;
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

// the figures of the simulation method that are tuned per process, times in seconds and margins as
// fractions of the supply
struct Method {
  double ramp_start = 0;          // where every input ramp begins
  int ramp_segments = 0;          // straight segments of an arc point's input ramp
  double longest_step = 0;        // first run of an arc point
  double edge_step = 0;           // a capacitance point and a chain edge
  int ramp_steps = 0;             // the least number of those steps over the input ramp
  int sharp_edge_steps = 0;       // an output edge under this many steps runs again at its slew over this
  int least_step_divisor = 0;     // the finer step is never below the edge step over this
  double settle = 0;              // after the ramp, before the stop
  double settle_ramps = 0;        // ramps added to the settling
  double settle_at_last_load = 0;  // added per stage at the kit's last load index, in proportion to its load
  int reruns = 0;                 // of a deck with a missing measure
  double rerun_stop_factor = 0;   // the settling of each rerun over that of the run before
  int refinement_rounds = 0;      // of midpoints after the kit's grid
  double miss_percent = 0;        // a lookup farther off a simulated value than this percentage
  double miss_floor = 0;          // or than this, whichever is larger, misses
  double logic_margin = 0;        // a truth-table level this near a rail is that rail's
  double capacitance_margin = 0;  // the output of a capacitance run must end this near its rail
  double final_level_at = 0;      // the share of the stop time where that output is read
  bool gmin_operating_point = false;  // each operating point of a cell deck by gmin stepping alone
};

// what a chain case and the calculator need of a kit, read without its Liberty files
struct KitNames {
  std::string name;
  std::string library;  // every library of the kit is named with this at its start
  std::string cell_prefix;
  std::string description_file;
};

// the kit descriptions (*.toml) of one folder, in the order of their file names
struct KitFolder {
  std::string folder;
  std::vector<KitNames> kits;

  const KitNames* find(const std::string& name) const;
  std::string names() const;  // "sg13g2, sky130"
};

KitFolder read_kit_folder(const std::string& folder);

struct Grid {
  std::vector<double> slews;  // seconds
  std::vector<double> loads;  // farads
};

struct Kit {
  std::string name;
  std::string library;
  std::string cell_prefix;
  std::string netlist;
  std::string lef;
  std::vector<std::string> cells;
  std::vector<Supply> supplies;
  std::vector<DeviceKind> devices;
  std::map<std::string, std::string> environment;
  Method method;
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
