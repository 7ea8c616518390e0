#include "chains/command.h"

#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>

#include "chains/compare.h"
#include "timing/opensta_input.h"
#include "timing/opensta_report.h"
#include "timing/opensta_run.h"

namespace idelcalc::chains {

namespace fs = std::filesystem;
using timing::Edge;

namespace {

struct LoadedLibrary {
  std::string path;
  timing::Library timing;
  kits::Thresholds thresholds;
};

struct KitSetup {
  kits::Kit kit;
  std::map<std::string, std::unique_ptr<DeckWriter>> writers;  // by library path
};

std::string today() {
  std::time_t now = std::time(nullptr);
  char text[64];
  std::strftime(text, sizeof text, "%Y-%m-%d %H:%M %Z", std::localtime(&now));
  return text;
}

void write_file(const std::string& path, const std::string& text) {
  fs::path parent = fs::path(path).parent_path();
  if (!parent.empty()) fs::create_directories(parent);
  std::string temporary = path + ".tmp";
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + temporary);
  }
  fs::rename(temporary, path);
}

// OpenSTA's path delay and last output slew for both input edges, run as the OpenSTA test runs it
void opensta_figures(const ChainCase& item, const std::string& folder, std::vector<EdgeRow*> rows) {
  const timing::Library& library = *item.library;
  try {
    fs::create_directories(folder);
    std::string verilog = (fs::path(folder) / (item.chain.name + ".v")).string();
    std::string tcl = (fs::path(folder) / (item.chain.name + ".tcl")).string();
    {
      std::ofstream out(verilog);
      timing::write_verilog(out, item.chain, library);
      if (!out) throw timing::ReportError("cannot write " + verilog);
    }
    {
      std::ofstream out(tcl);
      timing::write_tcl(out, item.chain, library, verilog);
      if (!out) throw timing::ReportError("cannot write " + tcl);
    }
    std::string report_path = (fs::path(folder) / "opensta.txt").string();
    auto reports = timing::parse_report(timing::run_opensta(tcl, report_path), report_path, library);
    for (EdgeRow* row : rows) {
      const timing::ReportPath& path = reports.at(row->input_edge);
      std::size_t last = 2 * item.chain.stages.size();
      if (path.pins.size() != last + 2)
        throw timing::ReportError(report_path + ": " + std::to_string(path.pins.size()) + " pins on the path for input " +
                                  timing::edge_name(row->input_edge) + ", the chain has " + std::to_string(last + 2));
      add_opensta(*row, path.arrival, path.pins[last].slew);
    }
  } catch (const std::exception& error) {
    for (EdgeRow* row : rows) row->opensta_failure = error.what();
  }
}

}  // namespace

int chains_command(const ChainsOptions& options) {
  // libraries and cases
  std::vector<std::unique_ptr<LoadedLibrary>> libraries;
  std::vector<std::string> case_files;
  for (const std::string& file : options.files) {
    std::string extension = fs::path(file).extension().string();
    if (extension == ".lib") {
      auto loaded = std::make_unique<LoadedLibrary>();
      loaded->path = file;
      loaded->timing = timing::read_library(file);
      loaded->thresholds = loaded->timing.thresholds();
      libraries.push_back(std::move(loaded));
    } else if (extension == ".chain") {
      case_files.push_back(file);
    } else {
      throw std::runtime_error(file + ": neither a library (.lib) nor a chain case (.chain)");
    }
  }
  if (libraries.empty()) throw std::runtime_error("chains needs a merged library");
  if (case_files.empty()) throw std::runtime_error("chains needs a chain case");

  spice::Runner runner(spice::RunnerOptions{options.cache_folder, options.run_folder, options.jobs, "ngspice", options.quiet});

  // each case on the library and kit corner of its kit
  kits::KitFolder kit_folder = kits::read_kit_folder(options.kits_folder);
  std::map<std::string, KitSetup> setups;
  std::vector<ChainCase> cases;
  cases.reserve(case_files.size());
  for (const std::string& file : case_files) {
    // the calculator's stages point into the chain, so it is read in its final place
    ChainCase& item = cases.emplace_back();
    item.chain = timing::read_chain(file, kit_folder);
    const kits::KitNames& kit = item.chain.kit;
    for (const auto& library : libraries) {
      if (library->timing.name.rfind(kit.library, 0) != 0) continue;
      if (item.library)
        throw timing::CaseError(file, item.chain.kit_line, "kit " + kit.name + " matches both " + item.library->path +
                                                               " and " + library->path);
      item.library = &library->timing;
    }
    if (!item.library)
      throw timing::CaseError(file, item.chain.kit_line, "no " + kit.library + " library among the arguments");
    const LoadedLibrary* loaded = nullptr;
    for (const auto& library : libraries)
      if (&library->timing == item.library) loaded = library.get();

    auto found = setups.find(kit.name);
    if (found == setups.end())
      found = setups.emplace(kit.name, KitSetup{kits::load_kit(kit.description_file), {}}).first;
    KitSetup& setup = found->second;
    auto& writer = setup.writers[loaded->path];
    if (!writer) {
      const kits::Corner* corner = nullptr;
      for (const auto& candidate : setup.kit.corners)
        if (candidate.library_name == item.library->name) corner = &candidate;
      if (!corner)
        throw std::runtime_error(loaded->path + ": library " + item.library->name + " is no corner of " +
                                 setup.kit.description_file);
      writer = std::make_unique<DeckWriter>(setup.kit, *corner, loaded->thresholds, runner.version(),
                                            options.decks_folder);
    }
    item.writer = writer.get();
    for (Edge edge : {Edge::rise, Edge::fall})
      item.paths.push_back(timing::propagate(item.chain, *item.library, edge, options.slews));
  }

  simulate(cases, runner, SimulateOptions{});

  // rows in the bounded mode with the other beside, and OpenSTA for the report
  timing::SlewMode other = options.slews == timing::SlewMode::arc ? timing::SlewMode::opensta : timing::SlewMode::arc;
  std::vector<EdgeRow> rows;
  for (const ChainCase& item : cases)
    for (std::size_t index = 0; index < item.paths.size(); ++index) {
      Measured measured = item.measured[index];
      if (!item.failure.empty()) {
        measured = Measured{};
        measured.failure = item.failure;
      }
      const timing::PathResult& path = item.paths[index];
      EdgeRow& row = rows.emplace_back(judge(item.chain.name, item.chain.kit.name, path, measured));
      add_beside(row, timing::propagate(item.chain, *item.library, path.input_edge, other));
    }
  for (std::size_t c = 0; c < cases.size(); ++c)
    if (!rows[2 * c].pass || !rows[2 * c + 1].pass) {
      std::string kept = cases[c].deck.text.empty() ? "" : runner.keep(cases[c].deck);
      rows[2 * c].deck = rows[2 * c + 1].deck = kept;
    }
  if (!options.report.empty())
    for (std::size_t c = 0; c < cases.size(); ++c)
      opensta_figures(cases[c], (fs::path(options.run_folder) / "opensta" / cases[c].chain.name).string(),
                      {&rows[2 * c], &rows[2 * c + 1]});

  print_rows(std::cout, rows);
  bool failed = false;
  for (const EdgeRow& row : rows) failed = failed || !row.pass || !row.opensta_failure.empty();
  for (const EdgeRow& row : rows)
    if (!row.opensta_failure.empty())
      std::cerr << row.case_name << " input " << timing::edge_name(row.input_edge) << ": OpenSTA: " << row.opensta_failure
                << "\n";

  const auto& counts = runner.counts();
  if (!options.report.empty()) {
    RunNote note;
    note.command = options.command;
    note.date = today();
    note.commit = options.commit.empty() ? "not named" : options.commit;
    for (const auto& library : libraries) note.libraries.push_back(library->path);
    note.ngspice = runner.version();
    note.decks = counts.decks;
    note.cache_hits = counts.cache_hits;
    for (const ChainCase& item : cases) note.ngspice_seconds += item.ngspice_seconds;
    std::ostringstream text;
    write_report(text, rows, note);
    write_file(options.report, text.str());
    std::cout << "report written to " << options.report << "\n";
  }
  int passed = 0;
  for (const EdgeRow& row : rows) passed += row.pass ? 1 : 0;
  std::cout << "chains: " << passed << " of " << rows.size() << " case edges within " << 100 * spice_bound
            << " % of ngspice in the " << timing::slew_mode_name(options.slews) << " slew mode; decks " << counts.decks
            << ", cache hits " << counts.cache_hits
            << ", ngspice seconds of this run "
            << counts.cpu_seconds << "\n";
  return failed ? 1 : 0;
}

}  // namespace idelcalc::chains
