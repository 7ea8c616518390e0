#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <regex>
#include <string>

#include "testfiles.h"
#include "timing/liberty_read.h"

using idelcalc::timing::read_sentinel;
using idelcalc::timing::reading_of;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;

std::string case_path(const std::string& name) { return "'" + source + "/tests/cases/liberty/" + name + "'"; }

struct Outcome {
  int status = -1;
  std::string out;
  std::string err;
};

// idelcalc liberty-read in a folder of the test's own, standard output and error apart
Outcome liberty_read(const std::string& name, const std::string& files, const std::string& environment = "") {
  fs::path folder = testfiles::folder("idelcalc_liberty_read_", name);
  std::string command = environment + std::string(IDELCALC_BINARY) + " liberty-read --run '" + (folder / "run").string() +
                        "' " + files + " > '" + (folder / "out").string() + "' 2> '" + (folder / "err").string() + "'";
  int status = std::system(command.c_str());
  return {status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1, testfiles::read(folder / "out"),
          testfiles::read(folder / "err")};
}

// the value of a printed "name = number" line, or -1
int figure(const std::string& out, const std::string& name) {
  std::smatch match;
  if (!std::regex_search(out, match, std::regex("(^|\n)" + name + " = ([0-9]+)\n"))) return -1;
  return std::stoi(match[2]);
}

}  // namespace

TEST(OpenStaLibertyRead, CleanFileHasNoFinding) {
  Outcome outcome = liberty_read("clean", case_path("read_clean.lib"));
  EXPECT_EQ(outcome.status, 0) << outcome.err;
  EXPECT_EQ(outcome.out, "files = 1\nfindings = 0\n");
}

TEST(OpenStaLibertyRead, OneWarningIsOneFinding) {
  Outcome outcome = liberty_read("warning", case_path("read_one_warning.lib"));
  EXPECT_EQ(outcome.status, 0) << outcome.err;
  EXPECT_EQ(figure(outcome.out, "findings"), 1) << outcome.out;
  EXPECT_NE(outcome.out.find("read_one_warning.lib: Warning 1130: "), std::string::npos) << outcome.out;
  EXPECT_NE(outcome.out.find("when references unknown port C"), std::string::npos) << outcome.out;
}

TEST(OpenStaLibertyRead, OneWarningFileOfTwoInEitherOrder) {
  for (bool warning_first : {true, false}) {
    std::string clean = case_path("read_clean.lib"), warning = case_path("read_one_warning.lib");
    Outcome outcome = liberty_read("two", warning_first ? warning + " " + clean : clean + " " + warning);
    EXPECT_EQ(outcome.status, 0) << outcome.err;
    EXPECT_EQ(figure(outcome.out, "files"), 2) << outcome.out;
    EXPECT_EQ(figure(outcome.out, "findings"), 1) << outcome.out;
  }
}

TEST(OpenStaLibertyRead, GarbledFileFailsWithItsFinding) {
  Outcome outcome = liberty_read("garbled", case_path("read_clean.lib") + " " + case_path("unterminated_string.lib"));
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.out.find("unterminated_string.lib: Error: "), std::string::npos) << outcome.out;
  EXPECT_NE(outcome.err.find("exited with status 1"), std::string::npos) << outcome.err;
  EXPECT_EQ(figure(outcome.out, "findings"), -1) << outcome.out;
}

TEST(OpenStaLibertyRead, MissingFileFails) {
  Outcome outcome = liberty_read("missing", case_path("read_clean.lib") + " " + case_path("nokit_missing.lib"));
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.err.find("nokit_missing.lib: no such file"), std::string::npos) << outcome.err;
  EXPECT_EQ(figure(outcome.out, "findings"), -1) << outcome.out;
}

TEST(OpenStaLibertyRead, NoFileFails) {
  Outcome outcome = liberty_read("none", "");
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.err.find("no Liberty file given"), std::string::npos) << outcome.err;
  EXPECT_EQ(outcome.out, "");
}

TEST(OpenStaLibertyRead, OpenStaMissingFails) {
  Outcome outcome = liberty_read("no_sta", case_path("read_clean.lib"), "env PATH=/nonexistent ");
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.err.find("cannot start sta"), std::string::npos) << outcome.err;
  EXPECT_EQ(outcome.out, "");
}

TEST(OpenStaLibertyRead, CommittedCellFilesOfBothKitsReadClean) {
  Outcome outcome = liberty_read("committed", "'" + source + "/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib' '" +
                                                  source + "/lib/sg13g2/typ_1p20V_25C/sg13g2_inv_1.lib'");
  EXPECT_EQ(outcome.status, 0) << outcome.err;
  EXPECT_EQ(outcome.out, "files = 2\nfindings = 0\n");
}

TEST(OpenStaLibertyRead, EveryLineButTheSentinelIsAFinding) {
  auto reading = reading_of("nokit.lib", "Warning 1: early\n" + read_sentinel + "nokit_typical\n" + read_sentinel +
                                             "nokit_again\nlate\n");
  EXPECT_EQ(reading.library, "nokit_typical");
  EXPECT_EQ(reading.findings.size(), 3u);
  EXPECT_EQ(reading.failure, "");

  auto cut = reading_of("nokit.lib", "Warning 1: early\n");
  EXPECT_EQ(cut.findings.size(), 1u);
  EXPECT_NE(cut.failure, "");
}
