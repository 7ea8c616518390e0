#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "characterise/kit.h"
#include "characterise/writer.h"
#include "liberty/model.h"
#include "timing/library.h"
#include "timing/opensta.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;
const std::string command = "idelcalc characterise --kit kits/sky130.toml --corner tt_025C_1v80";

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("idelcalc_written_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

std::string read(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

const std::vector<double> slews = {0.01e-9, 0.08e-9, 0.5e-9};
const std::vector<double> loads = {0.5e-15, 3e-15, 12e-15, 40e-15};

// every corner and edge differs, and a fall is not a rise
double delay_of(double slew, double load, bool rise, int input) {
  return (rise ? 21e-12 : 13e-12) + input * 1e-12 + 0.31 * slew + 1.7e3 * load + 2.3e12 * slew * load;
}

double slew_of(double slew, double load, bool rise, int input) {
  return (rise ? 17e-12 : 9e-12) + input * 0.5e-12 + 0.12 * slew + 4.1e3 * load;
}

// a two-input NOR on the sky130 header, one side state per input
CellJob nor2_job(const std::string& cell) {
  CellJob job;
  job.cell = cell;
  job.area = 3.75;
  job.pins = {{"A", "B"}, {"Y"}};
  job.functions["Y"] = "(!A&!B)";
  job.capacitance["A"] = {2.31e-15, 2.47e-15};
  job.capacitance["B"] = {2.38e-15, 2.52e-15};
  job.arcs = {ArcPair{"A", "Y", {SideState{{{"B", 0}}, false}}}, ArcPair{"B", "Y", {SideState{{{"A", 0}}, false}}}};
  for (int input = 0; input < 2; ++input) {
    PairTables tables;
    tables.slews = slews;
    tables.loads = loads;
    tables.values.resize(1);
    for (int rise = 0; rise < 2; ++rise)
      for (double s : slews)
        for (double l : loads) tables.values[0][rise][{s, l}] = {delay_of(s, l, rise, input), slew_of(s, l, rise, input)};
    job.tables.push_back(tables);
  }
  return job;
}

const Kit& sky130() {
  static const Kit kit = load_kit(source + "/kits/sky130.toml");
  return kit;
}

void expect_table(const std::optional<timing::Table>& table, bool delay, bool rise, int input) {
  ASSERT_TRUE(table.has_value());
  ASSERT_EQ(table->axes.size(), 2u);
  ASSERT_EQ(table->axes[0].points.size(), slews.size());
  ASSERT_EQ(table->axes[1].points.size(), loads.size());
  for (size_t i = 0; i < slews.size(); ++i) EXPECT_NEAR(table->axes[0].points[i], slews[i], 1e-6 * slews[i]);
  for (size_t j = 0; j < loads.size(); ++j) EXPECT_NEAR(table->axes[1].points[j], loads[j], 1e-6 * loads[j]);
  ASSERT_EQ(table->values.size(), slews.size() * loads.size());
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) {
      double expected = delay ? delay_of(slews[i], loads[j], rise, input) : slew_of(slews[i], loads[j], rise, input);
      EXPECT_NEAR(table->values[i * loads.size() + j], expected, 1e-6 * expected) << i << ", " << j;
    }
}

// every table's template has exactly the table's own index sizes
void expect_templates_fit(const liberty::Group& library) {
  int tables = 0;
  for (const auto* cell : library.children("cell"))
    for (const auto* pin : cell->children("pin"))
      for (const auto* timing : pin->children("timing"))
        for (const auto& table : timing->groups) {
          const liberty::Group* shape = library.child("lu_table_template", table.name());
          ASSERT_NE(shape, nullptr) << table.name();
          EXPECT_EQ(shape->text("variable_1"), "input_net_transition");
          EXPECT_EQ(shape->text("variable_2"), "total_output_net_capacitance");
          for (const char* index : {"index_1", "index_2"}) {
            ASSERT_NE(shape->attribute(index), nullptr) << table.name() << " " << index;
            ASSERT_NE(table.attribute(index), nullptr) << table.name() << " " << index;
            EXPECT_EQ(liberty::number_list(shape->attribute(index)->values.at(0), shape->where).size(),
                      liberty::number_list(table.attribute(index)->values.at(0), table.where).size())
                << table.name() << " " << index;
          }
          ++tables;
        }
  EXPECT_GT(tables, 0);
}

void expect_read_by_opensta(const fs::path& path, const fs::path& folder) {
  fs::path script = folder / (path.stem().string() + ".tcl");
  std::ofstream(script) << "read_liberty " << path.string() << "\nputs \"library read\"\n";
  std::string output = timing::run_opensta(script.string(), (folder / (path.stem().string() + ".sta.log")).string());
  EXPECT_NE(output.find("library read"), std::string::npos) << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_EQ(output.find("Error"), std::string::npos) << output;
}

}  // namespace

// a written cell file read back through the calculator gives every index value and table entry
TEST(WrittenLiberty, CellReadsBackThroughTheCalculator) {
  fs::path folder = scratch("cell");
  const Corner& corner = sky130().corner("tt_025C_1v80");
  fs::path path = folder / "nokit_nor2.lib";
  liberty::write_file(path.string(), cell_library(sky130(), corner, nor2_job("nokit_nor2"), command));

  timing::Library library = timing::read_library(path.string());
  const timing::Cell* cell = library.cell("nokit_nor2");
  ASSERT_NE(cell, nullptr);
  const timing::Pin* a = cell->pin("A");
  ASSERT_NE(a, nullptr);
  EXPECT_NEAR(a->fall_capacitance.value(), 2.31e-15, 1e-21);
  EXPECT_NEAR(a->rise_capacitance.value(), 2.47e-15, 1e-21);
  EXPECT_NEAR(a->capacitance.value(), 2.39e-15, 1e-21);
  const timing::Pin* y = cell->pin("Y");
  ASSERT_NE(y, nullptr);
  ASSERT_TRUE(y->function.has_value());

  // a conditional and a default group per input, each with the input's own tables
  ASSERT_EQ(y->timing.size(), 4u);
  for (const auto& group : y->timing) {
    ASSERT_EQ(group.related_pins.size(), 1u);
    int input = group.related_pins[0] == "A" ? 0 : 1;
    SCOPED_TRACE(group.related_pins[0] + (group.when ? " conditional" : " default"));
    EXPECT_EQ(group.sense, timing::Sense::negative_unate);
    expect_table(group.cell_rise, true, true, input);
    expect_table(group.cell_fall, true, false, input);
    expect_table(group.rise_transition, false, true, input);
    expect_table(group.fall_transition, false, false, input);
  }

  expect_templates_fit(liberty::read_file(path.string()));
  expect_read_by_opensta(path, folder);
}

// the first library attribute names the command, and the same job writes the same bytes
TEST(WrittenLiberty, CommentNamesTheCommandAndIsStable) {
  fs::path folder = scratch("comment");
  const Corner& corner = sky130().corner("tt_025C_1v80");
  liberty::write_file((folder / "first.lib").string(), cell_library(sky130(), corner, nor2_job("nokit_nor2"), command));
  liberty::write_file((folder / "second.lib").string(), cell_library(sky130(), corner, nor2_job("nokit_nor2"), command));
  EXPECT_EQ(read(folder / "first.lib"), read(folder / "second.lib"));

  liberty::Group library = liberty::read_file((folder / "first.lib").string());
  ASSERT_FALSE(library.attributes.empty());
  EXPECT_EQ(library.attributes.front().name, "comment");
  EXPECT_EQ(library.text("comment"), "Generated by " + command);
  EXPECT_EQ(library.attributes_named("comment").size(), 1u);

  // a command that cannot stand in a Liberty string is refused
  EXPECT_THROW(cell_library(sky130(), corner, nor2_job("nokit_nor2"), ""), std::logic_error);
  EXPECT_THROW(cell_library(sky130(), corner, nor2_job("nokit_nor2"), "idelcalc \"x\""), std::logic_error);
}

// cell files written by different commands merge into one library that names the merge, and that
// the calculator and OpenSTA read
TEST(WrittenLiberty, MergeReplacesTheCellCommentsWithItsOwn) {
  fs::path folder = scratch("merge");
  const Corner& corner = sky130().corner("tt_025C_1v80");
  std::vector<std::string> files = {(folder / "nokit_nor2a.lib").string(), (folder / "nokit_nor2b.lib").string()};
  liberty::write_file(files[0], cell_library(sky130(), corner, nor2_job("nokit_nor2a"), command));
  liberty::write_file(files[1], cell_library(sky130(), corner, nor2_job("nokit_nor2b"),
                                             command + " --netlist build/extract/{cell}.spice"));
  std::vector<liberty::Group> libraries = {liberty::read_file(files[0]), liberty::read_file(files[1])};
  const std::string merge = "idelcalc merge nokit_nor2a.lib nokit_nor2b.lib";
  liberty::write_file((folder / "merged.lib").string(), merge_libraries(libraries, files, merge));
  liberty::write_file((folder / "again.lib").string(), merge_libraries(libraries, files, merge));
  EXPECT_EQ(read(folder / "merged.lib"), read(folder / "again.lib"));

  liberty::Group merged = liberty::read_file((folder / "merged.lib").string());
  EXPECT_EQ(merged.attributes.front().name, "comment");
  EXPECT_EQ(merged.text("comment"), "Generated by " + merge);
  EXPECT_EQ(merged.attributes_named("comment").size(), 1u);
  EXPECT_EQ(merged.children("cell").size(), 2u);
  expect_templates_fit(merged);

  timing::Library library = timing::read_library((folder / "merged.lib").string());
  ASSERT_NE(library.cell("nokit_nor2b"), nullptr);
  const timing::Pin* y = library.cell("nokit_nor2b")->pin("Y");
  ASSERT_NE(y, nullptr);
  ASSERT_FALSE(y->timing.empty());
  expect_table(y->timing.front().cell_rise, true, true, y->timing.front().related_pins.at(0) == "A" ? 0 : 1);
  expect_read_by_opensta(folder / "merged.lib", folder);

  // a header that differs in more than its comment still fails
  libraries[1].set("nom_voltage", "1.9", false);
  EXPECT_THROW(merge_libraries(libraries, files, merge), std::runtime_error);
}
