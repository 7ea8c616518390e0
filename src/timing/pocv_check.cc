#include "timing/pocv_check.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>

#include "spice/text.h"
#include "timing/opensta_compare.h"
#include "timing/opensta_input.h"
#include "timing/opensta_run.h"

namespace idelcalc::timing {

namespace fs = std::filesystem;

namespace {

double relative(double calculator, double opensta) {
  if (opensta == 0) return calculator == 0 ? 0 : std::numeric_limits<double>::infinity();
  return std::fabs(calculator - opensta) / std::fabs(opensta);
}

void write_file(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

std::string percent(double error) { return spice::formatted("%.4f", 100 * error) + " %"; }

std::string picoseconds(double seconds) { return spice::fixed(seconds * 1e12, 4); }

std::string right(const std::string& text, std::size_t width) {
  return text.size() < width ? std::string(width - text.size(), ' ') + text : text;
}

}  // namespace

PocvReports parse_pocv_report(const std::string& text, const std::string& source, const Library& library) {
  std::istringstream in(text);
  std::size_t offset = 0, marker = std::string::npos;
  int line = 0, marker_line = 0;
  for (std::string row; std::getline(in, row);) {
    ++line;
    if (row == pocv_marker) {
      if (marker != std::string::npos)
        throw ReportError(source + ":" + std::to_string(line) + ": second line '" + pocv_marker + "'");
      marker = offset;
      marker_line = line;
    }
    offset += row.size() + 1;
  }
  if (marker == std::string::npos) throw ReportError(source + ": no line '" + std::string(pocv_marker) + "'");

  PocvReports reports;
  std::size_t after = std::min(text.size(), marker + std::string(pocv_marker).size() + 1);
  reports.mean = parse_report(text.substr(0, marker), source, library);
  reports.one_sigma = parse_report(text.substr(after), source, library, marker_line + 1);
  return reports;
}

std::vector<SigmaCheck> compare_sigma(const Chain& chain, const PathResult& path, const ReportPath& mean,
                                      const ReportPath& one_sigma) {
  auto error = [&](const std::string& reason) {
    return ReportError(chain.file + ": input " + edge_name(path.input_edge) + ": " + reason);
  };

  // both passes follow the chain's pins and edges
  compare(chain, path, mean);
  compare(chain, path, one_sigma);
  for (std::size_t i = 0; i < path.stages.size(); ++i) {
    const StageResult& stage = path.stages[i];
    if (!stage.variation)
      throw error("stage " + std::to_string(i + 1) + ": the timing group at line " +
                  std::to_string(stage.arc.group->line) + " of " + stage.cell->name +
                  " holds no ocv sigma and mean shift of its output edge, so the check cannot run");
  }

  std::vector<SigmaCheck> checks;
  double variance = 0;
  for (std::size_t i = 0; i < path.stages.size(); ++i) {
    double sigma = path.stages[i].variation->sigma;
    variance += sigma * sigma;
    std::size_t output = 2 * i + 2;
    double opensta = one_sigma.pins[output].time - mean.pins[output].time;
    double calculator = std::sqrt(variance);
    checks.push_back({static_cast<int>(i + 1), calculator, opensta, relative(calculator, opensta)});
  }
  double opensta = one_sigma.arrival - mean.arrival;
  double calculator = path.variation->sigma;
  checks.push_back({0, calculator, opensta, relative(calculator, opensta)});
  return checks;
}

std::vector<SigmaCheck> sigma_misses(const std::vector<SigmaCheck>& checks) {
  std::vector<SigmaCheck> beyond;
  for (const SigmaCheck& check : checks)
    if (!(check.error <= sigma_bound)) beyond.push_back(check);
  return beyond;
}

int pocv_check_command(const PocvOptions& options) {
  if (options.chains.empty()) throw std::runtime_error("pocv-check needs a chain case");
  Library library = read_library(options.library);
  kits::KitFolder kits = kits::read_kit_folder(options.kits_folder);

  int checked = 0, missed = 0, failed = 0;
  for (const std::string& file : options.chains) {
    Chain chain = read_chain(file, kits);
    fs::path folder = fs::path(options.run_folder) / chain.name;
    fs::create_directories(folder);
    std::string verilog = (folder / (chain.name + ".v")).string();
    std::string tcl = (folder / (chain.name + ".tcl")).string();
    std::string report = (folder / "opensta.txt").string();
    std::ostringstream netlist, script;
    write_verilog(netlist, chain, library);
    write_pocv_tcl(script, chain, library, verilog);
    write_file(verilog, netlist.str());
    write_file(tcl, script.str());

    std::cout << "chain " << chain.file << ", library " << library.path << ", OpenSTA " << report << "\n";
    PocvReports reports;
    try {
      reports = parse_pocv_report(run_opensta(tcl, report, options.tool), report, library);
    } catch (const ReportError& reason) {
      std::cerr << "idelcalc: " << reason.what() << "\n";
      ++failed;
      continue;
    }

    for (Edge edge : {Edge::rise, Edge::fall}) {
      std::vector<SigmaCheck> checks;
      try {
        PathResult path = propagate(chain, library, edge, SlewMode::opensta);
        checks = compare_sigma(chain, path, reports.mean.at(edge), reports.one_sigma.at(edge));
      } catch (const std::exception& reason) {
        std::cerr << "idelcalc: " << reason.what() << "\n";
        ++failed;
        continue;
      }
      std::cout << "input " << edge_name(edge) << "\n"
                << "  stage  calculator sigma (ps)  OpenSTA sigma (ps)  error\n";
      for (const SigmaCheck& check : checks)
        std::cout << "  " << right(check.stage ? std::to_string(check.stage) : "path", 5) << "  "
                  << right(picoseconds(check.calculator), 21) << "  " << right(picoseconds(check.opensta), 18) << "  "
                  << percent(check.error) << "\n";
      std::cout.flush();
      checked += static_cast<int>(checks.size());
      for (const SigmaCheck& check : sigma_misses(checks)) {
        ++missed;
        std::cerr << "idelcalc: " << chain.file << " input " << edge_name(edge) << " "
                  << (check.stage ? "stage " + std::to_string(check.stage) : std::string("path")) << ": sigma "
                  << picoseconds(check.calculator) << " ps against OpenSTA's " << picoseconds(check.opensta)
                  << " ps, " << percent(check.error) << " past " << percent(sigma_bound) << "\n";
      }
    }
  }
  std::cout << "pocv-check: " << checked - missed << " of " << checked << " sigmas within " << percent(sigma_bound)
            << " of OpenSTA's, " << failed << " paths could not be checked\n";
  return missed + failed == 0 ? 0 : 1;
}

}  // namespace idelcalc::timing
