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
  auto output_rise = [&](const CapacitanceRequest& request) {
    const ArcPair& arc = request.job->arcs[request.pair];
    return arc.states[request.state].positive ? request.input_rise : !request.input_rise;
  };

  auto write = [&](size_t i, double stop_scale) {
    const CapacitanceRequest& request = requests[i];
    Point point = capacitance_point(*request.job, request.input);
    spice::Deck deck{request.job->cell + " capacitance " + request.input + " state " + std::to_string(request.state),
                     arc_deck(*request.job, request.pair, request.state, output_rise(request), {point}, stop_scale,
                              step_scale, true),
                     kit_.environment};
    return StageDeck{deck, request.job->cell, 1};
  };

  // a run whose output has not settled near its rail asks for a longer stop time
  auto read = [&](size_t i, const spice::Deck& deck, const spice::DeckResult& result) {
    const CapacitanceRequest& request = requests[i];
    auto points = spice::read_points(result.output, deck.label);
    auto found = points.find(0);
    if (found == points.end() || !found->second.completed) {
      std::string reason = found == points.end() ? "ngspice printed nothing for the point"
                                                 : "the transient failed: " + spice::fault_text(found->second);
      if (request.job->failure.empty())
        request.job->failure = deck.label + " (deck kept as " + runner_.keep(deck) + "): " + reason;
      return false;
    }
    auto charge = found->second.values.find("charge0");
    auto final_level = found->second.values.find("final0");
    double target = output_rise(request) ? corner_.voltage : 0;
    if (charge == found->second.values.end() || final_level == found->second.values.end() ||
        std::fabs(final_level->second - target) > kit_.method.capacitance_margin * corner_.voltage)
      return true;
    double swing = request.input_rise ? corner_.voltage : -corner_.voltage;
    farads[i] = -charge->second / swing;
    return false;
  };

  auto give_up = [&](size_t i) {
    const CapacitanceRequest& request = requests[i];
    if (request.job->failure.empty())
      request.job->failure = "capacitance of " + request.input + " did not settle after " +
                             std::to_string(kit_.method.reruns) + " reruns with a longer stop time";
  };

  run_with_reruns(requests.size(), "capacitance", write, read, give_up);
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
