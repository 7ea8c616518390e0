#include "characterise/characteriser.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "spice/deck_text.h"

namespace idelcalc::characterise {

using spice::fill_template;
using spice::spice_node;
using spice::spice_value;

double Characteriser::stop_time(const PairTables& tables, double ramp, double load, double scale) const {
  // the kit's last load index marks the load that the cell drives in about its slowest edge
  return spice::stop_time(kit_.method, ramp, {{load, tables.kit_grid.loads.back()}}, scale);
}

std::string Characteriser::arc_deck(const CellJob& job, size_t pair, size_t state, bool output_rise,
                                    const std::vector<Point>& points, double stop_scale, double step_scale,
                                    bool capacitance, const std::string& preamble, const std::vector<std::string>& setups) {
  const ArcPair& arc = job.arcs[pair];
  const SideState& side = arc.states[state];
  const Thresholds& t = corner_.thresholds;
  const kits::Method& method = kit_.method;
  const double vdd = corner_.voltage;
  bool input_rise = side.positive ? output_rise : !output_rise;

  std::string sources;
  for (const auto& [pin, level] : side.levels)
    sources += "vside_" + spice_node(pin) + " " + spice_node(pin) + " 0 " + spice_value(level ? vdd : 0) + "\n";
  double from = input_rise ? 0 : vdd, to = input_rise ? vdd : 0;
  sources += "vin " + spice_node(arc.input) + " 0 pwl(0 " + spice_value(from) + " 1e-9 " + spice_value(from) + " 2e-9 " +
             spice_value(from) + " 1 " + spice_value(from) + ")\n";

  const PairTables& tables = job.tables[pair];
  std::string blocks = preamble;
  size_t runs = std::max<size_t>(1, setups.size());

  // the runs of a sensitivity deck stop once their edge is measured
  bool halted = !setups.empty() && step_scale < 1;
  double input_percent = input_rise ? t.input_rise : t.input_fall;
  double crossing = input_rise ? input_percent / 100 : 1 - input_percent / 100;
  for (size_t index = 0; index < runs * points.size(); ++index) {
    size_t k = index % points.size();
    auto [slew, load] = points[k];
    double ramp = spice::ramp_time(t, slew, input_rise);
    double step = (capacitance ? spice::edge_step(method, ramp) : method.longest_step) * step_scale;
    // a stop time off the step grid can leave a sliver of a step that ngspice rejects as too small
    double stop = std::ceil(stop_time(tables, ramp, load, stop_scale) / step) * step;
    std::map<std::string, std::string> fields = {
        {"index", std::to_string(index)},
        {"setup", k == 0 && !setups.empty() ? setups[index / points.size()] : ""},
        {"from", spice_value(from)},
        {"to", spice_value(to)},
        {"ramp_start", spice_value(method.ramp_start)},
        {"ramp_end", spice_value(method.ramp_start + ramp)},
        {"load", spice_value(load)},
        {"step", spice_value(step)},
        {"stop", spice_value(stop)},
        {"settled", spice_value(method.final_level_at * stop)},
        {"input", spice_node(arc.input)},
        {"output", spice_node(arc.output)},
    };
    if (capacitance) {
      blocks += fill_template(deck_template("pincap_point.sp"), fields, "pincap_point.sp");
      continue;
    }
    fields["input_threshold"] = spice_value(vdd * (input_rise ? t.input_rise : t.input_fall) / 100);
    fields["output_threshold"] = spice_value(vdd * (output_rise ? t.output_rise : t.output_fall) / 100);
    fields["input_edge"] = input_rise ? "rise" : "fall";
    fields["output_edge"] = output_rise ? "rise" : "fall";
    double first = output_rise ? t.slew_lower_rise : t.slew_upper_fall;
    double second = output_rise ? t.slew_upper_rise : t.slew_lower_fall;
    fields["slew_first"] = spice_value(vdd * first / 100);
    fields["slew_second"] = spice_value(vdd * second / 100);

    // the ramp's corners are breakpoints, so ngspice steps through the input edge finely whatever
    // the longest step
    int segments = static_cast<int>(std::lround(method.ramp_segments / step_scale));
    if (segments > spice::most_ramp_segments)
      throw std::runtime_error(job.cell + ": a step scale of " + spice_value(step_scale) + " gives the input ramp " +
                               std::to_string(segments) + " segments, past the " +
                               std::to_string(spice::most_ramp_segments) + " that ngspice's alter of a PWL source takes");
    std::string ramp_points = "0 " + spice_value(from);
    for (int i = 0; i <= segments; ++i)
      ramp_points += " " + spice_value(method.ramp_start + ramp * i / segments) + " " + spice_value(from + (to - from) * i / segments);
    fields["ramp"] = ramp_points + " 1 " + spice_value(to);

    // an output edge of fewer than sharp_edge_steps longest steps is simulated again at that
    // fraction of its own slew, up to one slew past the edge or the input ramp, never below the edge
    // step over least_step_divisor. The trigger ignores step_scale so that a finer reference run
    // refines the same points.
    fields["sharp_edge"] = spice_value(method.sharp_edge_steps * method.longest_step);
    fields["edge_steps"] = spice_value(method.sharp_edge_steps / step_scale);
    fields["least_step"] = spice_value(spice::edge_step(method, ramp) * step_scale / method.least_step_divisor);
    if (!halted) {
      blocks += fill_template(deck_template("arc_point.sp"), fields, "arc_point.sp");
      continue;
    }

    // a run stops at the first time point past its second slew threshold and past the ramp corner
    // after the input's threshold crossing, so that a time point closes each measured crossing
    int after = std::min(segments, static_cast<int>(std::floor(crossing * segments)) + 1);
    fields["past"] = output_rise ? ">" : "<";
    fields["measured_after"] = spice_value(method.ramp_start + ramp * after / segments);
    blocks += fill_template(deck_template("arc_run.sp"), fields, "arc_run.sp");
  }

  std::string when = side.when().empty() ? "" : " when " + side.when();
  std::string title = job.cell + " " + arc.input + " to " + arc.output + when + (capacitance ? " capacitance input " : " output ") +
                      (capacitance ? (input_rise ? "rise" : "fall") : (output_rise ? "rise" : "fall")) + " at " +
                      corner_.name;
  std::string saved = "v(" + spice_node(arc.input) + ") v(" + spice_node(arc.output) + ")" + (capacitance ? " i(vin)" : "");
  return common_fields_deck(job, title, sources, arc.output, saved, blocks);
}

std::string Characteriser::arc_runs_deck(const CellJob& job, size_t pair, size_t state, bool output_rise,
                                         const std::vector<Point>& points, const std::string& preamble,
                                         const std::vector<std::string>& setups, double step_scale, double stop_scale) {
  if (setups.empty() || points.empty()) throw std::logic_error(job.cell + ": an arc deck of runs needs runs and points");
  return arc_deck(job, pair, state, output_rise, points, stop_scale, step_scale, false, preamble, setups);
}

}  // namespace idelcalc::characterise
