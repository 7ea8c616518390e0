#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>

#include "timing/opensta_compare.h"
#include "timing/opensta_run.h"
#include "kit_folder.h"

namespace fs = std::filesystem;
using namespace idelcalc::timing;

namespace {

std::string source(const std::string& relative) { return std::string(IDELCALC_SOURCE_DIR) + "/" + relative; }

// the merged libraries of make merge
std::string merged_library(const std::string& kit) {
  if (kit == "sky130") return source("build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib");
  return source("build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib");
}

const Library& library_of(const std::string& kit) {
  static std::map<std::string, std::unique_ptr<Library>> loaded;
  auto& library = loaded[kit];
  if (!library) library = std::make_unique<Library>(read_library(merged_library(kit)));
  return *library;
}

std::vector<std::string> chain_cases() {
  std::vector<std::string> cases;
  for (const auto& entry : fs::directory_iterator(source("tests/cases/chains")))
    if (entry.path().extension() == ".chain") cases.push_back(entry.path().string());
  std::sort(cases.begin(), cases.end());
  return cases;
}

std::string case_name(const testing::TestParamInfo<std::string>& info) { return fs::path(info.param).stem().string(); }

int run(const std::string& command) {
  int status = std::system(command.c_str());
  return status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::string percent(double error) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6f %%", 100 * error);
  return text;
}

class AgainstOpenSta : public testing::TestWithParam<std::string> {};

}  // namespace

// every stage delay, stage slew and load and the path delay of both input edges within 0.5 %, with
// the calculator in the opensta slew mode
TEST_P(AgainstOpenSta, WithinHalfPercent) {
  Chain chain = read_chain(GetParam(), testfiles::kit_folder());
  const Library& library = library_of(chain.kit.name);

  // netlist and script from the command, OpenSTA beside the build's idelcalc
  fs::path folder = fs::path(IDELCALC_BINARY).parent_path() / "timing_sta" / chain.name;
  fs::create_directories(folder);
  std::string verilog = (folder / (chain.name + ".v")).string();
  std::string tcl = (folder / (chain.name + ".tcl")).string();
  ASSERT_EQ(run(std::string(IDELCALC_BINARY) + " delay '" + library.path + "' '" + chain.file +
                "' --slews opensta --verilog '" + verilog + "' --tcl '" + tcl + "' > '" +
                (folder / "delay.txt").string() + "' 2>&1"),
            0)
      << "idelcalc delay failed, see " << (folder / "delay.txt").string();
  std::string report_path = (folder / "opensta.txt").string();
  std::map<Edge, ReportPath> reports;
  try {
    reports = parse_report(run_opensta(tcl, report_path), report_path, library);
  } catch (const ReportError& error) {
    FAIL() << error.what();
  }

  for (Edge edge : {Edge::rise, Edge::fall}) {
    PathResult path = propagate(chain, library, edge, SlewMode::opensta);
    std::vector<Check> checks;
    try {
      checks = compare(chain, path, reports.at(edge));
    } catch (const ReportError& error) {
      ADD_FAILURE() << error.what();
      continue;
    }
    for (const Check& check : misses(checks))
      ADD_FAILURE() << chain.name << " input " << edge_name(edge) << " stage " << check.stage << " " << check.quantity
                    << ": calculator " << check.calculator << ", OpenSTA " << check.opensta << ", "
                    << percent(check.error) << " past " << percent(accuracy_bound);

    // the largest stage delay or slew error, for the record
    const Check* worst = &checks.front();
    for (const Check& check : checks)
      if (check.stage > 0 && check.quantity != "load" && check.error > worst->error) worst = &check;
    std::cout << chain.name << " input " << edge_name(edge) << ": worst stage error " << percent(worst->error)
              << " (stage " << worst->stage << " " << worst->quantity << "), path error "
              << percent(checks.back().error) << "\n";
  }
}

INSTANTIATE_TEST_SUITE_P(Timing, AgainstOpenSta, testing::ValuesIn(chain_cases()), case_name);
