#include "characterise/characteriser.h"

#include <map>
#include <sstream>
#include <stdexcept>

#include "spice/deck_text.h"
#include "spice/measure.h"

namespace idelcalc::characterise {

using liberty::Edge;
using spice::spice_value;

void Characteriser::sweep(std::vector<ArcRequest>& requests, double step_scale, const std::string& stage_name) {
  // each request keeps the points that are still to be measured
  std::vector<ArcRequest> pending = requests;

  auto write = [&](size_t i, double stop_scale) {
    const ArcRequest& request = pending[i];
    const ArcPair& arc = request.job->arcs[request.pair];
    std::string label = request.job->cell + " " + arc.input + " to " + arc.output + " state " +
                        std::to_string(request.state) + (request.output_rise ? " rise" : " fall");
    spice::Deck deck{label,
                     arc_deck(*request.job, request.pair, request.state, request.output_rise, request.points,
                              stop_scale, step_scale, false),
                     kit_.environment};
    return StageDeck{deck, request.job->cell, static_cast<int>(request.points.size())};
  };

  auto read = [&](size_t i, const spice::Deck& deck, const spice::DeckResult& result) {
    ArcRequest& request = pending[i];
    auto points = spice::read_points(result.output, deck.label);
    std::vector<Point> missing;
    auto& store = request.job->tables[request.pair].values[request.state];
    for (size_t k = 0; k < request.points.size(); ++k) {
      auto fail = [&](const std::string& reason) {
        if (!request.job->failure.empty()) return;
        request.job->failure = deck.label + ": point " + std::to_string(k) + " (slew " +
                               spice_value(request.points[k].first) + " s, load " +
                               spice_value(request.points[k].second) + " F, deck kept as " + runner_.keep(deck) +
                               "): " + reason;
      };
      auto found = points.find(static_cast<int>(k));
      if (found == points.end()) {
        fail("ngspice printed nothing for this point");
        continue;
      }
      if (!found->second.completed) {
        fail("the transient failed: " + spice::fault_text(found->second));
        continue;
      }
      auto delay = found->second.values.find("delay" + std::to_string(k));
      auto slew = found->second.values.find("slew" + std::to_string(k));
      if (delay == found->second.values.end() || slew == found->second.values.end()) {
        missing.push_back(request.points[k]);
        continue;
      }
      double derate = corner_.thresholds.slew_derate;
      record(store, request.output_rise ? Edge::rise : Edge::fall, request.points[k], delay->second,
             slew->second / derate);
      if (slew->second <= 0) request.job->failure = deck.label + ": slew of zero or less";
    }
    request.points = missing;
    return !missing.empty();
  };

  auto give_up = [&](size_t i) {
    const ArcRequest& request = pending[i];
    const ArcPair& arc = request.job->arcs[request.pair];
    std::ostringstream message;
    message << "measure of " << arc.input << " to " << arc.output << " (" << arc.states[request.state].when()
            << ") output " << (request.output_rise ? "rise" : "fall") << " failed at slew "
            << request.points.front().first * 1e12 << " ps, load " << request.points.front().second * 1e15
            << " fF after " << kit_.method.reruns << " reruns with a longer stop time";
    if (request.job->failure.empty()) request.job->failure = message.str();
  };

  run_with_reruns(pending.size(), stage_name, write, read, give_up);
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

}  // namespace idelcalc::characterise
