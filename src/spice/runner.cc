#include "spice/runner.h"

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstdio>
#include <cstring>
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

const std::string trailer_start = "@cache sha256=";

// a stopped run gets SIGTERM, then up to this many polls before SIGKILL
constexpr int stop_polls = 200;
constexpr long poll_nanoseconds = 10'000'000;

std::atomic<int> stop_signal{0};
std::atomic<int> live_runs{0};
std::atomic<int> ended_runs{0};

// outside Runner::run no ngspice is alive, so the signal takes its default action at once
void on_stop_signal(int number) {
  stop_signal.store(number);
  if (live_runs.load() == 0) {
    ::signal(number, SIG_DFL);
    ::raise(number);
  }
}

[[noreturn]] void end_by_signal(int number) {
  std::cout.flush();
  std::cerr << "idelcalc: stopped by " << (number == SIGINT ? "SIGINT" : "SIGTERM") << ", " << ended_runs.load()
            << " ngspice runs ended; whole cache entries are kept\n";
  ::signal(number, SIG_DFL);
  sigset_t set;
  sigemptyset(&set);
  sigaddset(&set, number);
  ::pthread_sigmask(SIG_UNBLOCK, &set, nullptr);
  ::raise(number);
  std::_Exit(128 + number);
}

struct LiveRun {
  LiveRun() { ++live_runs; }

  // a signal that came after the last check still ends the process here
  ~LiveRun() {
    --live_runs;
    if (int number = stop_signal.load()) end_by_signal(number);
  }
};

// never replaces a file already at the target, so that no moved entry is lost
bool move_aside(const fs::path& from, const fs::path& to, int& error) {
  if (::renameat2(AT_FDCWD, from.c_str(), AT_FDCWD, to.c_str(), RENAME_NOREPLACE) == 0) return true;
  error = errno;
  if (error != EINVAL) return false;
  if (::link(from.c_str(), to.c_str()) != 0) {
    error = errno;
    return false;
  }
  ::unlink(from.c_str());
  return true;
}

std::string read_all(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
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

void write_atomic(const std::filesystem::path& path, const std::string& text) {
  if (!path.parent_path().empty()) fs::create_directories(path.parent_path());
  fs::path temporary = path;
  temporary += ".tmp" + std::to_string(::getpid()) + "_" + std::to_string(std::hash<std::thread::id>()(std::this_thread::get_id()));
  {
    std::ofstream out(temporary, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error(temporary.string() + ": cannot write");
  }
  fs::rename(temporary, path);
}

std::string cache_key(const std::string& deck_text) { return sha256_hex(deck_text); }

std::string cache_entry_text(const std::string& output) {
  std::string text = output;
  if (!text.empty() && text.back() != '\n') text += '\n';
  return text + trailer_start + sha256_hex(text) + "\n";
}

std::optional<std::string> cache_entry_output(const std::string& text, std::string& fault) {
  if (text.empty()) {
    fault = "empty file";
    return std::nullopt;
  }
  if (text.back() != '\n') {
    fault = "no trailer, the last line is cut";
    return std::nullopt;
  }
  size_t start = text.size() < 2 ? std::string::npos : text.rfind('\n', text.size() - 2);
  start = start == std::string::npos ? 0 : start + 1;
  std::string line = text.substr(start, text.size() - 1 - start);
  if (line.rfind(trailer_start, 0) != 0 || line.size() != trailer_start.size() + 64) {
    fault = "no trailer";
    return std::nullopt;
  }
  std::string output = text.substr(0, start);
  if (sha256_hex(output) != line.substr(trailer_start.size())) {
    fault = "trailer digest does not match the content";
    return std::nullopt;
  }
  return output;
}

void end_runs_on_signals() {
  struct sigaction action {};
  action.sa_handler = on_stop_signal;
  sigemptyset(&action.sa_mask);
  action.sa_flags = SA_RESTART;
  ::sigaction(SIGTERM, &action, nullptr);
  ::sigaction(SIGINT, &action, nullptr);
}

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
  process_folder_ = (fs::path(options_.run_folder) / std::to_string(::getpid())).string();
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

std::optional<std::string> Runner::read_entry(const std::string& entry, const std::string& key) const {
  std::ifstream in(entry, std::ios::binary);
  if (!in) return std::nullopt;
  std::ostringstream text;
  text << in.rdbuf();
  in.close();
  std::string fault;
  if (auto output = cache_entry_output(text.str(), fault)) return output;

  // a damaged entry is kept for inspection and the deck runs again
  const fs::path aside_folder = fs::path(options_.cache_folder) / "damaged";
  std::error_code ignored;
  fs::create_directories(aside_folder, ignored);
  std::string outcome;
  int error = 0;
  for (int copy = 0; copy < 1000 && outcome.empty(); ++copy) {
    fs::path aside = aside_folder / (key + ".out." + std::to_string(copy));
    if (move_aside(entry, aside, error)) outcome = "moved to " + aside.string();
    else if (error != EEXIST) outcome = std::string("left in place: ") + std::strerror(error);
  }
  if (outcome.empty()) outcome = "left in place: 1000 damaged copies already kept";
  std::cerr << "idelcalc: damaged cache entry " + key + " (" + fault + "): " + entry + " " + outcome +
                   "; the deck is simulated again\n";
  return std::nullopt;
}

// the exit status, or a throw where a stop signal ended the run
int Runner::simulate(const Deck& deck, const std::string& folder) {
  const std::string home = fs::absolute(folder).string();
  const std::string log = home + "/ngspice.out";

  // one thread a run, and no home .spiceinit: HOME is the run folder
  std::map<std::string, std::string> settings = deck.environment;
  settings["OMP_NUM_THREADS"] = "1";
  settings["HOME"] = home;
  std::vector<std::string> environment;
  for (char** item = environ; *item; ++item) {
    std::string text = *item;
    if (!settings.count(text.substr(0, text.find('=')))) environment.push_back(text);
  }
  for (const auto& [name, value] : settings) environment.push_back(name + "=" + value);
  std::vector<std::string> arguments = {"stdbuf", "-oL", "-eL", options_.ngspice, "-b", "deck.sp"};
  auto pointers = [](std::vector<std::string>& texts) {
    std::vector<char*> list;
    for (auto& text : texts) list.push_back(text.data());
    list.push_back(nullptr);
    return list;
  };
  std::vector<char*> argv = pointers(arguments), envp = pointers(environment);

  // a process group of its own, so that a stop ends ngspice and anything it started
  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addchdir_np(&actions, home.c_str());
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);
  posix_spawnattr_t attributes;
  posix_spawnattr_init(&attributes);
  sigset_t none, defaults;
  sigemptyset(&none);
  sigemptyset(&defaults);
  sigaddset(&defaults, SIGTERM);
  sigaddset(&defaults, SIGINT);
  posix_spawnattr_setpgroup(&attributes, 0);
  posix_spawnattr_setsigmask(&attributes, &none);
  posix_spawnattr_setsigdefault(&attributes, &defaults);
  posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETPGROUP | POSIX_SPAWN_SETSIGMASK | POSIX_SPAWN_SETSIGDEF);
  pid_t child = 0;
  int error = ::posix_spawnp(&child, argv[0], &actions, &attributes, argv.data(), envp.data());
  posix_spawn_file_actions_destroy(&actions);
  posix_spawnattr_destroy(&attributes);
  if (error != 0) throw SetupError(deck.label + ": cannot start " + options_.ngspice + " through stdbuf: " + std::strerror(error));

  int status = 0;
  int polls_after_stop = -1;
  while (true) {
    pid_t done = ::waitpid(child, &status, WNOHANG);
    if (done == child) break;
    if (done < 0 && errno != EINTR) throw std::runtime_error(deck.label + ": lost ngspice process " + std::to_string(child));
    if (stop_signal.load()) {
      if (polls_after_stop < 0) ::kill(-child, SIGTERM);
      if (++polls_after_stop == stop_polls) ::kill(-child, SIGKILL);
    }
    struct timespec pause = {0, poll_nanoseconds};
    ::nanosleep(&pause, nullptr);
  }
  if (polls_after_stop >= 0) {
    ::kill(-child, SIGKILL);
    ++ended_runs;
    throw std::runtime_error(deck.label + ": stopped");
  }
  return status;
}

DeckResult Runner::run_one(const Deck& deck, int worker) {
  const std::string key = cache_key(deck.text);
  const fs::path entry = fs::path(options_.cache_folder) / key.substr(0, 2) / (key + ".out");
  DeckResult result;
  if (auto output = read_entry(entry.string(), key)) {
    result.output = std::move(*output);
    result.cached = true;
  } else {
    const fs::path folder = fs::path(process_folder_) / ("worker" + std::to_string(worker));
    fs::remove_all(folder);
    fs::create_directories(folder);
    {
      std::ofstream out(folder / "deck.sp");
      out << deck.text;
    }
    int status = simulate(deck, folder.string());
    result.output = read_all(folder / "ngspice.out");
    if (!result.output.empty() && result.output.back() != '\n') result.output += '\n';
    int code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    auto faults = setup_errors(result.output);
    if (code != 0 || !faults.empty() || result.output.find("@begin") == std::string::npos) {
      std::string message = deck.label + ": ngspice " +
                            (WIFSIGNALED(status) ? "was ended by signal " + std::to_string(WTERMSIG(status))
                                                 : "exited with " + std::to_string(code)) +
                            " in " + folder.string();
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
    write_atomic(entry, cache_entry_text(result.output));
  }
  result.cpu_seconds = reported_seconds(result.output, "Total elapsed time");
  result.analysis_seconds = reported_seconds(result.output, "Transient analysis time");
  return result;
}

std::vector<DeckResult> Runner::run(const std::vector<Deck>& decks, const Stage& stage) {
  LiveRun live;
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
        if (!failure.empty() || stop_signal.load()) return;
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

  // a failed run's folder stays for its message
  std::error_code ignored;
  if (failure.empty() || stop_signal.load()) fs::remove_all(process_folder_, ignored);
  if (int number = stop_signal.load()) end_by_signal(number);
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
