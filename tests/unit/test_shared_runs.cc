#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "processes.h"
#include "spice/runner.h"
#include "testfiles.h"

namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;

fs::path scratch(const std::string& name) { return testfiles::folder("idelcalc_shared_", name); }

using testfiles::read;

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

const std::string cell = "sky130_fd_sc_hd__inv_1";

// inv_1 in ngspice at -j 2 into OUT, with the run and cache folders under folder
pid_t characterise(const fs::path& folder, const std::string& out) {
  return processes::start({IDELCALC_BINARY, "characterise", "--kit", source + "/kits/sky130.toml", "--corner",
                           "tt_025C_1v80", "--cell", cell, "--out", (folder / out).string(), "--cache",
                           (folder / "cache").string(), "--run", (folder / "run").string(), "-j", "2", "--quiet"},
                          {}, (folder / (out + ".log")).string());
}

// at most 24000 polls of 50 ms
int finish(pid_t pid) {
  int status = 0;
  if (!processes::wait(pid, status, 24000)) {
    ::kill(pid, SIGKILL);
    ::waitpid(pid, &status, 0);
    return -1;
  }
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// the markers and measures from @begin to @end, without ngspice's progress lines (Reference
// value), which depend on when they were printed
std::string measures(const std::string& output) {
  std::istringstream in(output.substr(output.find("@begin\n") == std::string::npos ? output.size()
                                                                                     : output.find("@begin\n")));
  std::string line, kept;
  while (std::getline(in, line)) {
    if (line.rfind('@', 0) == 0 || line.find('=') != std::string::npos) kept += line + "\n";
    if (line == "@end") break;
  }
  return kept;
}

struct Entry {
  fs::path path;
  std::string key;
  std::string output;
};

// the arc entries, smallest first
std::vector<Entry> arc_entries(const fs::path& cache) {
  std::vector<Entry> found;
  for (const auto& item : fs::recursive_directory_iterator(cache)) {
    if (!item.is_regular_file() || item.path().parent_path().filename() == "damaged") continue;
    std::string fault;
    auto output = idelcalc::spice::cache_entry_output(read(item.path()), fault);
    EXPECT_TRUE(output) << item.path() << ": " << fault;
    if (output && has(*output, "\nslew0 ")) found.push_back({item.path(), item.path().stem().string(), *output});
  }
  std::sort(found.begin(), found.end(),
            [](const Entry& a, const Entry& b) { return a.output.size() < b.output.size(); });
  return found;
}

}  // namespace

// two runs at once on one run folder and one cache, then a third on that cache after two of its
// entries were cut: one inside its last number with no end marker, one at half its size
TEST(SharedRuns, TwoRunsAtOnceThenDamagedEntries) {
  fs::path folder = scratch("inv_1");
  pid_t first = characterise(folder, "first");
  pid_t second = characterise(folder, "second");
  ASSERT_GT(first, 0);
  ASSERT_GT(second, 0);
  EXPECT_EQ(finish(first), 0) << read(folder / "first.log");
  EXPECT_EQ(finish(second), 0) << read(folder / "second.log");
  const std::string library = read(folder / "first" / (cell + ".lib"));
  ASSERT_FALSE(library.empty());
  EXPECT_EQ(read(folder / "second" / (cell + ".lib")), library);
  EXPECT_TRUE(fs::is_empty(folder / "run")) << "a process folder was left under the run folder";

  std::vector<Entry> entries = arc_entries(folder / "cache");
  ASSERT_GE(entries.size(), 2u);
  const Entry& cut_number = entries[0];
  const Entry& cut_half = entries[1];
  size_t last = cut_number.output.rfind("\nslew");
  ASSERT_NE(last, std::string::npos);
  size_t number = cut_number.output.find_first_of("0123456789", cut_number.output.find('=', last));
  size_t line_end = cut_number.output.find('\n', last + 1);
  ASSERT_LT(number, line_end);
  {
    // the cut stays inside the number's line, however short the number is
    size_t cut = std::min(number + 4, line_end - 1);
    std::ofstream(cut_number.path, std::ios::binary) << cut_number.output.substr(0, cut);
    std::string whole = read(cut_half.path);
    // half way, moved back off a line end so that the last line is cut whatever the run printed
    size_t half = whole.size() / 2;
    while (half > 1 && (whole[half - 1] == '\n' || whole[half] == '\n')) --half;
    std::ofstream(cut_half.path, std::ios::binary) << whole.substr(0, half);
  }

  pid_t third = characterise(folder, "third");
  ASSERT_GT(third, 0);
  EXPECT_EQ(finish(third), 0) << read(folder / "third.log");
  std::string log = read(folder / "third.log");
  for (const Entry* entry : {&cut_number, &cut_half}) {
    EXPECT_TRUE(has(log, "damaged cache entry " + entry->key + " (no trailer, the last line is cut): " +
                             entry->path.string() + " moved to "))
        << log;
    EXPECT_TRUE(fs::exists(folder / "cache" / "damaged" / (entry->key + ".out.0"))) << entry->key;
    std::string fault;
    auto output = idelcalc::spice::cache_entry_output(read(entry->path), fault);
    ASSERT_TRUE(output) << fault;
    EXPECT_EQ(measures(*output), measures(entry->output)) << entry->key;
    EXPECT_TRUE(has(measures(*output), "\n@end\n")) << entry->key;
  }
  EXPECT_FALSE(has(log, "transient failed")) << log;
  EXPECT_FALSE(has(log, "no output")) << log;
  EXPECT_TRUE(has(log, "model loads 2,")) << log;
  EXPECT_EQ(read(folder / "third" / (cell + ".lib")), library);
}
