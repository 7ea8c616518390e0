#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "characterise/characteriser.h"
#include "nokit_bench.h"
#include "spice/measure.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
using namespace idelcalc::kits;

namespace {

std::string read(const nokit::fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

struct ArcRun {
  StateTables measured;
  double delay = 0;
  double slew = 0;
  std::string ramp;  // the deck's alter line of the input source
  double raw_slew = 0;
};

// one point of sg13g2_inv_1 A to Y, run alone in one worker whose deck and output the stand-in keeps
ArcRun measure(const Kit& kit, double derate, double slew, double load, bool rise, const std::string& name) {
  Corner corner = kit.corner("typ_1p20V_25C");
  corner.thresholds.slew_derate = derate;
  auto folder = nokit::scratch(name);
  auto kept = folder / "kept";
  std::filesystem::create_directories(kept);
  ::setenv("KEEP_RUN", kept.c_str(), 1);
  spice::Runner runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 1,
                                            nokit::source + "/tests/cases/characterise/ngspice_keeps_run/ngspice", true});
  SweepOptions options;
  options.decks_folder = nokit::source + "/decks";
  Characteriser characteriser(kit, corner, runner, options);
  CellJob job = characteriser.prepare("sg13g2_inv_1");
  characteriser.derive_logic({&job});

  ArcRun run;
  run.measured = characteriser.measure_arc(job, 0, 0, rise, {{slew, load}}, 1);
  liberty::Edge edge = rise ? liberty::Edge::rise : liberty::Edge::fall;
  run.delay = run.measured.at(liberty::delay_quantity(edge)).at({slew, load});
  run.slew = run.measured.at(liberty::slew_quantity(edge)).at({slew, load});
  std::string deck = read(kept / "deck.sp");
  std::smatch found;
  if (std::regex_search(deck, found, std::regex("alter @vin\\[pwl\\] = \\[[^\\]]*\\]"))) run.ramp = found.str();
  auto points = spice::read_points(read(kept / "ngspice.out"), name);
  run.raw_slew = points.at(0).values.at("slew0");
  return run;
}

}  // namespace

// a derate of 0.5: the input ramp is half the table slew between the slew thresholds, and the
// table slew is the measured one over 0.5
TEST(SlewDerate, HalfDerateReachesTheArcDeck) {
  Kit kit = load_kit(nokit::source + "/kits/sg13g2.toml");
  const Corner& corner = kit.corner("typ_1p20V_25C");
  ASSERT_EQ(corner.thresholds.slew_lower_rise, 20);
  ASSERT_EQ(corner.thresholds.slew_upper_rise, 80);
  ASSERT_EQ(corner.thresholds.slew_lower_fall, 20);
  ASSERT_EQ(corner.thresholds.slew_upper_fall, 80);
  Grid grid = kit_grid(corner, "sg13g2_inv_1", "A", "Y");
  double slew = grid.slews[grid.slews.size() / 2], load = grid.loads[grid.loads.size() / 2];

  for (bool rise : {false, true}) {
    SCOPED_TRACE(rise ? "output rise" : "output fall");
    ArcRun half = measure(kit, 0.5, slew, load, rise, std::string("derate_half_") + (rise ? "rise" : "fall"));

    // 20 to 80 % in half the table slew, so 0 to 100 % in that over 0.6
    // the ramp's corners: 0 and its first level, eleven corners at its tenths, 1 and its last level
    std::smatch found;
    ASSERT_TRUE(std::regex_search(half.ramp, found, std::regex("\\[ ([^\\]]*) \\]"))) << half.ramp;
    std::istringstream words(found[1].str());
    std::vector<double> corners;
    for (double value; words >> value;) corners.push_back(value);
    ASSERT_EQ(corners.size(), 2u * 13) << half.ramp;
    double start = corners[2], end = corners[corners.size() - 4];
    EXPECT_EQ(corners[1], rise ? 1.2 : 0.0);
    EXPECT_EQ(corners.back(), rise ? 0.0 : 1.2);
    EXPECT_NEAR(end - start, slew * 0.5 / 0.6, 1e-8 * slew);
    for (size_t k = 1; k <= 10; ++k)
      EXPECT_NEAR(corners[2 * k + 2] - corners[2 * k], (end - start) / 10, 1e-8 * slew) << "segment " << k;
    EXPECT_DOUBLE_EQ(half.slew, half.raw_slew / 0.5);

    // the same ramp at a derate of 1 is the table slew of half the value, and gives the same edge
    ArcRun whole = measure(kit, 1, slew / 2, load, rise, std::string("derate_whole_") + (rise ? "rise" : "fall"));
    EXPECT_EQ(whole.ramp, half.ramp);
    EXPECT_DOUBLE_EQ(whole.slew, whole.raw_slew);
    EXPECT_NEAR(half.slew, 2 * whole.slew, 1e-6 * whole.slew);
    EXPECT_NEAR(half.delay, whole.delay, 1e-15);
  }
}
