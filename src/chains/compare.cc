#include "chains/compare.h"

#include <cmath>
#include <cstdio>
#include <limits>
#include <ostream>

namespace idelcalc::chains {

using timing::Edge;

namespace {

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f", seconds * 1e12);
  return text;
}

std::string fixed(double value, int digits) {
  char text[32];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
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

const EdgeRow* worst(const std::vector<EdgeRow>& rows, double EdgeRow::*error) {
  const EdgeRow* found = nullptr;
  for (const EdgeRow& row : rows) {
    if (!row.spice.ok) continue;
    if (!found || row.*error > found->*error || (std::isnan(row.*error) && !std::isnan(found->*error))) found = &row;
  }
  return found;
}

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
  if (path.stages.empty()) {
    row.reason = "the calculator timed no stage";
    return row;
  }
  row.output_edge = path.stages.back().arc.output_edge;
  row.calculator_delay = path.delay;
  row.calculator_slew = path.stages.back().output_slew;
  bool staged = spice.ok && spice.stage_delays.size() == path.stages.size() && spice.stage_slews.size() == path.stages.size();
  for (std::size_t k = 0; k < path.stages.size(); ++k) {
    const timing::StageResult& stage = path.stages[k];
    StageRow figures;
    figures.cell = stage.cell->name;
    figures.arc = stage.stage->input + " " + timing::edge_name(stage.input_edge) + " to " + stage.stage->output + " " +
                  timing::edge_name(stage.arc.output_edge);
    figures.spice_delay = staged ? spice.stage_delays[k] : std::numeric_limits<double>::quiet_NaN();
    figures.spice_slew = staged ? spice.stage_slews[k] : std::numeric_limits<double>::quiet_NaN();
    figures.calculator_delay = stage.delay;
    figures.arc_slew = stage.arc_slew;
    figures.output_slew = stage.output_slew;
    figures.slew_from = stage.slew_source.pin + " " + timing::edge_name(stage.slew_source.edge) +
                        (stage.slew_source.group ? ", line " + std::to_string(stage.slew_source.group->line) : "");
    row.stages.push_back(figures);
  }
  if (!spice.ok || !staged) {
    row.delay_error = row.slew_error = std::numeric_limits<double>::quiet_NaN();
    row.reason = !spice.ok ? (spice.failure.empty() ? "no ngspice measure" : spice.failure)
                           : "ngspice measured " + std::to_string(spice.stage_delays.size()) + " stages of " +
                                 std::to_string(path.stages.size());
    row.spice.ok = false;
    return row;
  }
  row.delay_error = relative_error(row.calculator_delay, spice.delay);
  row.slew_error = std::isfinite(row.calculator_slew) && std::isfinite(spice.slew)
                       ? relative_error(spice.delay + std::fabs(row.calculator_slew - spice.slew), spice.delay)
                       : std::numeric_limits<double>::quiet_NaN();
  bool delay_inside = within_bound(row.delay_error);
  bool slew_inside = within_bound(row.slew_error);
  if (!delay_inside) row.reason = "path delay off by " + percent(row.delay_error);
  if (!slew_inside) row.reason += (row.reason.empty() ? "" : ", ") + std::string("output slew off by ") + percent(row.slew_error);
  row.pass = delay_inside && slew_inside;
  return row;
}

void add_opensta(EdgeRow& row, double delay, double slew) {
  row.opensta_delay = delay;
  row.opensta_slew = slew;
}

const EdgeRow* worst_delay(const std::vector<EdgeRow>& rows) { return worst(rows, &EdgeRow::delay_error); }
const EdgeRow* worst_slew(const std::vector<EdgeRow>& rows) { return worst(rows, &EdgeRow::slew_error); }

void print_rows(std::ostream& out, const std::vector<EdgeRow>& rows) {
  for (const EdgeRow& row : rows) {
    out << row.case_name << " input " << timing::edge_name(row.input_edge) << ": ";
    if (!row.spice.ok) {
      out << "FAIL, " << row.reason << (row.deck.empty() ? "" : ", deck kept as " + row.deck) << "\n";
      continue;
    }
    out << "path delay ngspice " << picoseconds(row.spice.delay) << " ps, calculator " << picoseconds(row.calculator_delay)
        << " ps (" << signed_percent(row.calculator_delay, row.spice.delay) << "); output slew ngspice "
        << picoseconds(row.spice.slew) << " ps, calculator " << picoseconds(row.calculator_slew) << " ps ("
        << signed_percent(row.calculator_slew, row.spice.slew) << ")";
    if (row.opensta_delay)
      out << "; OpenSTA " << picoseconds(*row.opensta_delay) << " ps, " << picoseconds(*row.opensta_slew) << " ps";
    out << (row.pass ? ", pass" : ", FAIL, " + row.reason + (row.deck.empty() ? "" : ", deck kept as " + row.deck))
        << "\n";
    if (row.pass) continue;
    for (std::size_t k = 0; k < row.stages.size(); ++k) {
      const StageRow& stage = row.stages[k];
      out << "  stage " << k + 1 << " " << stage.cell << " " << stage.arc << ": delay ngspice "
          << picoseconds(stage.spice_delay) << " ps, calculator " << picoseconds(stage.calculator_delay)
          << " ps; slew ngspice " << picoseconds(stage.spice_slew) << " ps, calculator arc " << picoseconds(stage.arc_slew)
          << " ps, output " << picoseconds(stage.output_slew) << " ps from " << stage.slew_from << "\n";
    }
  }
}

void write_report(std::ostream& out, const std::vector<EdgeRow>& rows, const RunNote& note) {
  int passed = 0;
  for (const EdgeRow& row : rows) passed += row.pass ? 1 : 0;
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
         "stage output of a run decides its finer rerun. The calculator's path delay and last "
         "output slew are compared with ngspice's, and a case and edge passes when both differ by at most "
      << percent(spice_bound) << " of the ngspice path delay, the specification's bound. The slew table also gives "
         "the slew error relative to ngspice's slew, which is not bounded. OpenSTA's figures are from `report_checks` on the same "
         "library and chain. Errors are signed and relative to ngspice. The "
      << note.decks << " decks took " << fixed(note.ngspice_seconds, 1) << " s of ngspice time; " << note.cache_hits
      << " of them were read from the cache, which holds the output of an earlier run of the same deck text.\n\n";
  out << passed << " of " << rows.size() << " case edges pass.\n\n";

  auto verdict = [](const EdgeRow& row, double error) {
    if (!row.spice.ok) return "failed";
    return within_bound(error) ? "yes" : "no";
  };
  out << "## Path delay\n\n";
  out << "| Case | Input | Output | ngspice (ps) | Calculator (ps) | OpenSTA (ps) | Calculator error | OpenSTA error "
         "| Within bound |\n";
  out << "|---|---|---|---|---|---|---|---|---|\n";
  for (const EdgeRow& row : rows) {
    out << "| " << row.case_name << " | " << timing::edge_name(row.input_edge) << " | "
        << timing::edge_name(row.output_edge) << " | " << (row.spice.ok ? picoseconds(row.spice.delay) : "failed")
        << " | " << picoseconds(row.calculator_delay) << " | "
        << (row.opensta_delay ? picoseconds(*row.opensta_delay) : "not run") << " | "
        << (row.spice.ok ? signed_percent(row.calculator_delay, row.spice.delay) : "n/a") << " | "
        << (row.spice.ok && row.opensta_delay ? signed_percent(*row.opensta_delay, row.spice.delay) : "n/a") << " | "
        << verdict(row, row.delay_error) << " |\n";
  }
  out << "\n## Output slew\n\n";
  out << "| Case | Input | Output | ngspice (ps) | Calculator (ps) | OpenSTA (ps) | Calculator error | OpenSTA error "
         "| Of the path delay | Within bound |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const EdgeRow& row : rows) {
    out << "| " << row.case_name << " | " << timing::edge_name(row.input_edge) << " | "
        << timing::edge_name(row.output_edge) << " | " << (row.spice.ok ? picoseconds(row.spice.slew) : "failed")
        << " | " << picoseconds(row.calculator_slew) << " | "
        << (row.opensta_slew ? picoseconds(*row.opensta_slew) : "not run") << " | "
        << (row.spice.ok ? signed_percent(row.calculator_slew, row.spice.slew) : "n/a") << " | "
        << (row.spice.ok && row.opensta_slew ? signed_percent(*row.opensta_slew, row.spice.slew) : "n/a") << " | "
        << (row.spice.ok ? percent(row.slew_error) : "n/a") << " | " << verdict(row, row.slew_error) << " |\n";
  }

  const EdgeRow* delay = worst_delay(rows);
  const EdgeRow* slew = worst_slew(rows);
  if (delay && slew)
    out << "\nThe largest path delay error is " << percent(delay->delay_error) << " (" << delay->case_name << ", input "
        << timing::edge_name(delay->input_edge) << ") and the largest output slew error " << percent(slew->slew_error)
        << " of the path delay (" << slew->case_name << ", input " << timing::edge_name(slew->input_edge) << ").\n";

  bool failed = false;
  for (const EdgeRow& row : rows) failed = failed || !row.pass || !row.opensta_failure.empty();
  if (!failed) return;
  out << "\n## Failures\n\n";
  for (const EdgeRow& row : rows) {
    if (!row.pass)
      out << "- " << row.case_name << ", input " << timing::edge_name(row.input_edge) << ": " << row.reason
          << (row.deck.empty() ? "" : ", deck kept as `" + row.deck + "`") << "\n";
    if (!row.opensta_failure.empty())
      out << "- " << row.case_name << ", input " << timing::edge_name(row.input_edge)
          << ", OpenSTA: " << row.opensta_failure << "\n";
  }

  // the stages behind each measured miss
  bool staged = false;
  for (const EdgeRow& row : rows) {
    if (row.pass || !row.spice.ok) continue;
    if (!staged)
      out << "\n## Stages of the misses\n\nThe arc slew is the chosen timing group's own; the output slew, which the "
             "calculator carries to the next stage as OpenSTA does, is the largest of every arc into the pin, and the "
             "last column names the pin, edge and line in the merged library of the group that set it.\n";
    staged = true;
    out << "\n### " << row.case_name << ", input " << timing::edge_name(row.input_edge) << "\n\n";
    out << "| Stage | Cell | Arc | ngspice delay (ps) | Calculator delay (ps) | ngspice slew (ps) | Arc slew (ps) "
           "| Output slew (ps) | Slew from |\n";
    out << "|---|---|---|---|---|---|---|---|---|\n";
    for (std::size_t k = 0; k < row.stages.size(); ++k) {
      const StageRow& stage = row.stages[k];
      out << "| " << k + 1 << " | " << stage.cell << " | " << stage.arc << " | " << picoseconds(stage.spice_delay)
          << " | " << picoseconds(stage.calculator_delay) << " | " << picoseconds(stage.spice_slew) << " | "
          << picoseconds(stage.arc_slew) << " | " << picoseconds(stage.output_slew) << " | " << stage.slew_from
          << " |\n";
    }
  }
}

}  // namespace idelcalc::chains
