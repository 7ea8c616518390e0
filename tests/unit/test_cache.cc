#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "spice/digest.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "testfiles.h"

using namespace idelcalc;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;

fs::path scratch(const std::string& name) { return testfiles::folder("idelcalc_cache_", name); }

using testfiles::read;

void write(const fs::path& path, const std::string& text) { std::ofstream(path, std::ios::binary) << text; }

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// the echo stand-in prints its deck, so this deck is also the run's output: two arc points in the
// measure format, the last number being point 1's slew
const std::string deck_text =
    "* cache test deck\n"
    "@begin\n"
    "@point 0\n"
    "@tran 0\n"
    "delay0              =  3.125400e-11 targ=  8.125400e-11 trig=  5.000000e-11\n"
    "slew0               =  4.210300e-11 targ=  1.012300e-10 trig=  5.912700e-11\n"
    "@point 1\n"
    "@tran 1\n"
    "delay1              =  5.234100e-11 targ=  1.023410e-10 trig=  5.000000e-11\n"
    "slew1               =  3.057221e-10 targ=  4.107221e-10 trig=  1.050000e-10\n"
    "@end\n";

std::string damaged_fault(const std::string& text) {
  std::string fault;
  auto output = spice::cache_entry_output(text, fault);
  return output ? "" : fault;
}

// one deck through the echo stand-in, with its own cache and run folders
struct EchoRun {
  fs::path folder;
  std::string key = spice::cache_key(deck_text);

  explicit EchoRun(const std::string& name) : folder(scratch(name)) {}

  fs::path entry() const { return folder / "cache" / key.substr(0, 2) / (key + ".out"); }
  fs::path aside(int copy) const { return folder / "cache" / "damaged" / (key + ".out." + std::to_string(copy)); }

  // the output, whether it was simulated, and what the run printed to stderr
  spice::DeckResult run(std::string& printed, int& processes) {
    spice::Runner runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 1,
                                              source + "/tests/cases/runner/ngspice_echo/ngspice", true});
    testing::internal::CaptureStderr();
    auto results = runner.run({{"cache test deck", deck_text, {}}});
    printed = testing::internal::GetCapturedStderr();
    processes = runner.counts().processes;
    return results.front();
  }

  // damages the entry, runs again and checks the rerun, the report and the copy moved aside
  void check_damage(const std::string& damaged, const std::string& fault) {
    std::string printed;
    int processes = 0;
    auto first = run(printed, processes);
    ASSERT_EQ(processes, 1);
    ASSERT_FALSE(first.cached);
    write(entry(), damaged);
    EXPECT_EQ(damaged_fault(damaged), fault);

    auto again = run(printed, processes);
    EXPECT_FALSE(again.cached) << "a damaged entry was used";
    EXPECT_EQ(processes, 1);
    EXPECT_EQ(again.output, first.output);
    auto points = spice::read_points(again.output, "cache test deck");
    ASSERT_EQ(points.count(1), 1u);
    EXPECT_DOUBLE_EQ(points.at(1).values.at("slew1"), 3.057221e-10);

    // one line, naming the key, the entry, its fault and where it went
    EXPECT_EQ(std::count(printed.begin(), printed.end(), '\n'), 1) << printed;
    EXPECT_TRUE(has(printed, "damaged cache entry " + key)) << printed;
    EXPECT_TRUE(has(printed, entry().string())) << printed;
    EXPECT_TRUE(has(printed, "(" + fault + ")")) << printed;
    EXPECT_TRUE(has(printed, "moved to " + aside(0).string())) << printed;
    EXPECT_EQ(read(aside(0)), damaged);
    EXPECT_EQ(damaged_fault(read(entry())), "");

    auto third = run(printed, processes);
    EXPECT_TRUE(third.cached);
    EXPECT_EQ(processes, 0);
    EXPECT_EQ(third.output, first.output);
    EXPECT_EQ(printed, "");
  }
};

}  // namespace

// entry format

TEST(CacheEntry, TrailerHoldsTheDigestOfEverythingBeforeIt) {
  std::string text = spice::cache_entry_text(deck_text);
  EXPECT_EQ(text, deck_text + "@cache sha256=" + spice::sha256_hex(deck_text) + "\n");
  std::string fault;
  auto output = spice::cache_entry_output(text, fault);
  ASSERT_TRUE(output) << fault;
  EXPECT_EQ(*output, deck_text);

  // an output without a last line end is stored with one, so a run and its entry read back alike
  output = spice::cache_entry_output(spice::cache_entry_text("@begin\n@end"), fault);
  ASSERT_TRUE(output) << fault;
  EXPECT_EQ(*output, "@begin\n@end\n");
  output = spice::cache_entry_output(spice::cache_entry_text(""), fault);
  ASSERT_TRUE(output) << fault;
  EXPECT_EQ(*output, "");
}

TEST(CacheEntry, EveryCutOrChangeIsFound) {
  const std::string whole = spice::cache_entry_text(deck_text);
  const std::string digest = spice::sha256_hex(deck_text);
  const size_t last = deck_text.find("3.057221e-10");
  ASSERT_NE(last, std::string::npos);
  EXPECT_EQ(damaged_fault(whole), "");

  EXPECT_EQ(damaged_fault(""), "empty file");
  EXPECT_EQ(damaged_fault("\n"), "no trailer");
  EXPECT_EQ(damaged_fault(deck_text.substr(0, last + 5)), "no trailer, the last line is cut");
  EXPECT_EQ(damaged_fault(whole.substr(0, whole.size() / 2)), "no trailer, the last line is cut");
  EXPECT_EQ(damaged_fault(deck_text), "no trailer");
  EXPECT_EQ(damaged_fault(whole.substr(0, whole.size() - 1)), "no trailer, the last line is cut");

  // a digest one digit short or long, and a line after the trailer
  EXPECT_EQ(damaged_fault(deck_text + "@cache sha256=" + digest.substr(1) + "\n"), "no trailer");
  EXPECT_EQ(damaged_fault(deck_text + "@cache sha256=" + digest + "0\n"), "no trailer");
  EXPECT_EQ(damaged_fault(whole + "@end\n"), "no trailer");
  EXPECT_EQ(damaged_fault(deck_text + "@cache sha512=" + digest + "\n"), "no trailer");

  // the right length with the wrong digest, or a changed body under the right trailer
  std::string other = digest;
  other[10] = other[10] == '0' ? '1' : '0';
  EXPECT_EQ(damaged_fault(deck_text + "@cache sha256=" + other + "\n"), "trailer digest does not match the content");
  std::string changed = whole;
  changed[last] = '4';
  EXPECT_EQ(damaged_fault(changed), "trailer digest does not match the content");
  std::string upper = digest;
  for (char& c : upper) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  ASSERT_NE(upper, digest);
  EXPECT_EQ(damaged_fault(deck_text + "@cache sha256=" + upper + "\n"), "trailer digest does not match the content");

  // a cut trailer line, one byte of the digest missing before its line end
  EXPECT_EQ(damaged_fault(whole.substr(0, whole.size() - 2) + "\n"), "no trailer");
}

// damaged entries in a run

// the probe: without a check the cut number 3.057 reads as a slew of 3.057 s (3.057e+09 ns)
TEST(DamagedEntries, CutInsideTheLastNumberIsSimulatedAgain) {
  EchoRun echo("last_number");
  const std::string cut = deck_text.substr(0, deck_text.find("3.057221e-10") + 5);
  auto unchecked = spice::read_points(cut, "cut");
  ASSERT_EQ(unchecked.count(1), 1u);
  EXPECT_DOUBLE_EQ(unchecked.at(1).values.at("slew1"), 3.057);
  echo.check_damage(cut, "no trailer, the last line is cut");
}

TEST(DamagedEntries, CutAtHalfSizeIsSimulatedAgain) {
  EchoRun echo("half");
  std::string whole = spice::cache_entry_text(deck_text);
  echo.check_damage(whole.substr(0, whole.size() / 2), "no trailer, the last line is cut");
}

TEST(DamagedEntries, WrongDigestIsSimulatedAgain) {
  EchoRun echo("digest");
  std::string changed = spice::cache_entry_text(deck_text);
  changed[changed.find("5.234100e-11")] = '6';
  echo.check_damage(changed, "trailer digest does not match the content");
}

TEST(DamagedEntries, EmptyFileIsSimulatedAgain) {
  EchoRun echo("empty");
  echo.check_damage("", "empty file");
}

// an entry written before entries had a trailer is damaged as well
TEST(DamagedEntries, EntryWithoutTrailerIsSimulatedAgain) {
  EchoRun echo("old_format");
  echo.check_damage(deck_text + "ngspice-45 done\n", "no trailer");
}

TEST(DamagedEntries, MovedCopiesAreNeverReplaced) {
  EchoRun echo("copies");
  std::string printed;
  int processes = 0;
  echo.run(printed, processes);
  write(echo.entry(), "first damage");
  echo.run(printed, processes);
  write(echo.entry(), "second damage");
  echo.run(printed, processes);
  EXPECT_TRUE(has(printed, "moved to " + echo.aside(1).string())) << printed;
  EXPECT_EQ(read(echo.aside(0)), "first damage");
  EXPECT_EQ(read(echo.aside(1)), "second damage");
  EXPECT_EQ(damaged_fault(read(echo.entry())), "");
}

// run folders

TEST(RunFolders, EachProcessRunsInAFolderOfItsOwnRemovedAtTheEnd) {
  EchoRun echo("own_folder");
  std::string printed;
  int processes = 0;
  echo.run(printed, processes);
  EXPECT_EQ(processes, 1);
  EXPECT_TRUE(fs::exists(echo.folder / "run"));
  EXPECT_FALSE(fs::exists(echo.folder / "run" / std::to_string(::getpid())));
  EXPECT_FALSE(fs::exists(echo.folder / "run" / "worker0"));
}

// a run that fails keeps its folder, under the process's own, for the message that names it
TEST(RunFolders, FailedRunKeepsItsFolder) {
  fs::path folder = scratch("failed_folder");
  spice::Runner runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 1,
                                            source + "/tests/cases/chains_spice/ngspice_exits/ngspice", true});
  fs::path worker = folder / "run" / std::to_string(::getpid()) / "worker0";
  try {
    runner.run({{"failing deck", deck_text, {}}});
    FAIL() << "a failed run was accepted";
  } catch (const spice::SetupError& error) {
    EXPECT_TRUE(has(error.what(), "ngspice exited with 1 in " + worker.string())) << error.what();
    EXPECT_TRUE(has(error.what(), "unknown subckt")) << error.what();
  }
  EXPECT_TRUE(has(read(worker / "ngspice.out"), "unknown subckt"));
  EXPECT_FALSE(fs::exists(folder / "cache") && !fs::is_empty(folder / "cache"));
}
