#include <gtest/gtest.h>

#include <csignal>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "processes.h"
#include "spice/runner.h"
#include "testfiles.h"

namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;

fs::path scratch(const std::string& name) { return testfiles::folder("idelcalc_signals_", name); }

using testfiles::read;

int count_of(const std::map<pid_t, std::string>& found, const std::string& command) {
  int count = 0;
  for (const auto& item : found) count += item.second == command;
  return count;
}

// inv_1 with the sleeping stand-in: the truth-table deck is replayed and cached, then both arc
// decks sleep at -j 2 until the signal comes
void check_stop(const std::string& name, int number, bool ignore_stop) {
  fs::path folder = scratch(name);
  const std::string mark = name + "_" + std::to_string(::getpid());
  std::map<std::string, std::string> settings = {
      {"PATH", source + "/tests/cases/runner/ngspice_sleeps:" + std::getenv("PATH")},
      {"CELL_TRUTH_REPLAY", source + "/tests/cases/characterise/inv_truth.out"},
      {"IDELCALC_TEST_MARK", mark}};
  if (ignore_stop) settings["IGNORE_STOP"] = "1";
  pid_t command = processes::start(
      {IDELCALC_BINARY, "characterise", "--kit", source + "/kits/sky130.toml", "--corner", "tt_025C_1v80", "--cell",
       "sky130_fd_sc_hd__inv_1", "--out", (folder / "out").string(), "--cache", (folder / "cache").string(), "--run",
       (folder / "run").string(), "-j", "2"},
      settings, (folder / "log").string());
  ASSERT_GT(command, 0);

  // both arc runs asleep, or the command gone early
  int status = 0;
  bool ended = false;
  int sleeping = 0;
  for (int poll = 0; poll < 400 && sleeping < 2 && !ended; ++poll) {
    processes::pause(50);
    sleeping = count_of(processes::marked("IDELCALC_TEST_MARK", mark), "sleep");
    ended = ::waitpid(command, &status, WNOHANG) == command;
  }
  ASSERT_FALSE(ended) << read(folder / "log");
  if (sleeping < 2) ::kill(command, SIGKILL);
  ASSERT_EQ(sleeping, 2) << read(folder / "log");
  EXPECT_TRUE(fs::exists(folder / "run" / std::to_string(command) / "worker0"));

  ::kill(command, number);
  ended = processes::wait(command, status, 400);
  if (!ended) ::kill(command, SIGKILL);
  ASSERT_TRUE(ended) << "the command did not end after the signal";
  std::string log = read(folder / "log");
  EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == number) << log;
  EXPECT_TRUE(log.find("stopped by " + std::string(number == SIGINT ? "SIGINT" : "SIGTERM") +
                       ", 2 ngspice runs ended; whole cache entries are kept") != std::string::npos)
      << log;

  // no stand-in left, after a moment for the orphans of a killed group to be reaped
  std::map<pid_t, std::string> left;
  for (int poll = 0; poll < 100; ++poll) {
    left = processes::marked("IDELCALC_TEST_MARK", mark);
    if (left.empty()) break;
    processes::pause(50);
  }
  for (const auto& item : left) {
    ADD_FAILURE() << "left running: " << item.first << " " << item.second;
    ::kill(item.first, SIGKILL);
  }

  // the truth table's entry is whole, and nothing else was written
  int entries = 0;
  for (const auto& item : fs::recursive_directory_iterator(folder / "cache")) {
    if (!item.is_regular_file()) continue;
    ++entries;
    std::string fault;
    EXPECT_TRUE(idelcalc::spice::cache_entry_output(read(item.path()), fault)) << item.path() << ": " << fault;
    EXPECT_EQ(item.path().extension(), ".out") << item.path();
  }
  EXPECT_EQ(entries, 1);
  EXPECT_FALSE(fs::exists(folder / "out" / "sky130_fd_sc_hd__inv_1.lib"));
  EXPECT_FALSE(fs::exists(folder / "out" / "sky130_fd_sc_hd__inv_1.failed"));
  EXPECT_FALSE(fs::exists(folder / "run" / std::to_string(command)));
}

}  // namespace

TEST(RunnerSignals, TermEndsEveryRunAndTheCommand) { check_stop("term", SIGTERM, false); }

TEST(RunnerSignals, IntEndsEveryRunAndTheCommand) { check_stop("int", SIGINT, false); }

// a run that ignores SIGTERM gets SIGKILL after the runner's bounded count of polls
TEST(RunnerSignals, RunThatIgnoresTermIsKilled) { check_stop("ignored", SIGTERM, true); }
