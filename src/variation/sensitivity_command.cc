#include "variation/sensitivity_command.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <stdexcept>

#include "kits/mismatch_scope.h"
#include "liberty/library.h"
#include "spice/text.h"
#include "spice/runner.h"
#include "variation/full_mismatch.h"

namespace idelcalc::variation {

namespace fs = std::filesystem;

namespace {

using spice::format;

std::string ratio_text(const std::optional<double>& ratio) {
  return ratio ? format("%.2f %%", *ratio * 100) : std::string("none");
}

nlohmann::json combination_json(const Combination& combination) {
  return {{"nominal", combination.nominal},         {"deltas", combination.deltas},
          {"seconds", combination.seconds},         {"independent", combination.independent},
          {"correlated", combination.correlated},   {"mean", combination.mean}};
}

nlohmann::json points_json(const std::vector<PointFigures>& points) {
  nlohmann::json out = nlohmann::json::array();
  for (const auto& figures : points)
    out.push_back({{"name", figures.point.name},
                   {"slew", figures.point.slew},
                   {"load", figures.point.load},
                   {"delay", combination_json(figures.delay)},
                   {"slew_out", combination_json(figures.slew)}});
  return out;
}


}  // namespace

EdgeSummary summarise(const ArcEdge& edge) {
  EdgeSummary summary;
  const PointFigures* middle = edge.find("middle");
  if (!middle) throw std::runtime_error(edge.label() + ": no figures at the middle point");
  summary.middle_independent = spread_ratio(middle->delay.independent, middle->delay.mean);
  summary.middle_correlated = spread_ratio(middle->delay.correlated, middle->delay.mean);
  for (const auto& figures : edge.points) {
    if (figures.point.name == "unseen") continue;
    auto independent = spread_ratio(figures.delay.independent, figures.delay.mean);
    auto correlated = spread_ratio(figures.delay.correlated, figures.delay.mean);
    if (worse_of(summary.largest_independent, independent).which == 1) {
      summary.largest_independent = independent;
      summary.largest_at = format("slew %.4g ps", figures.point.slew * 1e12) + format(", load %.4g fF", figures.point.load * 1e15);
    }
    if (worse_of(summary.largest_correlated, correlated).which == 1) summary.largest_correlated = correlated;
  }
  summary.contributor = largest_contributor(middle->delay.deltas);
  double squares = 0;
  for (double delta : middle->delay.deltas) squares += delta * delta;
  double largest = middle->delay.deltas[summary.contributor];
  summary.contributor_share = squares > 0 ? largest * largest / squares : 0;
  summary.mean_shift = middle->delay.mean - middle->delay.nominal;
  return summary;
}

std::optional<double> value_at_index(const liberty::Table& table, double slew, double load) {
  if (table.axes.size() != 2) return std::nullopt;
  auto index = [](const std::vector<double>& axis, double value) -> std::optional<size_t> {
    for (size_t i = 0; i < axis.size(); ++i)
      if (std::fabs(axis[i] - value) <= 1e-6 * std::fabs(value)) return i;
    return std::nullopt;
  };
  auto first = index(table.axes[0].points, table.axes[0].variable == liberty::Variable::input_slew ? slew : load);
  auto second = index(table.axes[1].points, table.axes[1].variable == liberty::Variable::input_slew ? slew : load);
  if (!first || !second) return std::nullopt;
  return table.at(*first, *second);
}

bool read_back_holds(double written, double deck) {
  if (!std::isfinite(written) || !std::isfinite(deck)) return false;
  return std::fabs(written - deck) <= read_back_limit * std::fabs(deck);
}

int sensitivity_command(const SensitivityCommandOptions& options) {
  auto started = std::chrono::steady_clock::now();
  kits::Kit kit = kits::load_kit(options.kit);
  const kits::Corner& corner = kit.corner(options.corner);
  std::vector<std::string> cells;
  for (const auto& cell : options.cells.empty() ? kit.cells : options.cells)
    if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);

  // an output folder that cannot be made is found before the first deck
  if (!options.out.empty()) {
    std::error_code error;
    fs::create_directories(options.out, error);
    if (error) throw std::runtime_error("--out " + options.out + ": cannot create the folder: " + error.message());
  }

  // what the tables carry, from the kit's mismatch models, and the full-mismatch section, before the first deck
  std::string scope = kits::scope_sentence(kits::mismatch_scope(kit, corner));
  std::string full_mismatch;
  if (!options.full_mismatch.empty()) {
    if (options.report.empty()) throw std::runtime_error("--full-mismatch names a section of the report, so it needs --report");
    full_mismatch = read_section(options.full_mismatch);
  }

  spice::RunnerOptions runner_options;
  runner_options.cache_folder = options.cache_folder;
  runner_options.run_folder = options.run_folder;
  runner_options.jobs = options.jobs;
  runner_options.quiet = options.quiet;
  spice::Runner runner(runner_options);
  std::optional<liberty::Library> library;
  if (!options.library.empty()) library = liberty::read_library(options.library);
  SensitivityOptions method = options.method;
  if (method.points == PointSet::named) {
    if (!library) throw std::runtime_error("a run at the named points needs --library, whose tables it judges");
    method.written = &*library;
  }
  Sensitivity sensitivity(kit, corner, runner, method);
  std::vector<ArcEdge> edges = sensitivity.run(cells);

  int failed = 0, unseen_missed = 0, unseen_judged = 0, read_back_missed = 0, read_back_judged = 0;

  for (const auto& edge : edges) {
    if (!edge.failure.empty()) {
      ++failed;
      std::cout << edge.label() << ": FAILED: " << edge.failure << "\n";
      continue;
    }
    EdgeSummary summary = summarise(edge);
    const PointFigures* middle = edge.find("middle");
    std::cout << edge.label() << ": middle mu " << format("%.3f ps", middle->delay.mean * 1e12) << ", sigma "
              << format("%.4f ps", middle->delay.independent * 1e12) << " independent, "
              << format("%.4f ps", middle->delay.correlated * 1e12) << " correlated; 3 sigma / mu "
              << ratio_text(summary.middle_independent) << " and " << ratio_text(summary.middle_correlated)
              << ", largest " << ratio_text(summary.largest_independent) << " and " << ratio_text(summary.largest_correlated)
              << "; most from " << edge.devices[summary.contributor].name << "\n";

    // the unseen point against the sigma grid of this run, or against the written one
    const PointFigures* unseen = edge.find("unseen");
    if (edge.unseen.size() != 2 || !unseen)
      throw std::runtime_error(edge.label() + ": the unseen point was not judged" +
                               (library ? "" : "; a named run needs --library"));
    for (bool slew : {false, true}) {
      const UnseenCheck& check = edge.unseen[slew];
      ++unseen_judged;
      unseen_missed += !check.holds;
      std::cout << "  unseen point (slew " << format("%.4g ps", unseen->point.slew * 1e12) << ", load "
                << format("%.4g fF", unseen->point.load * 1e15) << ") " << (slew ? "slew" : "delay") << " sigma "
                << format("%.4f ps", check.simulated * 1e12) << ", interpolated " << format("%.4f ps", check.interpolated * 1e12)
                << " on " << edge.grid.slews.size() << " x " << edge.grid.loads.size() << " points"
                << (check.holds ? "" : ", MISSES 5 % or 0.2 ps") << "\n";
    }

    // the named points read back from the written tables
    if (library) {
      const liberty::TimingGroup& group = written_group(*library, edge);
      for (const auto& figures : edge.points) {
        if (figures.point.name.empty() || figures.point.name == "unseen") continue;
        for (bool slew : {false, true}) {
          liberty::Quantity quantity = sigma_table_quantity(edge.output_rise, slew);
          const liberty::Table* written = group.table(quantity);
          std::optional<double> value;
          if (written) value = value_at_index(*written, figures.point.slew, figures.point.load);
          double deck = slew ? figures.slew.independent : figures.delay.independent;
          bool holds = value && read_back_holds(*value, deck);
          ++read_back_judged;
          read_back_missed += !holds;
          if (!holds)
            std::cout << "  read-back " << liberty::group_name(quantity) << " at " << figures.point.name << ": written "
                      << (value ? format("%.5f ps", *value * 1e12) : std::string("nothing at that index"))
                      << ", deck " << format("%.5f ps", deck * 1e12) << ", MISSES 0.1 %\n";
        }
      }
    }
  }

  // a grid run writes every cell whose edges all ran and held at the unseen point; the file of a cell
  // that missed is removed, so that the merge leaves its tables out
  std::vector<std::string> left_out;
  if (options.method.points == PointSet::grid && !options.out.empty()) {
    for (const auto& cell : cells) {
      std::string reason;
      for (const auto& edge : edges) {
        if (edge.cell != cell || !reason.empty()) continue;
        if (!edge.failure.empty()) reason = edge.label() + " failed";
        for (size_t k = 0; k < edge.unseen.size() && reason.empty(); ++k)
          if (!edge.unseen[k].holds)
            reason = edge.label() + (k ? " slew" : " delay") + " sigma at the unseen point " +
                     format("%.4f ps", edge.unseen[k].simulated * 1e12) + ", interpolated " +
                     format("%.4f ps", edge.unseen[k].interpolated * 1e12) + " after " + std::to_string(edge.rounds) +
                     " rounds of points gained";
      }
      fs::path path = fs::path(options.out) / variation_file_name(cell);
      if (!reason.empty()) {
        std::error_code ignored;
        fs::remove(path, ignored);
        left_out.push_back("idelcalc:sensitivity:" + kit.name + "/" + cell + "  " + reason);
        continue;
      }
      std::string written = write_variation(options.out, corner, cell_variation_of(edges, cell), options.written_by, scope);
      std::cout << cell << ": variation tables written to " << written << "\n";
    }
  }
  if (!options.report.empty()) {
    if (options.method.points != PointSet::grid) throw std::runtime_error("--report needs a grid run");
    spice::write_atomic(options.report, sensitivity_report(kit, corner, edges, sensitivity.counts(), runner.counts(), options,
                                                  std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count(),
                                                  scope, full_mismatch));
    std::cout << "report written to " << options.report << "\n";
  }

  // per-cell results, in full
  if (!options.results.empty()) {
    std::map<std::string, nlohmann::json> per_cell;
    for (const auto& edge : edges) {
      nlohmann::json entry = {{"input", edge.input},   {"output", edge.output},   {"when", edge.when},
                              {"sdf_cond", edge.sdf_cond}, {"positive", edge.positive}, {"edge", edge.output_rise ? "rise" : "fall"},
                              {"grid", {{"slews", edge.grid.slews}, {"loads", edge.grid.loads}}},
                              {"kit_grid", {{"slews", edge.kit_grid.slews}, {"loads", edge.kit_grid.loads}}},
                              {"rounds", edge.rounds}};
      for (const auto& check : edge.unseen)
        entry["unseen"].push_back({{"simulated", check.simulated}, {"interpolated", check.interpolated}, {"holds", check.holds}});
      for (const auto& device : edge.devices)
        entry["devices"].push_back({{"name", device.name}, {"kind", device.kind}, {"channel", std::string(1, device.channel)},
                                    {"sigma", device.sigma}});
      if (!edge.failure.empty()) entry["failure"] = edge.failure;
      else {
        entry["points"] = points_json(edge.points);
        entry["gate_points"] = points_json(edge.gate_points);
      }
      per_cell[edge.cell]["edges"].push_back(entry);
    }
    for (auto& [cell, json] : per_cell) {
      json["cell"] = cell;
      json["kit"] = kit.name;
      json["corner"] = corner.name;
      json["step_scale"] = options.method.step_scale;
      spice::write_atomic(fs::path(options.results) / (cell + ".json"), json.dump(1) + "\n");
    }
  }

  const auto& counts = runner.counts();
  const auto& own = sensitivity.counts();
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cout << "sensitivity " << kit.name << " " << corner.name << ": " << own.arc_edges << " arc edges, " << own.points
            << " points, " << own.decks << " decks, " << own.transients << " transients, " << counts.processes
            << " model loads, " << counts.cache_hits << " cache hits, " << format("%.0f", counts.cpu_seconds)
            << " ngspice s, " << format("%.0f", wall) << " s wall at -j " << options.jobs << "\n";
  std::cout << "unseen points: " << unseen_judged - unseen_missed << " of " << unseen_judged << " within 5 % or 0.2 ps\n";
  if (library)
    std::cout << "read-back: " << read_back_judged - read_back_missed << " of " << read_back_judged
              << " named-point sigmas within 0.1 % of " << options.library << "\n";
  for (const auto& row : left_out) std::cout << "left out of the library: " << row << "\n";
  bool pass = failed == 0 && unseen_missed == 0 && read_back_missed == 0;
  std::cout << "sensitivity " << kit.name << ": " << failed << " arc edges failed: " << (pass ? "pass" : "FAIL") << "\n";
  return pass ? 0 : 1;
}

}  // namespace idelcalc::variation
