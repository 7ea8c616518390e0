#include "chains/deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>
#include <stdexcept>

#include "spice/pins.h"

namespace idelcalc::chains {

using spice::spice_value;
using timing::Edge;

namespace {

using spice::spice_node;

std::string side_node(std::size_t stage, const std::string& pin) {
  return "s" + std::to_string(stage + 1) + "_" + spice_node(pin);
}

}  // namespace

EdgePlan plan_of(const timing::PathResult& path) {
  EdgePlan plan;
  plan.input_edge = path.input_edge;
  for (const auto& stage : path.stages) plan.stage_edges.push_back(stage.arc.output_edge);
  return plan;
}

std::string net_of(const timing::Chain& chain, std::size_t stage) {
  return stage + 1 == chain.stages.size() ? "out" : "n" + std::to_string(stage + 1);
}

DeckWriter::DeckWriter(const kits::Kit& kit, const kits::Corner& corner, const kits::Thresholds& thresholds,
                       const std::string& ngspice_version, std::string decks_folder)
    : kit_(kit), corner_(corner), thresholds_(thresholds), templates_(std::move(decks_folder)) {
  corner_fields_ = spice::corner_fields(kit_, corner_, ngspice_version);
}

const spice::Subckt& DeckWriter::subckt(const std::string& cell) {
  auto found = subckts_.find(cell);
  if (found != subckts_.end()) return found->second;
  return subckts_[cell] = spice::import_subckt(kit_.netlist, cell);
}

double DeckWriter::stop_time(const timing::Chain& chain, double ramp, double scale) {
  // each stage settles as an arc deck at its own load does, against its kit's last load index
  std::vector<spice::StageLoad> loads;
  for (const auto& stage : chain.stages) {
    auto grid = kits::kit_grid(corner_, kit_.cell_prefix + stage.cell, stage.input, stage.output);
    loads.push_back({stage.load, grid.loads.back()});
  }
  return spice::stop_time(kit_.method, ramp, loads, scale);
}

std::string DeckWriter::deck(const timing::Chain& chain, const std::vector<EdgePlan>& plans, double stop_scale,
                             double step_scale) {
  if (chain.kit.name != kit_.name || chain.kit.library != kit_.library || chain.kit.cell_prefix != kit_.cell_prefix)
    throw timing::CaseError(chain.file, chain.kit_line,
                            "kit " + chain.kit.name + " is not the kit of " + kit_.description_file);
  const kits::Thresholds& t = thresholds_;
  const double vdd = corner_.voltage;

  // subckts, instances, side sources and loads
  std::string subckts, stages, sides, loads;
  std::set<std::string> rendered;
  for (std::size_t k = 0; k < chain.stages.size(); ++k) {
    const timing::Stage& stage = chain.stages[k];
    std::string cell = kit_.cell_prefix + stage.cell;
    auto error = [&](const std::string& reason) { return timing::CaseError(chain.file, stage.line, reason); };
    const spice::Subckt& circuit = subckt(cell);
    if (rendered.insert(cell).second) subckts += circuit.render();
    auto pins = spice::classify_pins(circuit, kit_);
    std::string ports;
    std::set<std::string> wired;
    for (const auto& port : circuit.ports) {
      std::string net;
      if (kit_.supply(port)) {
        net = spice_node(port);
      } else if (port == stage.input) {
        net = k == 0 ? "in" : net_of(chain, k - 1);
      } else if (port == stage.output) {
        net = net_of(chain, k);
      } else if (std::find(pins.outputs.begin(), pins.outputs.end(), port) != pins.outputs.end()) {
        // another output of the cell is left open, as in the netlist the calculator and OpenSTA time
        net = "o" + std::to_string(k + 1) + "_" + spice_node(port);
      } else if (stage.side_levels.count(port)) {
        net = side_node(k, port);
        sides += "vside_" + net + " " + net + " 0 " + spice_value(stage.side_levels.at(port) ? vdd : 0) + "\n";
      } else {
        throw error(cell + " port " + port + " of " + circuit.file + ":" + std::to_string(circuit.line) +
                    " is neither supply, output, stage pin nor side pin");
      }
      wired.insert(port);
      ports += " " + net;
    }
    for (const std::string& pin : {stage.input, stage.output})
      if (!wired.count(pin)) throw error(cell + " in " + circuit.file + " has no port " + pin);
    for (const auto& [pin, level] : stage.side_levels)
      if (!wired.count(pin)) throw error(cell + " in " + circuit.file + " has no port " + pin);
    stages += "x" + std::to_string(k + 1) + ports + " " + cell + "\n";

    // the next stage's transistors are the real pin load, so only the lumped load is added
    if (stage.load > 0) loads += "cload" + std::to_string(k + 1) + " " + net_of(chain, k) + " 0 " + spice_value(stage.load) + "\n";
  }

  // one point an input edge
  std::string edges;
  for (std::size_t index = 0; index < plans.size(); ++index) {
    const EdgePlan& plan = plans[index];
    if (plan.stage_edges.size() != chain.stages.size())
      throw std::logic_error(chain.file + ": edge plan of " + std::to_string(plan.stage_edges.size()) + " stages");
    bool input_rise = plan.input_edge == Edge::rise;
    bool output_rise = plan.stage_edges.back() == Edge::rise;
    double ramp = spice::ramp_time(t, chain.slew, input_rise);
    if (!(ramp > 0)) throw std::runtime_error(chain.file + ": a slew of zero has no ramp to simulate");
    double step = spice::edge_step(kit_.method, ramp) * step_scale;
    // a stop time off the step grid can leave a sliver of a step that ngspice rejects as too small
    double stop = std::ceil(stop_time(chain, ramp, stop_scale) / step) * step;

    std::string measures;
    for (std::size_t k = 0; k < chain.stages.size(); ++k) {
      bool in_rise = k == 0 ? input_rise : plan.stage_edges[k - 1] == Edge::rise;
      bool rise = plan.stage_edges[k] == Edge::rise;
      double first = rise ? t.slew_lower_rise : t.slew_upper_fall;
      double second = rise ? t.slew_upper_rise : t.slew_lower_fall;
      measures += spice::fill_template(
          templates_.text("chain_stage.sp"),
          {{"index", std::to_string(index)},
           {"stage", std::to_string(k + 1)},
           {"input", k == 0 ? "in" : net_of(chain, k - 1)},
           {"output", net_of(chain, k)},
           {"input_threshold", spice_value(vdd * (in_rise ? t.input_rise : t.input_fall) / 100)},
           {"output_threshold", spice_value(vdd * (rise ? t.output_rise : t.output_fall) / 100)},
           {"input_edge", in_rise ? "rise" : "fall"},
           {"output_edge", rise ? "rise" : "fall"},
           {"slew_first", spice_value(vdd * first / 100)},
           {"slew_second", spice_value(vdd * second / 100)}},
          "chain_stage.sp");
    }
    if (!measures.empty() && measures.back() == '\n') measures.pop_back();

    // the sharpest edge of any stage decides the finer rerun, as in arc_point.sp
    std::map<std::string, std::string> fields = {
        {"index", std::to_string(index)},
        {"from", spice_value(input_rise ? 0 : vdd)},
        {"to", spice_value(input_rise ? vdd : 0)},
        {"ramp_start", spice_value(kit_.method.ramp_start)},
        {"ramp_end", spice_value(kit_.method.ramp_start + ramp)},
        {"step", spice_value(step)},
        {"stop", spice_value(stop)},
        {"input_threshold", spice_value(vdd * (input_rise ? t.input_rise : t.input_fall) / 100)},
        {"output_threshold", spice_value(vdd * (output_rise ? t.output_rise : t.output_fall) / 100)},
        {"input_edge", input_rise ? "rise" : "fall"},
        {"output_edge", output_rise ? "rise" : "fall"},
        {"stages", measures},
        {"sharp_edge", spice_value(kit_.method.sharp_edge_steps * step / step_scale)},
        {"edge_steps", spice_value(kit_.method.sharp_edge_steps / step_scale)},
        {"least_step", spice_value(step / kit_.method.least_step_divisor)},
    };
    edges += spice::fill_template(templates_.text("chain_edge.sp"), fields, "chain_edge.sp");
  }
  if (!edges.empty() && edges.back() == '\n') edges.pop_back();

  std::string saved = "v(in)";
  for (std::size_t k = 0; k < chain.stages.size(); ++k) saved += " v(" + net_of(chain, k) + ")";
  auto trimmed = [](std::string text) {
    if (!text.empty() && text.back() == '\n') text.pop_back();
    return text;
  };
  std::map<std::string, std::string> fields;
  for (const auto& [name, text] : corner_fields_) fields[name] = trimmed(text);
  fields.insert({
      {"title", "chain " + chain.name + " from " + chain.file + " at " + corner_.name},
      {"subckts", trimmed(subckts)},
      {"sides", trimmed(sides)},
      {"stages", trimmed(stages)},
      {"loads", trimmed(loads)},
      {"saved", saved},
      {"edges", edges},
  });
  return spice::fill_template(templates_.text("chain.sp"), fields, "chain.sp");
}

}  // namespace idelcalc::chains
