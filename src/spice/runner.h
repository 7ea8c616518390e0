#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice/progress.h"

namespace idelcalc::spice {

struct Deck {
  std::string label;
  std::string text;
  std::map<std::string, std::string> environment;
};

struct DeckResult {
  std::string output;
  bool cached = false;
  double cpu_seconds = 0;  // ngspice's own total, from the run or the cache entry
  double analysis_seconds = 0;  // its transients alone
};

// a run that could not start its first analysis: missing model, unknown device, bad option
class SetupError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct RunnerOptions {
  std::string cache_folder = "build/cache";
  std::string run_folder = "build/run";
  int jobs = 1;
  std::string ngspice = "ngspice";
  bool quiet = false;
};

struct RunnerCounts {
  int decks = 0;
  int cache_hits = 0;
  int processes = 0;
  int transients = 0;
  double cpu_seconds = 0;
  double analysis_seconds = 0;
};

class Runner {
 public:
  explicit Runner(RunnerOptions options);
  std::vector<DeckResult> run(const std::vector<Deck>& decks, const Stage& stage = {});
  const RunnerCounts& counts() const { return counts_; }
  const std::string& version() const;

  // keeps a deck whose analysis failed beside the run folders and returns its path
  std::string keep(const Deck& deck) const;

 private:
  DeckResult run_one(const Deck& deck, int worker);
  std::optional<std::string> read_entry(const std::string& entry, const std::string& key) const;
  int simulate(const Deck& deck, const std::string& folder);
  RunnerOptions options_;
  std::string process_folder_;
  RunnerCounts counts_;
  Progress progress_;
  mutable std::string version_;
};

// the lines a run printed before its first analysis that report a fault
std::vector<std::string> setup_errors(const std::string& output);

std::string cache_key(const std::string& deck_text);

// a cache entry is the run's output followed by the line "@cache sha256=DIGEST", where DIGEST is
// the SHA-256 of every byte before that line
std::string cache_entry_text(const std::string& output);

// the output held by a whole entry; for any other text, nothing, with the fault named
std::optional<std::string> cache_entry_output(const std::string& text, std::string& fault);

// writes a file under a temporary name in its folder, made where missing, and renames it into place
void write_atomic(const std::filesystem::path& path, const std::string& text);

// from here on, SIGTERM and SIGINT end the ngspice runs in progress, and then the process by the same signal
void end_runs_on_signals();

}  // namespace idelcalc::spice
