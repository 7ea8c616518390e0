#include <gtest/gtest.h>

#include <sched.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>
#include "testfiles.h"

namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;
const std::string inv_1 = "sky130_fd_sc_hd__inv_1";
const std::string inv_2 = "sky130_fd_sc_hd__inv_2";

fs::path scratch(const std::string& name) { return testfiles::folder("idelcalc_command_", name); }

using testfiles::read;

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  return lines;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

struct Outcome {
  int status = -1;
  std::string out;
  std::string err;
};

// runs idelcalc with the stand-in ngspice first on PATH and the given environment in front
Outcome idelcalc(const fs::path& folder, const std::string& arguments, const std::string& environment = "") {
  std::string path = source + "/tests/cases/characterise/ngspice_standin:" + std::getenv("PATH");
  std::string command = "env PATH='" + path + "' " + environment + " " + IDELCALC_BINARY + " " + arguments + " > '" +
                        (folder / "stdout").string() + "' 2> '" + (folder / "stderr").string() + "'";
  int status = std::system(command.c_str());
  Outcome outcome;
  outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  outcome.out = read(folder / "stdout");
  outcome.err = read(folder / "stderr");
  return outcome;
}

std::string characterise(const fs::path& out, const fs::path& cache, const fs::path& run,
                         const std::vector<std::string>& cells, const std::string& jobs = "2") {
  std::string arguments = "characterise --kit " + source + "/kits/sky130.toml --corner tt_025C_1v80 --out '" +
                          out.string() + "' --cache '" + cache.string() + "' --run '" + run.string() + "' -j " + jobs;
  for (const auto& cell : cells) arguments += " --cell " + cell;
  return arguments;
}

int usable_cores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  EXPECT_EQ(::sched_getaffinity(0, sizeof set, &set), 0);
  return CPU_COUNT(&set);
}

// a progress line as Runner::run prints it
struct ProgressLine {
  std::string cell;
  std::string stage;
  int decks_done = 0;
  int decks_left = 0;
  long transients_done = 0;
  long transients_left = 0;
  bool counts_transients = false;
  bool cached = false;
  bool estimate = false;
};

std::vector<ProgressLine> progress_lines(const std::string& text) {
  static const std::regex line_form(
      "^(\\S+) ([a-z][a-z0-9 ]*): decks ([0-9]+) done, ([0-9]+) left"
      "(; transients ([0-9]+) done, ([0-9]+) left)?(; cache hit)?(; about [0-9]+ (s|min) left in the stage)?$");
  std::vector<ProgressLine> found;
  for (const auto& line : lines_of(text)) {
    std::smatch match;
    if (!std::regex_match(line, match, line_form)) continue;
    ProgressLine progress;
    progress.cell = match[1];
    progress.stage = match[2];
    progress.decks_done = std::stoi(match[3]);
    progress.decks_left = std::stoi(match[4]);
    progress.counts_transients = match[5].matched;
    if (progress.counts_transients) {
      progress.transients_done = std::stol(match[6]);
      progress.transients_left = std::stol(match[7]);
    }
    progress.cached = match[8].matched;
    progress.estimate = match[9].matched;
    found.push_back(progress);
  }
  return found;
}

// per cell and stage: totals fixed, counts left only going down and reaching zero exactly once
void expect_counts_go_down(const std::vector<ProgressLine>& lines) {
  std::map<std::pair<std::string, std::string>, std::vector<const ProgressLine*>> groups;
  for (const auto& line : lines) groups[{line.cell, line.stage}].push_back(&line);
  for (const auto& [key, group] : groups) {
    std::string name = key.first + " " + key.second;
    const ProgressLine& first = *group.front();
    int zeros = 0;
    for (size_t k = 0; k < group.size(); ++k) {
      const ProgressLine& line = *group[k];
      EXPECT_EQ(line.decks_done, static_cast<int>(k) + 1) << name;
      EXPECT_EQ(line.decks_done + line.decks_left, first.decks_done + first.decks_left) << name;
      EXPECT_EQ(line.transients_done + line.transients_left, first.transients_done + first.transients_left) << name;
      if (k > 0) {
        EXPECT_LT(line.decks_left, group[k - 1]->decks_left) << name;
        EXPECT_LE(line.transients_left, group[k - 1]->transients_left) << name;
      }
      if (line.decks_left == 0) ++zeros;
    }
    EXPECT_EQ(zeros, 1) << name;
    EXPECT_EQ(group.back()->decks_left, 0) << name;
    EXPECT_EQ(group.back()->transients_left, 0) << name;
  }
}

}  // namespace

// an output folder whose parent is a regular file fails before the first deck: running as root,
// permission bits would not stop the write
TEST(CharacteriseCommand, UnwritableOutFailsBeforeTheFirstDeck) {
  fs::path folder = scratch("unwritable");
  std::ofstream(folder / "plain") << "a regular file\n";
  Outcome outcome = idelcalc(folder, characterise(folder / "plain" / "out", folder / "cache", folder / "run", {inv_1}));
  EXPECT_NE(outcome.status, 0);
  EXPECT_TRUE(has(outcome.err, "--out " + (folder / "plain" / "out").string())) << outcome.err;
  EXPECT_TRUE(has(outcome.err, "Not a directory")) << outcome.err;
  EXPECT_FALSE(fs::exists(folder / "run")) << "a deck ran before the check";
  EXPECT_FALSE(fs::exists(folder / "cache")) << "a deck ran before the check";
  EXPECT_EQ(progress_lines(outcome.err).size(), 0u) << outcome.err;
}

// the same folder as a writable one, so that the check above fails on the path alone
TEST(CharacteriseCommand, WritableOutPassesTheCheck) {
  fs::path folder = scratch("writable");
  Outcome outcome = idelcalc(folder, characterise(folder / "new" / "out", folder / "cache", folder / "run", {inv_1}) +
                                         " --quiet");
  EXPECT_EQ(outcome.status, 0) << outcome.err;
  EXPECT_TRUE(fs::exists(folder / "new" / "out" / (inv_1 + ".lib")));
  EXPECT_TRUE(fs::exists(folder / "new" / "out" / (inv_1 + ".json")));
  for (const auto& entry : fs::directory_iterator(folder / "new" / "out"))
    EXPECT_TRUE(entry.path().extension() == ".lib" || entry.path().extension() == ".json") << entry.path();
}

TEST(CharacteriseCommand, JobsBelowOneFail) {
  fs::path folder = scratch("jobs");
  for (const std::string jobs : {"0", "-1"}) {
    Outcome outcome = idelcalc(folder, characterise(folder / "out", folder / "cache", folder / "run", {inv_1}, jobs));
    EXPECT_NE(outcome.status, 0) << jobs;
    EXPECT_TRUE(has(outcome.err, "--jobs: the number of ngspice runs at once must be a whole number of 1 or more, not " +
                                     jobs))
        << outcome.err;
    EXPECT_FALSE(fs::exists(folder / "run")) << jobs;

    outcome = idelcalc(folder, "chains " + source + "/tests/cases/chains/unknown_cell.chain -j " + jobs);
    EXPECT_NE(outcome.status, 0) << jobs;
    EXPECT_TRUE(has(outcome.err, "--jobs: the number of ngspice runs at once must be a whole number of 1 or more, not " +
                                     jobs))
        << outcome.err;
  }

  // one job is the least that passes
  Outcome outcome = idelcalc(folder, characterise(folder / "out", folder / "cache", folder / "run", {inv_1}, "1") +
                                         " --quiet");
  EXPECT_EQ(outcome.status, 0) << outcome.err;
}

// --help names every default, and the job count is the cores this process may run on, as in the Makefile
TEST(CharacteriseCommand, HelpShowsTheDefaults) {
  fs::path folder = scratch("help");
  std::string cores = "[" + std::to_string(usable_cores()) + "]";
  Outcome outcome = idelcalc(folder, "characterise --help");
  EXPECT_EQ(outcome.status, 0);
  for (const std::string& part : {"-j,--jobs INT:INT>=1 " + cores, std::string("--cache TEXT [build/cache]"),
                                  std::string("--run TEXT [build/run]"), "--decks TEXT [" + source + "/decks]",
                                  std::string("(default: the kit's list)")})
    EXPECT_TRUE(has(outcome.out, part)) << part << "\n" << outcome.out;

  outcome = idelcalc(folder, "chains --help");
  EXPECT_EQ(outcome.status, 0);
  for (const std::string& part : {"-j,--jobs INT:INT>=1 " + cores, std::string("--cache TEXT [build/cache]"),
                                  std::string("--run TEXT [build/run/chains]"), std::string("--slews TEXT [arc]")})
    EXPECT_TRUE(has(outcome.out, part)) << part << "\n" << outcome.out;
}

// a cell that fails keeps the files of its last good run, says why in CELL.failed, and the command
// exits 1 with each failed cell named in its last lines; a later good run removes CELL.failed
TEST(CharacteriseCommand, FailedCellKeepsTheEarlierFiles) {
  fs::path folder = scratch("failed");
  fs::path out = folder / "out";
  Outcome good = idelcalc(folder, characterise(out, folder / "cache", folder / "run", {inv_1, inv_2}) + " --quiet");
  ASSERT_EQ(good.status, 0) << good.err;
  std::string lib = read(out / (inv_2 + ".lib")), summary = read(out / (inv_2 + ".json"));
  ASSERT_TRUE(has(lib, "cell (\"" + inv_2 + "\")"));
  ASSERT_TRUE(has(summary, inv_2));

  // a fresh cache, so that the stand-in runs again and fails inv_2
  Outcome failed = idelcalc(folder, characterise(out, folder / "cache_failed", folder / "run", {inv_1, inv_2}) + " --quiet",
                            "STANDIN_FAIL_CELLS=" + inv_2);
  EXPECT_EQ(failed.status, 1) << failed.err;
  EXPECT_EQ(read(out / (inv_2 + ".lib")), lib);
  EXPECT_EQ(read(out / (inv_2 + ".json")), summary);
  std::string reason = read(out / (inv_2 + ".failed"));
  EXPECT_TRUE(has(reason, inv_2 + " A to Y state 0")) << reason;
  EXPECT_TRUE(has(reason, "Timestep too small")) << reason;
  EXPECT_FALSE(fs::exists(out / (inv_1 + ".failed")));
  EXPECT_TRUE(has(failed.out, "1 cells written, 1 failed")) << failed.out;

  auto last = lines_of(failed.err);
  ASSERT_GE(last.size(), 3u) << failed.err;
  EXPECT_EQ(last.back(), "idelcalc: 1 of 2 cells failed: " + inv_2);
  EXPECT_TRUE(has(last[last.size() - 3], "idelcalc: " + inv_2 + " failed: ")) << failed.err;
  EXPECT_TRUE(has(last[last.size() - 3], "Timestep too small")) << failed.err;
  EXPECT_EQ(last[last.size() - 2], "idelcalc: " + inv_2 + ": the earlier " + (out / (inv_2 + ".lib")).string() + " is kept");
  for (const auto& entry : fs::directory_iterator(out))
    EXPECT_FALSE(has(entry.path().filename().string(), ".tmp")) << entry.path();

  // both cells failing: both named, in the order given
  Outcome both = idelcalc(folder, characterise(out, folder / "cache_both", folder / "run", {inv_1, inv_2}) + " --quiet",
                          "STANDIN_FAIL_CELLS='" + inv_1 + " " + inv_2 + "'");
  EXPECT_EQ(both.status, 1);
  EXPECT_EQ(lines_of(both.err).back(), "idelcalc: 2 of 2 cells failed: " + inv_1 + " " + inv_2) << both.err;
  EXPECT_TRUE(has(both.out, "0 cells written, 2 failed")) << both.out;
  EXPECT_EQ(read(out / (inv_2 + ".lib")), lib);
  EXPECT_TRUE(fs::exists(out / (inv_1 + ".lib")));

  // a good run again, from the first cache
  Outcome again = idelcalc(folder, characterise(out, folder / "cache", folder / "run", {inv_1, inv_2}) + " --quiet");
  EXPECT_EQ(again.status, 0) << again.err;
  EXPECT_FALSE(fs::exists(out / (inv_1 + ".failed")));
  EXPECT_FALSE(fs::exists(out / (inv_2 + ".failed")));
  EXPECT_EQ(read(out / (inv_2 + ".lib")), lib);
}

// a cell that failed before it was ever written leaves only its CELL.failed
TEST(CharacteriseCommand, FailedCellWithoutEarlierFiles) {
  fs::path folder = scratch("failed_first");
  fs::path out = folder / "out";
  Outcome failed = idelcalc(folder, characterise(out, folder / "cache", folder / "run", {inv_2}) + " --quiet",
                            "STANDIN_FAIL_CELLS=" + inv_2);
  EXPECT_EQ(failed.status, 1);
  EXPECT_TRUE(fs::exists(out / (inv_2 + ".failed")));
  EXPECT_FALSE(fs::exists(out / (inv_2 + ".lib")));
  EXPECT_FALSE(fs::exists(out / (inv_2 + ".json")));
  auto last = lines_of(failed.err);
  ASSERT_GE(last.size(), 2u);
  EXPECT_EQ(last.back(), "idelcalc: 1 of 1 cells failed: " + inv_2);
  EXPECT_TRUE(has(last[last.size() - 2], "idelcalc: " + inv_2 + " failed: ")) << failed.err;
}

// one line per finished deck with the cell, the stage, its counts done and left, and the time left
// once a deck has been simulated; a second run from the cache says so and gives no estimate
TEST(CharacteriseCommand, ProgressLinesPerCellAndRound) {
  fs::path folder = scratch("progress");
  Outcome first = idelcalc(folder, characterise(folder / "out", folder / "cache", folder / "run", {inv_1, inv_2}));
  ASSERT_EQ(first.status, 0) << first.err;
  auto lines = progress_lines(first.err);
  ASSERT_FALSE(lines.empty()) << first.err;
  for (const auto& line : lines_of(first.err)) EXPECT_TRUE(progress_lines(line).size() == 1) << line;

  std::set<std::string> cells, stages;
  for (const auto& line : lines) {
    cells.insert(line.cell);
    stages.insert(line.stage);
    EXPECT_FALSE(line.cached);
  }
  EXPECT_EQ(cells, (std::set<std::string>{inv_1, inv_2}));
  for (const std::string stage : {"truth table", "round 1", "round 2", "round 3", "capacitance"})
    EXPECT_TRUE(stages.count(stage)) << stage << "\n" << first.err;
  expect_counts_go_down(lines);

  // the truth tables come first and hold no transients, so no estimate; from the first simulated
  // arc deck on, every line of a cell with transients left carries one
  EXPECT_EQ(lines[0].stage, "truth table");
  bool simulated = false;
  for (const auto& line : lines) {
    if (line.stage == "truth table") {
      EXPECT_FALSE(line.counts_transients);
      EXPECT_FALSE(line.estimate);
      continue;
    }
    EXPECT_TRUE(line.counts_transients);
    simulated = true;
    if (line.transients_left > 0) {
      EXPECT_TRUE(line.estimate) << line.cell << " " << line.stage;
    }
  }
  EXPECT_TRUE(simulated);

  Outcome cached = idelcalc(folder, characterise(folder / "out", folder / "cache", folder / "run", {inv_1, inv_2}));
  ASSERT_EQ(cached.status, 0) << cached.err;
  auto again = progress_lines(cached.err);
  EXPECT_EQ(again.size(), lines.size());
  for (const auto& line : again) {
    EXPECT_TRUE(line.cached) << line.cell << " " << line.stage;
    EXPECT_FALSE(line.estimate) << line.cell << " " << line.stage;
  }
  expect_counts_go_down(again);

  Outcome quiet = idelcalc(folder, characterise(folder / "out", folder / "cache", folder / "run", {inv_1}) + " --quiet");
  EXPECT_EQ(quiet.status, 0);
  EXPECT_EQ(quiet.err, "");
}
