#include "characterise/characteriser.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "spice/deck_text.h"
#include "spice/measure.h"

namespace idelcalc::characterise {

using spice::spice_value;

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
    if (attempt > kit_.method.reruns) {
      for (size_t i : pending) {
        auto& request = requests[i];
        if (request.job->failure.empty())
          request.job->failure = "capacitance of " + request.input + " did not settle after " +
                                 std::to_string(kit_.method.reruns) + " reruns with a longer stop time";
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
                                                   : "the transient failed: " + spice::fault_text(found->second);
        if (request.job->failure.empty())
          request.job->failure = decks[d].label + " (deck kept as " + runner_.keep(decks[d]) + "): " + reason;
        continue;
      }
      auto charge = found->second.values.find("charge0");
      auto final_level = found->second.values.find("final0");
      double target = output_rise ? corner_.voltage : 0;
      if (charge == found->second.values.end() || final_level == found->second.values.end() ||
          std::fabs(final_level->second - target) > kit_.method.capacitance_margin * corner_.voltage) {
        failed.push_back(pending[d]);
        continue;
      }
      double swing = request.input_rise ? corner_.voltage : -corner_.voltage;
      farads[pending[d]] = -charge->second / swing;
    }
    pending = failed;
    stop_scale *= kit_.method.rerun_stop_factor;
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

}  // namespace idelcalc::characterise
