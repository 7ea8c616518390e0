#include "characterise/characteriser.h"

#include <array>
#include <map>
#include <stdexcept>

namespace idelcalc::characterise {

Characteriser::Characteriser(const Kit& kit, const Corner& corner, spice::Runner& runner, SweepOptions options)
    : kit_(kit), corner_(corner), runner_(runner), options_(std::move(options)), templates_(options_.decks_folder) {
  corner_fields_ = spice::corner_fields(kit_, corner_, runner_.version());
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
