#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <filesystem>
#include <fstream>

#include "kits/kit.h"
#include "spice/deck_text.h"
#include "spice/digest.h"
#include "spice/runner.h"

using namespace idelcalc;
using namespace idelcalc::spice;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("idelcalc_deck_text_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

void write(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream(path) << text;
}

}  // namespace

// cache key and nested model files

TEST(Cache, NestedModelFileChangesTheKey) {
  auto folder = scratch("models");
  write(folder / "top.lib", "* top\n.lib typical\n.include inner/devices.spice\n.endl typical\n.lib slow\n.include slow.spice\n.endl slow\n");
  fs::create_directories(folder / "inner");
  write(folder / "inner/devices.spice", "* devices\n.include deeper.spice\n");
  write(folder / "inner/deeper.spice", ".param vth=0.4\n");
  std::string line = ".lib \"" + (folder / "top.lib").string() + "\" typical";
  auto files = spice::nested_model_files(line, ".");
  ASSERT_EQ(files.size(), 3u);
  EXPECT_NE(files[2].find("deeper.spice"), std::string::npos);

  kits::Corner corner;
  corner.model_lines = {line};
  auto key = [&] { return spice::cache_key(provenance(corner, "ngspice-test", "")); };
  std::string before = key();
  EXPECT_EQ(before, key());
  EXPECT_NE(provenance(corner, "ngspice-test", "").find("deeper.spice sha256 "), std::string::npos);
  write(folder / "inner/deeper.spice", ".param vth=0.41\n");
  fs::last_write_time(folder / "inner/deeper.spice", fs::file_time_type::clock::now() + std::chrono::seconds(5));
  EXPECT_NE(before, key());
}

TEST(Cache, MissingNestedModelFileFails) {
  auto folder = scratch("models_missing");
  write(folder / "top.lib", ".lib typical\n.include absent.spice\n.endl typical\n");
  EXPECT_THROW(spice::nested_model_files(".lib \"" + (folder / "top.lib").string() + "\" typical", "."),
               std::runtime_error);
}

TEST(Decks, ExpandsLibSectionWithAbsolutePaths) {
  auto folder = scratch("expand");
  write(folder / "top.lib", ".lib typical\n.param a=1\n.include inner.spice\n.endl typical\n");
  std::string text = expand_model_line(".lib \"" + (folder / "top.lib").string() + "\" typical");
  EXPECT_NE(text.find(".param a=1"), std::string::npos);
  EXPECT_NE(text.find(".include \"" + (folder / "inner.spice").string() + "\""), std::string::npos);
  EXPECT_THROW(expand_model_line(".lib \"" + (folder / "top.lib").string() + "\" fast"), std::runtime_error);
}

TEST(Decks, TemplateFieldsMustAllBeGiven) {
  EXPECT_EQ(fill_template("a {{x}} b", {{"x", "1"}}, "t"), "a 1 b");
  EXPECT_THROW(fill_template("a {{x}} {{y}}", {{"x", "1"}}, "t"), std::runtime_error);
  EXPECT_THROW(fill_template("a {{x", {{"x", "1"}}, "t"), std::runtime_error);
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
