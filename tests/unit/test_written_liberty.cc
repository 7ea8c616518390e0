#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "characterise/writer.h"
#include "kits/kit.h"
#include "liberty/model.h"
#include "timing/library.h"
#include "timing/opensta_compare.h"
#include "timing/opensta_input.h"
#include "timing/opensta_run.h"
#include "kit_folder.h"
#include "testfiles.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
using namespace idelcalc::kits;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;
const std::string command = "idelcalc characterise --kit kits/sky130.toml --corner tt_025C_1v80";

fs::path scratch(const std::string& name) { return testfiles::folder("idelcalc_written_", name); }

using testfiles::read;

const std::vector<double> slews = {0.01e-9, 0.08e-9, 0.5e-9};
const std::vector<double> loads = {0.5e-15, 3e-15, 12e-15, 40e-15};
const std::vector<double> slews_b = {0.01e-9, 0.08e-9, 0.2e-9, 0.5e-9};

// the kit grids the refined tables grew from, one of each input and both unlike the tables' own
const Grid grid_a = {{0.01e-9, 0.5e-9}, {0.5e-15, 12e-15, 40e-15}};
const Grid grid_b = {{0.01e-9, 0.08e-9, 0.5e-9}, {0.5e-15, 40e-15}};

// every corner and edge differs, and a fall is not a rise
double delay_of(double slew, double load, bool rise, int input) {
  return (rise ? 21e-12 : 13e-12) + input * 1e-12 + 0.31 * slew + 1.7e3 * load + 2.3e12 * slew * load;
}

double slew_of(double slew, double load, bool rise, int input) {
  return (rise ? 17e-12 : 9e-12) + input * 0.5e-12 + 0.12 * slew + 4.1e3 * load;
}

// a two-input NOR on the sky130 header, one side state per input
// the B tables have an index of their own unless one_index is set
CellJob nor2_job(const std::string& cell, bool one_index = false) {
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
    tables.kit_grid = input == 0 ? grid_a : grid_b;
    tables.slews = input == 1 && !one_index ? slews_b : slews;
    tables.loads = loads;
    tables.values.resize(1);
    for (int rise = 0; rise < 2; ++rise)
      for (double s : tables.slews)
        for (double l : loads)
          record(tables.values[0], rise ? liberty::Edge::rise : liberty::Edge::fall, {s, l},
                 delay_of(s, l, rise, input), slew_of(s, l, rise, input));
    job.tables.push_back(tables);
  }
  return job;
}

const Kit& sky130() {
  static const Kit kit = load_kit(source + "/kits/sky130.toml");
  return kit;
}

void expect_table(const timing::Table* table, bool delay, bool rise, int input) {
  const std::vector<double>& slews = input == 1 ? slews_b : ::slews;
  ASSERT_NE(table, nullptr);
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

std::vector<double> index_of(const liberty::Group& group, const char* index) {
  const liberty::Attribute* attribute = group.attribute(index);
  if (!attribute) return {};
  return liberty::number_list(attribute->values.at(0), attribute->where);
}

void expect_grid(const std::vector<double>& written, const std::vector<double>& given, double unit) {
  ASSERT_EQ(written.size(), given.size());
  for (size_t i = 0; i < given.size(); ++i) EXPECT_NEAR(written[i] * unit, given[i], 1e-7 * given[i]) << i;
}

// every table's template holds the table's own index, which differs between the two inputs
void expect_templates_hold_table_indexes(const liberty::Group& library, const Corner& corner) {
  int tables = 0;
  for (const auto* cell : library.children("cell"))
    for (const auto* pin : cell->children("pin"))
      for (const auto* timing : pin->children("timing"))
        for (const auto& table : timing->groups) {
          const liberty::Group* shape = library.child("lu_table_template", table.name());
          ASSERT_NE(shape, nullptr) << table.name();
          EXPECT_EQ(shape->text("variable_1"), "input_net_transition");
          EXPECT_EQ(shape->text("variable_2"), "total_output_net_capacitance");
          const std::vector<double>& own = timing->text("related_pin") == "A" ? slews : slews_b;
          SCOPED_TRACE(timing->text("related_pin") + " " + table.type + " " + table.name());
          expect_grid(index_of(*shape, "index_1"), own, corner.time_unit);
          expect_grid(index_of(*shape, "index_2"), loads, corner.capacitance_unit);
          expect_grid(index_of(table, "index_1"), own, corner.time_unit);
          expect_grid(index_of(table, "index_2"), loads, corner.capacitance_unit);
          ++tables;
        }
  EXPECT_GT(tables, 0);
}

// each number of the file, as written, and the text of any that does not read back to itself
struct NumberCheck {
  int numbers = 0;
  std::vector<std::string> unlike;
};

void check_text(const std::string& text, NumberCheck& check) {
  double value = liberty::Value{text, false}.number();
  ++check.numbers;
  if (written_number(value) != text) check.unlike.push_back(text);
}

void check_numbers(const liberty::Group& group, NumberCheck& check) {
  static const std::set<std::string> lists = {"index_1", "index_2", "values"};
  for (const auto& attribute : group.attributes)
    for (const auto& value : attribute.values) {
      if (lists.count(attribute.name)) {
        std::stringstream entries(value.text);
        for (std::string entry; std::getline(entries, entry, ',');) {
          entry.erase(0, entry.find_first_not_of(' '));
          check_text(entry, check);
        }
      } else if (!value.quoted && value.is_number()) {
        check_text(value.text, check);
      }
    }
  for (const auto& child : group.groups) check_numbers(child, check);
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
    expect_table(group.table(timing::Quantity::cell_rise), true, true, input);
    expect_table(group.table(timing::Quantity::cell_fall), true, false, input);
    expect_table(group.table(timing::Quantity::rise_transition), false, true, input);
    expect_table(group.table(timing::Quantity::fall_transition), false, false, input);
  }

  expect_templates_hold_table_indexes(liberty::read_file(path.string()), corner);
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
  std::vector<liberty::Library> libraries = {liberty::read_library(files[0]), liberty::read_library(files[1])};
  const std::string merge = "idelcalc merge nokit_nor2a.lib nokit_nor2b.lib";
  liberty::write_file((folder / "merged.lib").string(), merge_libraries(libraries, merge));
  liberty::write_file((folder / "again.lib").string(), merge_libraries(libraries, merge));
  EXPECT_EQ(read(folder / "merged.lib"), read(folder / "again.lib"));

  liberty::Group merged = liberty::read_file((folder / "merged.lib").string());
  EXPECT_EQ(merged.attributes.front().name, "comment");
  EXPECT_EQ(merged.text("comment"), "Generated by " + merge);
  EXPECT_EQ(merged.attributes_named("comment").size(), 1u);
  EXPECT_EQ(merged.children("cell").size(), 2u);
  expect_templates_hold_table_indexes(merged, corner);

  timing::Library library = timing::read_library((folder / "merged.lib").string());
  ASSERT_NE(library.cell("nokit_nor2b"), nullptr);
  const timing::Pin* y = library.cell("nokit_nor2b")->pin("Y");
  ASSERT_NE(y, nullptr);
  ASSERT_FALSE(y->timing.empty());
  expect_table(y->timing.front().table(timing::Quantity::cell_rise), true, true,
               y->timing.front().related_pins.at(0) == "A" ? 0 : 1);
  expect_read_by_opensta(folder / "merged.lib", folder);

  // a header that differs in more than its comment still fails
  libraries[1].tree.set("nom_voltage", "1.9", false);
  EXPECT_THROW(merge_libraries(libraries, merge), std::runtime_error);
}

// a template per kit grid with the grid it was given, one template for a grid two inputs share,
// and no file for a pair without a kit grid
TEST(WrittenLiberty, TemplatesCarryTheTableIndex) {
  const Corner& corner = sky130().corner("tt_025C_1v80");
  liberty::Group library = cell_library(sky130(), corner, nor2_job("nokit_nor2"), command);
  EXPECT_EQ(library.children("lu_table_template").size(), 2u);
  expect_templates_hold_table_indexes(library, corner);
  const liberty::Group* pin = library.child("cell", "nokit_nor2")->child("pin", "Y");
  std::set<std::string> names;
  for (const auto* timing : pin->children("timing")) names.insert(timing->groups.front().name());
  EXPECT_EQ(names.size(), 2u);

  liberty::Group one = cell_library(sky130(), corner, nor2_job("nokit_nor2", true), command);
  ASSERT_EQ(one.children("lu_table_template").size(), 1u);
  expect_grid(index_of(*one.children("lu_table_template").front(), "index_1"), slews, corner.time_unit);

  // the name follows the grid alone, so the same grid in another cell file has the same name
  liberty::Group other = cell_library(sky130(), corner, nor2_job("nokit_nor2b"), command);
  EXPECT_EQ(other.children("lu_table_template").front()->name(), library.children("lu_table_template").front()->name());

  CellJob bare = nor2_job("nokit_nor2");
  bare.tables[0].slews.clear();
  EXPECT_THROW(cell_library(sky130(), corner, bare, command), std::logic_error);
}

// one form for every number: seven significant digits, no -0, and a value that is not finite fails
TEST(WrittenLiberty, NumberForm) {
  EXPECT_EQ(written_number(0.1 + 0.2), "0.3");
  EXPECT_EQ(written_number(1.8e-9 / 1e-9), "1.8");
  EXPECT_EQ(written_number(0.0186e-9 / 1e-9), "0.0186");
  EXPECT_EQ(written_number(2.3456789e-3), "0.002345679");
  EXPECT_EQ(written_number(12345678), "1.234568e+07");
  EXPECT_EQ(written_number(25), "25");
  EXPECT_EQ(written_number(-0.0), "0");
  EXPECT_EQ(written_number(-0.25), "-0.25");
  EXPECT_THROW(written_number(std::nan("")), std::runtime_error);
  EXPECT_THROW(written_number(HUGE_VAL), std::runtime_error);
}

// every number of a written file of both kits, the kit's header included, reads back to a value
// that is written as the same text; a number in another form is found
TEST(WrittenLiberty, EveryNumberReadsBackAsWritten) {
  static const Kit sg13g2 = load_kit(source + "/kits/sg13g2.toml");
  fs::path folder = scratch("numbers");
  for (const Kit* kit : {&sky130(), &sg13g2}) {
    SCOPED_TRACE(kit->name);
    const Corner& corner = kit->corners.front();
    CellJob job = nor2_job("nokit_nor2");
    job.capacitance["A"] = {2.3456789e-15, 1.0 / 3 * 1e-15};
    fs::path path = folder / (kit->name + ".lib");
    liberty::write_file(path.string(), cell_library(*kit, corner, job, command));

    liberty::Group written = liberty::read_file(path.string());
    NumberCheck check;
    check_numbers(written, check);
    EXPECT_TRUE(check.unlike.empty()) << check.unlike.front();
    EXPECT_GT(check.numbers, 200);

    // header numbers and capacitances in the written form
    EXPECT_EQ(written.text("nom_voltage"), kit->name == "sky130" ? "1.8" : "1.2");
    EXPECT_EQ(written.attribute("capacitive_load_unit")->values.at(0).text, "1");
    const liberty::Group* a = written.child("cell", "nokit_nor2")->child("pin", "A");
    double unit = corner.capacitance_unit;
    EXPECT_EQ(a->text("fall_capacitance"), written_number(2.3456789e-15 / unit));
    EXPECT_EQ(a->text("rise_capacitance"), written_number(1.0 / 3 * 1e-15 / unit));
    EXPECT_NEAR(*a->number("rise_capacitance") * unit, 1.0 / 3 * 1e-15, 5e-7 / 3 * 1e-15);

    // the check itself finds a header value or a table entry in another form
    liberty::Group garbled = written;
    garbled.set("nom_voltage", kit->name == "sky130" ? "1.80" : "1.20", false);
    NumberCheck found;
    check_numbers(garbled, found);
    EXPECT_EQ(found.unlike, std::vector<std::string>{kit->name == "sky130" ? "1.80" : "1.20"});
  }
}

// two files that give one template name two grids do not merge
TEST(WrittenLiberty, MergeRefusesTwoGridsUnderOneName) {
  const Corner& corner = sky130().corner("tt_025C_1v80");
  std::vector<liberty::Library> libraries;
  libraries.push_back(liberty::build_library(cell_library(sky130(), corner, nor2_job("nokit_nor2a"), command),
                                             "nokit_nor2a.lib"));
  libraries.push_back(liberty::build_library(cell_library(sky130(), corner, nor2_job("nokit_nor2b"), command),
                                             "nokit_nor2b.lib"));
  EXPECT_EQ(merge_libraries(libraries, "idelcalc merge").children("lu_table_template").size(), 2u);

  liberty::Group* shape = nullptr;
  for (auto& group : libraries[1].tree.groups)
    if (group.type == "lu_table_template" && !shape) shape = &group;
  ASSERT_NE(shape, nullptr);
  for (auto& attribute : shape->attributes)
    if (attribute.name == "index_2") attribute.values = {{"0.0005, 0.041", true}};
  try {
    merge_libraries(libraries, "idelcalc merge");
    ADD_FAILURE() << "two grids under one name merged";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("nokit_nor2b.lib: lu_table_template " + shape->name()), std::string::npos)
        << error.what();
  }
}

// OpenSTA times a written cell, whose templates hold a coarser grid than its tables, as the
// calculator does from the tables' own index: a stage off the refined points in both axes
TEST(WrittenLiberty, OpenStaTimesAWrittenCellAsTheCalculator) {
  fs::path folder = scratch("opensta");
  const Corner& corner = sky130().corner("tt_025C_1v80");
  fs::path path = folder / "nokit_nor2.lib";
  liberty::write_file(path.string(), cell_library(sky130(), corner, nor2_job("sky130_fd_sc_hd__nokit_nor2"), command));
  timing::Library library = timing::read_library(path.string());

  timing::Chain chain =
      timing::parse_chain("kit sky130\nslew 30ps\nstage nokit_nor2 A Y B=0 load 5fF\n", (folder / "nor2.chain").string(),
                          testfiles::kit_folder());
  std::ofstream(folder / "nor2.v") << [&] {
    std::ostringstream text;
    timing::write_verilog(text, chain, library);
    return text.str();
  }();
  std::ofstream(folder / "nor2.tcl") << [&] {
    std::ostringstream text;
    timing::write_tcl(text, chain, library, (folder / "nor2.v").string());
    return text.str();
  }();
  std::string report_path = (folder / "nor2.sta.log").string();
  std::map<timing::Edge, timing::ReportPath> reports =
      timing::parse_report(timing::run_opensta((folder / "nor2.tcl").string(), report_path), report_path, library);

  for (timing::Edge edge : {timing::Edge::rise, timing::Edge::fall}) {
    timing::PathResult path_result = timing::propagate(chain, library, edge, timing::SlewMode::opensta);
    const timing::StageResult& stage = path_result.stages.at(0);
    bool rise = stage.arc.output_edge == timing::Edge::rise;
    EXPECT_NEAR(stage.delay, delay_of(30e-12, 5e-15, rise, 0), 1e-6 * stage.delay);
    for (const timing::Check& check : timing::compare(chain, path_result, reports.at(edge)))
      EXPECT_LT(check.error, 1e-6) << timing::edge_name(edge) << " " << check.quantity << ": calculator "
                                   << check.calculator << ", OpenSTA " << check.opensta;
  }
}
