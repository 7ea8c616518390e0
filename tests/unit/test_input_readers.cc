#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <optional>

#include "characterise/pending.h"
#include "kits/kit.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
using namespace idelcalc::kits;

namespace {

// unsets a variable for one test and puts it back
class Unset {
 public:
  explicit Unset(const char* name) : name_(name) {
    if (const char* value = std::getenv(name)) saved_ = value;
    ::unsetenv(name);
  }
  ~Unset() {
    if (saved_) ::setenv(name_, saved_->c_str(), 1);
  }

 private:
  const char* name_;
  std::optional<std::string> saved_;
};

}  // namespace

// pending list

TEST(PendingReasons, KeptWholeWithTrailingBlanksCut) {
  auto rows = parse_pending(
      "idelcalc:plan:sdf  the SDF check is not built yet  \n"
      "idelcalc:plan:asap7 later\r\n"
      "idelcalc:plan:trends\tnot drawn yet \t\r\n",
      "pending");
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_EQ(rows[0].reason, "the SDF check is not built yet");
  EXPECT_EQ(rows[1].reason, "later");
  EXPECT_EQ(rows[2].reason, "not drawn yet \t");
  EXPECT_EQ(rows[2].key, "idelcalc:plan:trends");
}

TEST(PendingReasons, TimeStepRowIsAnAccuracyRow) {
  auto rows = parse_pending(
      "idelcalc:timestep:sky130_fd_sc_hd__inv_8/10ps/0.5fF/rise  misses 0.5 % against a finer step\n"
      "idelcalc:timestep  the step test is not run yet\n"
      "idelcalc:plan:timestep  a plan row that only names the step\n",
      "pending");
  auto gates = accuracy_rows(rows);
  ASSERT_EQ(gates.size(), 2u);
  EXPECT_EQ(gates[0].line, 1);
  EXPECT_EQ(gates[1].line, 2);
}

// the 15 % check of device sigma against the kit's sample is an accuracy gate; the DC shift check is not
TEST(PendingReasons, DeviceSigmaRowIsAnAccuracyRow) {
  auto rows = parse_pending(
      "idelcalc:gate-source:sky130/pfet_01v8_hvt  misses 2 % at DC\n"
      "idelcalc:device-sigma:sky130/pfet_01v8_hvt/W1/L0.15  off the sample by 20 %\n",
      "pending");
  auto gates = accuracy_rows(rows);
  ASSERT_EQ(gates.size(), 1u);
  EXPECT_EQ(gates[0].line, 2);
}

// the unseen point, the read-back and the POCV comparison are accuracy gates; a cell left out of the
// written library for a miss stands by name
TEST(PendingReasons, SensitivityGatesAreAccuracyRowsAndALeftOutCellIsNot) {
  auto rows = parse_pending(
      "idelcalc:sensitivity:sky130/sky130_fd_sc_hd__fa_1  A to SUM rise slew sigma misses at the unseen point\n"
      "idelcalc:unseen:sky130/sky130_fd_sc_hd__fa_1  misses 5 %\n"
      "idelcalc:read-back:sg13g2/sg13g2_buf_8  written 1.2 ps, deck 1.3 ps\n"
      "idelcalc:pocv:sky130  path sigma off by 3 %\n",
      "pending");
  auto gates = accuracy_rows(rows);
  ASSERT_EQ(gates.size(), 3u);
  EXPECT_EQ(gates[0].line, 2);
  EXPECT_EQ(gates[1].line, 3);
  EXPECT_EQ(gates[2].line, 4);
}

// the kit description needs PDK_ROOT and says so when it is missing

TEST(KitPaths, MissingPdkRootFailsWithItsName) {
  Unset unset("PDK_ROOT");
  try {
    load_kit(std::string(IDELCALC_SOURCE_DIR) + "/kits/sky130.toml");
    FAIL() << "a kit was read without PDK_ROOT";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("$PDK_ROOT is not set"), std::string::npos) << error.what();
  }
  ::setenv("PDK_ROOT", "", 1);
  EXPECT_THROW(expand_path("$PDK_ROOT/sky130A"), std::runtime_error);
}
