#include "variation/sensitivity.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>

#include "spice/deck_text.h"
#include "spice/measure.h"

namespace idelcalc::variation {

using characterise::CellJob;
using characterise::Point;
using spice::spice_value;

std::vector<NamedPoint> named_points(const kits::Grid& grid) {
  if (grid.slews.size() < 2 || grid.loads.size() < 2) throw std::runtime_error("a kit grid needs two slews and two loads");
  size_t middle_slew = grid.slews.size() / 2, middle_load = grid.loads.size() / 2;
  return {{"first slew, first load", grid.slews.front(), grid.loads.front()},
          {"first slew, last load", grid.slews.front(), grid.loads.back()},
          {"middle", grid.slews[middle_slew], grid.loads[middle_load]},
          {"last slew, first load", grid.slews.back(), grid.loads.front()},
          {"last slew, last load", grid.slews.back(), grid.loads.back()}};
}

NamedPoint unseen_point(const kits::Grid& grid) {
  if (grid.slews.size() < 2 || grid.loads.size() < 2) throw std::runtime_error("a kit grid needs two slews and two loads");
  size_t slew = std::min(grid.slews.size() / 2, grid.slews.size() - 2);
  size_t load = std::min(grid.loads.size() / 2, grid.loads.size() - 2);
  return {"unseen", (grid.slews[slew] + grid.slews[slew + 1]) / 2, (grid.loads[load] + grid.loads[load + 1]) / 2};
}

std::vector<NamedPoint> grid_points(const kits::Grid& grid) {
  std::vector<NamedPoint> named = named_points(grid);
  std::vector<NamedPoint> points;
  for (double slew : grid.slews)
    for (double load : grid.loads) {
      NamedPoint point{"", slew, load};
      // on two points an axis has its middle at its last index, and the middle keeps its own name
      for (const auto& candidate : named)
        if (point.name.empty() && candidate.slew == slew && candidate.load == load) point.name = candidate.name;
      points.push_back(point);
    }
  return points;
}

std::string ArcEdge::label() const {
  return cell + " " + input + " to " + output + (when.empty() ? "" : " when " + when) + (output_rise ? " rise" : " fall");
}

const PointFigures* ArcEdge::find(const std::string& point_name, bool gate_source) const {
  for (const auto& figures : gate_source ? gate_points : points)
    if (figures.point.name == point_name) return &figures;
  return nullptr;
}

const PointFigures* ArcEdge::at(double slew, double load) const {
  for (const auto& figures : points)
    if (figures.point.slew == slew && figures.point.load == load) return &figures;
  return nullptr;
}

liberty::Table ArcEdge::sigma_table(bool slew) const {
  std::vector<double> values;
  for (double s : grid.slews)
    for (double l : grid.loads) {
      const PointFigures* found = at(s, l);
      if (!found) throw std::runtime_error(label() + ": a point of the sigma grid has no figures");
      values.push_back(slew ? found->slew.independent : found->delay.independent);
    }
  return liberty::Table::on_grid(grid.slews, grid.loads, values);
}

UnseenCheck check_unseen(const liberty::Table& table, const NamedPoint& point, double simulated) {
  UnseenCheck check;
  check.interpolated = table.lookup(point.slew, point.load);
  check.simulated = simulated;
  if (!std::isfinite(check.interpolated) || !std::isfinite(simulated))
    throw std::runtime_error("an unseen point without a number");
  double allowed = std::max(std::fabs(simulated) * unseen_percent / 100, unseen_floor);
  check.holds = std::fabs(check.interpolated - simulated) <= allowed;
  return check;
}

liberty::Quantity sigma_table_quantity(bool output_rise, bool slew) {
  using liberty::Quantity;
  if (slew) return output_rise ? Quantity::ocv_sigma_rise_transition : Quantity::ocv_sigma_fall_transition;
  return output_rise ? Quantity::ocv_sigma_cell_rise : Quantity::ocv_sigma_cell_fall;
}

const liberty::TimingGroup& written_group(const liberty::Library& library, const ArcEdge& edge) {
  const liberty::Cell* cell = library.cell(edge.cell);
  if (!cell) throw std::runtime_error(library.path + ": no cell " + edge.cell);
  const liberty::Pin* pin = cell->pin(edge.output);
  if (!pin)
    throw std::runtime_error(library.path + ":" + std::to_string(cell->line) + ": " + edge.cell + " has no pin " + edge.output);
  const liberty::TimingGroup* found = nullptr;
  int matches = 0;
  liberty::Sense sense = edge.positive ? liberty::Sense::positive_unate : liberty::Sense::negative_unate;
  for (const auto& group : pin->timing) {
    std::string when = group.when ? group.when->text() : "";
    if (!group.relates(edge.input) || group.sense != sense || when != edge.when) continue;
    found = &group;
    ++matches;
  }
  if (matches != 1)
    throw std::runtime_error(library.path + ":" + std::to_string(pin->line) + ": " + std::to_string(matches) +
                             " timing groups of " + edge.cell + " pin " + edge.output + " match " + edge.label());
  return *found;
}

bool arc_selected(const std::vector<std::string>& arcs, const std::string& cell, const std::string& input) {
  if (arcs.empty()) return true;
  return std::find(arcs.begin(), arcs.end(), cell + ":" + input) != arcs.end();
}

Sensitivity::Sensitivity(const kits::Kit& kit, const kits::Corner& corner, spice::Runner& runner,
                         SensitivityOptions options)
    : kit_(kit), corner_(corner), runner_(runner), options_(std::move(options)), sigmas_(device_sigmas(kit, corner)) {
  if (!(options_.step_scale > 0) || options_.step_scale > 1) throw std::runtime_error("the step scale must lie in (0, 1]");
  long segments = std::lround(kit_.method.ramp_segments / options_.step_scale);
  if (segments > spice::most_ramp_segments)
    throw std::runtime_error("a step scale of " + spice_value(options_.step_scale) + " gives the input ramp " +
                             std::to_string(segments) + " segments, past the " + std::to_string(spice::most_ramp_segments) +
                             " that ngspice's alter of a PWL source takes");
  if (options_.deck_transients < 1) throw std::runtime_error("a deck must hold at least one transient");
}

std::vector<SensitivityDevice> Sensitivity::devices(const spice::Subckt& cell) const {
  std::vector<SensitivityDevice> out;
  for (const auto& device : cell.devices) {
    if (device.kind != 'm') continue;
    const kits::DeviceKind& kind = device_kind(kit_, cell, device);
    out.push_back({device.name, kind.name, kind.channel, used_sigma(sigmas_, kit_, cell, device)});
  }
  if (out.empty()) throw std::runtime_error(cell.file + ": " + cell.name + " has no MOS device");
  return out;
}

std::vector<Shifts> device_runs(const std::vector<SensitivityDevice>& devices) {
  std::vector<Shifts> runs = {Shifts{}};
  for (const auto& device : devices) {
    runs.push_back({{device.name, device.sigma}});
    runs.push_back({{device.name, -device.sigma}});
  }
  return runs;
}

std::vector<PlannedDeck> plan_decks(const std::vector<ArcEdge>& edges, const std::vector<SensitivityRequest>& requests,
                                    int deck_transients) {
  if (deck_transients < 1) throw std::runtime_error("a deck must hold at least one transient");
  std::vector<PlannedDeck> decks;
  for (size_t r = 0; r < requests.size(); ++r) {
    const SensitivityRequest& request = requests[r];
    const ArcEdge& edge = edges.at(request.edge);
    std::vector<Shifts> runs = device_runs(edge.devices);
    size_t per_deck = std::max<size_t>(1, static_cast<size_t>(deck_transients) / runs.size());
    std::string route = route_name(request.gate_source ? Route::gate_source : Route::delvto);
    for (size_t first = 0; first < request.points.size(); first += per_deck) {
      size_t count = std::min(per_deck, request.points.size() - first);
      PlannedDeck deck;
      deck.request = r;
      deck.first = first;
      deck.points.assign(request.points.begin() + first, request.points.begin() + first + count);
      deck.runs = runs;
      deck.label = edge.label() + " points " + std::to_string(first) + " to " + std::to_string(first + count - 1) +
                   " by " + route;
      decks.push_back(std::move(deck));
    }
  }
  return decks;
}

RunFigures read_deck(const std::string& output, const PlannedDeck& deck, const ThresholdShift& shift, double derate) {
  size_t count = deck.points.size(), runs = deck.runs.size();
  RunFigures figures;
  figures.delay.assign(count, std::vector<double>(runs, NAN));
  figures.slew.assign(count, std::vector<double>(runs, NAN));
  auto points = spice::read_points(output, deck.label);
  shift.nominal(points, deck.label);
  for (size_t r = 0; r < runs; ++r)
    for (size_t k = 0; k < count; ++k) {
      int index = static_cast<int>(r * count + k);
      std::string where = deck.label + ": run " + std::to_string(r) + " point " + std::to_string(k);
      auto found = points.find(index);
      if (found == points.end()) throw std::runtime_error(where + ": ngspice printed nothing");
      if (!found->second.completed) throw std::runtime_error(where + " failed: " + spice::fault_text(found->second));
      auto delay = found->second.values.find("delay" + std::to_string(index));
      auto slew = found->second.values.find("slew" + std::to_string(index));
      if (delay == found->second.values.end() || slew == found->second.values.end()) {
        figures.missing = true;
        continue;
      }
      if (!(slew->second > 0)) throw std::runtime_error(where + " measured a slew of zero or less");
      figures.delay[k][r] = delay->second;
      figures.slew[k][r] = slew->second / derate;
    }
  return figures;
}

std::vector<PointFigures> combine_runs(const std::vector<NamedPoint>& points,
                                       const std::vector<SensitivityDevice>& devices, const RunFigures& runs) {
  size_t per_point = 1 + 2 * devices.size();
  if (runs.delay.size() != points.size() || runs.slew.size() != points.size())
    throw std::logic_error("run figures of " + std::to_string(runs.delay.size()) + " points for " +
                           std::to_string(points.size()) + " points");
  std::vector<PointFigures> out;
  for (size_t k = 0; k < points.size(); ++k) {
    const std::vector<double>& delay = runs.delay[k];
    const std::vector<double>& slew = runs.slew[k];
    if (delay.size() != per_point || slew.size() != per_point)
      throw std::logic_error("point " + std::to_string(k) + " has " + std::to_string(delay.size()) + " runs, not " +
                             std::to_string(per_point));
    std::vector<DeviceRuns> delays, slews;
    for (size_t i = 0; i < devices.size(); ++i) {
      char channel = devices[i].channel;
      delays.push_back({channel, delay[1 + 2 * i], delay[2 + 2 * i]});
      slews.push_back({channel, slew[1 + 2 * i], slew[2 + 2 * i]});
    }
    out.push_back({points[k], combine(delay[0], delays), combine(slew[0], slews)});
  }
  return out;
}

// the prepared cells, each on both routes
class Sensitivity::Decks {
 public:
  Decks(const kits::Kit& kit, const kits::Corner& corner, spice::Runner& runner, const std::string& decks_folder)
      : characteriser(kit, corner, runner, {decks_folder, "", 1}) {}

  characterise::Characteriser characteriser;
  std::vector<CellJob> jobs;
  std::vector<ThresholdShift> delvto;
  std::vector<ThresholdShift> gate;
  std::vector<CellJob> gate_jobs;
  std::vector<size_t> edge_job;  // the job of each edge

  const ThresholdShift& shift(const SensitivityRequest& request) const {
    size_t job = edge_job[request.edge];
    return request.gate_source ? gate[job] : delvto[job];
  }

  // the deck text of a planned deck, its runs set one after another in one ngspice process
  std::string text(const PlannedDeck& planned, const SensitivityRequest& request, const ArcEdge& edge,
                   double step_scale, double stop_scale) {
    size_t job = edge_job[request.edge];
    const ThresholdShift& route = shift(request);
    std::vector<Point> points;
    for (const auto& point : planned.points) points.push_back({point.slew, point.load});
    std::vector<std::string> setups;
    for (const auto& run : planned.runs) setups.push_back(route.apply(run));
    return characteriser.arc_runs_deck(request.gate_source ? gate_jobs[job] : jobs[job], edge.pair, edge.state,
                                       edge.output_rise, points, route.preamble(), setups, step_scale, stop_scale);
  }
};

void Sensitivity::simulate(Decks& cells, std::vector<ArcEdge>& edges, const std::vector<SensitivityRequest>& requests) {
  std::vector<PlannedDeck> plan = plan_decks(edges, requests, options_.deck_transients);
  std::vector<RunFigures> measured(requests.size());
  for (size_t r = 0; r < requests.size(); ++r) {
    size_t runs = 1 + 2 * edges[requests[r].edge].devices.size();
    size_t total = requests[r].points.size();
    measured[r].delay.assign(total, std::vector<double>(runs, NAN));
    measured[r].slew.assign(total, std::vector<double>(runs, NAN));
    counts_.points += static_cast<int>(total);
  }

  auto write = [&](size_t d, double stop_scale) {
    const PlannedDeck& planned = plan[d];
    const SensitivityRequest& request = requests[planned.request];
    const ArcEdge& edge = edges[request.edge];
    spice::Deck deck{planned.label, cells.text(planned, request, edge, options_.step_scale, stop_scale),
                     kit_.environment};
    ++counts_.decks;
    counts_.transients += planned.transients();
    return characterise::Characteriser::StageDeck{deck, edge.cell, planned.transients()};
  };

  // a deck with a missing measure asks to run again with a longer settling time
  double derate = corner_.thresholds.slew_derate;
  auto read = [&](size_t d, const spice::Deck& deck, const spice::DeckResult& result) {
    const PlannedDeck& planned = plan[d];
    const SensitivityRequest& request = requests[planned.request];
    ArcEdge& edge = edges[request.edge];
    if (!edge.failure.empty()) return false;
    RunFigures figures;
    try {
      figures = read_deck(result.output, planned, cells.shift(request), derate);
    } catch (const std::exception& error) {
      edge.failure = std::string(error.what()) + " (deck kept as " + runner_.keep(deck) + ")";
      return false;
    }
    for (size_t k = 0; k < planned.points.size(); ++k) {
      measured[planned.request].delay[planned.first + k] = figures.delay[k];
      measured[planned.request].slew[planned.first + k] = figures.slew[k];
    }
    return figures.missing;
  };
  auto give_up = [&](size_t d) {
    ArcEdge& edge = edges[requests[plan[d].request].edge];
    if (edge.failure.empty())
      edge.failure = plan[d].label + ": a delay or slew is still missing after " + std::to_string(kit_.method.reruns) +
                     " reruns with a longer stop time";
  };
  cells.characteriser.run_with_reruns(plan.size(), "sensitivity", write, read, give_up);

  // the combinations of every point
  for (size_t r = 0; r < requests.size(); ++r) {
    ArcEdge& edge = edges[requests[r].edge];
    if (!edge.failure.empty()) continue;
    auto& list = requests[r].gate_source ? edge.gate_points : edge.points;
    for (auto& figures : combine_runs(requests[r].points, edge.devices, measured[r])) list.push_back(std::move(figures));
  }
}

namespace {

// the grid of a written sigma table, which must hold the kit grid's points
kits::Grid written_grid(const liberty::Library& library, const ArcEdge& edge) {
  const liberty::TimingGroup& group = written_group(library, edge);
  kits::Grid grid;
  for (bool slew : {false, true}) {
    liberty::Quantity quantity = sigma_table_quantity(edge.output_rise, slew);
    const liberty::Table* table = group.table(quantity);
    if (!table || table->axes.size() != 2 || table->axes[0].variable != liberty::Variable::input_slew)
      throw std::runtime_error(library.path + ":" + std::to_string(group.line) + ": " + edge.label() +
                               " has no two-axis " + liberty::group_name(quantity) + " on input slew and load");
    kits::Grid own{table->axes[0].points, table->axes[1].points};
    auto holds_all = [](const std::vector<double>& axis, const std::vector<double>& kit) {
      for (double value : kit)
        if (std::none_of(axis.begin(), axis.end(), [&](double point) { return std::fabs(point - value) <= 1e-6 * value; }))
          return false;
      return true;
    };
    if (!holds_all(own.slews, edge.kit_grid.slews) || !holds_all(own.loads, edge.kit_grid.loads))
      throw std::runtime_error(library.path + ":" + std::to_string(group.line) + ": the " + liberty::group_name(quantity) +
                               " of " + edge.label() + " lacks points of the kit grid");
    if (!slew) grid = own;
    else if (own.slews != grid.slews || own.loads != grid.loads)
      throw std::runtime_error(library.path + ":" + std::to_string(group.line) + ": the delay and slew sigma of " +
                               edge.label() + " lie on different grids");
  }
  return grid;
}

// the unseen checks of an edge against a table pair
std::vector<UnseenCheck> judge_unseen(const ArcEdge& edge, const liberty::Table& delay, const liberty::Table& slew) {
  const PointFigures* unseen = edge.find("unseen");
  if (!unseen) throw std::runtime_error(edge.label() + ": no figures at the unseen point");
  return {check_unseen(delay, unseen->point, unseen->delay.independent),
          check_unseen(slew, unseen->point, unseen->slew.independent)};
}

bool holds(const std::vector<UnseenCheck>& checks) {
  for (const auto& check : checks)
    if (!check.holds) return false;
  return !checks.empty();
}

}  // namespace

std::vector<ArcEdge> Sensitivity::run(const std::vector<std::string>& cells) {
  Decks prepared(kit_, corner_, runner_, options_.decks_folder);
  for (const auto& cell : cells) prepared.jobs.push_back(prepared.characteriser.prepare(cell));
  std::vector<CellJob*> pointers;
  for (auto& job : prepared.jobs) pointers.push_back(&job);
  prepared.characteriser.derive_logic(pointers);
  for (const auto& job : prepared.jobs) {
    if (!job.failure.empty()) throw std::runtime_error(job.cell + ": " + job.failure);
    prepared.delvto.emplace_back(kit_, job.subckt, Route::delvto);
    prepared.gate.emplace_back(kit_, job.subckt, Route::gate_source);
    prepared.gate_jobs.push_back(job);
    prepared.gate_jobs.back().subckt = prepared.gate.back().subckt();
  }

  // every selected arc edge
  std::vector<ArcEdge> edges;
  for (size_t j = 0; j < prepared.jobs.size(); ++j) {
    const CellJob& job = prepared.jobs[j];
    std::vector<SensitivityDevice> cell_devices = devices(job.subckt);
    for (size_t pair = 0; pair < job.arcs.size(); ++pair) {
      const auto& arc = job.arcs[pair];
      if (!arc_selected(options_.arcs, job.cell, arc.input)) continue;
      for (size_t state = 0; state < arc.states.size(); ++state)
        for (bool rise : {true, false}) {
          ArcEdge edge;
          edge.cell = job.cell;
          edge.pair = pair;
          edge.state = state;
          edge.output_rise = rise;
          edge.input = arc.input;
          edge.output = arc.output;
          edge.when = arc.states[state].when();
          edge.sdf_cond = arc.states[state].sdf_cond();
          edge.positive = arc.states[state].positive;
          edge.kit_grid = job.tables[pair].kit_grid;
          edge.grid = options_.written ? written_grid(*options_.written, edge) : edge.kit_grid;
          edge.devices = cell_devices;
          edges.push_back(edge);
          prepared.edge_job.push_back(j);
        }
    }
  }
  for (const auto& arc : options_.arcs) {
    bool found = false;
    for (const auto& edge : edges) found = found || edge.cell + ":" + edge.input == arc;
    if (!found) throw std::runtime_error("--arc " + arc + " names no arc of the cells run");
  }
  counts_.arc_edges = static_cast<int>(edges.size());

  // the first points: the grid or the named points, the unseen point, and the gate-source route
  std::vector<SensitivityRequest> requests;
  for (size_t e = 0; e < edges.size(); ++e) {
    const ArcEdge& edge = edges[e];
    std::vector<NamedPoint> list = options_.points == PointSet::grid ? grid_points(edge.kit_grid) : named_points(edge.kit_grid);
    list.push_back(unseen_point(edge.grid));
    requests.push_back({e, false, list});
    if (options_.gate_source) requests.push_back({e, true, named_points(edge.kit_grid)});
  }
  simulate(prepared, edges, requests);

  // a named run judges the unseen point against the written tables
  if (options_.points == PointSet::named) {
    for (auto& edge : edges) {
      if (!edge.failure.empty() || !options_.written) continue;
      const liberty::TimingGroup& group = written_group(*options_.written, edge);
      edge.unseen = judge_unseen(edge, *group.table(sigma_table_quantity(edge.output_rise, false)),
                                 *group.table(sigma_table_quantity(edge.output_rise, true)));
    }
    return edges;
  }

  // a grid run gains the unseen point's slew and load on every edge of an arc pair where any of them
  // misses, and judges a new unseen point, round by round
  for (int round = 0;; ++round) {
    std::map<std::pair<std::string, size_t>, bool> missed;
    for (auto& edge : edges) {
      if (!edge.failure.empty()) continue;
      edge.unseen = judge_unseen(edge, edge.sigma_table(false), edge.sigma_table(true));
      bool& entry = missed[{edge.cell, edge.pair}];
      entry = entry || !holds(edge.unseen);
    }
    if (round >= kit_.method.refinement_rounds) break;
    requests.clear();
    for (size_t e = 0; e < edges.size(); ++e) {
      ArcEdge& edge = edges[e];
      if (!edge.failure.empty() || !missed[{edge.cell, edge.pair}]) continue;
      for (auto& figures : edge.points)
        if (figures.point.name == "unseen") figures.point.name.clear();
      NamedPoint gained = unseen_point(edge.grid);
      edge.grid.slews.insert(std::upper_bound(edge.grid.slews.begin(), edge.grid.slews.end(), gained.slew), gained.slew);
      edge.grid.loads.insert(std::upper_bound(edge.grid.loads.begin(), edge.grid.loads.end(), gained.load), gained.load);
      ++edge.rounds;
      std::vector<NamedPoint> list;
      for (double slew : edge.grid.slews)
        for (double load : edge.grid.loads)
          if (!edge.at(slew, load)) list.push_back({"", slew, load});
      list.push_back(unseen_point(edge.grid));
      requests.push_back({e, false, list});
    }
    if (requests.empty()) break;
    simulate(prepared, edges, requests);
  }
  return edges;
}

CellVariation cell_variation_of(const std::vector<ArcEdge>& edges, const std::string& cell) {
  // the edges of each arc, in the order met
  std::vector<std::pair<size_t, std::vector<const ArcEdge*>>> arcs;
  for (const auto& edge : edges) {
    if (edge.cell != cell) continue;
    if (!edge.failure.empty()) throw std::runtime_error(edge.label() + " has no figures: " + edge.failure);
    auto found = std::find_if(arcs.begin(), arcs.end(), [&](const auto& arc) { return arc.first == edge.pair; });
    if (found == arcs.end()) {
      arcs.push_back({edge.pair, {}});
      found = arcs.end() - 1;
    }
    if (!found->second.empty() &&
        (found->second.front()->grid.slews != edge.grid.slews || found->second.front()->grid.loads != edge.grid.loads))
      throw std::logic_error(edge.label() + ": the edges of one arc lie on different sigma grids");
    found->second.push_back(&edge);
  }
  if (arcs.empty()) throw std::runtime_error("no arc edge of " + cell + " to write");

  auto table = [](const kits::Grid& grid, const std::function<double(double, double)>& value) {
    VariationTable out{grid.slews, grid.loads, {}};
    for (double slew : grid.slews) {
      out.values.emplace_back();
      for (double load : grid.loads) out.values.back().push_back(value(slew, load));
    }
    return out;
  };
  auto add_edge_tables = [&](VariationGroup& group, const kits::Grid& grid, bool rise,
                             const std::vector<const ArcEdge*>& states) {
    // the state of the largest nominal delay at each point, the first on a tie
    auto figures = [&](double slew, double load) {
      const PointFigures* chosen = nullptr;
      for (const ArcEdge* edge : states) {
        if (edge->output_rise != rise) continue;
        const PointFigures* here = edge->at(slew, load);
        if (!here) throw std::logic_error(edge->label() + ": a point of the sigma grid has no figures");
        if (!chosen || here->delay.nominal > chosen->delay.nominal) chosen = here;
      }
      if (!chosen) throw std::runtime_error(cell + " " + group.related_pin + " to " + group.output + ": no " +
                                            (rise ? "rise" : "fall") + " edge to write");
      return chosen;
    };
    liberty::Edge edge = rise ? liberty::Edge::rise : liberty::Edge::fall;
    group.tables[liberty::delay_sigma_quantity(edge)] =
        table(grid, [&](double s, double l) { return figures(s, l)->delay.independent; });
    group.tables[liberty::slew_sigma_quantity(edge)] =
        table(grid, [&](double s, double l) { return figures(s, l)->slew.independent; });
  };

  CellVariation variation;
  variation.cell = cell;
  for (const auto& [pair, list] : arcs) {
    const ArcEdge& first = *list.front();
    auto base = [&](bool positive) {
      VariationGroup group;
      group.output = first.output;
      group.related_pin = first.input;
      group.timing_sense = positive ? "positive_unate" : "negative_unate";
      group.timing_type = "combinational";
      return group;
    };

    // a conditional group per side state, then the default group of each sense
    std::vector<size_t> states;
    for (const ArcEdge* edge : list)
      if (std::find(states.begin(), states.end(), edge->state) == states.end()) states.push_back(edge->state);
    for (size_t state : states) {
      std::vector<const ArcEdge*> own;
      for (const ArcEdge* edge : list)
        if (edge->state == state) own.push_back(edge);
      if (own.front()->when.empty()) continue;
      VariationGroup group = base(own.front()->positive);
      group.when = own.front()->when;
      group.sdf_cond = own.front()->sdf_cond;
      for (bool rise : {true, false}) add_edge_tables(group, first.grid, rise, own);
      variation.groups.push_back(group);
    }
    for (bool positive : {true, false}) {
      std::vector<const ArcEdge*> sense;
      for (const ArcEdge* edge : list)
        if (edge->positive == positive) sense.push_back(edge);
      if (sense.empty()) continue;
      VariationGroup group = base(positive);
      for (bool rise : {true, false}) add_edge_tables(group, first.grid, rise, sense);
      variation.groups.push_back(group);
    }
  }
  return variation;
}

}  // namespace idelcalc::variation
