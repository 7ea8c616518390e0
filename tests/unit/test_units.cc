#include <gtest/gtest.h>

#include <algorithm>
#include <string>

#include "kits/kit.h"
#include "liberty/library.h"
#include "nokit_bench.h"
#include "spice/netlist.h"
#include "kit_folder.h"
#include "testfiles.h"
#include "timing/chain.h"
#include "units/units.h"

using namespace idelcalc;
using units::Dimension;
using units::Unit;
namespace fs = std::filesystem;

namespace {

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("'" + from + "' is not in the text");
  return text.replace(at, from.size(), to);
}

// the error must start with the file and line and quote the text
template <typename Read>
void expect_located(Read read, const std::string& file, int line, const std::string& text) {
  try {
    read();
    ADD_FAILURE() << file << " was read without error";
  } catch (const std::exception& error) {
    std::string what = error.what();
    EXPECT_EQ(what.rfind(file + ":" + std::to_string(line) + ": ", 0), 0u) << what;
    EXPECT_NE(what.find("'" + text + "'"), std::string::npos) << what;
  }
}

}  // namespace

// SPICE numbers: every suffix at a value of its own

TEST(SpiceSuffixes, EveryScale) {
  EXPECT_DOUBLE_EQ(units::parse("2t", Dimension::none), 2e12);
  EXPECT_DOUBLE_EQ(units::parse("1.5T", Dimension::none), 1.5e12);
  EXPECT_DOUBLE_EQ(units::parse("3g", Dimension::none), 3e9);
  EXPECT_DOUBLE_EQ(units::parse("2meg", Dimension::none), 2e6);
  EXPECT_DOUBLE_EQ(units::parse("4k", Dimension::none), 4e3);
  EXPECT_DOUBLE_EQ(units::parse("5m", Dimension::none), 5e-3);
  EXPECT_DOUBLE_EQ(units::parse("2mil", Dimension::none), 50.8e-6);
  EXPECT_DOUBLE_EQ(units::parse("6u", Dimension::none), 6e-6);
  EXPECT_DOUBLE_EQ(units::parse("7n", Dimension::none), 7e-9);
  EXPECT_DOUBLE_EQ(units::parse("8p", Dimension::none), 8e-12);
  EXPECT_DOUBLE_EQ(units::parse("9f", Dimension::none), 9e-15);
  EXPECT_DOUBLE_EQ(units::parse("3a", Dimension::none), 3e-18);
  EXPECT_THROW(units::parse("2x", Dimension::none), units::Error);
}

// the Liberty forms and the SPICE forms of one quantity give one value

TEST(Units, LibertyAndSpiceSuffixesAgree) {
  EXPECT_DOUBLE_EQ(units::parse("1ns", Dimension::time, Unit::required), 1e-9);
  EXPECT_DOUBLE_EQ(units::parse("1NS", Dimension::time), 1e-9);
  EXPECT_DOUBLE_EQ(units::parse("1n", Dimension::time), 1e-9);
  EXPECT_DOUBLE_EQ(units::parse("1e-9", Dimension::time), 1e-9);
  EXPECT_DOUBLE_EQ(units::parse("1s", Dimension::time, Unit::required), 1.0);
  EXPECT_DOUBLE_EQ(units::parse("40ps", Dimension::time, Unit::required), 40e-12);
  EXPECT_DOUBLE_EQ(units::parse("1.0000000000pf", Dimension::capacitance, Unit::required), 1e-12);
  EXPECT_DOUBLE_EQ(units::parse("1ff", Dimension::capacitance, Unit::required), 1e-15);
  EXPECT_DOUBLE_EQ(units::parse("5fF", Dimension::capacitance, Unit::required), 5e-15);
  EXPECT_DOUBLE_EQ(units::parse("3aF", Dimension::capacitance, Unit::required), 3e-18);
  EXPECT_DOUBLE_EQ(units::parse("0.1f", Dimension::capacitance), 0.1e-15);
  EXPECT_DOUBLE_EQ(units::parse("1.8", Dimension::voltage), 1.8);
  EXPECT_DOUBLE_EQ(units::parse("1.8V", Dimension::voltage), 1.8);
  EXPECT_DOUBLE_EQ(units::parse("900mV", Dimension::voltage), 0.9);
  EXPECT_DOUBLE_EQ(units::parse("+1.2", Dimension::voltage), 1.2);
  EXPECT_DOUBLE_EQ(units::parse("-1fF", Dimension::capacitance), -1e-15);
}

// a letter that can be a scale is one, so 1f is never read as a farad
TEST(Units, GarbledOrMissingUnitsFail) {
  for (const char* text : {"1.2qq", "1.2fq", "40ps", "1f", "2", "", "fF", "1 pF", "inf", "1e999pF"})
    EXPECT_THROW(units::parse(text, Dimension::capacitance, Unit::required), units::Error) << text;
  for (const char* text : {"40fF", "40pv", "1 nanosecond", "2mils", "nans"})
    EXPECT_THROW(units::parse(text, Dimension::time), units::Error) << text;
  for (const char* text : {"1v8", "ground", "1.2qq"})
    EXPECT_THROW(units::parse(text, Dimension::voltage), units::Error) << text;
  try {
    units::parse("1.2qq", Dimension::capacitance);
    FAIL() << "1.2qq was read";
  } catch (const units::Error& error) {
    EXPECT_EQ(std::string(error.what()), "'1.2qq' is not a capacitance, such as 5fF");
  }
}

TEST(Units, PlainNumbers) {
  EXPECT_EQ(units::number("0.25"), 0.25);
  EXPECT_EQ(units::number("+3"), 3.0);
  EXPECT_FALSE(units::number("3ns"));
  EXPECT_FALSE(units::number("+-3"));
  EXPECT_FALSE(units::number(""));
  EXPECT_FALSE(units::number("nan"));
}

// 1.2qq as a capacitance in each reader: the chain case, the netlist, the library and the kit

TEST(GarbledUnit, ChainCase) {
  auto folder = testfiles::folder("idelcalc_units_", "chain");
  std::string path = (folder / "nokit.chain").string();
  nokit::write(path, "kit sky130\nslew 40ps\nstage inv_1 A Y load 1.2qq\n");
  expect_located([&] { timing::read_chain(path, testfiles::kit_folder()); }, path, 3, "1.2qq");
}

TEST(GarbledUnit, Netlist) {
  auto folder = testfiles::folder("idelcalc_units_", "netlist");
  std::string path = (folder / "cells.spice").string();
  nokit::write(path, ".subckt nokit_inv A Y\nC1 A Y 0.1f\nC2 A Y 1.2qq\n.ends\n");
  expect_located([&] { spice::import_subckt(path, "nokit_inv"); }, path, 3, "1.2qq");
}

TEST(GarbledUnit, Library) {
  auto folder = testfiles::folder("idelcalc_units_", "library");
  std::string path = (folder / "nokit.lib").string();
  std::string text = testfiles::read(nokit::cases + "/nokit.lib");
  nokit::write(path, replaced(text, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1.2, qq);"));
  expect_located([&] { liberty::read_library(path); }, path, 7, "1.2qq");
}

TEST(GarbledUnit, Kit) {
  auto folder = testfiles::folder("idelcalc_units_", "kit");
  std::string liberty = (folder / "nokit.lib").string();
  std::string text = testfiles::read(nokit::cases + "/nokit.lib");
  nokit::write(liberty, replaced(text, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1.2, qq);"));
  std::string description = nokit::description(folder / "model.json");
  std::string kit = (folder / "nokit.toml").string();
  nokit::write(kit, replaced(description, nokit::cases + "/nokit.lib", liberty));
  expect_located([&] { kits::load_kit(kit); }, liberty, 7, "1.2qq");

  // a supply level is a voltage of the description
  nokit::write(kit, replaced(description, "level = \"0\"", "level = \"1.2qq\""));
  auto vss = description.begin() + description.find("VSS = ");
  int line = 1 + static_cast<int>(std::count(description.begin(), vss, '\n'));
  expect_located([&] { kits::load_kit(kit); }, kit, line, "1.2qq");
}
