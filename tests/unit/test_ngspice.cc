#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "characterise/characteriser.h"
#include "kits/kit.h"
#include "spice/runner.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
using namespace idelcalc::kits;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("idelcalc_ngspice_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

std::string read(const fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

SweepOptions sweep_options() {
  SweepOptions options;
  options.decks_folder = source + "/decks";
  return options;
}

struct Bench {
  Kit kit;
  fs::path folder;
  spice::Runner runner;
  Characteriser characteriser;

  Bench(const std::string& kit_name, const std::string& corner, const std::string& name)
      : kit(load_kit(source + "/kits/" + kit_name + ".toml")),
        folder(scratch(name)),
        runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2, "ngspice", true}),
        characteriser(kit, kit.corner(corner), runner, sweep_options()) {}
};

struct CellCase {
  std::string kit;
  std::string corner;
  std::string cell;
};

const std::vector<CellCase> sample = {
    {"sky130", "tt_025C_1v80", "sky130_fd_sc_hd__inv_8"},
    {"sky130", "tt_025C_1v80", "sky130_fd_sc_hd__nor4_2"},
    {"sg13g2", "typ_1p20V_25C", "sg13g2_nor3_1"},
    {"sg13g2", "typ_1p20V_25C", "sg13g2_buf_8"},
};

// a point that misses 0.5 % or 0.2 ps against a step ten times finer fails, listed or not: the step
// test is an accuracy check, which the pending list cannot waive
void check_step(const CellCase& item, const std::string& name, bool fastest) {
  SCOPED_TRACE(item.cell);
  Bench setup(item.kit, item.corner, name);
  CellJob job = setup.characteriser.prepare(item.cell);
  setup.characteriser.derive_logic({&job});
  const Grid& grid = job.tables[0].kit_grid;
  std::vector<Point> points;
  if (fastest) {
    for (size_t slew = 0; slew < 3; ++slew) points.push_back({grid.slews[slew], grid.loads.front()});
    // a fast input into the largest load, where an inner node of a two-stage cell switches fastest
    points.push_back({grid.slews.front(), grid.loads.back()});
  }
  else
    points = {{grid.slews[grid.slews.size() / 2], grid.loads[grid.loads.size() / 2]},
              {grid.slews[grid.slews.size() - 3], grid.loads[2]},
              {grid.slews.back(), grid.loads[grid.loads.size() / 2]}};
  for (bool rise : {false, true}) {
    auto normal = setup.characteriser.measure_arc(job, 0, 0, rise, points, 1);
    auto fine = setup.characteriser.measure_arc(job, 0, 0, rise, points, 0.1);
    liberty::Edge edge = rise ? liberty::Edge::rise : liberty::Edge::fall;
    struct Measured {
      double delay;
      double slew;
    };
    auto at = [&](const StateTables& tables, const Point& point) {
      return Measured{tables.at(liberty::delay_quantity(edge)).at(point),
                      tables.at(liberty::slew_quantity(edge)).at(point)};
    };
    for (const auto& point : points) {
      Measured a = at(normal, point);
      Measured b = at(fine, point);
      EXPECT_GT(b.slew, 0);
      bool miss = std::fabs(a.delay - b.delay) > std::max(0.005 * std::fabs(b.delay), 0.2e-12) ||
                  std::fabs(a.slew - b.slew) > std::max(0.005 * std::fabs(b.slew), 0.2e-12);
      char key[200];
      std::snprintf(key, sizeof key, "idelcalc:timestep:%s/%.4gps/%.4gfF/%s", item.cell.c_str(), point.first * 1e12,
                    point.second * 1e15, rise ? "rise" : "fall");
      char values[200];
      std::snprintf(values, sizeof values, "delay %.3f against %.3f ps, slew %.3f against %.3f ps", a.delay * 1e12,
                    b.delay * 1e12, a.slew * 1e12, b.slew * 1e12);
      EXPECT_FALSE(miss) << key << " misses: " << values;
    }
  }
}

}  // namespace

// the middle of the kit grid, a point whose output edge is just slower than the finer rerun, and the
// largest slew at the middle load, where the 50 ps step errs most
TEST(TimeStep, MiddlePointAgreesWithTenTimesFinerStep) {
  for (const auto& item : sample) check_step(item, "step", false);
}

// the fastest output edges of each cell (smallest load, three smallest slews) and the fastest input
// into the largest load, where a step error shows first
TEST(TimeStep, FastestEdgesAgreeWithTenTimesFinerStep) {
  for (const auto& item : sample) check_step(item, "fastest", true);
}

// pin capacitance against the same charge with a step ten times finer, and against the gate area
TEST(PinCapacitance, AgreesWithTenTimesFinerStep) {
  Bench setup("sky130", "tt_025C_1v80", "capacitance");
  CellJob job = setup.characteriser.prepare("sky130_fd_sc_hd__inv_8");
  setup.characteriser.derive_logic({&job});
  for (bool rise : {false, true}) {
    double normal = setup.characteriser.measure_capacitance(job, "A", rise, 1);
    double fine = setup.characteriser.measure_capacitance(job, "A", rise, 0.1);
    EXPECT_NEAR(normal, fine, 0.01 * fine) << (rise ? "rise" : "fall");
    // eight 0.65 um and eight 1 um gates of 0.15 um at roughly 8 to 20 fF/um2 with overlap and Miller charge
    EXPECT_GT(normal, 8e-15);
    EXPECT_LT(normal, 40e-15);
  }
}

// a missing model file stops the run with its name and a non-zero exit, and writes no cell result
TEST(BrokenSetup, MissingModelFileFails) {
  fs::path folder = scratch("missing_model");
  std::string text = read(source + "/kits/sky130.toml");
  text = std::regex_replace(text, std::regex("sky130\\.lib\\.spice"), "nokit.lib.spice");
  std::ofstream(folder / "kit.toml") << text;
  std::string command = std::string(IDELCALC_BINARY) + " characterise --kit " + (folder / "kit.toml").string() +
                        " --corner tt_025C_1v80 --cell sky130_fd_sc_hd__inv_8 --out " + (folder / "out").string() +
                        " --cache " + (folder / "cache").string() + " --run " + (folder / "run").string() + " > " +
                        (folder / "log").string() + " 2>&1";
  int status = std::system(command.c_str());
  ASSERT_TRUE(WIFEXITED(status));
  EXPECT_NE(WEXITSTATUS(status), 0);
  EXPECT_NE(read(folder / "log").find("nokit.lib.spice"), std::string::npos) << read(folder / "log");
  EXPECT_FALSE(fs::exists(folder / "out" / "sky130_fd_sc_hd__inv_8.lib"));
  EXPECT_FALSE(fs::exists(folder / "out" / "sky130_fd_sc_hd__inv_8.failed"));
}

// a model that ngspice cannot load is a broken setup, reported with ngspice's own message
TEST(BrokenSetup, UnloadableOsdiFailsWithTheNgspiceMessage) {
  fs::path folder = scratch("bad_osdi");
  std::string text = read(source + "/kits/sg13g2.toml");
  text = std::regex_replace(text, std::regex("psp103\\.osdi"), "nokit.osdi");
  std::ofstream(folder / "kit.toml") << text;
  Kit kit = load_kit((folder / "kit.toml").string());
  std::ofstream(folder / "nokit.osdi") << "not a binary\n";
  kit.corners[0].osdi[0] = (folder / "nokit.osdi").string();
  spice::Runner runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 1, "ngspice", true});
  Characteriser characteriser(kit, kit.corners[0], runner, sweep_options());
  CellJob job = characteriser.prepare("sg13g2_nor3_1");
  try {
    characteriser.derive_logic({&job});
    FAIL() << "a broken osdi load was accepted";
  } catch (const spice::SetupError& error) {
    EXPECT_NE(std::string(error.what()).find("osdi"), std::string::npos) << error.what();
  }
  EXPECT_FALSE(fs::exists(folder / "cache") && !fs::is_empty(folder / "cache"));
}
