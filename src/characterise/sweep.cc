#include "characterise/sweep.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterise/decks.h"
#include "spice/measure.h"

namespace idelcalc::characterise {

namespace fs = std::filesystem;
using liberty::Edge;

namespace {

// ngspice's own lines for a point whose analysis did not finish
std::string fault_text(const spice::PointOutput& point) {
  if (point.faults.empty()) return "ngspice stopped before the analysis ended and printed no fault";
  std::string text;
  for (const auto& line : point.faults) {
    size_t start = line.find_first_not_of(" \t");
    text += (text.empty() ? "" : " / ") + (start == std::string::npos ? line : line.substr(start));
  }
  return text;
}

}  // namespace

Characteriser::Characteriser(const Kit& kit, const Corner& corner, spice::Runner& runner, SweepOptions options)
    : kit_(kit), corner_(corner), runner_(runner), options_(std::move(options)) {
  provenance_ = provenance(corner_, runner_.version(), ngspice_init_file());
  for (const auto& line : corner_.model_lines) models_ += expand_model_line(line);
}

const std::string& Characteriser::deck_template(const std::string& name) {
  auto found = templates_.find(name);
  if (found != templates_.end()) return found->second;
  fs::path path = fs::path(options_.decks_folder) / name;
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path.string() + ": deck template not found");
  std::ostringstream text;
  text << in.rdbuf();
  return templates_[name] = text.str();
}

CellJob Characteriser::prepare(const std::string& cell) {
  CellJob job;
  job.cell = cell;
  std::string netlist = kit_.netlist;
  if (!options_.netlist.empty()) {
    netlist = options_.netlist;
    for (size_t at = netlist.find("{cell}"); at != std::string::npos; at = netlist.find("{cell}"))
      netlist.replace(at, 6, cell);
  }
  job.subckt = spice::import_subckt(netlist, cell);
  job.pins = classify_pins(job.subckt, kit_);
  job.area = kit_.area(cell);
  for (const auto& port : job.subckt.ports)
    if (kit_.supply(port) == nullptr && std::find(job.pins.inputs.begin(), job.pins.inputs.end(), port) == job.pins.inputs.end() &&
        std::find(job.pins.outputs.begin(), job.pins.outputs.end(), port) == job.pins.outputs.end())
      throw std::runtime_error(cell + ": port " + port + " is neither supply nor signal");
  for (const auto& supply : kit_.supplies)
    if (std::find(job.subckt.ports.begin(), job.subckt.ports.end(), supply.pin) == job.subckt.ports.end())
      throw std::runtime_error(netlist + ":" + std::to_string(job.subckt.line) + ": " + cell + " lacks supply pin " + supply.pin);
  return job;
}

std::string Characteriser::common_fields_deck(const CellJob& job, const std::string& title, const std::string& sources,
                                              const std::string& output, const std::string& saved,
                                              const std::string& points) {
  std::string supplies;
  for (const auto& supply : kit_.supplies) {
    double level = supply.voltage(corner_.voltage);
    supplies += "vsupply_" + spice_node(supply.pin) + " " + spice_node(supply.pin) + " 0 " + spice_value(level) + "\n";
  }
  std::string ports;
  for (const auto& port : job.subckt.ports) ports += (ports.empty() ? "" : " ") + spice_node(port);
  std::string osdi;
  for (const auto& path : corner_.osdi) osdi += "pre_osdi " + path + "\n";
  std::map<std::string, std::string> fields = {
      {"title", title},
      {"provenance", provenance_},
      {"models", models_},
      {"subckt", job.subckt.render()},
      {"temperature", spice_value(corner_.temperature)},
      {"supplies", supplies},
      {"sources", sources},
      {"output", spice_node(output)},
      {"ports", ports},
      {"cell", job.cell},
      {"osdi", osdi},
      {"saved", saved},
      {"points", points},
  };
  return fill_template(deck_template("cell.sp"), fields, "cell.sp");
}

void Characteriser::derive_logic(std::vector<CellJob*> jobs) {
  std::vector<spice::Deck> decks;
  spice::Stage stage{"truth table", {}, {}};
  for (CellJob* job : jobs) {
    std::string sources;
    for (const auto& input : job->pins.inputs) sources += "vin_" + spice_node(input) + " " + spice_node(input) + " 0 dc 0\n";
    std::string points;
    const size_t width = job->pins.inputs.size();
    for (unsigned vector = 0; vector < (1u << width); ++vector) {
      std::string levels, prints;
      for (size_t bit = 0; bit < width; ++bit)
        levels += "alter vin_" + spice_node(job->pins.inputs[bit]) + " dc = " + spice_value((vector >> bit & 1) ? corner_.voltage : 0) + "\n";
      for (const auto& output : job->pins.outputs) prints += "print v(" + spice_node(output) + ")\n";
      if (!levels.empty()) levels.pop_back();
      prints.pop_back();
      points += fill_template(deck_template("truth_point.sp"),
                              {{"index", std::to_string(vector)}, {"levels", levels}, {"prints", prints}},
                              "truth_point.sp");
    }
    std::string saved;
    for (const auto& output : job->pins.outputs) saved += (saved.empty() ? "" : " ") + std::string("v(") + spice_node(output) + ")";
    std::string text = common_fields_deck(*job, job->cell + " truth table at " + corner_.name, sources,
                                          job->pins.outputs.front(), saved, points);
    decks.push_back({job->cell + " truth table", text, kit_.environment});
    stage.cells.push_back(job->cell);
    stage.transients.push_back(0);
  }
  auto results = runner_.run(decks, stage);

  for (size_t j = 0; j < jobs.size(); ++j) {
    CellJob& job = *jobs[j];
    auto points = spice::read_points(results[j].output, decks[j].label);
    const size_t width = job.pins.inputs.size();
    for (const auto& output : job.pins.outputs) {
      std::vector<int> column;
      for (unsigned vector = 0; vector < (1u << width); ++vector) {
        auto found = points.find(static_cast<int>(vector));
        std::string what = job.cell + " output " + output + " at input vector " + std::to_string(vector) + " (";
        for (size_t bit = 0; bit < width; ++bit)
          what += (bit ? " " : "") + job.pins.inputs[bit] + "=" + std::to_string(vector >> bit & 1);
        what += ")";
        if (found == points.end()) throw std::runtime_error(what + ": ngspice printed nothing for this vector");
        if (!found->second.completed) throw std::runtime_error(what + ": the DC solution failed: " + fault_text(found->second));
        auto value = found->second.values.find("v(" + spice_node(output) + ")");
        if (value == found->second.values.end()) throw std::runtime_error(what + ": no output level printed");
        column.push_back(logic_level(value->second, corner_.voltage, what));
      }
      job.truth[output] = column;
      job.functions[output] = minimal_sum_of_products(job.pins.inputs, column);
    }
    job.arcs = enumerate_arcs(job.pins, job.truth);
    if (job.arcs.empty()) throw std::runtime_error(job.cell + ": no input reaches an output");
    job.tables.clear();
    for (const auto& arc : job.arcs) {
      PairTables tables;
      tables.kit_grid = kit_grid(corner_, job.cell, arc.input, arc.output);
      tables.slews = merged_axis({}, tables.kit_grid.slews);
      tables.loads = merged_axis({}, tables.kit_grid.loads);
      tables.values.resize(arc.states.size());
      job.tables.push_back(tables);
    }
  }
}

double Characteriser::stop_time(const PairTables& tables, double ramp, double load, double scale) const {
  // the kit's last load index marks the load that the cell drives in about its slowest edge
  double largest = tables.kit_grid.loads.back();
  double settle = 1e-9 + 2 * ramp + 8e-9 * load / largest;
  return ramp_start + ramp + settle * scale;
}

std::string Characteriser::arc_deck(const CellJob& job, size_t pair, size_t state, bool output_rise,
                                    const std::vector<Point>& points, double stop_scale, double step_scale,
                                    bool capacitance) {
  const ArcPair& arc = job.arcs[pair];
  const SideState& side = arc.states[state];
  const Thresholds& t = corner_.thresholds;
  const double vdd = corner_.voltage;
  bool input_rise = side.positive ? output_rise : !output_rise;

  std::string sources;
  for (const auto& [pin, level] : side.levels)
    sources += "vside_" + spice_node(pin) + " " + spice_node(pin) + " 0 " + spice_value(level ? vdd : 0) + "\n";
  double from = input_rise ? 0 : vdd, to = input_rise ? vdd : 0;
  sources += "vin " + spice_node(arc.input) + " 0 pwl(0 " + spice_value(from) + " 1e-9 " + spice_value(from) + " 2e-9 " +
             spice_value(from) + " 1 " + spice_value(from) + ")\n";

  double lower = input_rise ? t.slew_lower_rise : t.slew_lower_fall;
  double upper = input_rise ? t.slew_upper_rise : t.slew_upper_fall;
  const PairTables& tables = job.tables[pair];
  std::string blocks;
  for (size_t k = 0; k < points.size(); ++k) {
    auto [slew, load] = points[k];
    double ramp = slew * t.slew_derate / ((upper - lower) / 100);
    double step = (capacitance ? std::min(edge_step, ramp / 10) : longest_step) * step_scale;
    // a stop time off the step grid can leave a sliver of a step that ngspice rejects as too small
    double stop = std::ceil(stop_time(tables, ramp, load, stop_scale) / step) * step;
    std::map<std::string, std::string> fields = {
        {"index", std::to_string(k)},
        {"from", spice_value(from)},
        {"to", spice_value(to)},
        {"ramp_start", spice_value(ramp_start)},
        {"ramp_end", spice_value(ramp_start + ramp)},
        {"load", spice_value(load)},
        {"step", spice_value(step)},
        {"stop", spice_value(stop)},
        {"settled", spice_value(0.995 * stop)},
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

    // the ramp's corners at every tenth are breakpoints, so ngspice steps through the input edge
    // finely whatever the longest step
    int segments = static_cast<int>(std::lround(10 / step_scale));
    std::string ramp_points = "0 " + spice_value(from);
    for (int i = 0; i <= segments; ++i)
      ramp_points += " " + spice_value(ramp_start + ramp * i / segments) + " " + spice_value(from + (to - from) * i / segments);
    fields["ramp"] = ramp_points + " 1 " + spice_value(to);

    // an output edge of fewer than twenty longest steps is simulated again at a twentieth of its
    // own slew, up to one slew past the edge or the input ramp, never below a fiftieth of the edge step or of a tenth
    // of the ramp; the trigger ignores step_scale so that a finer reference run refines the same points
    fields["sharp_edge"] = spice_value(20 * longest_step);
    fields["edge_steps"] = spice_value(20 / step_scale);
    fields["least_step"] = spice_value(std::min(edge_step, ramp / 10) * step_scale / 50);
    blocks += fill_template(deck_template("arc_point.sp"), fields, "arc_point.sp");
  }

  std::string when = side.when().empty() ? "" : " when " + side.when();
  std::string title = job.cell + " " + arc.input + " to " + arc.output + when + (capacitance ? " capacitance input " : " output ") +
                      (capacitance ? (input_rise ? "rise" : "fall") : (output_rise ? "rise" : "fall")) + " at " +
                      corner_.name;
  std::string saved = "v(" + spice_node(arc.input) + ") v(" + spice_node(arc.output) + ")" + (capacitance ? " i(vin)" : "");
  return common_fields_deck(job, title, sources, arc.output, saved, blocks);
}

void Characteriser::sweep(std::vector<ArcRequest>& requests, double step_scale, const std::string& stage_name) {
  std::vector<ArcRequest> pending = requests;
  double stop_scale = 1;
  for (int attempt = 0; !pending.empty(); ++attempt) {
    if (attempt > options_.reruns) {
      for (const auto& request : pending) {
        const ArcPair& arc = request.job->arcs[request.pair];
        std::ostringstream message;
        message << "measure of " << arc.input << " to " << arc.output << " (" << arc.states[request.state].when()
                << ") output " << (request.output_rise ? "rise" : "fall") << " failed at slew "
                << request.points.front().first * 1e12 << " ps, load " << request.points.front().second * 1e15
                << " fF after " << options_.reruns << " reruns with a longer stop time";
        if (request.job->failure.empty()) request.job->failure = message.str();
      }
      return;
    }
    std::vector<spice::Deck> decks;
    spice::Stage stage{stage_name + (attempt > 0 ? " rerun " + std::to_string(attempt) : ""), {}, {}};
    for (const auto& request : pending) {
      const ArcPair& arc = request.job->arcs[request.pair];
      std::string label = request.job->cell + " " + arc.input + " to " + arc.output + " state " +
                          std::to_string(request.state) + (request.output_rise ? " rise" : " fall");
      decks.push_back({label, arc_deck(*request.job, request.pair, request.state, request.output_rise, request.points,
                                       stop_scale, step_scale, false),
                       kit_.environment});
      stage.cells.push_back(request.job->cell);
      stage.transients.push_back(static_cast<int>(request.points.size()));
    }
    auto results = runner_.run(decks, stage);
    std::vector<ArcRequest> failed;
    for (size_t d = 0; d < pending.size(); ++d) {
      ArcRequest& request = pending[d];
      auto points = spice::read_points(results[d].output, decks[d].label);
      ArcRequest retry = request;
      retry.points.clear();
      auto& store = request.job->tables[request.pair].values[request.state];
      for (size_t k = 0; k < request.points.size(); ++k) {
        auto fail = [&](const std::string& reason) {
          if (!request.job->failure.empty()) return;
          request.job->failure = decks[d].label + ": point " + std::to_string(k) + " (slew " +
                                 spice_value(request.points[k].first) + " s, load " +
                                 spice_value(request.points[k].second) + " F, deck kept as " + runner_.keep(decks[d]) +
                                 "): " + reason;
        };
        auto found = points.find(static_cast<int>(k));
        if (found == points.end()) {
          fail("ngspice printed nothing for this point");
          continue;
        }
        if (!found->second.completed) {
          fail("the transient failed: " + fault_text(found->second));
          continue;
        }
        auto delay = found->second.values.find("delay" + std::to_string(k));
        auto slew = found->second.values.find("slew" + std::to_string(k));
        if (delay == found->second.values.end() || slew == found->second.values.end()) {
          retry.points.push_back(request.points[k]);
          continue;
        }
        double derate = corner_.thresholds.slew_derate;
        record(store, request.output_rise ? Edge::rise : Edge::fall, request.points[k], delay->second,
               slew->second / derate);
        if (slew->second <= 0) request.job->failure = decks[d].label + ": slew of zero or less";
      }
      if (!retry.points.empty()) failed.push_back(retry);
    }
    pending = failed;
    stop_scale *= 4;
  }
}

StateTables Characteriser::measure_arc(const CellJob& job, size_t pair, size_t state, bool output_rise,
                                       const std::vector<Point>& points, double step_scale) {
  CellJob copy = job;
  for (auto& tables : copy.tables)
    for (auto& values : tables.values) values = {};
  std::vector<ArcRequest> requests = {{&copy, pair, state, output_rise, points}};
  sweep(requests, step_scale, "measure");
  if (!copy.failure.empty()) throw std::runtime_error(copy.failure);
  return copy.tables[pair].values[state];
}

void Characteriser::refine(std::vector<CellJob*> jobs) {
  struct Candidates {
    std::vector<double> slews, loads;
  };
  std::map<std::pair<CellJob*, size_t>, Candidates> candidates;

  // first the kit grid, then rounds of midpoints
  for (int step = 0; step <= options_.refinement_steps; ++step) {
    std::vector<ArcRequest> requests;
    for (CellJob* job : jobs) {
      if (!job->failure.empty()) continue;
      for (size_t pair = 0; pair < job->arcs.size(); ++pair) {
        PairTables& tables = job->tables[pair];
        Candidates& next = candidates[{job, pair}];
        if (step == 0) {
          next = {};
        } else if (step == 1) {
          next.slews = midpoints(tables.slews);
          next.loads = midpoints(tables.loads);
        }
        if (step > 0 && next.slews.empty() && next.loads.empty()) continue;
        auto slews = merged_axis(tables.slews, next.slews);
        auto loads = merged_axis(tables.loads, next.loads);
        for (size_t state = 0; state < job->arcs[pair].states.size(); ++state)
          for (bool rise : {false, true}) {
            const auto& known = tables.values[state];
            std::vector<Point> points;
            for (double s : slews)
              for (double l : loads)
                if (!simulated(known, rise ? Edge::rise : Edge::fall, {s, l})) points.push_back({s, l});
            if (!points.empty()) requests.push_back({job, pair, state, rise, points});
          }
      }
    }
    if (requests.empty() && step > 0) break;
    sweep(requests, options_.step_scale, "round " + std::to_string(step + 1));
    if (step == 0) continue;

    for (CellJob* job : jobs) {
      if (!job->failure.empty()) continue;
      for (size_t pair = 0; pair < job->arcs.size(); ++pair) {
        PairTables& tables = job->tables[pair];
        Candidates& next = candidates[{job, pair}];
        std::vector<const Samples*> judged;
        for (const auto& state : tables.values)
          for (const auto& [quantity, samples] : state) judged.push_back(&samples);

        // a default group's delay bends where another state becomes the slowest, so it is judged
        // too; its slew jumps there to that state's slew, which no added index value can remove
        std::vector<Samples> defaults;
        for (bool positive : {true, false})
          for (Edge edge : {Edge::fall, Edge::rise}) {
            std::vector<const StateTables*> states;
            for (size_t state = 0; state < job->arcs[pair].states.size(); ++state)
              if (job->arcs[pair].states[state].positive == positive) states.push_back(&tables.values[state]);
            if (states.size() > 1) defaults.push_back(slowest_table(states, edge).at(liberty::delay_quantity(edge)));
          }
        for (const auto& values : defaults) judged.push_back(&values);
        Refinement added = decide_refinement(tables.slews, tables.loads, next.slews, next.loads, judged, options_.bound);
        tables.added_points += static_cast<int>(added.slews.size() + added.loads.size());
        tables.slews = merged_axis(tables.slews, added.slews);
        tables.loads = merged_axis(tables.loads, added.loads);

        // the halves of every split interval are the next candidates
        auto around = [](const std::vector<double>& axis, const std::vector<double>& inserted) {
          std::vector<double> out;
          for (double value : inserted) {
            auto at = std::find(axis.begin(), axis.end(), value) - axis.begin();
            if (at > 0) out.push_back((axis[at - 1] + value) / 2);
            if (at + 1 < static_cast<long>(axis.size())) out.push_back((value + axis[at + 1]) / 2);
          }
          return merged_axis({}, out);
        };
        next.slews = around(tables.slews, added.slews);
        next.loads = around(tables.loads, added.loads);
      }
    }
  }
}

Point Characteriser::capacitance_point(const CellJob& job, const std::string& input) const {
  for (size_t pair = 0; pair < job.arcs.size(); ++pair)
    if (job.arcs[pair].input == input) {
      const Grid& grid = job.tables[pair].kit_grid;
      return {grid.slews[grid.slews.size() / 2], grid.loads[grid.loads.size() / 2]};
    }
  throw std::runtime_error(job.cell + ": input " + input + " has no arc");
}

void Characteriser::capacitances(std::vector<CapacitanceRequest>& requests, double step_scale,
                                 std::vector<double>& farads) {
  farads.assign(requests.size(), NAN);
  std::vector<size_t> pending(requests.size());
  for (size_t i = 0; i < requests.size(); ++i) pending[i] = i;
  double stop_scale = 1;
  for (int attempt = 0; !pending.empty(); ++attempt) {
    if (attempt > options_.reruns) {
      for (size_t i : pending) {
        auto& request = requests[i];
        if (request.job->failure.empty())
          request.job->failure = "capacitance of " + request.input + " did not settle after " +
                                 std::to_string(options_.reruns) + " reruns with a longer stop time";
      }
      return;
    }
    std::vector<spice::Deck> decks;
    spice::Stage stage{"capacitance" + (attempt > 0 ? " rerun " + std::to_string(attempt) : std::string()), {}, {}};
    for (size_t i : pending) {
      auto& request = requests[i];
      const ArcPair& arc = request.job->arcs[request.pair];
      bool output_rise = arc.states[request.state].positive ? request.input_rise : !request.input_rise;
      Point point = capacitance_point(*request.job, request.input);
      decks.push_back({request.job->cell + " capacitance " + request.input + " state " + std::to_string(request.state),
                       arc_deck(*request.job, request.pair, request.state, output_rise, {point}, stop_scale, step_scale, true),
                       kit_.environment});
      stage.cells.push_back(request.job->cell);
      stage.transients.push_back(1);
    }
    auto results = runner_.run(decks, stage);
    std::vector<size_t> failed;
    for (size_t d = 0; d < pending.size(); ++d) {
      auto& request = requests[pending[d]];
      const ArcPair& arc = request.job->arcs[request.pair];
      bool output_rise = arc.states[request.state].positive ? request.input_rise : !request.input_rise;
      auto points = spice::read_points(results[d].output, decks[d].label);
      auto found = points.find(0);
      if (found == points.end() || !found->second.completed) {
        std::string reason = found == points.end() ? "ngspice printed nothing for the point"
                                                   : "the transient failed: " + fault_text(found->second);
        if (request.job->failure.empty())
          request.job->failure = decks[d].label + " (deck kept as " + runner_.keep(decks[d]) + "): " + reason;
        continue;
      }
      auto charge = found->second.values.find("charge0");
      auto final_level = found->second.values.find("final0");
      double target = output_rise ? corner_.voltage : 0;
      if (charge == found->second.values.end() || final_level == found->second.values.end() ||
          std::fabs(final_level->second - target) > 0.1 * corner_.voltage) {
        failed.push_back(pending[d]);
        continue;
      }
      double swing = request.input_rise ? corner_.voltage : -corner_.voltage;
      farads[pending[d]] = -charge->second / swing;
    }
    pending = failed;
    stop_scale *= 4;
  }
}

double Characteriser::measure_capacitance(const CellJob& job, const std::string& input, bool input_rise,
                                          double step_scale) {
  CellJob copy = job;
  std::vector<CapacitanceRequest> requests;
  for (size_t pair = 0; pair < copy.arcs.size(); ++pair)
    if (copy.arcs[pair].input == input)
      for (size_t state = 0; state < copy.arcs[pair].states.size(); ++state)
        requests.push_back({&copy, input, pair, state, input_rise});
  std::vector<double> farads;
  capacitances(requests, step_scale, farads);
  if (!copy.failure.empty()) throw std::runtime_error(copy.failure);
  return largest_capacitance(farads, job.cell, input, input_rise);
}

double largest_capacitance(const std::vector<double>& farads, const std::string& cell, const std::string& input,
                           bool input_rise) {
  std::string what = cell + " " + input + (input_rise ? " rise" : " fall") + " capacitance";
  if (farads.empty()) throw std::logic_error(what + " has no side state");
  for (double value : farads)
    if (!(value > 0)) throw std::runtime_error(what + " of " + spice_value(value) + " F in a side state is not positive");
  return *std::max_element(farads.begin(), farads.end());
}

std::vector<CellJob> Characteriser::run(const std::vector<std::string>& cells) {
  std::vector<CellJob> jobs;
  for (const auto& cell : cells) jobs.push_back(prepare(cell));
  std::vector<CellJob*> pointers;
  for (auto& job : jobs) pointers.push_back(&job);

  derive_logic(pointers);
  refine(pointers);

  std::vector<CapacitanceRequest> requests;
  for (auto& job : jobs) {
    if (!job.failure.empty()) continue;
    for (size_t pair = 0; pair < job.arcs.size(); ++pair)
      for (size_t state = 0; state < job.arcs[pair].states.size(); ++state)
        for (bool rise : {false, true}) requests.push_back({&job, job.arcs[pair].input, pair, state, rise});
  }
  std::vector<double> farads;
  capacitances(requests, 1, farads);
  std::map<std::pair<CellJob*, std::string>, std::array<std::vector<double>, 2>> states;
  for (size_t i = 0; i < requests.size(); ++i)
    states[{requests[i].job, requests[i].input}][requests[i].input_rise ? 1 : 0].push_back(farads[i]);
  for (auto& [key, edges] : states) {
    auto& [job, input] = key;
    if (!job->failure.empty()) continue;
    try {
      for (int rise : {0, 1}) job->capacitance[input][rise] = largest_capacitance(edges[rise], job->cell, input, rise);
    } catch (const std::runtime_error& error) {
      job->failure = error.what();
    }
  }
  return jobs;
}

}  // namespace idelcalc::characterise
