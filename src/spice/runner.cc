#include "spice/runner.h"

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

#include "spice/digest.h"

namespace idelcalc::spice {

namespace fs = std::filesystem;

namespace {

std::string read_all(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_atomic(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  fs::path temporary = path;
  temporary += ".tmp" + std::to_string(::getpid()) + "_" + std::to_string(std::hash<std::thread::id>()(std::this_thread::get_id()));
  {
    std::ofstream out(temporary, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error(temporary.string() + ": cannot write");
  }
  fs::rename(temporary, path);
}

std::string shell_quote(const std::string& text) {
  std::string out = "'";
  for (char c : text) {
    if (c == '\'') out += "'\\''";
    else out += c;
  }
  return out + "'";
}

double reported_seconds(const std::string& output, const std::string& label) {
  double total = 0;
  std::istringstream in(output);
  std::string line;
  // rusage prints "Total elapsed time (seconds) = 1.2" and "Transient analysis time = 1.1"
  while (std::getline(in, line)) {
    if (line.rfind(label, 0) != 0) continue;
    auto equal = line.find('=', label.size());
    if (equal != std::string::npos) total += std::atof(line.c_str() + equal + 1);
  }
  return total;
}

int count_of(const std::string& output, const std::string& marker) {
  int count = 0;
  for (size_t at = output.find(marker); at != std::string::npos; at = output.find(marker, at + 1)) ++count;
  return count;
}

}  // namespace

std::string cache_key(const std::string& deck_text) { return sha256_hex(deck_text); }

std::vector<std::string> setup_errors(const std::string& output) {
  static const std::regex fault(
      "(^|\\s)(error|fatal)\\b|unknown model|couldn't be loaded|could not find|not found|unknown subckt|"
      "no such file|unrecognized|undefined",
      std::regex::icase);
  std::vector<std::string> found;
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line)) {
    if (line.rfind("@begin", 0) == 0) break;
    if (std::regex_search(line, fault)) found.push_back(line);
  }
  return found;
}

Runner::Runner(RunnerOptions options) : options_(std::move(options)) {
  if (options_.jobs < 1) options_.jobs = 1;
}

const std::string& Runner::version() const {
  if (version_.empty()) {
    std::string command = options_.ngspice + " -v 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe) throw SetupError("cannot start " + options_.ngspice);
    char buffer[256];
    std::string text;
    while (std::fgets(buffer, sizeof buffer, pipe)) text += buffer;
    int status = ::pclose(pipe);
    std::smatch match;
    if (status != 0 || !std::regex_search(text, match, std::regex("ngspice-[0-9A-Za-z.+_-]+")))
      throw SetupError(options_.ngspice + " -v did not report a version: " + text);
    version_ = match.str();
  }
  return version_;
}

std::string Runner::keep(const Deck& deck) const {
  std::string name;
  for (char c : deck.label) name += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
  fs::path path = fs::path(options_.run_folder) / "failed" / (name + ".sp");
  write_atomic(path, deck.text);
  return path.string();
}

DeckResult Runner::run_one(const Deck& deck, int worker) {
  const std::string key = cache_key(deck.text);
  const fs::path entry = fs::path(options_.cache_folder) / key.substr(0, 2) / (key + ".out");
  DeckResult result;
  if (fs::exists(entry)) {
    result.output = read_all(entry);
    result.cached = true;
  } else {
    const fs::path folder = fs::path(options_.run_folder) / ("worker" + std::to_string(worker));
    fs::remove_all(folder);
    fs::create_directories(folder);
    const fs::path deck_path = folder / "deck.sp";
    const fs::path log_path = folder / "ngspice.out";
    {
      std::ofstream out(deck_path);
      out << deck.text;
    }

    // one thread a run, and no home .spiceinit: HOME is the run folder
    std::string command = "cd " + shell_quote(folder.string()) + " && env OMP_NUM_THREADS=1 HOME=" +
                          shell_quote(fs::absolute(folder).string());
    for (const auto& [name, value] : deck.environment) command += " " + name + "=" + shell_quote(value);
    command += " stdbuf -oL -eL " + options_.ngspice + " -b deck.sp > ngspice.out 2>&1";
    int status = std::system(command.c_str());
    result.output = read_all(log_path);
    int code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    auto faults = setup_errors(result.output);
    if (code != 0 || !faults.empty() || result.output.find("@begin") == std::string::npos) {
      std::string message = deck.label + ": ngspice exited with " + std::to_string(code) + " in " + folder.string();
      for (const auto& line : faults) message += "\n  " + line;
      if (faults.empty()) {
        std::istringstream tail(result.output);
        std::vector<std::string> lines;
        std::string line;
        while (std::getline(tail, line)) lines.push_back(line);
        for (size_t i = lines.size() > 8 ? lines.size() - 8 : 0; i < lines.size(); ++i) message += "\n  " + lines[i];
      }
      throw SetupError(message);
    }
    write_atomic(entry, result.output);
  }
  result.cpu_seconds = reported_seconds(result.output, "Total elapsed time");
  result.analysis_seconds = reported_seconds(result.output, "Transient analysis time");
  return result;
}

std::vector<DeckResult> Runner::run(const std::vector<Deck>& decks, const Stage& stage) {
  std::vector<DeckResult> results(decks.size());
  progress_.start(stage, decks.size());

  // longest decks first, so that the last worker to finish is not the one holding the largest sweep
  std::vector<size_t> order(decks.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = i;
  std::stable_sort(order.begin(), order.end(),
                   [&](size_t a, size_t b) { return decks[a].text.size() > decks[b].text.size(); });
  std::atomic<size_t> next{0};
  std::mutex lock;
  std::string failure;
  auto work = [&](int worker) {
    while (true) {
      size_t slot = next++;
      if (slot >= decks.size()) return;
      size_t index = order[slot];
      {
        std::lock_guard<std::mutex> guard(lock);
        if (!failure.empty()) return;
      }
      try {
        auto began = std::chrono::steady_clock::now();
        DeckResult result = run_one(decks[index], worker);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();
        std::lock_guard<std::mutex> guard(lock);
        std::string line = progress_.finish(index, result.cached, seconds, options_.jobs);
        results[index] = std::move(result);
        if (!options_.quiet) std::cerr << line << "\n";
      } catch (const std::exception& error) {
        std::lock_guard<std::mutex> guard(lock);
        if (failure.empty()) failure = error.what();
        return;
      }
    }
  };
  std::vector<std::thread> workers;
  int count = std::min<int>(options_.jobs, static_cast<int>(decks.size()));
  for (int worker = 0; worker < count; ++worker) workers.emplace_back(work, worker);
  for (auto& thread : workers) thread.join();
  if (!failure.empty()) throw SetupError(failure);

  for (const auto& result : results) {
    ++counts_.decks;
    if (result.cached) {
      ++counts_.cache_hits;
    } else {
      ++counts_.processes;
      counts_.transients += count_of(result.output, "\n@tran ") + count_of(result.output, "\n@finer ");
      counts_.cpu_seconds += result.cpu_seconds;
      counts_.analysis_seconds += result.analysis_seconds;
    }
  }
  return results;
}

}  // namespace idelcalc::spice
