#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "characterise/characteriser.h"
#include "characterise/logic.h"
#include "nokit_bench.h"
#include "spice/deck_text.h"
#include "spice/netlist.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
using namespace idelcalc::kits;
using namespace idelcalc::spice;

namespace {

std::string model(const std::string& capacitance, const std::string& settle = "0",
                  const std::string& function = "1 - a") {
  return "{\"function\": {\"y\": \"" + function + "\"}, \"delay\": \"100\", \"slew\": \"50\", \"capacitance\": \"" +
         capacitance + "\", \"settle\": \"" + settle + "\"}";
}

const std::string o21ai = "1 - ((a1 | a2) & b1)";

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// the states of B1 in nokit_o21ai: A1 and A2 at 1 and 0, at 0 and 1, and both at 1
std::string by_state(double first, double second, double both) {
  auto text = [](double value) { return std::to_string(value); };
  return "(" + text(first) + " if (a1, a2) == (1, 0) else " + text(second) + " if (a1, a2) == (0, 1) else " +
         text(both) + ") + 0.25 * rise if pin == 'b1' else 2";
}

}  // namespace

// the written value of an input edge

TEST(PinCapacitance, LargestOverStatesInBothOrders) {
  EXPECT_EQ(largest_capacitance({2e-15, 3e-15}, "nokit_o21ai", "B1", true), 3e-15);
  EXPECT_EQ(largest_capacitance({3e-15, 2e-15}, "nokit_o21ai", "B1", true), 3e-15);
  EXPECT_EQ(largest_capacitance({1.5e-15}, "nokit_o21ai", "B1", false), 1.5e-15);
  EXPECT_THROW(largest_capacitance({}, "nokit_o21ai", "B1", false), std::logic_error);
}

TEST(PinCapacitance, NegativeOrMissingStateFailsWithCellPinAndValue) {
  for (auto farads : {std::vector<double>{-4e-16, 3e-15}, std::vector<double>{3e-15, -4e-16}}) {
    try {
      largest_capacitance(farads, "nokit_o21ai", "B1", false);
      ADD_FAILURE() << "a negative capacitance was accepted";
    } catch (const std::runtime_error& error) {
      EXPECT_NE(std::string(error.what()).find("nokit_o21ai B1 fall capacitance of -4e-16 F"), std::string::npos)
          << error.what();
    }
  }
  EXPECT_THROW(largest_capacitance({0.0, 3e-15}, "nokit_o21ai", "B1", true), std::runtime_error);
  EXPECT_THROW(largest_capacitance({NAN, 3e-15}, "nokit_o21ai", "B1", true), std::runtime_error);
}

// the same through a whole run on the stand-in ngspice: B1 has three states, and the largest is
// first or second in the arc
TEST(PinCapacitance, RunWritesTheLargestStateOfEachEdgeInBothOrders) {
  for (bool swapped : {false, true}) {
    SCOPED_TRACE(swapped ? "largest state second" : "largest state first");
    std::string capacitance = swapped ? by_state(2.0, 3.0, 1.0) : by_state(3.0, 2.0, 1.0);
    nokit::Bench bench("largest", model(capacitance, "0", o21ai));
    auto characteriser = bench.characteriser(0);
    auto jobs = characteriser.run({"nokit_o21ai"});
    ASSERT_EQ(jobs[0].failure, "");
    auto found = jobs[0].capacitance.find("B1");
    ASSERT_NE(found, jobs[0].capacitance.end());
    EXPECT_NEAR(found->second[0], 3.0e-15, 1e-24);
    EXPECT_NEAR(found->second[1], 3.25e-15, 1e-24);
    EXPECT_NEAR(jobs[0].capacitance.at("A1")[1], 2e-15, 1e-24);
  }
}

TEST(PinCapacitance, RunFailsTheCellOnANegativeStateInBothOrders) {
  for (bool swapped : {false, true}) {
    SCOPED_TRACE(swapped ? "negative state second" : "negative state first");
    std::string capacitance = swapped ? by_state(2.0, -0.5, 1.0) : by_state(-0.5, 2.0, 1.0);
    nokit::Bench bench("negative", model(capacitance, "0", o21ai));
    auto characteriser = bench.characteriser(0);
    auto jobs = characteriser.run({"nokit_o21ai"});
    EXPECT_NE(jobs[0].failure.find("nokit_o21ai B1 fall capacitance of -5e-16 F"), std::string::npos)
        << jobs[0].failure;
  }
}

// the output must end within 10 % of the supply of its rail
TEST(PinCapacitance, SettleCheckJustInsideAndJustPastItsLimit) {
  for (bool rise : {false, true}) {
    SCOPED_TRACE(rise ? "input rise" : "input fall");
    nokit::Bench inside("settle_inside", model("2 + rise", "0.0999"));
    auto characteriser = inside.characteriser();
    CellJob job = characteriser.prepare("nokit_inv");
    characteriser.derive_logic({&job});
    EXPECT_NEAR(characteriser.measure_capacitance(job, "A", rise, 1), (rise ? 3e-15 : 2e-15), 1e-24);

    nokit::Bench past("settle_past", model("2 + rise", "0.1001"));
    auto failing = past.characteriser();
    job = failing.prepare("nokit_inv");
    failing.derive_logic({&job});
    try {
      failing.measure_capacitance(job, "A", rise, 1);
      ADD_FAILURE() << "an output 10.01 % of the supply off its rail was accepted";
    } catch (const std::runtime_error& error) {
      EXPECT_NE(std::string(error.what()).find("capacitance of A did not settle after 3 reruns"), std::string::npos)
          << error.what();
    }
    // the truth table, then the first run and three reruns with a longer stop time
    EXPECT_EQ(past.runner.counts().decks, 5);
  }
}

// a second simulation: the small-signal capacitance at the pin over a DC sweep of the input from
// rail to rail, integrated to a charge. With charge-conserving device models the charge drawn over
// the ramp depends only on the two end states, so it must equal this integral up to the
// integration error of both (0.1 % when it was first run); 2 % is allowed
namespace {

struct SweepCase {
  std::string kit;
  std::string corner;
  std::string cell;
  std::string input;
};

double small_signal_charge_capacitance(const Kit& kit, const Corner& corner, const CellJob& job, double load,
                                       const nokit::fs::path& folder, double& at_low, double& at_high) {
  const double step = 0.005, frequency = 1e3;
  const ArcPair* arc = nullptr;
  for (const auto& candidate : job.arcs)
    if (candidate.input == "A") arc = &candidate;
  if (!arc || arc->states.size() != 1) throw std::runtime_error(job.cell + ": A must have one side state");

  std::string supplies, sides, ports, osdi, models, levels;
  for (const auto& supply : kit.supplies) {
    double level = supply.level == "vdd" ? corner.voltage : std::stod(supply.level);
    supplies += "vsupply_" + spice_node(supply.pin) + " " + spice_node(supply.pin) + " 0 " + spice_value(level) + "\n";
  }
  for (const auto& [pin, level] : arc->states[0].levels)
    sides += "vside_" + spice_node(pin) + " " + spice_node(pin) + " 0 " + spice_value(level ? corner.voltage : 0) + "\n";
  for (const auto& port : job.subckt.ports) ports += (ports.empty() ? "" : " ") + spice_node(port);
  for (const auto& path : corner.osdi) osdi += "pre_osdi " + path + "\n";
  for (const auto& line : corner.model_lines) models += expand_model_line(line);
  int count = static_cast<int>(std::lround(corner.voltage / step));
  std::string level_template = read(nokit::cases + "/pincap_ac_level.sp");
  for (int k = 0; k <= count; ++k)
    levels += fill_template(level_template, {{"level", spice_value(corner.voltage * k / count)},
                                             {"frequency", spice_value(frequency)}},
                            "pincap_ac_level.sp");
  std::string text = fill_template(read(nokit::cases + "/pincap_ac.sp"),
                                   {{"cell", job.cell},
                                    {"input", spice_node("A")},
                                    {"corner", corner.name},
                                    {"models", models},
                                    {"subckt", job.subckt.render()},
                                    {"temperature", spice_value(corner.temperature)},
                                    {"supplies", supplies},
                                    {"sides", sides},
                                    {"output", spice_node(arc->output)},
                                    {"load", spice_value(load)},
                                    {"ports", ports},
                                    {"osdi", osdi},
                                    {"levels", levels}},
                                   "pincap_ac.sp");

  spice::Runner runner(spice::RunnerOptions{(folder / "ac_cache").string(), (folder / "ac_run").string(), 1,
                                            "ngspice", true});
  auto results = runner.run({{job.cell + " small-signal sweep", text, kit.environment}});
  std::istringstream output(results[0].output);
  std::string line;
  std::vector<std::pair<double, double>> points;
  double level = NAN;
  while (std::getline(output, line)) {
    if (line.rfind("@level ", 0) == 0) level = std::stod(line.substr(7));
    if (line.rfind("imag(vin#branch)", 0) == 0) {
      double current = std::stod(line.substr(line.find('=') + 1));
      points.push_back({level, -current / (2 * std::acos(-1.0) * frequency)});
    }
  }
  if (static_cast<int>(points.size()) != count + 1) throw std::runtime_error(job.cell + ": short small-signal sweep");
  double charge = 0;
  for (size_t k = 1; k < points.size(); ++k)
    charge += (points[k].first - points[k - 1].first) * (points[k].second + points[k - 1].second) / 2;
  at_low = points.front().second;
  at_high = points.back().second;
  return charge / corner.voltage;
}

void compare_with_small_signal(const SweepCase& item) {
  SCOPED_TRACE(item.cell);
  Kit kit = load_kit(nokit::source + "/kits/" + item.kit + ".toml");
  const Corner& corner = kit.corner(item.corner);
  auto folder = nokit::scratch("pincap_" + item.kit);
  spice::Runner runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 2, "ngspice", true});
  SweepOptions options;
  options.decks_folder = nokit::source + "/decks";
  Characteriser characteriser(kit, corner, runner, options);
  CellJob job = characteriser.prepare(item.cell);
  characteriser.derive_logic({&job});
  double load = characteriser.capacitance_point(job, item.input).second;

  double at_low = 0, at_high = 0;
  double swept = small_signal_charge_capacitance(kit, corner, job, load, folder, at_low, at_high);
  for (bool rise : {false, true}) {
    double product = characteriser.measure_capacitance(job, item.input, rise, 1);
    std::cout << item.cell << " " << item.input << (rise ? " rise " : " fall ") << product * 1e15
              << " fF, small-signal integral " << swept * 1e15 << " fF, small-signal at 0 V " << at_low * 1e15
              << " fF and at the supply " << at_high * 1e15 << " fF\n";
    EXPECT_NEAR(product, swept, 0.02 * swept) << (rise ? "rise" : "fall");
  }
}

}  // namespace

TEST(PinCapacitance, Sky130AgreesWithTheSmallSignalIntegral) {
  compare_with_small_signal({"sky130", "tt_025C_1v80", "sky130_fd_sc_hd__inv_1", "A"});
}

TEST(PinCapacitance, Sg13g2AgreesWithTheSmallSignalIntegral) {
  compare_with_small_signal({"sg13g2", "typ_1p20V_25C", "sg13g2_inv_1", "A"});
}
