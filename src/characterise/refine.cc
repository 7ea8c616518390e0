#include "characterise/characteriser.h"

#include <algorithm>
#include <map>

namespace idelcalc::characterise {

using liberty::Edge;

void Characteriser::refine(std::vector<CellJob*> jobs) {
  struct Candidates {
    std::vector<double> slews, loads;
  };
  std::map<std::pair<CellJob*, size_t>, Candidates> candidates;

  // first the kit grid, then rounds of midpoints
  const kits::Method& method = kit_.method;
  const MissBound bound{method.miss_percent, method.miss_floor};
  for (int step = 0; step <= method.refinement_rounds; ++step) {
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
        Refinement added = decide_refinement(tables.slews, tables.loads, next.slews, next.loads, judged, bound);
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

}  // namespace idelcalc::characterise
