#include "characterise/characteriser.h"

#include <numeric>

namespace idelcalc::characterise {

void Characteriser::run_with_reruns(
    size_t count, const std::string& stage_name, const std::function<StageDeck(size_t, double)>& write,
    const std::function<bool(size_t, const spice::Deck&, const spice::DeckResult&)>& read,
    const std::function<void(size_t)>& give_up) {
  std::vector<size_t> pending(count);
  std::iota(pending.begin(), pending.end(), 0);
  double stop_scale = 1;
  for (int attempt = 0; !pending.empty(); ++attempt) {
    if (attempt > kit_.method.reruns) {
      for (size_t request : pending) give_up(request);
      return;
    }
    std::vector<spice::Deck> decks;
    spice::Stage stage{stage_name + (attempt > 0 ? " rerun " + std::to_string(attempt) : std::string()), {}, {}};
    for (size_t request : pending) {
      StageDeck written = write(request, stop_scale);
      decks.push_back(std::move(written.deck));
      stage.cells.push_back(written.cell);
      stage.transients.push_back(written.transients);
    }
    auto results = runner_.run(decks, stage);
    std::vector<size_t> again;
    for (size_t d = 0; d < pending.size(); ++d)
      if (read(pending[d], decks[d], results[d])) again.push_back(pending[d]);
    pending = again;
    stop_scale *= kit_.method.rerun_stop_factor;
  }
}

}  // namespace idelcalc::characterise
