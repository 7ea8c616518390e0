#pragma once

#include <array>
#include <string>
#include <vector>

#include "chains/deck.h"
#include "spice/runner.h"
#include "timing/chain.h"

namespace idelcalc::chains {

// what ngspice measured for one input edge
struct Measured {
  bool ok = false;
  bool retry = false;  // a measure is missing on a completed analysis, which a longer stop time may find
  double delay = 0;    // seconds, chain input to the last output
  double slew = 0;     // the last output's, divided by the derate
  std::vector<double> stage_delays;
  std::vector<double> stage_slews;  // divided by the derate
  std::string failure;
};

// the measures of one point of a chain deck's output: the path delay, and a delay and a slew a stage
Measured read_edge(const std::string& output, const std::string& label, int index, std::size_t stages,
                   double derate);

struct ChainCase {
  timing::Chain chain;
  const timing::Library* library = nullptr;
  DeckWriter* writer = nullptr;
  std::vector<timing::PathResult> paths;  // the calculator's, input rise then fall; their stages point into a chain
  std::array<Measured, 2> measured;       // ngspice's, in the same order
  std::string failure;                    // of the whole case: its deck or its run
  spice::Deck deck;                       // the last one run
  double ngspice_seconds = 0;             // of every deck of the case, from the run or its cache entry
};

// a step_scale below 1 makes every step finer, for a reference run
struct SimulateOptions {
  double step_scale = 1;
};

// runs one deck a case, and again with the settling stretched by its kit's rerun factor, at most its
// kit's number of reruns, while a measure is missing; a run that fails fails its own case
void simulate(std::vector<ChainCase>& cases, spice::Runner& runner, const SimulateOptions& options);

}  // namespace idelcalc::chains
