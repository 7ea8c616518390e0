#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "characterise/characteriser.h"
#include "nokit_bench.h"
#include "spice/measure.h"
#include "spice/netlist.h"
#include "testfiles.h"
#include "variation/gate_source.h"
#include "variation/shift.h"
#include "variation/shift_check.h"

using namespace idelcalc;
using namespace idelcalc::variation;

namespace {

const std::string variation_cases = nokit::source + "/tests/cases/variation";

using testfiles::line_of;
using testfiles::replaced;

// the stand-in kit, with its X lines reaching an inner instance of each model
std::string nokit_description(const nokit::fs::path& folder) {
  std::string text = nokit::description(folder / "model.json");
  text = replaced(text, "delvto_sign = 1\n", "delvto_sign = 1\ndelvto_instance = \"Mnokit_nmos\"\n");
  return replaced(text, "delvto_sign = -1\n", "delvto_sign = -1\ndelvto_instance = \"Mnokit_pmos\"\n");
}

kits::Kit nokit_kit(const std::string& name) {
  auto folder = nokit::scratch("shift_" + name);
  nokit::write(folder / "nokit.toml", nokit_description(folder));
  return kits::load_kit((folder / "nokit.toml").string());
}

const spice::Device& named(const spice::Subckt& cell, const std::string& name) {
  for (const auto& device : cell.devices)
    if (device.name == name) return device;
  throw std::logic_error(cell.name + " has no " + name);
}

}  // namespace

// the 2 % limit of a DC shift, on both sides of a positive and a negative shift

TEST(ShiftJudgement, TwoPercentJustInsideAndJustPast) {
  for (double applied : {10e-3, -10e-3}) {
    SCOPED_TRACE(applied);
    EXPECT_TRUE(judge_shift(applied, applied * 1.0199).within);
    EXPECT_FALSE(judge_shift(applied, applied * 1.0201).within);
    EXPECT_TRUE(judge_shift(applied, applied * 0.9801).within);
    EXPECT_FALSE(judge_shift(applied, applied * 0.9799).within);
    EXPECT_FALSE(judge_shift(applied, -applied).within);
    EXPECT_NEAR(judge_shift(applied, applied * 1.015).error, 0.015, 1e-12);
  }
  EXPECT_NEAR(judge_shift(-10e-3, -10.15e-3).error, 0.015, 1e-12);
  EXPECT_NEAR(judge_shift(-10e-3, -9.25e-3).error, -0.075, 1e-12);
  EXPECT_FALSE(judge_shift(10e-3, NAN).within);
  EXPECT_THROW(judge_shift(0, 0), std::invalid_argument);
  EXPECT_THROW(judge_shift(NAN, 10e-3), std::invalid_argument);
}

// the 0.5 % limit of a delvto DC shift against the kind's ratio times the shift, on both sides of a
// positive and a negative shift

TEST(ShiftJudgement, RatioHalfPercentJustInsideAndJustPast) {
  const double ratio = 0.9269;
  for (double applied : {10e-3, -10e-3}) {
    SCOPED_TRACE(applied);
    double expected = ratio * applied, step = std::abs(applied);
    EXPECT_TRUE(judge_ratio(ratio, applied, expected + 0.00499 * step).within);
    EXPECT_FALSE(judge_ratio(ratio, applied, expected + 0.00501 * step).within);
    EXPECT_TRUE(judge_ratio(ratio, applied, expected - 0.00499 * step).within);
    EXPECT_FALSE(judge_ratio(ratio, applied, expected - 0.00501 * step).within);
    EXPECT_NEAR(judge_ratio(ratio, applied, expected).expected, applied * 0.9269, 1e-15);

    // a shift the gate source would give, and a doubled one
    EXPECT_FALSE(judge_ratio(ratio, applied, applied).within);
    RatioAgreement doubled = judge_ratio(ratio, applied, 2 * expected);
    EXPECT_FALSE(doubled.within);
    EXPECT_NEAR(doubled.error, ratio, 1e-12);
  }

  // the pfet_hvt figures of the shift check: 0.9269 x 10 mV = 9.269 mV, (9.261 - 9.269) / 10 = -0.08 %
  // and (-9.277 + 9.269) / -10 = +0.08 %
  RatioAgreement plus = judge_ratio(ratio, 10e-3, 9.261e-3);
  EXPECT_NEAR(plus.expected, 9.269e-3, 1e-15);
  EXPECT_NEAR(plus.error, -0.0008, 1e-12);
  EXPECT_TRUE(plus.within);
  RatioAgreement minus = judge_ratio(ratio, -10e-3, -9.277e-3);
  EXPECT_NEAR(minus.error, 0.0008, 1e-12);
  EXPECT_TRUE(minus.within);

  EXPECT_FALSE(judge_ratio(ratio, 10e-3, NAN).within);
  for (double garbled : {0.0, -0.9269, double(NAN), double(INFINITY)})
    EXPECT_THROW(judge_ratio(garbled, 10e-3, 9.269e-3), std::invalid_argument) << garbled;
  EXPECT_THROW(judge_ratio(ratio, 0, 0), std::invalid_argument);
}

TEST(ShiftJudgement, RatiosHoldAtTheirOwnDefinition) {
  ThresholdDefinition definition;
  EXPECT_TRUE(ratio_definition(definition));
  definition.step = 0.25e-3;
  EXPECT_TRUE(ratio_definition(definition));
  definition.current_per_square = 10e-9;
  EXPECT_FALSE(ratio_definition(definition));
  definition = ThresholdDefinition{};
  definition.drain = 1.8;
  EXPECT_FALSE(ratio_definition(definition));
}

TEST(ShiftJudgement, DelayChangesMustMoveOneWay) {
  EXPECT_TRUE(judge_delay(1e-12, 0.9e-12).same_direction);
  EXPECT_NEAR(judge_delay(1e-12, 0.9e-12).ratio, 0.9, 1e-12);
  EXPECT_TRUE(judge_delay(-1e-12, -0.9e-12).same_direction);
  EXPECT_FALSE(judge_delay(1e-12, -0.1e-12).same_direction);
  EXPECT_FALSE(judge_delay(-1e-12, 0.1e-12).same_direction);
  EXPECT_FALSE(judge_delay(0, 1e-12).same_direction);
  EXPECT_FALSE(judge_delay(1e-12, 0).same_direction);
}

TEST(ShiftJudgement, FewestTransistorsInBothOrders) {
  EXPECT_EQ(fewest_devices({{"nokit_nand", 4}, {"nokit_inv", 2}}), "nokit_inv");
  EXPECT_EQ(fewest_devices({{"nokit_inv", 2}, {"nokit_nand", 4}}), "nokit_inv");
  EXPECT_EQ(fewest_devices({{"nokit_inv", 2}, {"nokit_buf", 2}}), "nokit_inv");
  EXPECT_THROW(fewest_devices({}), std::runtime_error);
}

TEST(ShiftJudgement, ListedMissPassesAndAnUnlistedOneFails) {
  std::string pfet = gate_source_key("nokit", "pmos"), nfet = gate_source_key("nokit", "nmos");
  EXPECT_EQ(pfet, "idelcalc:gate-source:nokit/pmos");

  ListedMisses listed = judge_listed("nokit", {pfet, pfet}, {pfet});
  EXPECT_EQ(listed.listed, std::vector<std::string>{pfet});
  EXPECT_TRUE(listed.unlisted.empty());
  EXPECT_TRUE(listed.stale.empty());

  // two misses, one listed, in both orders
  for (const auto& missed : {std::vector<std::string>{pfet, nfet}, std::vector<std::string>{nfet, pfet}}) {
    ListedMisses both = judge_listed("nokit", missed, {pfet});
    EXPECT_EQ(both.listed, std::vector<std::string>{pfet});
    EXPECT_EQ(both.unlisted, std::vector<std::string>{nfet});
  }
  EXPECT_EQ(judge_listed("nokit", {pfet}, {}).unlisted, std::vector<std::string>{pfet});
}

TEST(ShiftJudgement, RowWhoseDevicePassesIsStale) {
  std::string pfet = gate_source_key("nokit", "pmos");
  ListedMisses none = judge_listed("nokit", {}, {pfet, "idelcalc:plan:asap7", gate_source_key("sky130", "pmos")});
  EXPECT_EQ(none.stale, std::vector<std::string>{pfet});
  EXPECT_TRUE(none.listed.empty());
  EXPECT_TRUE(none.unlisted.empty());
}

// the gate-source transform

TEST(GateSource, EveryGateMovesBehindASourceOfItsOwn) {
  spice::Subckt cell = spice::import_subckt(variation_cases + "/gates.spice", "nokit_gates");
  spice::Subckt moved = with_gate_sources(cell);
  EXPECT_EQ(moved.name, cell.name);
  EXPECT_EQ(moved.ports, cell.ports);

  int sources = 0;
  for (const auto& device : moved.devices) {
    if (device.kind == 'v') {
      ++sources;
      continue;
    }
    const spice::Device& original = named(cell, device.name);
    if (device.kind == 'c') {
      EXPECT_EQ(device.nodes, original.nodes);
      EXPECT_EQ(device.model, original.model);
      continue;
    }
    EXPECT_EQ(device.nodes[1], "g_" + device.name);
    for (int terminal : {0, 2, 3}) EXPECT_EQ(device.nodes[terminal], original.nodes[terminal]) << device.name;
    EXPECT_EQ(device.model, original.model);
    EXPECT_EQ(device.parameters, original.parameters);
    const spice::Device& source = named(moved, "V" + device.name);
    EXPECT_EQ(source.nodes, (std::vector<std::string>{original.nodes[1], "g_" + device.name}));
    EXPECT_EQ(source.model, "dc 0");
  }
  EXPECT_EQ(sources, 3);
  EXPECT_EQ(moved.devices.size(), cell.devices.size() + 3);

  std::string text = moved.render();
  EXPECT_NE(text.find("VX0 A g_X0 dc 0\nX0 Y g_X0 VSS VSS nokit_nmos w=0.65u l=0.15u\n"), std::string::npos) << text;
  EXPECT_NE(text.find("VM2 B g_M2 dc 0\n"), std::string::npos) << text;
  EXPECT_NE(text.find("C3 Y VSS 0.5f\n"), std::string::npos) << text;
}

TEST(GateSource, ANodeOfTheSameNameFails) {
  spice::Subckt cell = spice::import_subckt(variation_cases + "/gates.spice", "nokit_taken");
  try {
    with_gate_sources(cell);
    FAIL() << "a gate source was added onto a node of the cell";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("gates.spice:11: the gate source of X0 in nokit_taken needs the name g_X0"),
              std::string::npos)
        << error.what();
  }
}

// the control lines of both routes

TEST(ThresholdShift, DelvtoLinesCarryTheKitSign) {
  kits::Kit kit = nokit_kit("lines");
  spice::Subckt cell = spice::import_subckt(variation_cases + "/gates.spice", "nokit_gates");
  ThresholdShift shift(kit, cell, Route::delvto);
  EXPECT_EQ(shift.subckt().render(), cell.render());
  EXPECT_EQ(shift.preamble(),
            "echo @point -1\n"
            "let delvto_nominal_0 = @m.xdut.x0.mnokit_nmos[delvto]\n"
            "let delvto_nominal_1 = @m.xdut.x1.mnokit_pmos[delvto]\n"
            "let delvto_nominal_2 = @m.xdut.m2[delvto]\n"
            "echo @tran -1\n"
            "print delvto_nominal_0\nprint delvto_nominal_1\nprint delvto_nominal_2\n");
  EXPECT_EQ(shift.apply({{"X0", 0.01}, {"X1", 0.01}}),
            "alter @m.xdut.x0.mnokit_nmos[delvto] = delvto_nominal_0 + 0.01\n"
            "alter @m.xdut.x1.mnokit_pmos[delvto] = delvto_nominal_1 - 0.01\n"
            "alter @m.xdut.m2[delvto] = delvto_nominal_2\n");
  EXPECT_EQ(shift.apply({{"X1", -0.02}}),
            "alter @m.xdut.x0.mnokit_nmos[delvto] = delvto_nominal_0\n"
            "alter @m.xdut.x1.mnokit_pmos[delvto] = delvto_nominal_1 + 0.02\n"
            "alter @m.xdut.m2[delvto] = delvto_nominal_2\n");
  EXPECT_THROW(shift.apply({{"C3", 0.01}}), std::runtime_error);
  EXPECT_THROW(shift.apply({{"X0", NAN}}), std::runtime_error);
}

TEST(ThresholdShift, GateSourceLinesSetEverySource) {
  kits::Kit kit = nokit_kit("gate_lines");
  spice::Subckt cell = spice::import_subckt(variation_cases + "/gates.spice", "nokit_gates");
  ThresholdShift shift(kit, cell, Route::gate_source, "x1");
  EXPECT_EQ(shift.subckt().render(), with_gate_sources(cell).render());
  EXPECT_EQ(shift.preamble(), "");
  EXPECT_EQ(shift.apply({{"X1", -0.01}}),
            "alter @v.x1.vx0[dc] = 0\nalter @v.x1.vx1[dc] = -0.01\nalter @v.x1.vm2[dc] = 0\n");
}

TEST(ThresholdShift, NominalDelvtoMustBePrinted) {
  kits::Kit kit = nokit_kit("nominal");
  spice::Subckt cell = spice::import_subckt(variation_cases + "/gates.spice", "nokit_gates");
  ThresholdShift shift(kit, cell, Route::delvto);
  std::string good = "@begin\n@point -1\n@tran -1\ndelvto_nominal_0 = 0\ndelvto_nominal_1 = -1.4e-02\n"
                     "delvto_nominal_2 = 1e-3\n@end\n";
  auto values = shift.nominal(spice::read_points(good, "good"), "good");
  EXPECT_EQ(values.at("X1"), -0.014);
  EXPECT_EQ(values.at("M2"), 0.001);

  std::string short_output = replaced(good, "delvto_nominal_2 = 1e-3\n", "");
  EXPECT_THROW(shift.nominal(spice::read_points(short_output, "short"), "short"), std::runtime_error);
  std::string failed = replaced(good, "@tran -1\n", "Error: no such device or model name m.xdut.x0.mnokit_nmos\n@tran -1\n");
  try {
    shift.nominal(spice::read_points(failed, "failed"), "failed");
    FAIL() << "a failed read of the nominal delvto was accepted";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("no such device or model name"), std::string::npos) << error.what();
  }
  EXPECT_THROW(shift.nominal(spice::read_points("@begin\n@end\n", "empty"), "empty"), std::runtime_error);
}

TEST(ThresholdShift, ASubcktCallNeedsTheInnerInstance) {
  auto folder = nokit::scratch("shift_no_instance");
  nokit::write(folder / "nokit.toml", nokit::description(folder / "model.json"));
  kits::Kit kit = kits::load_kit((folder / "nokit.toml").string());
  spice::Subckt cell = spice::import_subckt(variation_cases + "/gates.spice", "nokit_gates");
  EXPECT_THROW(ThresholdShift(kit, cell, Route::delvto), std::runtime_error);
  EXPECT_NO_THROW(ThresholdShift(kit, cell, Route::gate_source));
}

// the sign in the kit description

TEST(ThresholdShift, SignsOfBothKitsArePinned) {
  struct Pin {
    std::string kit, device;
    int sign;
    std::string instance;
    double ratio;
  };
  for (const Pin& pin : {Pin{"sky130", "nfet_01v8", 1, "Msky130_fd_pr__nfet_01v8", 1.01075},
                         Pin{"sky130", "pfet_01v8_hvt", 1, "Msky130_fd_pr__pfet_01v8_hvt", 0.9269},
                         Pin{"sg13g2", "lv_nmos", 1, "Nsg13_lv_nmos", 1.0},
                         Pin{"sg13g2", "lv_pmos", -1, "Nsg13_lv_pmos", 1.0044}}) {
    SCOPED_TRACE(pin.kit + " " + pin.device);
    kits::Kit kit = kits::load_kit(nokit::source + "/kits/" + pin.kit + ".toml");
    const kits::DeviceKind* found = nullptr;
    for (const auto& kind : kit.devices)
      if (kind.name == pin.device) found = &kind;
    ASSERT_NE(found, nullptr);
    EXPECT_EQ(found->delvto_sign, pin.sign);
    EXPECT_EQ(found->delvto_instance, pin.instance);
    ASSERT_TRUE(found->delvto_dc_ratio.has_value());
    EXPECT_EQ(*found->delvto_dc_ratio, pin.ratio);
  }
}

TEST(ThresholdShift, MissingOrGarbledSignFailsWithFileAndKey) {
  auto folder = nokit::scratch("shift_sign");
  std::string base = nokit_description(folder);
  struct Case {
    std::string name, text, message;
    int line;
  };
  std::string missing = replaced(base, "delvto_sign = -1\n", "");
  std::vector<Case> cases = {
      {"missing", missing, "device pmos has no 'delvto_sign'", line_of(missing, "[devices.pmos]")},
      {"word", replaced(base, "delvto_sign = -1", "delvto_sign = \"minus\""), "'delvto_sign' of device pmos must be +1 or -1",
       line_of(base, "delvto_sign = -1")},
      {"two", replaced(base, "delvto_sign = -1", "delvto_sign = 2"), "'delvto_sign' of device pmos must be +1 or -1",
       line_of(base, "delvto_sign = -1")},
      {"zero", replaced(base, "delvto_sign = 1", "delvto_sign = 0"), "'delvto_sign' of device nmos must be +1 or -1",
       line_of(base, "delvto_sign = 1")},
      {"fraction", replaced(base, "delvto_sign = 1", "delvto_sign = 1.0"), "'delvto_sign' of device nmos must be +1 or -1",
       line_of(base, "delvto_sign = 1")},
  };
  for (const auto& item : cases) {
    SCOPED_TRACE(item.name);
    auto path = folder / (item.name + ".toml");
    nokit::write(path, item.text);
    try {
      kits::load_kit(path.string());
      ADD_FAILURE() << "the description was read";
    } catch (const std::runtime_error& error) {
      EXPECT_EQ(std::string(error.what()), path.string() + ":" + std::to_string(item.line) + ": " + item.message);
    }
  }
}

TEST(ThresholdShift, GarbledRatioFailsWithFileAndKey) {
  auto folder = nokit::scratch("shift_ratio");
  std::string base = replaced(nokit_description(folder), "delvto_sign = -1\n", "delvto_sign = -1\ndelvto_dc_ratio = 0.9269\n");
  nokit::write(folder / "good.toml", base);
  kits::Kit kit = kits::load_kit((folder / "good.toml").string());
  EXPECT_EQ(kit.devices[1].delvto_dc_ratio, 0.9269);
  EXPECT_FALSE(kit.devices[0].delvto_dc_ratio.has_value());

  int line = line_of(base, "delvto_dc_ratio = 0.9269");
  for (std::string value : {"\"0.9269\"", "-0.9269", "0", "0.0", "nan", "inf", "[0.9269]"}) {
    SCOPED_TRACE(value);
    auto path = folder / "garbled.toml";
    nokit::write(path, replaced(base, "delvto_dc_ratio = 0.9269", "delvto_dc_ratio = " + value));
    try {
      kits::load_kit(path.string());
      ADD_FAILURE() << "the description was read";
    } catch (const std::runtime_error& error) {
      EXPECT_EQ(std::string(error.what()),
                path.string() + ":" + std::to_string(line) + ": 'delvto_dc_ratio' of device pmos must be a number above zero");
    }
  }
}

TEST(ThresholdShift, MissingRatioFailsNamingTheFile) {
  auto folder = nokit::scratch("shift_no_ratio");
  nokit::write(folder / "nokit.toml", nokit_description(folder));
  kits::Kit kit = kits::load_kit((folder / "nokit.toml").string());
  try {
    delvto_dc_ratio(kit, kit.devices[0]);
    FAIL() << "a kind without a ratio gave one";
  } catch (const std::runtime_error& error) {
    EXPECT_EQ(std::string(error.what()), (folder / "nokit.toml").string() +
                                             ": device nmos has no 'delvto_dc_ratio', the measured DC shift under "
                                             "delvto over the shift");
  }
  kit.devices[1].delvto_dc_ratio = 0.9269;
  EXPECT_EQ(delvto_dc_ratio(kit, kit.devices[1]), 0.9269);
}

// ngspice on both kits: the sign of each kit's delvto, and a zero shift

namespace {

struct KitCell {
  std::string kit, corner, cell;
};

const std::vector<KitCell> inverters = {{"sky130", "tt_025C_1v80", "sky130_fd_sc_hd__inv_1"},
                                        {"sg13g2", "typ_1p20V_25C", "sg13g2_inv_1"}};

spice::Runner scratch_runner(const nokit::fs::path& folder) {
  return spice::Runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2, "ngspice", true});
}

}  // namespace

// a positive shift under delvto with the kit's sign raises the algebraic threshold at DC, on both
// channel types of both kits, and with the sign flipped it lowers it; the gate source moves it by the
// shift itself. How closely delvto follows the shift is the shift check's own limit, not this test's.
TEST(ThresholdShiftSpice, KitSignRaisesTheAlgebraicThreshold) {
  for (const auto& item : inverters) {
    kits::Kit kit = kits::load_kit(nokit::source + "/kits/" + item.kit + ".toml");
    kits::Kit flipped = kit;
    for (auto& kind : flipped.devices) kind.delvto_sign = -kind.delvto_sign;
    const kits::Corner& corner = kit.corner(item.corner);
    auto folder = nokit::scratch("shift_sign_" + item.kit);
    spice::Runner runner = scratch_runner(folder);
    spice::Subckt cell = spice::import_subckt(kit.netlist, item.cell);

    std::vector<DcProbe> probes;
    for (const spice::Device* device : probe_devices(kit, cell)) {
      probes.emplace_back(kit, corner, cell, *device, std::vector<double>{10e-3}, ThresholdDefinition{},
                          nokit::source + "/decks", runner.version());
      probes.emplace_back(flipped, flipped.corner(item.corner), cell, *device, std::vector<double>{10e-3},
                          ThresholdDefinition{}, nokit::source + "/decks", runner.version());
    }
    std::vector<spice::Deck> decks;
    for (const auto& probe : probes) decks.push_back(probe.deck());
    auto results = runner.run(decks);
    for (size_t p = 0; p < probes.size(); ++p) {
      bool sign_flipped = p % 2;
      SCOPED_TRACE(decks[p].label + (sign_flipped ? " with the sign flipped" : ""));
      auto result = probes[p].read(results[p].output);
      std::cout << decks[p].label << (sign_flipped ? ", sign flipped" : "") << ": delvto " << result.delvto_shifts[0] * 1e3
                << " mV, gate source " << result.gate_shifts[0] * 1e3 << " mV\n";
      EXPECT_TRUE(judge_shift(10e-3, result.gate_shifts[0]).within) << result.gate_shifts[0];
      if (sign_flipped) {
        EXPECT_LT(result.delvto_shifts[0], 0);
      } else {
        EXPECT_GT(result.delvto_shifts[0], 0);
      }
    }
  }
}

// nominal, a shift, then a zero shift in one process: the zero shift gives the nominal delay to the
// last digit on either route, and a positive shift slows the n-channel device's output fall and speeds
// the p-channel device's output rise
TEST(ThresholdShiftSpice, ZeroShiftReproducesTheNominalDelay) {
  for (const auto& item : inverters) {
    SCOPED_TRACE(item.cell);
    kits::Kit kit = kits::load_kit(nokit::source + "/kits/" + item.kit + ".toml");
    const kits::Corner& corner = kit.corner(item.corner);
    auto folder = nokit::scratch("shift_zero_" + item.kit);
    spice::Runner runner = scratch_runner(folder);
    characterise::SweepOptions options;
    options.decks_folder = nokit::source + "/decks";
    characterise::Characteriser characteriser(kit, corner, runner, options);
    characterise::CellJob job = characteriser.prepare(item.cell);
    characteriser.derive_logic({&job});
    const kits::Grid& grid = job.tables[0].kit_grid;
    std::vector<characterise::Point> point = {{grid.slews[grid.slews.size() / 2], grid.loads[grid.loads.size() / 2]}};

    std::vector<spice::Deck> decks;
    std::vector<ThresholdShift> shifts;
    std::vector<char> channels;
    for (Route route : {Route::delvto, Route::gate_source})
      for (const spice::Device* device : probe_devices(kit, job.subckt)) {
        char channel = device_kind(kit, job.subckt, *device).channel;
        ThresholdShift shift(kit, job.subckt, route);
        characterise::CellJob copy = job;
        copy.subckt = shift.subckt();
        std::vector<std::string> setups = {shift.apply({}), shift.apply({{device->name, 10e-3}}),
                                           shift.apply({{device->name, 0.0}})};
        decks.push_back({item.cell + " " + device->name + " " + route_name(route),
                         characteriser.arc_runs_deck(copy, 0, 0, channel == 'p', point, shift.preamble(), setups, 1),
                         kit.environment});
        shifts.push_back(shift);
        channels.push_back(channel);
      }
    auto results = runner.run(decks);
    for (size_t d = 0; d < decks.size(); ++d) {
      SCOPED_TRACE(decks[d].label);
      auto points = spice::read_points(results[d].output, decks[d].label);
      shifts[d].nominal(points, decks[d].label);
      std::vector<double> delays;
      for (int index = 0; index < 3; ++index) {
        ASSERT_TRUE(points.count(index) && points.at(index).completed);
        ASSERT_TRUE(points.at(index).values.count("delay" + std::to_string(index)));
        delays.push_back(points.at(index).values.at("delay" + std::to_string(index)));
      }
      EXPECT_EQ(delays[2], delays[0]);
      if (channels[d] == 'n') {
        EXPECT_GT(delays[1], delays[0]);
      } else {
        EXPECT_LT(delays[1], delays[0]);
      }
    }
  }
}

// the command on sg13g2: a pass, a miss from a flipped sign, and a check that cannot run

namespace {

int shift_check(const nokit::fs::path& folder, const std::string& kit, const std::string& extra, std::string& output) {
  std::string log = (folder / "log").string();
  std::string command = std::string(IDELCALC_BINARY) + " shift-check --kit '" + kit + "' --corner typ_1p20V_25C -j 2 --cache '" +
                        (folder / "cache").string() + "' --run '" + (folder / "run").string() + "' " + extra + " > '" +
                        log + "' 2>&1";
  int status = std::system(command.c_str());
  output = testfiles::read(log);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

TEST(ShiftCheckCommand, Sg13g2PassesAndPrintsEveryFigure) {
  auto folder = nokit::scratch("shift_command_pass");
  std::string output;
  EXPECT_EQ(shift_check(folder, nokit::source + "/kits/sg13g2.toml", "", output), 0) << output;
  EXPECT_NE(output.find("on sg13g2_inv_1"), std::string::npos) << output;
  EXPECT_NE(output.find("8 of 8 DC shifts within 2 %, 8 of 8 delay changes in one direction, 4 of 4 delvto DC shifts "
                        "within 0.5 % of their ratio"),
            std::string::npos)
      << output;
  // 1.0044 x 10 mV = 10.044 mV
  for (const char* fragment : {"XN0 lv_nmos", "XP0 lv_pmos", "delvto DC ratio 1.0044", "at the middle of the kit grid",
                               "at the last slew with the first load",
                               "delvto against 1.0044 times the shift: +10.044 mV expected",
                               "delvto against 1.0044 times the shift: -10.044 mV expected"})
    EXPECT_NE(output.find(fragment), std::string::npos) << fragment;
}

// a shift off its kind's ratio, a kind without a ratio, a kind that no probe measures and a threshold
// definition other than the ratios' own each fail the run
TEST(ShiftCheckCommand, ARatioMissOrAnUnjudgedKindFails) {
  auto folder = nokit::scratch("shift_command_ratio");
  std::string text = testfiles::read(nokit::source + "/kits/sg13g2.toml");
  std::string output;

  // (10.044 - 10.15) / 10 = -1.06 %
  auto path = folder / "off.toml";
  nokit::write(path, replaced(text, "delvto_dc_ratio = 1.00440", "delvto_dc_ratio = 1.015"));
  EXPECT_EQ(shift_check(folder, path.string(), "", output), 1) << output;
  EXPECT_NE(output.find("delvto moves sg13g2/lv_pmos by +10.044 mV at +10.000 mV, -1.06 % of the shift from 1.015 times it, "
                        "past 0.5 % of its delvto_dc_ratio in " + path.string()),
            std::string::npos)
      << output;
  EXPECT_NE(output.find("delvto moves sg13g2/lv_pmos by -10.044 mV at -10.000 mV, -1.06 % of the shift"), std::string::npos)
      << output;
  EXPECT_NE(output.find("8 of 8 DC shifts within 2 %, 8 of 8 delay changes in one direction, 2 of 4 delvto DC shifts"),
            std::string::npos)
      << output;

  path = folder / "missing.toml";
  nokit::write(path, replaced(text, "delvto_dc_ratio = 1.00000  # +10.000 mV and -10.000 mV\n", ""));
  EXPECT_EQ(shift_check(folder, path.string(), "", output), 1) << output;
  EXPECT_NE(output.find("delvto DC ratio none"), std::string::npos) << output;
  EXPECT_NE(output.find(path.string() + ": device lv_nmos has no 'delvto_dc_ratio'"), std::string::npos) << output;

  path = folder / "unmeasured.toml";
  nokit::write(path, replaced(text, "[method]", "[devices.hv_nmos]\nmodel = \"sg13_hv_nmos\"\nchannel = \"n\"\n"
                                                "delvto_instance = \"Nsg13_hv_nmos\"\ndelvto_sign = +1\n"
                                                "delvto_dc_ratio = 1.0\n\n[method]"));
  EXPECT_EQ(shift_check(folder, path.string(), "", output), 1) << output;
  EXPECT_NE(output.find("device hv_nmos of " + path.string() + " is not measured: no device of sg13g2_inv_1 uses it"),
            std::string::npos)
      << output;

  EXPECT_EQ(shift_check(folder, nokit::source + "/kits/sg13g2.toml", "--shift 10mV --current 1uA", output), 1) << output;
  EXPECT_NE(output.find("holds at 100 nA x W/L and 0.1 V, so no ratio is judged at this --current and --drain"),
            std::string::npos)
      << output;
}

TEST(ShiftCheckCommand, AFlippedSignFailsTheDcShift) {
  auto folder = nokit::scratch("shift_command_flipped");
  std::string text = testfiles::read(nokit::source + "/kits/sg13g2.toml");
  nokit::write(folder / "sg13g2.toml", replaced(text, "delvto_sign = -1", "delvto_sign = +1"));
  std::string output;
  EXPECT_EQ(shift_check(folder, (folder / "sg13g2.toml").string(), "--shift 10mV", output), 1) << output;
  EXPECT_NE(output.find("XP0 lv_pmos (p-channel, delvto sign +1"), std::string::npos) << output;
  EXPECT_NE(output.find("past 2 %"), std::string::npos) << output;
  EXPECT_NE(output.find("3 of 4 DC shifts within 2 %, 2 of 4 delay changes in one direction"), std::string::npos) << output;
}

// the sky130 pfet_hvt misses 2 % at DC; it passes only while it stands on the pending list, and a
// row whose device does not miss fails the run. The row never excuses a shift off the kind's ratio.
TEST(ShiftCheckCommand, AListedMissPassesAndAStaleRowFails) {
  auto folder = nokit::scratch("shift_command_listed");
  nokit::write(folder / "pending", "idelcalc:gate-source:sky130/pfet_01v8_hvt  the miss of this test\n");
  nokit::write(folder / "empty", "");
  std::string kit_path = nokit::source + "/kits/sky130.toml";
  auto sky130 = [&](const std::string& pending, std::string& output) {
    std::string log = (folder / "log").string();
    std::string command = std::string(IDELCALC_BINARY) + " shift-check --kit '" + kit_path +
                          "' --corner tt_025C_1v80 --shift 10mV -j 2 --cache '" +
                          (folder / "cache").string() + "' --run '" + (folder / "run").string() + "' --pending '" +
                          (folder / pending).string() + "' > '" + log + "' 2>&1";
    int status = std::system(command.c_str());
    output = testfiles::read(log);
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  };
  std::string output;
  EXPECT_EQ(sky130("pending", output), 0) << output;
  EXPECT_NE(output.find("listed miss idelcalc:gate-source:sky130/pfet_01v8_hvt"), std::string::npos) << output;
  // 0.9269 x 10 mV = 9.269 mV
  EXPECT_NE(output.find("delvto against 0.9269 times the shift: +9.269 mV expected"), std::string::npos) << output;
  EXPECT_NE(output.find("2 of 2 delvto DC shifts within 0.5 % of their ratio"), std::string::npos) << output;
  EXPECT_EQ(sky130("empty", output), 1) << output;
  EXPECT_NE(output.find("miss idelcalc:gate-source:sky130/pfet_01v8_hvt is not on the pending list"), std::string::npos)
      << output;

  // half the kit's ratio reads the measured shift as a doubled one would read against the kit's own
  std::string text = testfiles::read(kit_path);
  kit_path = (folder / "sky130.toml").string();
  nokit::write(kit_path, replaced(text, "delvto_dc_ratio = 0.92690", "delvto_dc_ratio = 0.46345"));
  EXPECT_EQ(sky130("pending", output), 1) << output;
  EXPECT_NE(output.find("listed miss idelcalc:gate-source:sky130/pfet_01v8_hvt"), std::string::npos) << output;
  EXPECT_NE(output.find("delvto moves sky130/pfet_01v8_hvt by +9.261 mV at +10.000 mV"), std::string::npos) << output;
  EXPECT_NE(output.find("of the shift from 0.46345 times it, past 0.5 % of its delvto_dc_ratio in " + kit_path),
            std::string::npos)
      << output;
  EXPECT_NE(output.find("1 of 2 delvto DC shifts within 0.5 % of their ratio"), std::string::npos) << output;

  nokit::write(folder / "stale", "idelcalc:gate-source:sg13g2/lv_pmos  a row of this test\n");
  std::string pending = "--shift 10mV --pending '" + (folder / "stale").string() + "'";
  EXPECT_EQ(shift_check(folder, nokit::source + "/kits/sg13g2.toml", pending, output), 1) << output;
  EXPECT_NE(output.find("row idelcalc:gate-source:sg13g2/lv_pmos"), std::string::npos) << output;

  nokit::write(folder / "garbled", "idelcalc\n");
  pending = "--shift 10mV --pending '" + (folder / "garbled").string() + "'";
  EXPECT_NE(shift_check(folder, nokit::source + "/kits/sg13g2.toml", pending, output), 0) << output;
}

TEST(ShiftCheckCommand, AnUnreadableDelvtoOrAWrongCellFails) {
  auto folder = nokit::scratch("shift_command_broken");
  std::string text = testfiles::read(nokit::source + "/kits/sg13g2.toml");
  nokit::write(folder / "sg13g2.toml", replaced(text, "delvto_instance = \"Nsg13_lv_nmos\"", "delvto_instance = \"Nnokit_nmos\""));
  std::string output;
  EXPECT_EQ(shift_check(folder, (folder / "sg13g2.toml").string(), "", output), 1) << output;
  EXPECT_NE(output.find("the nominal delvto could not be read"), std::string::npos) << output;
  EXPECT_NE(output.find("n.xdut.xn0.nnokit_nmos"), std::string::npos) << output;

  EXPECT_EQ(shift_check(folder, nokit::source + "/kits/sg13g2.toml", "--cell nokit_inv", output), 1) << output;
  EXPECT_NE(output.find("cell nokit_inv is not in the kit's list"), std::string::npos) << output;
  EXPECT_EQ(shift_check(folder, nokit::source + "/kits/sg13g2.toml", "--shift 0", output), 1) << output;
  EXPECT_NE(output.find("--shift must be a voltage other than zero"), std::string::npos) << output;
}
