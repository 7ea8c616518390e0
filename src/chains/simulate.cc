#include "chains/simulate.h"

#include "spice/measure.h"

namespace idelcalc::chains {

Measured read_edge(const std::string& output, const std::string& label, int index, std::size_t stages,
                   double derate) {
  Measured measured;
  std::map<int, spice::PointOutput> points;
  try {
    points = spice::read_points(output, label);
  } catch (const std::exception& error) {
    measured.failure = error.what();
    return measured;
  }
  std::string point = label + " point " + std::to_string(index);
  auto found = points.find(index);
  if (found == points.end()) {
    measured.failure = point + ": no output";
    return measured;
  }
  if (!found->second.completed) {
    measured.failure = point + ": transient failed" +
                       (found->second.faults.empty() ? std::string() : ": " + found->second.faults.front());
    return measured;
  }
  const auto& values = found->second.values;
  if (stages == 0) {
    measured.failure = point + ": a chain of no stage";
    return measured;
  }

  // the path delay and every stage's delay and slew
  auto value = [&](const std::string& name) -> const double* {
    auto entry = values.find(name);
    if (entry != values.end()) return &entry->second;
    measured.retry = true;
    measured.failure = point + ": measure " + name + " failed";
    return nullptr;
  };
  const double* delay = value("delay" + std::to_string(index));
  if (!delay) return measured;
  for (std::size_t k = 1; k <= stages; ++k) {
    std::string suffix = std::to_string(index) + "_" + std::to_string(k);
    const double* stage_delay = value("delay" + suffix);
    const double* stage_slew = stage_delay ? value("slew" + suffix) : nullptr;
    if (!stage_slew) return measured;
    if (!(*stage_slew > 0)) {
      measured.failure = point + ": measure slew" + suffix + " is " + std::to_string(*stage_slew) + ", not a slew";
      return measured;
    }
    measured.stage_delays.push_back(*stage_delay);
    measured.stage_slews.push_back(*stage_slew / derate);
  }
  measured.delay = *delay;
  measured.slew = measured.stage_slews.back();
  measured.ok = true;
  return measured;
}

void simulate(std::vector<ChainCase>& cases, spice::Runner& runner, const SimulateOptions& options) {
  std::vector<ChainCase*> pending;
  for (auto& item : cases)
    if (item.failure.empty()) pending.push_back(&item);
  for (int attempt = 0; !pending.empty(); ++attempt) {
    // decks
    std::vector<spice::Deck> decks;
    std::vector<ChainCase*> written;
    for (ChainCase* item : pending) {
      std::vector<EdgePlan> plans;
      for (const auto& path : item->paths) plans.push_back(plan_of(path));
      double stop_scale = 1;
      for (int rerun = 0; rerun < attempt; ++rerun) stop_scale *= item->writer->kit().method.rerun_stop_factor;
      try {
        std::string text = item->writer->deck(item->chain, plans, stop_scale, options.step_scale);
        decks.push_back({"chain " + item->chain.name, text, item->writer->kit().environment});
        written.push_back(item);
      } catch (const std::exception& error) {
        item->failure = std::string("deck: ") + error.what();
      }
    }

    // runs; after a failed batch each deck runs alone, so that the failure lands on its own case
    std::vector<spice::DeckResult> results;
    std::vector<std::string> run_failures(decks.size());
    try {
      results = runner.run(decks);
    } catch (const std::exception&) {
      results.assign(decks.size(), {});
      for (std::size_t d = 0; d < decks.size(); ++d) {
        try {
          results[d] = runner.run({decks[d]}).front();
        } catch (const std::exception& error) {
          run_failures[d] = error.what();
        }
      }
    }

    // measures
    std::vector<ChainCase*> again;
    for (std::size_t d = 0; d < decks.size(); ++d) {
      ChainCase& item = *written[d];
      item.deck = decks[d];
      item.ngspice_seconds += results[d].cpu_seconds;
      if (!run_failures[d].empty()) {
        item.failure = "run: " + run_failures[d];
        continue;
      }
      bool retry = false;
      for (std::size_t index = 0; index < item.paths.size(); ++index) {
        Measured& measured = item.measured[index];
        measured = read_edge(results[d].output, decks[d].label, static_cast<int>(index), item.chain.stages.size(),
                             item.writer->thresholds().slew_derate);
        if (measured.retry) retry = true;
        if (!measured.ok) measured.failure += " (deck kept as " + runner.keep(decks[d]) + ")";
      }
      if (!retry) continue;
      int reruns = item.writer->kit().method.reruns;
      if (attempt < reruns) {
        again.push_back(&item);
        continue;
      }
      for (Measured& measured : item.measured)
        if (measured.retry) {
          measured.retry = false;
          measured.failure += " after " + std::to_string(reruns) + " reruns with a longer stop time";
        }
    }
    pending = again;
  }
}

}  // namespace idelcalc::chains
