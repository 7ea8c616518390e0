#pragma once

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <optional>
#include <string>

#include "characterise/characteriser.h"
#include "kits/kit.h"
#include "spice/runner.h"

// the made-up kit nokit, simulated by the stand-in ngspice of tests/cases/characterise/ngspice_model,
// which evaluates the cell model that a test writes to model.json
namespace nokit {

namespace fs = std::filesystem;

inline const std::string source = IDELCALC_SOURCE_DIR;
inline const std::string cases = source + "/tests/cases/characterise";

inline fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("idelcalc_nokit_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

inline void write(const fs::path& path, const std::string& text) {
  std::ofstream out(path);
  out << text;
}

// the method of the made-up kit, with the figures of the shipped kits
inline const std::string method =
    "[method]\n"
    "ramp_start = \"20ps\"\n"
    "ramp_segments = 10\n"
    "longest_step = \"50ps\"\n"
    "edge_step = \"5ps\"\n"
    "ramp_steps = 10\n"
    "sharp_edge_steps = 20\n"
    "least_step_divisor = 50\n"
    "settle = \"1ns\"\n"
    "settle_ramps = 2\n"
    "settle_at_last_load = \"8ns\"\n"
    "reruns = 3\n"
    "rerun_stop_factor = 4\n"
    "refinement_rounds = 3\n"
    "miss_percent = 2.5\n"
    "miss_floor = \"1ps\"\n"
    "logic_margin = 0.1\n"
    "capacitance_margin = 0.1\n"
    "final_level_at = 0.995\n"
    "operating_point = \"newton\"\n";

// the kit description, with the model file of the stand-in in its environment
inline std::string description(const fs::path& model) {
  return "name = \"nokit\"\n"
         "library = \"nokit_cells\"\n"
         "cell_prefix = \"nokit_\"\n"
         "netlist = \"" + cases + "/nokit.spice\"\n"
         "lef = \"" + cases + "/nokit.lef\"\n"
         "cells = [\"nokit_inv\", \"nokit_o21ai\"]\n"
         "\n"
         "[environment]\n"
         "CELL_MODEL = \"" + model.string() + "\"\n"
         "\n"
         "[supplies]\n"
         "VDD = { level = \"vdd\", pg_type = \"primary_power\" }\n"
         "VSS = { level = \"0\", pg_type = \"primary_ground\" }\n"
         "\n"
         "[devices.nmos]\n"
         "model = \"nokit_nmos\"\n"
         "channel = \"n\"\n"
         "delvto_sign = 1\n"
         "\n"
         "[devices.pmos]\n"
         "model = \"nokit_pmos\"\n"
         "channel = \"p\"\n"
         "delvto_sign = -1\n"
         "\n" +
         method +
         "\n"
         "[[corner]]\n"
         "name = \"typical\"\n"
         "liberty = \"" + cases + "/nokit.lib\"\n"
         "models = [\"* the stand-in reads no models\"]\n";
}

struct Bench {
  fs::path folder;
  idelcalc::kits::Kit kit;
  idelcalc::spice::Runner runner;

  // model is the JSON text of the cell model
  Bench(const std::string& name, const std::string& model)
      : folder(scratch(name)),
        kit(load(folder, model)),
        runner(idelcalc::spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2,
                                              cases + "/ngspice_model/ngspice", true}) {}

  // rounds, where given, replace the kit's refinement rounds from here on
  idelcalc::characterise::Characteriser characteriser(std::optional<int> rounds = std::nullopt) {
    if (rounds) kit.method.refinement_rounds = *rounds;
    idelcalc::characterise::SweepOptions options;
    options.decks_folder = source + "/decks";
    return idelcalc::characterise::Characteriser(kit, kit.corners.front(), runner, options);
  }

 private:
  static idelcalc::kits::Kit load(const fs::path& folder, const std::string& model) {
    write(folder / "model.json", model);
    write(folder / "nokit.toml", description(folder / "model.json"));
    return idelcalc::kits::load_kit((folder / "nokit.toml").string());
  }
};

}  // namespace nokit
