#include "chains/compare.h"

#include <cmath>
#include <cstdio>
#include <limits>
#include <ostream>
#include <stdexcept>

#include "spice/text.h"

namespace idelcalc::chains {

using timing::Edge;

namespace {

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f", seconds * 1e12);
  return text;
}

std::string percent(double error) {
  if (std::isnan(error)) return "n/a";
  char text[32];
  std::snprintf(text, sizeof text, "%.2f %%", 100 * error);
  return text;
}

std::string signed_percent(double value, double reference) {
  if (!std::isfinite(value) || !std::isfinite(reference) || reference == 0) return "n/a";
  char text[32];
  std::snprintf(text, sizeof text, "%+.2f %%", 100 * (value - reference) / std::fabs(reference));
  return text;
}

template <typename Error>
const EdgeRow* worst(const std::vector<EdgeRow>& rows, Error error) {
  const EdgeRow* found = nullptr;
  for (const EdgeRow& row : rows) {
    if (!row.spice.ok) continue;
    double value = error(row);
    if (!found || value > error(*found) || (std::isnan(value) && !std::isnan(error(*found)))) found = &row;
  }
  return found;
}

std::string mode_heading(timing::SlewMode mode) { return mode == timing::SlewMode::arc ? "Arc mode" : "OpenSTA mode"; }

std::string stage_arc(const timing::StageResult& stage) {
  return stage.stage->input + " " + timing::edge_name(stage.input_edge) + " to " + stage.stage->output + " " +
         timing::edge_name(stage.arc.output_edge);
}

StageFigures stage_figures(const timing::StageResult& stage) {
  StageFigures figures;
  figures.delay = stage.delay;
  figures.output_slew = stage.output_slew;
  figures.slew_from = stage.slew_source.pin + " " + timing::edge_name(stage.slew_source.edge) +
                      (stage.slew_source.group ? ", line " + std::to_string(stage.slew_source.group->line) : "");
  return figures;
}

ModeFigures mode_figures(const timing::PathResult& path, const Measured& spice) {
  ModeFigures figures;
  figures.mode = path.mode;
  figures.delay = path.delay;
  figures.slew = path.stages.empty() ? std::numeric_limits<double>::quiet_NaN() : path.stages.back().output_slew;
  double none = std::numeric_limits<double>::quiet_NaN();
  figures.delay_error = spice.ok ? relative_error(figures.delay, spice.delay) : none;
  figures.slew_error = spice.ok ? relative_error(figures.slew, spice.slew) : none;
  return figures;
}

bool beside_past(const EdgeRow& row) { return row.spice.ok && row.beside && !within_bound(row.beside->delay_error); }

}  // namespace

double relative_error(double value, double reference) {
  if (!std::isfinite(value) || !std::isfinite(reference)) return std::numeric_limits<double>::quiet_NaN();
  if (reference == 0) return value == 0 ? 0 : std::numeric_limits<double>::infinity();
  return std::fabs(value - reference) / std::fabs(reference);
}

bool within_bound(double error) { return error <= spice_bound; }

EdgeRow judge(const std::string& case_name, const std::string& kit, const timing::PathResult& path,
              const Measured& spice) {
  EdgeRow row;
  row.case_name = case_name;
  row.kit = kit;
  row.input_edge = path.input_edge;
  row.spice = spice;
  row.bounded.mode = path.mode;
  if (path.stages.empty()) {
    row.reason = "the calculator timed no stage";
    return row;
  }
  row.output_edge = path.stages.back().arc.output_edge;
  bool staged = spice.ok && spice.stage_delays.size() == path.stages.size() && spice.stage_slews.size() == path.stages.size();
  for (std::size_t k = 0; k < path.stages.size(); ++k) {
    StageRow figures;
    figures.cell = path.stages[k].cell->name;
    figures.arc = stage_arc(path.stages[k]);
    figures.spice_delay = staged ? spice.stage_delays[k] : std::numeric_limits<double>::quiet_NaN();
    figures.spice_slew = staged ? spice.stage_slews[k] : std::numeric_limits<double>::quiet_NaN();
    figures.bounded = stage_figures(path.stages[k]);
    row.stages.push_back(figures);
  }
  if (!spice.ok || !staged) {
    row.reason = !spice.ok ? (spice.failure.empty() ? "no ngspice measure" : spice.failure)
                           : "ngspice measured " + std::to_string(spice.stage_delays.size()) + " stages of " +
                                 std::to_string(path.stages.size());
    row.spice.ok = false;
  }
  row.bounded = mode_figures(path, row.spice);
  if (!row.spice.ok) return row;

  // the path delay alone decides; the slew error is reported
  row.pass = within_bound(row.bounded.delay_error);
  if (!row.pass)
    row.reason = "path delay off by " + percent(row.bounded.delay_error) + " in the " +
                 timing::slew_mode_name(path.mode) + " slew mode";
  return row;
}

void add_beside(EdgeRow& row, const timing::PathResult& path) {
  if (path.mode == row.bounded.mode)
    throw std::logic_error(row.case_name + ": the " + timing::slew_mode_name(path.mode) + " mode is already the row's");
  if (path.input_edge != row.input_edge || path.stages.size() != row.stages.size())
    throw std::logic_error(row.case_name + ": the path in the " + timing::slew_mode_name(path.mode) +
                           " mode is not the row's case and edge");
  for (std::size_t k = 0; k < path.stages.size(); ++k) {
    if (stage_arc(path.stages[k]) != row.stages[k].arc)
      throw std::logic_error(row.case_name + ": stage " + std::to_string(k + 1) + " is " + stage_arc(path.stages[k]) +
                             " in the " + timing::slew_mode_name(path.mode) + " mode, " + row.stages[k].arc +
                             " in the other");
    row.stages[k].beside = stage_figures(path.stages[k]);
  }
  row.beside = mode_figures(path, row.spice);
}

void add_opensta(EdgeRow& row, double delay, double slew) {
  row.opensta_delay = delay;
  row.opensta_slew = slew;
}

const EdgeRow* worst_delay(const std::vector<EdgeRow>& rows) {
  return worst(rows, [](const EdgeRow& row) { return row.bounded.delay_error; });
}

const EdgeRow* worst_slew(const std::vector<EdgeRow>& rows) {
  return worst(rows, [](const EdgeRow& row) { return row.bounded.slew_error; });
}

const EdgeRow* worst_beside_delay(const std::vector<EdgeRow>& rows) {
  const EdgeRow* found = worst(rows, [](const EdgeRow& row) {
    return row.beside ? row.beside->delay_error : -std::numeric_limits<double>::infinity();
  });
  return found && found->beside ? found : nullptr;
}

void print_rows(std::ostream& out, const std::vector<EdgeRow>& rows) {
  auto figures = [](const ModeFigures& mode, const Measured& spice, double ModeFigures::*value) {
    return timing::slew_mode_name(mode.mode) + " " + picoseconds(mode.*value) + " ps (" +
           signed_percent(mode.*value, value == &ModeFigures::delay ? spice.delay : spice.slew) + ")";
  };
  for (const EdgeRow& row : rows) {
    out << row.case_name << " input " << timing::edge_name(row.input_edge) << ": ";
    if (!row.spice.ok) {
      out << "FAIL, " << row.reason << (row.deck.empty() ? "" : ", deck kept as " + row.deck) << "\n";
      continue;
    }
    out << "path delay ngspice " << picoseconds(row.spice.delay) << " ps, "
        << figures(row.bounded, row.spice, &ModeFigures::delay);
    if (row.beside) out << ", " << figures(*row.beside, row.spice, &ModeFigures::delay);
    out << "; output slew ngspice " << picoseconds(row.spice.slew) << " ps, "
        << figures(row.bounded, row.spice, &ModeFigures::slew);
    if (row.beside) out << ", " << figures(*row.beside, row.spice, &ModeFigures::slew);
    if (row.opensta_delay)
      out << "; OpenSTA " << picoseconds(*row.opensta_delay) << " ps, " << picoseconds(*row.opensta_slew) << " ps";
    out << (row.pass ? ", pass" : ", FAIL, " + row.reason + (row.deck.empty() ? "" : ", deck kept as " + row.deck))
        << "\n";
    if (row.pass && !beside_past(row)) continue;
    for (std::size_t k = 0; k < row.stages.size(); ++k) {
      const StageRow& stage = row.stages[k];
      out << "  stage " << k + 1 << " " << stage.cell << " " << stage.arc << ": ngspice delay "
          << picoseconds(stage.spice_delay) << " ps, slew " << picoseconds(stage.spice_slew) << " ps; "
          << timing::slew_mode_name(row.bounded.mode) << " delay " << picoseconds(stage.bounded.delay) << " ps, slew "
          << picoseconds(stage.bounded.output_slew) << " ps";
      if (stage.beside && row.beside)
        out << "; " << timing::slew_mode_name(row.beside->mode) << " delay " << picoseconds(stage.beside->delay)
            << " ps, slew " << picoseconds(stage.beside->output_slew) << " ps from " << stage.beside->slew_from;
      out << "\n";
    }
  }
}

void write_report(std::ostream& out, const std::vector<EdgeRow>& rows, const RunNote& note) {
  int passed = 0;
  for (const EdgeRow& row : rows) passed += row.pass ? 1 : 0;
  timing::SlewMode bounded = rows.empty() ? timing::SlewMode::arc : rows.front().bounded.mode;
  std::optional<timing::SlewMode> beside;
  for (const EdgeRow& row : rows)
    if (row.beside) beside = row.beside->mode;
  std::string bounded_heading = mode_heading(bounded);
  std::string beside_heading = beside ? mode_heading(*beside) : "Other mode";

  out << "# Chain cases against ngspice\n\n";
  out << "Written on " << note.date << " by the command below, on the merged libraries of commit " << note.commit
      << " (";
  for (std::size_t i = 0; i < note.libraries.size(); ++i) out << (i ? ", " : "") << "`" << note.libraries[i] << "`";
  out << ").\n\n```\n" << note.command << "\n```\n\n";
  out << "Each case was simulated at transistor level in " << note.ngspice
      << ", one deck a case with both input edges, from `decks/chain.sp`: the kit's subckts, one instance a stage, "
         "each stage's lumped load as a capacitor and the next stage's transistors as the only pin load, the side "
         "pins at their levels and an ideal ramp at the chain input whose time between the library's slew "
         "thresholds is the case's slew times the slew derate. The step is that of the arc decks, and the sharpest "
         "stage output of a run decides its finer rerun.\n\n";
  out << "The calculator timed each case in both slew modes. In the arc mode the slew that leaves a stage is the "
         "chosen timing group's own. In the opensta mode it is the largest slew of every arc into the pin, as "
         "OpenSTA 3.1 carries it. A case and edge passes when the path delay of the "
      << timing::slew_mode_name(bounded) << " mode differs from ngspice's by at most " << percent(spice_bound)
      << " of the ngspice path delay, the specification's bound. ";
  if (beside)
    out << "The " << timing::slew_mode_name(*beside) << " mode's error is given beside it and decides nothing. ";
  out << "The output slew is the last stage's, and its error is relative to ngspice's slew. Slews are reported "
         "and not bounded. OpenSTA's figures are from `report_checks` on the same library and chain. Errors are "
         "signed and relative to ngspice. The "
      << note.decks << " decks took " << spice::fixed(note.ngspice_seconds, 1) << " s of ngspice time; " << note.cache_hits
      << " of them were read from the cache, which holds the output of an earlier run of the same deck text.\n\n";
  out << passed << " of " << rows.size() << " case edges pass.\n\n";

  auto verdict = [](const EdgeRow& row) {
    if (!row.spice.ok) return "failed";
    return row.pass ? "yes" : "no";
  };
  auto beside_value = [](const EdgeRow& row, double ModeFigures::*value) {
    return row.beside ? picoseconds((*row.beside).*value) : std::string("not timed");
  };
  auto beside_error = [](const EdgeRow& row, double ModeFigures::*value, double reference) {
    return row.spice.ok && row.beside ? signed_percent((*row.beside).*value, reference) : std::string("n/a");
  };

  out << "## Path delay\n\n";
  out << "| Case | Input | Output | ngspice (ps) | " << bounded_heading << " (ps) | " << bounded_heading << " error | "
      << beside_heading << " (ps) | " << beside_heading << " error | OpenSTA (ps) | Within bound |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const EdgeRow& row : rows) {
    out << "| " << row.case_name << " | " << timing::edge_name(row.input_edge) << " | "
        << timing::edge_name(row.output_edge) << " | " << (row.spice.ok ? picoseconds(row.spice.delay) : "failed")
        << " | " << picoseconds(row.bounded.delay) << " | "
        << (row.spice.ok ? signed_percent(row.bounded.delay, row.spice.delay) : "n/a") << " | "
        << beside_value(row, &ModeFigures::delay) << " | " << beside_error(row, &ModeFigures::delay, row.spice.delay)
        << " | " << (row.opensta_delay ? picoseconds(*row.opensta_delay) : "not run") << " | " << verdict(row)
        << " |\n";
  }

  out << "\n## Output slew\n\nSlews are reported and not bounded.\n\n";
  out << "| Case | Input | Output | ngspice (ps) | " << bounded_heading << " (ps) | " << bounded_heading << " error | "
      << beside_heading << " (ps) | " << beside_heading << " error | OpenSTA (ps) |\n";
  out << "|---|---|---|---|---|---|---|---|---|\n";
  for (const EdgeRow& row : rows) {
    out << "| " << row.case_name << " | " << timing::edge_name(row.input_edge) << " | "
        << timing::edge_name(row.output_edge) << " | " << (row.spice.ok ? picoseconds(row.spice.slew) : "failed")
        << " | " << picoseconds(row.bounded.slew) << " | "
        << (row.spice.ok ? signed_percent(row.bounded.slew, row.spice.slew) : "n/a") << " | "
        << beside_value(row, &ModeFigures::slew) << " | " << beside_error(row, &ModeFigures::slew, row.spice.slew)
        << " | " << (row.opensta_slew ? picoseconds(*row.opensta_slew) : "not run") << " |\n";
  }

  const EdgeRow* delay = worst_delay(rows);
  const EdgeRow* slew = worst_slew(rows);
  const EdgeRow* beside_delay = worst_beside_delay(rows);
  auto where = [](const EdgeRow& row) { return row.case_name + ", input " + timing::edge_name(row.input_edge); };
  if (delay && slew) {
    out << "\nThe largest path delay error is " << percent(delay->bounded.delay_error) << " in the "
        << timing::slew_mode_name(bounded) << " mode (" << where(*delay) << ")";
    if (beside_delay)
      out << " and " << percent(beside_delay->beside->delay_error) << " in the "
          << timing::slew_mode_name(beside_delay->beside->mode) << " mode (" << where(*beside_delay) << ")";
    out << ". The largest output slew error of the " << timing::slew_mode_name(bounded) << " mode is "
        << percent(slew->bounded.slew_error) << " of ngspice's slew (" << where(*slew) << ").\n";
  }

  bool failed = false;
  for (const EdgeRow& row : rows) failed = failed || !row.pass || !row.opensta_failure.empty();
  if (failed) {
    out << "\n## Failures\n\n";
    for (const EdgeRow& row : rows) {
      if (!row.pass)
        out << "- " << row.case_name << ", input " << timing::edge_name(row.input_edge) << ": " << row.reason
            << (row.deck.empty() ? "" : ", deck kept as `" + row.deck + "`") << "\n";
      if (!row.opensta_failure.empty())
        out << "- " << row.case_name << ", input " << timing::edge_name(row.input_edge)
            << ", OpenSTA: " << row.opensta_failure << "\n";
    }
  }

  // the stages behind each measured miss of either mode
  bool staged = false;
  for (const EdgeRow& row : rows) {
    if (!row.spice.ok || (row.pass && !beside_past(row))) continue;
    if (!staged)
      out << "\n## Stages past the bound\n\nEvery case edge whose path delay misses the bound in either mode is "
             "listed stage by stage. The slew of a mode is the one it carries to the next stage. The last column "
             "names the pin, edge and line in the merged library of the group that set the opensta mode's slew.\n";
    staged = true;
    std::string first = mode_heading(row.bounded.mode);
    std::string second = row.beside ? mode_heading(row.beside->mode) : beside_heading;
    out << "\n### " << row.case_name << ", input " << timing::edge_name(row.input_edge) << "\n\n";
    out << "| Stage | Cell | Arc | ngspice delay (ps) | " << first << " delay (ps) | " << second
        << " delay (ps) | ngspice slew (ps) | " << first << " slew (ps) | " << second << " slew (ps) | Slew from |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (std::size_t k = 0; k < row.stages.size(); ++k) {
      const StageRow& stage = row.stages[k];
      bool shown = row.beside && stage.beside;
      const StageFigures& merged =
          shown && row.beside->mode == timing::SlewMode::opensta ? *stage.beside : stage.bounded;
      out << "| " << k + 1 << " | " << stage.cell << " | " << stage.arc << " | " << picoseconds(stage.spice_delay)
          << " | " << picoseconds(stage.bounded.delay) << " | "
          << (shown ? picoseconds(stage.beside->delay) : std::string("n/a")) << " | " << picoseconds(stage.spice_slew)
          << " | " << picoseconds(stage.bounded.output_slew) << " | "
          << (shown ? picoseconds(stage.beside->output_slew) : std::string("n/a")) << " | " << merged.slew_from
          << " |\n";
    }
  }
}

}  // namespace idelcalc::chains
