#include <CLI/CLI.hpp>
#include <nlohmann/json.hpp>
#include <sched.h>
#include <unistd.h>

#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>

#include "chains/command.h"
#include "characterise/characteriser.h"
#include "characterise/pending.h"
#include "characterise/writer.h"
#include "kits/kit.h"
#include "liberty/library.h"
#include "spice/runner.h"
#include "timing/command.h"
#include "timing/liberty_read.h"
#include "timing/pocv_check.h"
#include "units/units.h"
#include "variation/shift_check.h"
#include "variation/device_sigma_command.h"
#include "variation/full_mismatch.h"
#include "variation/sensitivity_command.h"
#include "variation/variation_tables.h"

#ifndef IDELCALC_SOURCE_DIR
#define IDELCALC_SOURCE_DIR "."
#endif

namespace fs = std::filesystem;
using namespace idelcalc;

namespace {

// a path as it goes into a written file's comment: relative to the working folder where it lies inside
// it, so that the same command writes the same bytes wherever the checkout is
std::string shown_path(const std::string& path) {
  fs::path given(path);
  if (given.is_relative()) return given.lexically_normal().string();
  fs::path inside = given.lexically_normal().lexically_relative(fs::current_path());
  if (inside.empty() || *inside.begin() == "..") return given.lexically_normal().string();
  return inside.string();
}

// the cores this process may run on, as nproc counts them without the OpenMP variables
int usable_cores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  if (::sched_getaffinity(0, sizeof set, &set) != 0) return 1;
  return std::max(1, CPU_COUNT(&set));
}

// a job count below one is refused rather than run as one job
const CLI::Validator at_least_one(
    [](std::string& text) {
      int value = 0;
      if (!CLI::detail::lexical_cast(text, value) || value < 1)
        return "the number of ngspice runs at once must be a whole number of 1 or more, not " + text;
      return std::string();
    },
    "INT>=1");

// an output folder that cannot take the cell files is found before the first deck, not after the last
void check_writable(const std::string& folder) {
  std::error_code error;
  fs::create_directories(folder, error);
  if (error) throw std::runtime_error("--out " + folder + ": cannot create the folder: " + error.message());
  fs::path probe = fs::path(folder) / (".write_check" + std::to_string(::getpid()));
  bool written = static_cast<bool>(std::ofstream(probe) << "idelcalc\n");
  fs::remove(probe, error);
  if (!written) throw std::runtime_error("--out " + folder + ": cannot write in the folder");
}

void write_text(const fs::path& path, const std::string& text) {
  fs::path temporary = path;
  temporary += ".tmp" + std::to_string(::getpid());
  std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    throw std::runtime_error(temporary.string() + ": cannot write");
  }
  fs::rename(temporary, path);
}

int characterise_command(const std::string& kit_path, const std::string& corner_name, std::vector<std::string> cells,
                         const std::string& out_folder, const std::string& decks_folder,
                         const std::string& cache_folder, const std::string& run_folder, int jobs,
                         const std::string& netlist, bool quiet, bool own_decks) {
  auto started = std::chrono::steady_clock::now();
  check_writable(out_folder);
  kits::Kit kit = kits::load_kit(kit_path);
  const kits::Corner& corner = kit.corner(corner_name);
  if (cells.empty()) cells = kit.cells;

  spice::RunnerOptions runner_options;
  runner_options.cache_folder = cache_folder;
  runner_options.run_folder = run_folder;
  runner_options.jobs = jobs;
  runner_options.quiet = quiet;
  spice::Runner runner(runner_options);

  characterise::SweepOptions options;
  options.decks_folder = decks_folder;
  options.netlist = netlist;
  characterise::Characteriser characteriser(kit, corner, runner, options);
  auto results = characteriser.run(cells);

  // the arguments that shape the cell files; the cell list, folders and jobs do not
  std::string command = "idelcalc characterise --kit " + shown_path(kit_path) + " --corner " + corner_name;
  if (!netlist.empty()) command += " --netlist " + shown_path(netlist);
  if (own_decks) command += " --decks " + shown_path(decks_folder);

  // a failed cell keeps the files of its last good run and says why beside them
  std::vector<std::string> failed;
  for (const auto& job : results) {
    fs::path lib_path = fs::path(out_folder) / (job.cell + ".lib");
    fs::path summary_path = fs::path(out_folder) / (job.cell + ".json");
    fs::path failed_path = fs::path(out_folder) / (job.cell + ".failed");
    if (!job.failure.empty()) {
      failed.push_back(job.cell);
      write_text(failed_path, job.failure + "\n");
      continue;
    }
    int added = 0;
    for (const auto& tables : job.tables) added += tables.added_points;

    // a short summary beside the Liberty file, for the reports
    nlohmann::json summary;
    summary["cell"] = job.cell;
    summary["kit"] = kit.name;
    summary["corner"] = corner.name;
    summary["added_index_values"] = added;
    for (size_t pair = 0; pair < job.arcs.size(); ++pair) {
      const auto& arc = job.arcs[pair];
      const auto& tables = job.tables[pair];
      nlohmann::json entry;
      entry["input"] = arc.input;
      entry["output"] = arc.output;
      for (const auto& state : arc.states)
        entry["states"].push_back({{"when", state.when()}, {"sense", state.positive ? "positive_unate" : "negative_unate"}});
      entry["slews"] = tables.slews.size();
      entry["loads"] = tables.loads.size();
      entry["kit_slews"] = tables.kit_grid.slews.size();
      entry["kit_loads"] = tables.kit_grid.loads.size();
      summary["arcs"].push_back(entry);
    }

    // both files go to temporary names first, so that a failed write leaves the last good pair
    fs::path summary_temporary = summary_path;
    summary_temporary += ".tmp" + std::to_string(::getpid());
    {
      std::ofstream out(summary_temporary, std::ios::binary | std::ios::trunc);
      out << summary.dump(1) << "\n";
      out.close();
      if (!out) throw std::runtime_error(summary_temporary.string() + ": cannot write");
    }
    try {
      liberty::write_file(lib_path.string(), characterise::cell_library(kit, corner, job, command));
    } catch (...) {
      std::error_code ignored;
      fs::remove(summary_temporary, ignored);
      throw;
    }
    fs::rename(summary_temporary, summary_path);
    fs::remove(failed_path);
    std::cout << job.cell << ": " << job.arcs.size() << " arcs, " << added << " index values added, written to "
              << lib_path.string() << "\n";
  }

  const auto& counts = runner.counts();
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cout << "kit " << kit.name << " corner " << corner.name << ": " << results.size() - failed.size()
            << " cells written, " << failed.size() << " failed\n"
            << "decks " << counts.decks << ", cache hits " << counts.cache_hits << ", model loads " << counts.processes
            << ", transients " << counts.transients << "\n"
            << "ngspice seconds " << counts.cpu_seconds << ", of which transients " << counts.analysis_seconds
            << " (ratio " << (counts.analysis_seconds > 0 ? counts.cpu_seconds / counts.analysis_seconds : 0.0)
            << "), wall seconds " << wall << "\n";

  // the failed cells close the output, each with its reason
  std::cout.flush();
  for (const auto& job : results) {
    if (job.failure.empty()) continue;
    fs::path lib_path = fs::path(out_folder) / (job.cell + ".lib");
    std::cerr << "idelcalc: " << job.cell << " failed: " << job.failure << "\n";
    if (fs::exists(lib_path)) std::cerr << "idelcalc: " << job.cell << ": the earlier " << lib_path.string() << " is kept\n";
  }
  if (!failed.empty()) {
    std::cerr << "idelcalc: " << failed.size() << " of " << results.size() << " cells failed:";
    for (const auto& cell : failed) std::cerr << " " << cell;
    std::cerr << "\n";
  }
  return failed.empty() ? 0 : 1;
}

// a *.variation.toml file adds its ocv tables to the cell of an NLDM file of the list
int merge_command(const std::vector<std::string>& files, const std::string& out_path) {
  std::vector<liberty::Library> libraries;
  std::vector<variation::VariationFile> variations;
  for (const auto& file : files) {
    if (variation::is_variation_file(file))
      variations.push_back(variation::read_variation(file));
    else
      libraries.push_back(liberty::read_library(file));
  }
  if (libraries.empty() && !variations.empty())
    throw std::runtime_error(variations.front().path + ": a variation file needs its cell's NLDM file in the merge");
  std::string command = "idelcalc merge";
  for (const auto& file : files) command += " " + shown_path(file);
  liberty::Group merged = characterise::merge_libraries(libraries, command);
  variation::join_variation(merged, libraries.front().time_unit, libraries.front().capacitance_unit, variations);
  fs::create_directories(fs::path(out_path).parent_path());
  liberty::write_file(out_path, merged);
  std::cout << "merged " << libraries.size() << " cells into " << out_path;
  if (!variations.empty()) std::cout << ", with the variation tables of " << variations.size();
  std::cout << "\n";
  return 0;
}

int pending_command(const std::string& path) {
  auto rows = characterise::read_pending(path);
  std::cout << "pending list " << path << ": " << rows.size() << " rows\n";
  for (const auto& row : rows) std::cout << "  " << row.key << "  " << row.reason << "\n";
  auto gates = characterise::accuracy_rows(rows);
  for (const auto& row : gates)
    std::cerr << path << ":" << row.line << ": accuracy check stands on the pending list: " << row.key << "\n";
  return gates.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
  spice::end_runs_on_signals();
  CLI::App app{"idelcalc: cell characterisation and delay calculation"};
  app.require_subcommand(1);

  std::string kit_path, corner_name, out_folder, decks_folder = std::string(IDELCALC_SOURCE_DIR) + "/decks";
  std::string cache_folder = "build/cache", run_folder = "build/run", netlist;
  std::vector<std::string> cells;
  int jobs = usable_cores();
  bool quiet = false;
  auto* characterise = app.add_subcommand("characterise", "simulate cells and write one Liberty file per cell");
  characterise->add_option("--kit", kit_path, "kit description")->required();
  characterise->add_option("--corner", corner_name, "corner name")->required();
  characterise->add_option("--cell", cells, "cells (default: the kit's list)");
  characterise->add_option("--out", out_folder, "folder for the cell files")->required();
  auto* decks_option = characterise->add_option("--decks", decks_folder, "deck templates")->capture_default_str();
  characterise->add_option("--cache", cache_folder, "simulation cache")->capture_default_str();
  characterise->add_option("--run", run_folder, "run folders")->capture_default_str();
  characterise->add_option("-j,--jobs", jobs, "ngspice runs at once (default: the cores this process may run on)")
      ->capture_default_str()
      ->check(at_least_one);
  characterise->add_flag("--quiet", quiet, "no progress lines");
  characterise->add_option("--netlist", netlist, "netlist per cell in place of the kit's, with {cell} for its name");

  std::vector<std::string> files;
  std::string merged_path;
  auto* merge = app.add_subcommand("merge", "merge cell files of one kit and corner into one library");
  merge->add_option("files", files, "cell Liberty files and their *.variation.toml files")->required();
  merge->add_option("--out", merged_path, "merged library")->required();

  std::string pending_path;
  auto* pending = app.add_subcommand("pending", "print the pending list and fail on an accuracy check in it");
  pending->add_option("file", pending_path, "pending list")->required();

  timing::DelayOptions delay_options;
  auto* delay = app.add_subcommand("delay", "propagate a chain case through a library's NLDM tables");
  delay->add_option("library", delay_options.library, "merged Liberty library")->required();
  delay->add_option("chain", delay_options.chain, "chain case");
  delay->add_option("--verilog", delay_options.verilog, "write the chain's netlist for OpenSTA");
  delay->add_option("--tcl", delay_options.tcl, "write the OpenSTA script for the chain");
  delay_options.kits_folder = std::string(IDELCALC_SOURCE_DIR) + "/kits";
  delay->add_option("--kits", delay_options.kits_folder, "kit descriptions")->capture_default_str();
  delay->add_flag("--parse-only", delay_options.parse_only, "time the library read and stop");
  std::string delay_slews = "arc";
  delay->add_option("--slews", delay_slews, "slew carried from a stage: arc (the chosen group's own) or opensta (the "
                                            "largest over every arc into the pin)")
      ->capture_default_str();

  timing::PocvOptions pocv_options;
  pocv_options.kits_folder = std::string(IDELCALC_SOURCE_DIR) + "/kits";
  auto* pocv = app.add_subcommand("pocv-check", "OpenSTA's POCV path sigma against the calculator's stage sigmas");
  pocv->add_option("library", pocv_options.library, "merged Liberty library with variation tables")->required();
  pocv->add_option("chains", pocv_options.chains, "chain cases")->required();
  pocv->add_option("--kits", pocv_options.kits_folder, "kit descriptions")->capture_default_str();
  pocv->add_option("--run", pocv_options.run_folder, "folder for the netlists, scripts and reports")->capture_default_str();

  timing::LibertyReadOptions read_options;
  auto* liberty_read = app.add_subcommand(
      "liberty-read", "read each Liberty file alone in OpenSTA and print every warning and error it gives");
  liberty_read->add_option("files", read_options.files, "Liberty files");
  liberty_read->add_option("--run", read_options.run_folder, "folder for the scripts and logs")->capture_default_str();

  chains::ChainsOptions chains_options;
  chains_options.kits_folder = std::string(IDELCALC_SOURCE_DIR) + "/kits";
  chains_options.decks_folder = std::string(IDELCALC_SOURCE_DIR) + "/decks";
  for (int i = 0; i < argc; ++i) chains_options.command += (i ? " " : "") + std::string(i ? argv[i] : "idelcalc");
  auto* chains = app.add_subcommand("chains", "simulate chain cases in ngspice against the calculator");
  chains->add_option("files", chains_options.files, "merged libraries and chain cases")->required();
  chains_options.jobs = usable_cores();
  chains->add_option("-j,--jobs", chains_options.jobs, "ngspice runs at once (default: the cores this process may run on)")
      ->capture_default_str()
      ->check(at_least_one);
  chains->add_option("--cache", chains_options.cache_folder, "simulation cache")->capture_default_str();
  chains->add_option("--run", chains_options.run_folder, "run folders")->capture_default_str();
  chains->add_option("--decks", chains_options.decks_folder, "deck templates")->capture_default_str();
  chains->add_option("--kits", chains_options.kits_folder, "kit descriptions")->capture_default_str();
  chains->add_option("--report", chains_options.report, "write the report, with OpenSTA's figures");
  chains->add_option("--commit", chains_options.commit, "commit of the libraries, for the report");
  chains->add_flag("--quiet", chains_options.quiet, "no progress lines");
  std::string chains_slews = "arc";
  chains->add_option("--slews", chains_slews,
                     "slew mode held to the bound, arc or opensta; the other is reported beside it")
      ->capture_default_str();

  variation::ShiftCheckOptions shift_options;
  shift_options.decks_folder = std::string(IDELCALC_SOURCE_DIR) + "/decks";
  shift_options.jobs = usable_cores();
  std::vector<std::string> shift_texts;
  auto* shift_check = app.add_subcommand(
      "shift-check", "threshold shifts under delvto against the gate source, at DC and on one arc's delay");
  shift_check->add_option("--kit", shift_options.kit, "kit description")->required();
  shift_check->add_option("--corner", shift_options.corner, "corner name")->required();
  shift_check->add_option("--cell", shift_options.cell, "cell of the kit's list (default: the one with the fewest transistors)");
  shift_check->add_option("--shift", shift_texts, "threshold shifts, for example 10mV (default: 10mV and -10mV)");
  std::string current_text = "100nA", drain_text = "0.1V", step_text = "1mV";
  shift_check->add_option("--current", current_text, "drain current of the DC threshold per square of W/L")
      ->capture_default_str();
  shift_check->add_option("--drain", drain_text, "voltage across the channel at DC")->capture_default_str();
  shift_check->add_option("--step", step_text, "step of the DC gate sweep")->capture_default_str();
  shift_check->add_option("--step-scale", shift_options.step_scale, "time steps of the delay runs against the tables'")
      ->capture_default_str();
  shift_check->add_option("--decks", shift_options.decks_folder, "deck templates")->capture_default_str();
  shift_check->add_option("--cache", shift_options.cache_folder, "simulation cache")->capture_default_str();
  shift_check->add_option("--run", shift_options.run_folder, "run folders")->capture_default_str();
  shift_check->add_option("--pending", shift_options.pending, "pending list whose gate-source rows name listed misses");
  shift_check->add_option("-j,--jobs", shift_options.jobs, "ngspice runs at once (default: the cores this process may run on)")
      ->capture_default_str()
      ->check(at_least_one);
  variation::DeviceSigmaOptions sigma_options;
  sigma_options.decks_folder = std::string(IDELCALC_SOURCE_DIR) + "/decks";
  sigma_options.jobs = usable_cores();
  sigma_options.command = "idelcalc";
  for (int i = 1; i < argc; ++i) sigma_options.command += " " + std::string(argv[i]);
  auto* sigma = app.add_subcommand("device-sigma", "sigma per device size from the kit's mismatch expression, the "
                                                   "area-law fit, and the check against the kit's own mismatch sample");
  sigma->add_option("--kit", sigma_options.kits, "kit description; repeat with --corner for more kits")->required();
  sigma->add_option("--corner", sigma_options.corners, "corner of the --kit in the same place")->required();
  sigma->add_option("--cell", sigma_options.cells, "sampled cells (default: every cell of each kit)");
  sigma->add_option("--decks", sigma_options.decks_folder, "deck templates")->capture_default_str();
  sigma->add_option("--cache", sigma_options.cache_folder, "simulation cache")->capture_default_str();
  sigma->add_option("--run", sigma_options.run_folder, "run folders")->capture_default_str();
  sigma->add_option("-j,--jobs", sigma_options.jobs, "ngspice runs at once (default: the cores this process may run on)")
      ->capture_default_str()
      ->check(at_least_one);
  sigma->add_option("--report", sigma_options.report, "write the markdown report");
  sigma->add_option("--commit", sigma_options.commit, "commit of the run, for the report");
  sigma->add_flag("--quiet", sigma_options.quiet, "no progress lines");
  sigma->add_option("--larger-sample", sigma_options.larger_sample,
                    "devices of a reported larger sample of each size, at the check's seed and at a second seed");

  variation::SensitivityCommandOptions sensitivity_options;
  sensitivity_options.method.decks_folder = std::string(IDELCALC_SOURCE_DIR) + "/decks";
  sensitivity_options.jobs = usable_cores();
  sensitivity_options.command = "idelcalc";
  for (int i = 1; i < argc; ++i) sensitivity_options.command += " " + std::string(argv[i]);
  std::string sensitivity_points = "grid";
  auto* sensitivity = app.add_subcommand(
      "sensitivity", "delay and slew change per device at +/-sigma of its threshold, combined into sigma and mean");
  sensitivity->add_option("--kit", sensitivity_options.kit, "kit description")->required();
  sensitivity->add_option("--corner", sensitivity_options.corner, "corner name")->required();
  sensitivity->add_option("--cell", sensitivity_options.cells, "cells (default: the kit's list)");
  sensitivity->add_option("--arc", sensitivity_options.method.arcs, "CELL:INPUT, the arcs to run (default: every arc)");
  sensitivity->add_option("--points", sensitivity_points, "grid (every kit grid point) or named (the five named points)")
      ->capture_default_str();
  sensitivity->add_flag("--gate-source", sensitivity_options.method.gate_source,
                        "also run the gate-source route at the five named points");
  sensitivity->add_option("--step-scale", sensitivity_options.method.step_scale, "time steps against the tables'")
      ->capture_default_str();
  sensitivity->add_option("--deck-transients", sensitivity_options.method.deck_transients,
                          "the most transients one deck holds")
      ->capture_default_str();
  sensitivity->add_option("--out", sensitivity_options.out, "folder for the variation files (grid runs)");
  sensitivity->add_option("--results", sensitivity_options.results, "folder for the per-cell results");
  sensitivity->add_option("--library", sensitivity_options.library, "merged library whose variation tables are read back");
  sensitivity->add_option("--report", sensitivity_options.report, "write the markdown report (grid runs)");
  sensitivity->add_option("--commit", sensitivity_options.commit, "commit of the run, for the report");
  sensitivity->add_option("--decks", sensitivity_options.method.decks_folder, "deck templates")->capture_default_str();
  sensitivity->add_option("--cache", sensitivity_options.cache_folder, "simulation cache")->capture_default_str();
  sensitivity->add_option("--run", sensitivity_options.run_folder, "run folders")->capture_default_str();
  sensitivity->add_option("-j,--jobs", sensitivity_options.jobs, "ngspice runs at once (default: the cores this process may run on)")
      ->capture_default_str()
      ->check(at_least_one);
  sensitivity->add_flag("--quiet", sensitivity_options.quiet, "no progress lines");
  sensitivity->add_option("--full-mismatch", sensitivity_options.full_mismatch,
                          "figures of idelcalc full-mismatch, included as the report's last section");

  variation::FullMismatchOptions full_options;
  full_options.decks_folder = std::string(IDELCALC_SOURCE_DIR) + "/decks";
  full_options.jobs = usable_cores();
  full_options.command = "idelcalc";
  for (int i = 1; i < argc; ++i) full_options.command += " " + std::string(argv[i]);
  std::string full_switch = "on";
  auto* full = app.add_subcommand(
      "full-mismatch", "Monte Carlo of the kit's full mismatch model on a few arc edges, beside the written sigma");
  full->add_option("--kit", full_options.kit, "kit description")->required();
  full->add_option("--corner", full_options.corner, "corner name")->required();
  full->add_option("--arc", full_options.arcs, "CELL:INPUT:EDGE or CELL:INPUT:EDGE:WHEN, EDGE the output edge")->required();
  full->add_option("--library", full_options.library, "merged library whose variation tables give the written sigma")
      ->required();
  full->add_option("--samples", full_options.samples, "samples of each arc edge")->capture_default_str();
  full->add_option("--seed", full_options.seed, "seed that setseed gives every deck")->capture_default_str();
  full->add_option("--switch", full_switch, "the kit's mismatch switch on every instance, on or off")->capture_default_str();
  full->add_option("--step-scale", full_options.step_scale, "time steps against the tables' (default: the sensitivity decks')");
  full->add_option("--figures", full_options.figures, "write the figures, the sensitivity report's section");
  full->add_option("--report", full_options.report, "sensitivity report whose full-mismatch section is replaced or added");
  full->add_option("--commit", full_options.commit, "commit of the run, for the figures");
  full->add_option("--decks", full_options.decks_folder, "deck templates")->capture_default_str();
  full->add_option("--cache", full_options.cache_folder, "simulation cache")->capture_default_str();
  full->add_option("--run", full_options.run_folder, "run folders")->capture_default_str();
  full->add_option("-j,--jobs", full_options.jobs, "ngspice runs at once (default: the cores this process may run on)")
      ->capture_default_str()
      ->check(at_least_one);
  full->add_flag("--quiet", full_options.quiet, "no progress lines");

  CLI11_PARSE(app, argc, argv);
  try {
    if (*characterise)
      return characterise_command(kit_path, corner_name, cells, out_folder, decks_folder, cache_folder, run_folder, jobs,
                                  netlist, quiet, decks_option->count() > 0);
    if (*merge) return merge_command(files, merged_path);
    if (*pending) return pending_command(pending_path);
    if (*sigma) return variation::device_sigma_command(sigma_options);
    if (*pocv) return timing::pocv_check_command(pocv_options);
    if (*liberty_read) return timing::liberty_read_command(read_options);
    if (*full) {
      if (full_switch != "on" && full_switch != "off") throw std::runtime_error("--switch must be on or off, not " + full_switch);
      full_options.mismatch_on = full_switch == "on";
      return variation::full_mismatch_command(full_options);
    }
    if (*sensitivity) {
      if (sensitivity_points != "grid" && sensitivity_points != "named")
        throw std::runtime_error("--points must be grid or named, not " + sensitivity_points);
      sensitivity_options.method.points =
          sensitivity_points == "grid" ? variation::PointSet::grid : variation::PointSet::named;
      sensitivity_options.written_by = "idelcalc sensitivity --kit " + shown_path(sensitivity_options.kit) +
                                       " --corner " + sensitivity_options.corner;
      return variation::sensitivity_command(sensitivity_options);
    }
    auto slew_mode = [](const std::string& name) {
      std::optional<timing::SlewMode> mode = timing::find_slew_mode(name);
      if (!mode) throw std::runtime_error("unknown slew mode '" + name + "', expected arc or opensta");
      return *mode;
    };
    if (*delay) {
      delay_options.slews = slew_mode(delay_slews);
      return timing::delay_command(delay_options);
    }
    if (*shift_check) {
      if (!shift_texts.empty()) shift_options.shifts.clear();
      for (const auto& text : shift_texts) shift_options.shifts.push_back(units::parse(text, units::Dimension::voltage));
      shift_options.threshold.current_per_square = units::parse(current_text, units::Dimension::none);
      shift_options.threshold.drain = units::parse(drain_text, units::Dimension::voltage);
      shift_options.threshold.step = units::parse(step_text, units::Dimension::voltage);
      return variation::shift_check_command(shift_options);
    }
    if (*chains) {
      chains_options.slews = slew_mode(chains_slews);
      return chains::chains_command(chains_options);
    }
  } catch (const spice::SetupError& error) {
    std::cerr << "idelcalc: broken simulation setup: " << error.what() << "\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "idelcalc: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
