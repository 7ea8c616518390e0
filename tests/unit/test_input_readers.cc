#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>

#include "characterise/decks.h"
#include "characterise/kit.h"
#include "characterise/pending.h"
#include "spice/digest.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("idelcalc_readers_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

void write(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream(path) << text;
}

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

// a .lib FILE SECTION nested in the chosen section is resolved against the including file's folder

TEST(NestedModelLib, ResolvedAgainstTheIncludingFile) {
  fs::path folder = scratch("nested");
  write(folder / "models/top.lib",
        "* top\n.lib typical\n.lib corners/corner.lib fast\n.lib \"" + (folder / "abs.lib").string() +
            "\" slow\n.endl typical\n");
  write(folder / "models/corners/corner.lib", ".lib fast\n.include devices.spice\n.endl fast\n");
  write(folder / "models/corners/devices.spice", ".param vth=0.4\n");
  write(folder / "abs.lib", ".lib slow\n.param slow=1\n.endl slow\n");

  // a deck runs in its worker folder, so every path in it is absolute
  std::string line = ".lib \"" + (folder / "models/top.lib").string() + "\" typical";
  std::string text = expand_model_line(line);
  EXPECT_NE(text.find(".lib \"" + (folder / "models/corners/corner.lib").string() + "\" fast"), std::string::npos)
      << text;
  EXPECT_NE(text.find(".lib \"" + (folder / "abs.lib").string() + "\" slow"), std::string::npos) << text;
  EXPECT_EQ(text.find(".lib corners/"), std::string::npos) << text;
  EXPECT_EQ(text.find(".lib \"corners/"), std::string::npos) << text;

  // the files that go into the cache key follow the same resolution, and the nested file's own
  // include is resolved against its folder
  auto files = spice::nested_model_files(line, ".");
  ASSERT_EQ(files.size(), 4u);
  EXPECT_EQ(files[1], (folder / "models/corners/corner.lib").string());
  EXPECT_EQ(files[2], (folder / "models/corners/devices.spice").string());
  EXPECT_EQ(files[3], (folder / "abs.lib").string());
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
