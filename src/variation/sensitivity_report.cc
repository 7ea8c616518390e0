#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <sstream>

#include "spice/text.h"
#include "variation/full_mismatch.h"
#include "variation/sensitivity_command.h"

namespace idelcalc::variation {

namespace {

using spice::format;

std::string percent(const std::optional<double>& ratio) { return ratio ? format("%.2f %%", *ratio * 100) : "none"; }

// the rise and fall edges of one arc and side state
struct ArcRow {
  const ArcEdge* rise = nullptr;
  const ArcEdge* fall = nullptr;
};

std::string cell_name(const kits::Kit& kit, const std::string& cell) {
  return cell.compare(0, kit.cell_prefix.size(), kit.cell_prefix) == 0 ? cell.substr(kit.cell_prefix.size()) : cell;
}

}  // namespace

std::string sensitivity_report(const kits::Kit& kit, const kits::Corner& corner, const std::vector<ArcEdge>& edges,
                               const SensitivityCounts& counts, const spice::RunnerCounts& runs,
                               const SensitivityCommandOptions& options, double wall_seconds, const std::string& scope,
                               const std::string& full_mismatch) {
  std::vector<ArcRow> rows;
  for (const auto& edge : edges) {
    auto found = std::find_if(rows.begin(), rows.end(), [&](const ArcRow& row) {
      const ArcEdge* other = row.rise ? row.rise : row.fall;
      return other->cell == edge.cell && other->pair == edge.pair && other->state == edge.state;
    });
    if (found == rows.end()) {
      rows.push_back({});
      found = rows.end() - 1;
    }
    (edge.output_rise ? found->rise : found->fall) = &edge;
  }

  std::ostringstream out;
  out << "# Threshold sensitivity of " << kit.name << "\n\n"
      << "Every arc, side state and output edge of the kit's cells was simulated at every point of the kit's own index "
         "grid, once at nominal and once with each transistor's threshold moved by plus and by minus its sigma through "
         "the model's `delvto`, all in one ngspice process per deck. Each device's sigma is the one that "
         "the device threshold sigma report gives for its size. The change of device i is "
         "Δ_i = (d(+σ_i) − d(−σ_i)) / 2. The independent sigma is the root-sum-square of the Δ_i, the correlated sigma "
         "is the magnitude of their sum (every algebraic threshold moving together), and μ is the nominal delay plus "
         "the sum of the second-order shifts (d(+σ_i) + d(−σ_i)) / 2 − d_0. A ratio 3σ/μ is taken only where μ is at "
         "least 10 ps. At the decks' step the summed second-order shift can be off by a few tenths of a picosecond "
         "(the review of the sensitivity step, finding T1), so the mean shift column carries that error and no "
         "mean shift is written to the variation files.\n\n"
      << scope
      << (full_mismatch.empty() ? "" : " The last section sets a Monte Carlo of the kit's full mismatch model beside "
                                       "the written sigma on a few arcs.")
      << "\n\n"
      << "This report was written by `" << options.command << "` on " << spice::today() << " at commit "
      << (options.commit.empty() ? std::string("(not given)") : options.commit) << ", corner " << corner.name
      << ", with time steps " << format("%g", options.method.step_scale) << " times those of the tables. The run held "
      << counts.arc_edges << " arc edges, " << counts.points << " points, " << counts.decks << " decks, "
      << counts.transients << " transients. Of all its decks, the truth-table decks included, ngspice ran "
      << runs.processes << ", taking " << format("%.0f", runs.cpu_seconds) << " s of its own elapsed time, and "
      << runs.cache_hits << " came from the simulation cache of earlier runs. This run took "
      << format("%.0f", wall_seconds) << " s of wall time at -j " << options.jobs << ".\n\n";

  // the kit's cells that this run left out
  std::vector<std::string> not_run;
  for (const auto& cell : kit.cells)
    if (std::none_of(edges.begin(), edges.end(), [&](const ArcEdge& edge) { return edge.cell == cell; }))
      not_run.push_back(cell_name(kit, cell));
  if (!not_run.empty()) {
    out << "This run did not cover";
    for (size_t i = 0; i < not_run.size(); ++i)
      out << (i == 0 ? " " : i + 1 == not_run.size() ? " and " : ", ") << not_run[i];
    out << " of the kit's list. " << (not_run.size() == 1 ? "That cell has" : "Those cells have")
        << " no variation tables from this run.\n\n";
  }

  int failed = 0;
  for (const auto& edge : edges) failed += !edge.failure.empty();
  if (failed) {
    out << "## Failed edges\n\n"
        << "A cell with a failed edge has no variation file and stands on the pending list by name.\n\n";
    for (const auto& edge : edges)
      if (!edge.failure.empty()) out << "- " << edge.label() << ": " << edge.failure << "\n";
    out << "\n";
  }

  // per arc, the worse of rise and fall at the middle of the kit grid
  out << "## Arcs\n\n"
      << "The ratios are of delay. The first two columns are at the middle of the kit grid (the middle index of both "
         "axes), for the worse of rise and fall by the independent ratio; the next two are the largest over every grid "
         "point and both edges. The largest contributor is the device of the largest |Δ_i| at the middle point of the "
         "worse edge, with its share of the independent variance. The last column gives the independent sigma of delay "
         "at the middle point through `delvto` and through gate sources in series with the gates (the specification's "
         "own model of a shift), rise and then fall.\n\n"
      << "| Cell | Arc | When | Worse edge | 3σ/μ independent | 3σ/μ correlated | Largest independent | Largest "
         "correlated | Largest contributor | Mean shift (ps) | σ by delvto and by gate source (ps) |\n"
      << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  struct Ranked {
    std::string name;
    double ratio;
  };
  std::vector<Ranked> ranked;
  for (const auto& row : rows) {
    if (!row.rise || !row.fall || !row.rise->failure.empty() || !row.fall->failure.empty()) continue;
    EdgeSummary rise = summarise(*row.rise), fall = summarise(*row.fall);
    Worse middle = worse_of(rise.middle_independent, fall.middle_independent);
    const ArcEdge& worse_edge = middle.which == 1 ? *row.fall : *row.rise;
    const EdgeSummary& worse = middle.which == 1 ? fall : rise;
    std::optional<double> correlated = middle.which == 1 ? fall.middle_correlated : rise.middle_correlated;
    auto gate_figures = [](const ArcEdge& edge) {
      const PointFigures* gate = edge.find("middle", true);
      const PointFigures* delvto = edge.find("middle");
      if (!gate || !delvto) return std::string("not run");
      return format("%.3f", delvto->delay.independent * 1e12) + " and " + format("%.3f", gate->delay.independent * 1e12);
    };
    std::string arc = row.rise->input + " to " + row.rise->output;
    out << "| " << cell_name(kit, row.rise->cell) << " | " << arc << " | "
        << (row.rise->when.empty() ? "" : "`" + row.rise->when + "`") << " | "
        << (middle.which < 0 ? "none" : worse_edge.output_rise ? "rise" : "fall") << " | " << percent(middle.ratio)
        << " | " << percent(correlated) << " | "
        << percent(worse_of(rise.largest_independent, fall.largest_independent).ratio) << " | "
        << percent(worse_of(rise.largest_correlated, fall.largest_correlated).ratio) << " | "
        << worse_edge.devices[worse.contributor].name << " (" << worse_edge.devices[worse.contributor].kind << ", "
        << format("%.0f %%", worse.contributor_share * 100) << ") | " << format("%+.3f", worse.mean_shift * 1e12)
        << " | " << gate_figures(*row.rise) << "; " << gate_figures(*row.fall) << " |\n";
    if (middle.ratio)
      ranked.push_back({cell_name(kit, row.rise->cell) + " " + arc + (row.rise->when.empty() ? "" : " when " + row.rise->when) +
                            (worse_edge.output_rise ? " rise" : " fall"),
                        *middle.ratio});
  }

  // the extremes
  std::stable_sort(ranked.begin(), ranked.end(), [](const Ranked& a, const Ranked& b) { return a.ratio > b.ratio; });
  out << "\n## Extremes\n\n"
      << "Of the independent 3σ/μ at the middle point, the worse edge of each arc and side state:\n\n"
      << "| Rank | Arc | 3σ/μ |\n|---|---|---|\n";
  // each arc once: the larger half up to three, the rest up to three
  size_t largest = std::min<size_t>(3, (ranked.size() + 1) / 2);
  size_t smallest = std::min<size_t>(3, ranked.size() - largest);
  for (size_t i = 0; i < largest; ++i)
    out << "| largest " << i + 1 << " | " << ranked[i].name << " | " << format("%.2f %%", ranked[i].ratio * 100) << " |\n";
  for (size_t i = 0; i < smallest; ++i) {
    const Ranked& entry = ranked[ranked.size() - 1 - i];
    out << "| smallest " << i + 1 << " | " << entry.name << " | " << format("%.2f %%", entry.ratio * 100) << " |\n";
  }

  // the unseen points
  out << "\n## Points between grid points\n\n"
      << "At the midpoints of the intervals just above the middle index of both axes, the deck's independent sigma is "
         "compared with the interpolated table, within 5 % or 0.2 ps. Where any edge of an arc misses, that point's "
         "slew and load join the arc's sigma grid and the new unseen point is judged, for at most "
      << kit.method.refinement_rounds << " rounds. Arcs that needed no point are not listed.\n\n"
      << "| Cell | Edge | Sigma grid | Rounds | Delay sigma, simulated and interpolated (ps) | Slew sigma, simulated and "
         "interpolated (ps) | Holds |\n|---|---|---|---|---|---|---|\n";
  int held = 0, gained = 0, missed = 0;
  for (const auto& edge : edges) {
    if (!edge.failure.empty() || edge.unseen.size() != 2) continue;
    bool holds = edge.unseen[0].holds && edge.unseen[1].holds;
    held += holds;
    missed += !holds;
    if (edge.rounds == 0 && holds) continue;
    gained += edge.rounds > 0;
    out << "| " << cell_name(kit, edge.cell) << " | " << edge.input << " to " << edge.output
        << (edge.when.empty() ? "" : " when `" + edge.when + "`") << (edge.output_rise ? " rise" : " fall") << " | "
        << edge.grid.slews.size() << " x " << edge.grid.loads.size() << " | " << edge.rounds << " | "
        << format("%.4f", edge.unseen[0].simulated * 1e12) << ", " << format("%.4f", edge.unseen[0].interpolated * 1e12)
        << " | " << format("%.4f", edge.unseen[1].simulated * 1e12) << ", "
        << format("%.4f", edge.unseen[1].interpolated * 1e12) << " | " << (holds ? "yes" : "no") << " |\n";
  }
  out << "\n" << held << " edges hold at their unseen point and " << missed << " miss; " << gained
      << " edges gained points on their sigma grid.\n";
  return full_mismatch.empty() ? out.str() : with_section(out.str(), full_mismatch);
}

}  // namespace idelcalc::variation
