#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <memory>

#include "chains/compare.h"
#include "chains/deck.h"
#include "chains/simulate.h"
#include "kit_folder.h"

namespace fs = std::filesystem;
using namespace idelcalc;
using namespace idelcalc::chains;
using timing::Edge;

namespace {

std::string source(const std::string& relative) { return std::string(IDELCALC_SOURCE_DIR) + "/" + relative; }

std::string merged_library(const std::string& kit) {
  if (kit == "sky130") return source("build/lib/sky130/tt_025C_1v80/sky130_fd_sc_hd.lib");
  return source("build/lib/sg13g2/typ_1p20V_25C/sg13g2_stdcell.lib");
}

// one short chain case in ngspice at a step scale, in its own cache and run folders
struct Bench {
  fs::path folder;
  spice::Runner runner;
  kits::Kit kit;
  timing::Library library;
  std::unique_ptr<DeckWriter> writer;
  std::vector<ChainCase> cases;

  Bench(const std::string& name, double step_scale)
      : folder(fs::temp_directory_path() / ("idelcalc_chain_runs_" + name + "_" + std::to_string(step_scale) + "_" +
                                            std::to_string(::getpid()))),
        runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2, "ngspice", true}) {
    fs::remove_all(folder);
    // the calculator's stages point into the chain, so it is read in its final place
    ChainCase& item = cases.emplace_back();
    item.chain = timing::read_chain(source("tests/cases/chains_spice/" + name + ".chain"), testfiles::kit_folder());
    const timing::Chain& chain = item.chain;
    kit = kits::load_kit(chain.kit.description_file);
    library = timing::read_library(merged_library(chain.kit.name));
    const kits::Corner* corner = nullptr;
    for (const auto& candidate : kit.corners)
      if (candidate.library_name == library.name) corner = &candidate;
    if (!corner) throw std::runtime_error("no corner for " + library.name);
    writer = std::make_unique<DeckWriter>(kit, *corner, library.thresholds(), runner.version(), source("decks"));
    item.library = &library;
    item.writer = writer.get();
    for (Edge edge : {Edge::rise, Edge::fall}) item.paths.push_back(timing::propagate(chain, library, edge));
    simulate(cases, runner, SimulateOptions{step_scale});
  }
};

const char* short_chains[] = {"sky130_short", "sg13g2_short"};

}  // namespace

// the calculator within 10 % of ngspice on the path delay of both input edges, in the arc slew mode
TEST(ChainsSpice, ShortChainsWithinTheBound) {
  for (const char* name : short_chains) {
    Bench bench(name, 1);
    const ChainCase& item = bench.cases[0];
    ASSERT_TRUE(item.failure.empty()) << name << ": " << item.failure;
    for (size_t index = 0; index < 2; ++index) {
      EdgeRow row = judge(name, item.chain.kit.name, item.paths[index], item.measured[index]);
      ASSERT_TRUE(row.spice.ok) << name << ": " << row.reason;
      char figures[200];
      std::snprintf(figures, sizeof figures,
                    "path delay ngspice %.2f ps, calculator %.2f ps; output slew ngspice %.2f ps, calculator %.2f ps",
                    row.spice.delay * 1e12, row.bounded.delay * 1e12, row.spice.slew * 1e12,
                    row.bounded.slew * 1e12);
      EXPECT_TRUE(row.pass) << name << " input " << timing::edge_name(row.input_edge) << ": " << row.reason << " ("
                            << figures << ")";

      // the stage delays add up to the path delay, all measured at the same thresholds
      double sum = 0;
      for (double delay : row.spice.stage_delays) sum += delay;
      EXPECT_NEAR(sum, row.spice.delay, 0.05e-12) << name;
    }
  }
}

// every stage delay and slew within 0.5 % or 0.2 ps of a step ten times finer
TEST(ChainsSpice, TimeStepAgreesWithTenTimesFinerStep) {
  for (const char* name : short_chains) {
    Bench normal(name, 1);
    Bench fine(name, 0.1);
    for (size_t index = 0; index < 2; ++index) {
      const Measured& a = normal.cases[0].measured[index];
      const Measured& b = fine.cases[0].measured[index];
      ASSERT_TRUE(a.ok && b.ok) << name << ": " << a.failure << b.failure;
      auto close = [](double x, double y) { return std::fabs(x - y) <= std::max(0.005 * std::fabs(y), 0.2e-12); };
      EXPECT_TRUE(close(a.delay, b.delay)) << name << " path delay " << a.delay << " against " << b.delay;
      for (size_t k = 0; k < a.stage_delays.size(); ++k) {
        EXPECT_TRUE(close(a.stage_delays[k], b.stage_delays[k]))
            << name << " stage " << k + 1 << " delay " << a.stage_delays[k] << " against " << b.stage_delays[k];
        EXPECT_TRUE(close(a.stage_slews[k], b.stage_slews[k]))
            << name << " stage " << k + 1 << " slew " << a.stage_slews[k] << " against " << b.stage_slews[k];
      }
    }
  }
}
