#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "kits/mismatch.h"
#include "kits/model_expression.h"
#include "spice/deck_text.h"
#include "spice/runner.h"
#include "testfiles.h"
#include "variation/device_sigma.h"
#include "variation/mismatch_sample.h"

using namespace idelcalc;
using namespace idelcalc::kits;
using namespace idelcalc::variation;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;
const std::string cases = source + "/tests/cases/variation/";

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

MismatchModel nokit_model(const std::string& subckt, const std::string& coefficient = "nokit_mm") {
  MismatchModel model;
  model.text = read_model_text({".include " + cases + "nokit_models.spice"});
  model.subckt = read_mismatch_subckt(cases + "nokit_models.spice", subckt, "delvto");
  model.coefficient = coefficient;
  return model;
}

using testfiles::error_of;

struct Outcome {
  int status = -1;
  std::string out;
  std::string err;
};

Outcome run_command(const fs::path& folder, const std::string& arguments, const std::string& path_front = "",
                 const std::string& environment = "") {
  std::string path = path_front.empty() ? std::getenv("PATH") : path_front + ":" + std::getenv("PATH");
  std::string command = "env PATH='" + path + "' " + environment + " " + IDELCALC_BINARY + " " + arguments + " > '" +
                        (folder / "stdout").string() + "' 2> '" + (folder / "stderr").string() + "'";
  int status = std::system(command.c_str());
  Outcome outcome;
  outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  outcome.out = testfiles::read(folder / "stdout");
  outcome.err = testfiles::read(folder / "stderr");
  return outcome;
}

std::string sample_arguments(const fs::path& folder, const std::string& cell) {
  return "device-sigma --kit " + source + "/kits/sg13g2.toml --corner typ_1p20V_25C --cell " + cell + " --cache '" +
         (folder / "cache").string() + "' --run '" + (folder / "run").string() + "' -j 2 --quiet";
}

}  // namespace

TEST(DeviceSigma, SpiceNumbers) {
  EXPECT_DOUBLE_EQ(*spice_number("650000u"), 0.65);
  EXPECT_DOUBLE_EQ(*spice_number("1e+06u"), 1.0);
  EXPECT_DOUBLE_EQ(*spice_number("130.00n"), 1.3e-7);
  EXPECT_DOUBLE_EQ(*spice_number("2meg"), 2e6);
  EXPECT_DOUBLE_EQ(*spice_number("-3.356e-03"), -3.356e-3);
  EXPECT_FALSE(spice_number("w"));
  EXPECT_FALSE(spice_number("1.2.3"));
  EXPECT_FALSE(spice_number(""));
}

TEST(DeviceSigma, ExpressionErrorsNameTheirPlace) {
  EXPECT_TRUE(has(error_of([] { ModelExpression::parse("{sqrt(2}", "here.spice:3"); }), "here.spice:3"));
  EXPECT_TRUE(has(error_of([] { ModelExpression::parse("'1 +'", "here.spice:4"); }), "here.spice:4"));
  EXPECT_TRUE(has(error_of([] { ModelExpression::parse("2 3", "here.spice:5"); }), "unexpected"));
}

// the made-up subckt in closed form: 4 mV / sqrt(0.5 * 0.2 * 1) * (1 + 0.1 / 0.2)
TEST(DeviceSigma, ExpressionAtOneSizeByHand) {
  MismatchModel model = nokit_model("nokit_nfet");
  EXPECT_DOUBLE_EQ(model.text.scale, 1e-6);
  EXPECT_EQ(model.subckt.inner_device, "m1");
  KitSigma sigma = kit_sigma(model, {{"w", "500000u"}, {"l", "200000u"}});
  EXPECT_NEAR(sigma.sigma, 4e-3 / std::sqrt(0.5 * 0.2 * 1) * (1 + 0.1 / 0.2), 1e-15);
  EXPECT_EQ(sigma.draws, 1);
  EXPECT_EQ(sample_vector(model.subckt, 12), "@m.x12.m1[delvto]");
}

// the sky130 nfet_01v8 at W 0.65 um, L 0.15 um from the kit's files, against the subckt's delvto
// in closed form: 3.356 mV times its geometry factor over sqrt(W L)
TEST(DeviceSigma, Sky130NfetByHand) {
  kits::Kit kit = kits::load_kit(source + "/kits/sky130.toml");
  KitSigmas sigmas = device_sigmas(kit, kit.corner("tt_025C_1v80"));
  double width = 0.65, length = 0.15;
  double geometry = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999);
  double hand = 3.356e-3 * geometry / std::sqrt(width * length);
  const SizeSigma* size = sigmas.find("nfet_01v8", width, length, 1);
  ASSERT_NE(size, nullptr);
  EXPECT_NEAR(size->kit, hand, 1e-12);
  EXPECT_NEAR(geometry, 3.00, 0.01);
}

// the sky130 nfet sizes imply about 10.1 and 13.9 mV um, so neither takes the fit; the pfet fit is the kit's 5.5
TEST(DeviceSigma, Sky130Choice) {
  kits::Kit kit = kits::load_kit(source + "/kits/sky130.toml");
  KitSigmas sigmas = device_sigmas(kit, kit.corner("tt_025C_1v80"));
  ASSERT_EQ(sigmas.kinds.size(), 2u);
  const KindSigma& nfet = sigmas.kinds[0];
  const KindSigma& pfet = sigmas.kinds[1];
  ASSERT_EQ(nfet.sizes.size(), 2u);
  ASSERT_EQ(pfet.sizes.size(), 2u);
  for (const auto& size : nfet.sizes) {
    EXPECT_FALSE(size.uses_fit) << size.size.width;
    EXPECT_EQ(size.used, size.kit);
  }
  const SizeSigma* wide = sigmas.find("nfet_01v8", 0.65, 0.15, 1);
  const SizeSigma* narrow = sigmas.find("nfet_01v8", 0.42, 0.15, 1);
  ASSERT_TRUE(wide && narrow);
  EXPECT_NEAR(1e3 * wide->kit * std::sqrt(0.65 * 0.15), 10.05, 0.01);
  EXPECT_NEAR(1e3 * narrow->kit * std::sqrt(0.42 * 0.15), 13.92, 0.01);
  EXPECT_NEAR(pfet.area_coefficient, 5.5e-3, 1e-15);
  for (const auto& size : pfet.sizes) {
    EXPECT_TRUE(size.uses_fit);
    EXPECT_NEAR(size.used, 5.5e-3 / std::sqrt(size.size.area()), 1e-15);
  }
  EXPECT_EQ(nfet.coefficient, 3.356e-3);
  EXPECT_TRUE(has(nfet.coefficient_place, "models_global.spice:63")) << nfet.coefficient_place;
}

TEST(DeviceSigma, Sg13g2AreaLaw) {
  kits::Kit kit = kits::load_kit(source + "/kits/sg13g2.toml");
  KitSigmas sigmas = device_sigmas(kit, kit.corner("typ_1p20V_25C"));
  ASSERT_EQ(sigmas.kinds.size(), 2u);
  EXPECT_NEAR(sigmas.kinds[0].area_coefficient, 3.9e-3, 1e-15);
  EXPECT_NEAR(sigmas.kinds[1].area_coefficient, 2.2e-3, 1e-15);
  const SizeSigma* size = sigmas.find("lv_nmos", 0.74, 0.13, 1);
  ASSERT_NE(size, nullptr);
  EXPECT_NEAR(size->kit, 0.0039 / std::sqrt(0.74e-6 * 0.13e-6 * 1e12), 1e-15);
  EXPECT_TRUE(size->uses_fit);
  for (const auto& kind : sigmas.kinds)
    for (const auto& entry : kind.sizes) EXPECT_TRUE(entry.uses_fit);
}

// least squares on the ratio: A = sum(1/a) / sum(1/a^2)
TEST(DeviceSigma, FitOnTheRatio) {
  EXPECT_DOUBLE_EQ(fit_area_coefficient({5.5}), 5.5);
  double a = 10.05, b = 13.92;
  EXPECT_DOUBLE_EQ(fit_area_coefficient({a, b}), (1 / a + 1 / b) / (1 / (a * a) + 1 / (b * b)));
  EXPECT_TRUE(has(error_of([] { fit_area_coefficient({}); }), "no size"));
  EXPECT_TRUE(has(error_of([] { fit_area_coefficient({1.0, 0.0}); }), "not positive"));
}

// 10 % either way: just past uses the kit's value, just inside the fitted one
TEST(DeviceSigma, FitLimitBothWays) {
  EXPECT_FALSE(fit_holds(1.1001, 1.0));
  EXPECT_TRUE(fit_holds(1.0999, 1.0));
  EXPECT_FALSE(fit_holds(0.8999, 1.0));
  EXPECT_TRUE(fit_holds(0.9001, 1.0));
  EXPECT_FALSE(fit_holds(12.54e-3 * 1.1001, 12.54e-3));
  EXPECT_TRUE(fit_holds(12.54e-3 * 0.9001, 12.54e-3));
}

TEST(DeviceSigma, SampleLimit) {
  EXPECT_FALSE(sample_holds(1.1501, 1.0));
  EXPECT_TRUE(sample_holds(1.1499, 1.0));
  EXPECT_FALSE(sample_holds(0.8499, 1.0));
  EXPECT_TRUE(sample_holds(0.8501, 1.0));
}

TEST(DeviceSigma, WorstErrorInBothOrders) {
  EXPECT_EQ(worst_error({0.05, -0.08}), 1u);
  EXPECT_EQ(worst_error({-0.08, 0.05}), 0u);
  EXPECT_EQ(worst_error({0.02, 0.09, -0.04}), 1u);
  EXPECT_THROW(worst_error({}), std::runtime_error);
}

TEST(DeviceSigma, Spread) {
  EXPECT_DOUBLE_EQ(spread({1.0, 3.0}), std::sqrt(2.0));
  EXPECT_DOUBLE_EQ(spread({2.0, 4.0, 6.0}), 2.0);
  EXPECT_THROW(spread({1.0}), std::runtime_error);
}

TEST(DeviceSigma, ConditionalBranchesMustAgree) {
  EXPECT_TRUE(has(error_of([] { nokit_model("nokit_branches"); }), "unlike n1"));
  MismatchModel model = nokit_model("nokit_pmos");
  KitSigma sigma = kit_sigma(model, {{"w", "0.74u"}, {"l", "130n"}, {"m", "2"}});
  EXPECT_NEAR(sigma.sigma, 4e-3 / std::sqrt(2 * 0.74 * 0.13), 1e-15);
}

TEST(DeviceSigma, KitExpressionFaults) {
  EXPECT_TRUE(has(error_of([] { kit_sigma(nokit_model("nokit_global"), {}); }), "no mismatch draw"));
  EXPECT_TRUE(has(error_of([] { kit_sigma(nokit_model("nokit_nfet", "nokit_other"), {{"w", "1"}, {"l", "1"}}); }),
                  "does not scale with nokit_other"));
  EXPECT_TRUE(has(error_of([] { kit_sigma(nokit_model("nokit_nfet", "nokit_absent"), {{"w", "1"}, {"l", "1"}}); }),
                  "nokit_absent is not given"));
  EXPECT_TRUE(has(error_of([] { nokit_model("nokit_none"); }), "no subckt nokit_none"));
  std::string garbled = error_of([] { read_model_text({".include " + cases + "garbled_param.spice"}); });
  EXPECT_TRUE(has(garbled, "garbled_param.spice:3")) << garbled;
  EXPECT_TRUE(has(error_of([] { read_model_text({".include " + cases + "absent.spice"}); }), "absent.spice"));
}

TEST(DeviceSigma, SampleOutput) {
  MismatchModel model = nokit_model("nokit_nfet");
  std::string good = "noise\n@seed 42\n@begin\n@m.x1.m1[delvto] = 1.0e-03\n@m.x2.m1[delvto] = -3.0e-03\n@end\n";
  auto values = read_sample(good, model.subckt, 42, 2, "good");
  ASSERT_EQ(values.size(), 2u);
  EXPECT_DOUBLE_EQ(values[1], -3e-3);

  auto fault = [&](const std::string& text, std::uint32_t seed = 42) {
    return error_of([&] { read_sample(text, model.subckt, seed, 2, "bad.out"); });
  };
  EXPECT_TRUE(has(fault(""), "missing"));
  EXPECT_TRUE(has(fault(good, 43), "not the deck's 43"));
  EXPECT_TRUE(has(fault("@begin\n@m.x1.m1[delvto] = 1\n@m.x2.m1[delvto] = 2\n@end\n"), "no @seed"));
  EXPECT_TRUE(has(fault("@seed 42\n@begin\n@m.x1.m1[delvto] = 1.0e-03\n@end\n"), "no value for sample device 2"));
  EXPECT_TRUE(has(fault("@seed 42\n@begin\n@m.x1.m1[delvto] = 1.0e-03\n@m.x2.m1[delvto] = 1.0e-03\n"), "no @end"));
  EXPECT_TRUE(has(fault("@seed 42\n@begin\n@m.x1.m1[delvto] = 1.0e-03\n@m.x2.m1[delvto] = 1.2.3\n@end\n"),
                  "bad.out:4: unreadable value"));
  EXPECT_TRUE(has(fault("@seed 42\n@begin\n@m.x1.m1[delvto] = 1\n@m.x1.m1[delvto] = 1\n@end\n"), "given twice"));
  EXPECT_TRUE(has(fault("@seed 42\n@begin\n@m.x1.m1[delvto] = 1\n@m.x3.m1[delvto] = 1\n@end\n"), "unexpected"));
  EXPECT_TRUE(has(fault("@seed 42\n@begin\nwarning: something\n@end\n"), "unreadable sample line"));
}

// a sample size's seed depends on the size, not on which cells were asked for
TEST(DeviceSigma, SeedFollowsTheSize) {
  DeviceSize one;
  one.kind = "lv_nmos";
  one.width = 0.74;
  one.length = 0.13;
  DeviceSize other = one;
  other.cells = {"sg13g2_inv_1"};
  other.devices = 5;
  EXPECT_EQ(sample_seed("sg13g2", one), sample_seed("sg13g2", other));
  other.width = 0.77;
  EXPECT_NE(sample_seed("sg13g2", one), sample_seed("sg13g2", other));
}

// stream 1 keeps the check's seed of reports/device_sigma.md, stream 2 is another
TEST(DeviceSigma, SecondSeedOfASize) {
  DeviceSize size;
  size.kind = "lv_nmos";
  size.width = 0.74;
  size.length = 0.13;
  EXPECT_EQ(sample_seed("sg13g2", size), 1462396557u);
  EXPECT_EQ(sample_seed("sg13g2", size, 1), 1462396557u);
  EXPECT_EQ(sample_seed("sg13g2", size, 2), 941858481u);
  EXPECT_TRUE(has(error_of([&] { sample_seed("sg13g2", size, 0); }), "counts from 1"));
}

// the sg13g2 lv_nmos of the cells at one seed in ngspice: m = 2 draws each device's delvto at 1/sqrt(2)
// of m = 1, as the kit's expression says, and ng = 2 draws the very same values, because the subckt's
// delvto holds no ng and a given as keeps the same branch
TEST(DeviceSigma, SampleDrawScalesWithMultiplierNotFingers) {
  kits::Kit kit = kits::load_kit(source + "/kits/sg13g2.toml");
  const kits::Corner& corner = kit.corner("typ_1p20V_25C");
  KitSigmas sigmas = device_sigmas(kit, corner);
  const SizeSigma* cell = sigmas.find("lv_nmos", 0.74, 0.13, 1);
  ASSERT_NE(cell, nullptr);
  const MismatchModel& model = sigmas.models[0];
  ASSERT_EQ(model.subckt.model, "sg13_lv_nmos");

  auto with = [&](const std::string& key, const std::string& value) {
    DeviceSize size = cell->size;
    bool found = false;
    for (auto& [name, text] : size.parameters)
      if (name == key) {
        text = value;
        found = true;
      }
    if (!found) throw std::logic_error("no parameter " + key + " on the cell's device line");
    return size;
  };
  std::vector<DeviceSize> sizes = {cell->size, with("m", "2"), with("ng", "2")};
  EXPECT_NEAR(kit_sigma(model, sizes[1].parameters).sigma, cell->kit / std::sqrt(2.0), 1e-15);
  EXPECT_NEAR(kit_sigma(model, sizes[2].parameters).sigma, cell->kit, 1e-15);

  fs::path folder = testfiles::folder("idelcalc_sigma_", "scaling");
  spice::Runner runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2, "ngspice", true});
  spice::DeckTemplates templates(source + "/decks");
  std::uint32_t seed = sample_seed("sg13g2", cell->size);
  std::vector<spice::Deck> decks;
  for (const auto& size : sizes) decks.push_back(sample_deck(kit, corner, model, size, templates, runner.version(), seed));
  auto results = runner.run(decks);
  std::vector<std::vector<double>> drawn;
  for (size_t index = 0; index < decks.size(); ++index)
    drawn.push_back(read_sample(results[index].output, model.subckt, seed, sample_devices, decks[index].label));

  // ngspice prints six or seven significant digits
  for (int device = 0; device < sample_devices; ++device) {
    double one = drawn[0][device];
    EXPECT_NEAR(drawn[1][device], one / std::sqrt(2.0), 1e-5 * std::fabs(one) + 1e-12) << device;
    EXPECT_EQ(drawn[2][device], one) << device;
  }
  EXPECT_NEAR(spread(drawn[1]), spread(drawn[0]) / std::sqrt(2.0), 1e-5 * spread(drawn[0]));
}

// inv_1 has one size of each kind; the larger samples of 400 devices stand beside the check's
TEST(DeviceSigma, LargerSampleIsReported) {
  fs::path folder = testfiles::folder("idelcalc_sigma_", "larger");
  Outcome outcome = run_command(folder, sample_arguments(folder, "sg13g2_inv_1") + " --larger-sample 400 --report '" +
                                         (folder / "report.md").string() + "'");
  ASSERT_EQ(outcome.status, 0) << outcome.out << outcome.err;
  EXPECT_TRUE(has(outcome.out, "sample 13.99 mV at seed 1462396557, error -10.1 %")) << outcome.out;
  EXPECT_TRUE(has(outcome.out, "reported only: 400 devices at the check's seed 1462396557 ")) << outcome.out;
  EXPECT_TRUE(has(outcome.out, ", 400 devices at second seed 941858481 ")) << outcome.out;
  EXPECT_TRUE(has(outcome.out, "device-sigma: 2 sampled sizes within 15 %")) << outcome.out;
  std::string report = testfiles::read(folder / "report.md");
  EXPECT_TRUE(has(report, "## Larger samples")) << report;
  EXPECT_TRUE(has(report, "| sg13g2 | lv_nmos | 0.74 | 0.13 | 1 | 12.57 | 13.99 | -10.1 % | ")) << report;
  EXPECT_TRUE(has(report, " | 941858481 | ")) << report;
  EXPECT_TRUE(has(report, "One 400-device spread scatters by 3.5 %")) << report;
}

// the stand-in widens the larger samples far past 15 %, and the check still passes on its own
TEST(DeviceSigma, LargerSampleDecidesNothing) {
  fs::path folder = testfiles::folder("idelcalc_sigma_", "larger_wide");
  Outcome outcome = run_command(folder, sample_arguments(folder, "sg13g2_inv_1") + " --larger-sample 400",
                                cases + "ngspice_larger", "STANDIN_LARGER=wide");
  ASSERT_EQ(outcome.status, 0) << outcome.out << outcome.err;
  EXPECT_TRUE(has(outcome.out, "device-sigma: 2 sampled sizes within 15 %")) << outcome.out;
  EXPECT_TRUE(has(outcome.out, "1462396557 33.16 mV, error -62.1 %")) << outcome.out;
  EXPECT_FALSE(has(outcome.out, "missed")) << outcome.out;
}

TEST(DeviceSigma, LargerSampleFaultsFail) {
  for (const std::string mode : {"swapped", "cut"}) {
    fs::path folder = testfiles::folder("idelcalc_sigma_larger_", mode);
    Outcome outcome = run_command(folder, sample_arguments(folder, "sg13g2_inv_1") + " --larger-sample 400",
                                  cases + "ngspice_larger", "STANDIN_LARGER=" + mode);
    EXPECT_EQ(outcome.status, 1) << mode << ": " << outcome.out << outcome.err;
    EXPECT_TRUE(has(outcome.err, mode == "cut" ? "no @end line" : "where the check's sample drew")) << mode << ": " << outcome.err;
  }
  fs::path folder = testfiles::folder("idelcalc_sigma_larger_", "small");
  Outcome outcome = run_command(folder, sample_arguments(folder, "sg13g2_inv_1") + " --larger-sample 300");
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(has(outcome.err, "is not more than the check's 300")) << outcome.err;
}

// the kit's 300-device sample of one sg13g2 cell in ngspice, and the report
TEST(DeviceSigma, Sg13g2SampleInNgspice) {
  fs::path folder = testfiles::folder("idelcalc_sigma_", "sample");
  Outcome outcome = run_command(folder, sample_arguments(folder, "sg13g2_nor3_1") + " --report '" +
                                         (folder / "report.md").string() + "' --commit abc1234");
  ASSERT_EQ(outcome.status, 0) << outcome.out << outcome.err;
  EXPECT_TRUE(has(outcome.out, "device-sigma: 2 sampled sizes within 15 %")) << outcome.out;
  std::string report = testfiles::read(folder / "report.md");
  EXPECT_TRUE(has(report, "`sg13g2_lv_nmos_delvto_mm`")) << report;
  EXPECT_TRUE(has(report, "sg13g2_moslv_mod_mismatch.lib")) << report;
  EXPECT_TRUE(has(report, "| 3.90 |")) << report;
  EXPECT_TRUE(has(report, "at commit abc1234")) << report;
  EXPECT_TRUE(has(report, "not sampled")) << report;

  // the second run takes both samples from the cache and gives the same figures
  Outcome again = run_command(folder, sample_arguments(folder, "sg13g2_nor3_1"));
  ASSERT_EQ(again.status, 0) << again.err;
  EXPECT_TRUE(has(again.out, "cache hits 2")) << again.out;
}

TEST(DeviceSigma, DamagedSampleOutputFails) {
  for (const std::string mode : {"garbled", "missing", "cut"}) {
    fs::path folder = testfiles::folder("idelcalc_sigma_", mode);
    Outcome outcome = run_command(folder, sample_arguments(folder, "sg13g2_inv_1"), cases + "ngspice_sample",
                               "STANDIN_SAMPLE=" + mode);
    EXPECT_EQ(outcome.status, 1) << mode << ": " << outcome.out << outcome.err;
    EXPECT_TRUE(has(outcome.err, "sample output:")) << mode << ": " << outcome.err;
  }
}

TEST(DeviceSigma, CellOfNoKitFails) {
  fs::path folder = testfiles::folder("idelcalc_sigma_", "cell");
  Outcome outcome = run_command(folder, sample_arguments(folder, "sky130_fd_sc_hd__inv_8"));
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(has(outcome.err, "not a characterised cell")) << outcome.err;
}

TEST(DeviceSigma, KitWithoutMismatchModelsFails) {
  kits::Kit kit = kits::load_kit(source + "/tests/cases/kits/nokit.toml");
  std::string error = error_of([&] { device_sigmas(kit, kit.corner("nokit_low")); });
  EXPECT_TRUE(has(error, "corner nokit_low has no mismatch_models")) << error;
}
