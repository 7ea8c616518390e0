#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include "characterise/writer.h"
#include "liberty/library.h"
#include "variation/variation_tables.h"
#include "testfiles.h"

using namespace idelcalc;
using namespace idelcalc::variation;
using liberty::Edge;
using liberty::Quantity;
namespace fs = std::filesystem;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;
const std::string command = "idelcalc characterise --kit nokit.toml --corner typical";
const std::string scope = "The ocv tables carry made-up variation only.";

fs::path scratch(const std::string& name) { return testfiles::folder("idelcalc_variation_", name); }

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

void write(const fs::path& path, const std::string& text) { std::ofstream(path, std::ios::binary) << text; }

int run(const std::string& line) {
  int status = std::system(line.c_str());
  return status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// a made-up corner whose header holds the units only
const kits::Corner& nokit_corner() {
  static const kits::Corner corner = [] {
    kits::Corner made;
    made.name = "typical";
    made.header = liberty::read_text("library (nokit_typical) {\n  time_unit : \"1ns\";\n"
                                     "  capacitive_load_unit (1, pf);\n}\n",
                                     "nokit_header.lib");
    return made;
  }();
  return corner;
}

const std::vector<double> grid_slews = {10e-12, 80e-12, 500e-12};
const std::vector<double> grid_loads = {0.5e-15, 12e-15, 40e-15};

// every entry differs from every other of its table and of the other groups' tables
VariationTable made_up(double base, double sign = 1) {
  VariationTable table{grid_slews, grid_loads, {}};
  for (std::size_t i = 0; i < grid_slews.size(); ++i) {
    table.values.emplace_back();
    for (std::size_t j = 0; j < grid_loads.size(); ++j)
      table.values.back().push_back(sign * (base + i * 0.7e-12 + j * 0.11e-12 + i * j * 0.013e-12));
  }
  return table;
}

// the sigma and mean shift tables of both edges, told apart by base
std::map<Quantity, VariationTable> edge_tables(double base) {
  return {{Quantity::ocv_sigma_cell_rise, made_up(base)},
          {Quantity::ocv_sigma_cell_fall, made_up(base + 1e-12)},
          {Quantity::ocv_sigma_rise_transition, made_up(base + 2e-12)},
          {Quantity::ocv_sigma_fall_transition, made_up(base + 3e-12)},
          {Quantity::ocv_mean_shift_cell_rise, made_up(base + 4e-12, -1)},
          {Quantity::ocv_mean_shift_cell_fall, made_up(base + 5e-12)}};
}

// a two-input gate whose A arc has two side states of one sense: two conditional groups and the default
characterise::CellJob gate_job() {
  characterise::CellJob job;
  job.cell = "nokit_gate";
  job.area = 2;
  job.pins = {{"A", "B"}, {"Y"}};
  job.functions["Y"] = "(!A)";
  job.capacitance["A"] = {1e-15, 1.1e-15};
  job.capacitance["B"] = {1.2e-15, 1.3e-15};
  job.arcs = {characterise::ArcPair{"A", "Y", {characterise::SideState{{{"B", 0}}, false},
                                               characterise::SideState{{{"B", 1}}, false}}}};
  characterise::PairTables tables;
  tables.kit_grid = {grid_slews, grid_loads};
  tables.slews = {10e-12, 40e-12, 80e-12, 500e-12};
  tables.loads = grid_loads;
  tables.values.resize(2);
  for (std::size_t state = 0; state < 2; ++state)
    for (Edge edge : {Edge::rise, Edge::fall})
      for (double slew : tables.slews)
        for (double load : tables.loads)
          characterise::record(tables.values[state], edge, {slew, load}, 20e-12 + state * 3e-12 + 0.2 * slew + 1e3 * load,
                               15e-12 + 0.1 * slew + 2e3 * load);
  job.tables = {tables};
  return job;
}

kits::Kit nokit() {
  kits::Kit kit;
  kit.supplies = {{"VDD", "vdd", "primary_power"}, {"VSS", "0", "primary_ground"}};
  return kit;
}

// the cell's variation with one group per NLDM timing group of the written file, each group's tables
// told apart by the order of the group
CellVariation variation_of(const liberty::Group& nldm_library, const std::string& cell) {
  CellVariation variation{cell, {}};
  const liberty::Group* cell_group = nldm_library.child("cell", cell);
  int order = 0;
  for (const liberty::Group* pin : cell_group->children("pin"))
    for (const liberty::Group* timing : pin->children("timing")) {
      VariationGroup group;
      group.output = pin->name();
      group.related_pin = timing->text("related_pin");
      group.when = timing->text("when");
      group.sdf_cond = timing->text("sdf_cond");
      group.timing_sense = timing->text("timing_sense");
      group.timing_type = timing->text("timing_type");
      group.tables = edge_tables(++order * 10e-12);
      variation.groups.push_back(group);
    }
  return variation;
}

// the NLDM file and the variation file of the gate, side by side in the folder
struct GateFiles {
  fs::path nldm;
  fs::path variation;
  CellVariation cell;
};

GateFiles gate_files(const fs::path& folder) {
  liberty::Group library = characterise::cell_library(nokit(), nokit_corner(), gate_job(), command);
  GateFiles files;
  files.nldm = folder / "nokit_gate.lib";
  liberty::write_file(files.nldm.string(), library);
  files.cell = variation_of(library, "nokit_gate");
  files.variation = write_variation(folder.string(), nokit_corner(), files.cell, command, scope);
  return files;
}

void expect_same(const VariationTable& read, const VariationTable& given, const std::string& what) {
  SCOPED_TRACE(what);
  ASSERT_EQ(read.slews.size(), given.slews.size());
  ASSERT_EQ(read.loads.size(), given.loads.size());
  for (std::size_t i = 0; i < given.slews.size(); ++i) EXPECT_NEAR(read.slews[i], given.slews[i], 1e-7 * given.slews[i]);
  for (std::size_t j = 0; j < given.loads.size(); ++j) EXPECT_NEAR(read.loads[j], given.loads[j], 1e-7 * given.loads[j]);
  ASSERT_EQ(read.values.size(), given.values.size());
  for (std::size_t i = 0; i < given.values.size(); ++i)
    for (std::size_t j = 0; j < given.values[i].size(); ++j)
      EXPECT_NEAR(read.values[i][j], given.values[i][j], 1e-7 * std::fabs(given.values[i][j])) << i << ", " << j;
}

// the message of the exception f throws, which must be a liberty::Error at file:line
void expect_error_at(const std::function<void()>& f, const std::string& file, int line, const std::string& words) {
  try {
    f();
    ADD_FAILURE() << "no error, expected " << words;
  } catch (const liberty::Error& error) {
    std::string text = error.what();
    EXPECT_EQ(error.where().file, file) << text;
    EXPECT_EQ(error.where().line, line) << text;
    EXPECT_NE(text.find(file + ":" + std::to_string(line) + ": "), std::string::npos) << text;
    EXPECT_NE(text.find(words), std::string::npos) << text;
  }
}

// the line of the nth place of fragment, from 1
int nth_line_of(const std::string& text, const std::string& fragment, int n) {
  std::size_t at = std::string::npos;
  for (int k = 0; k < n; ++k) at = text.find(fragment, at == std::string::npos ? 0 : at + 1);
  if (at == std::string::npos) throw std::logic_error("'" + fragment + "' is not in the text that often");
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

// the NLDM files merged with the variation files, as the merge command does
liberty::Group merged(const std::vector<fs::path>& nldm, const std::vector<fs::path>& variation) {
  std::vector<liberty::Library> libraries;
  for (const fs::path& path : nldm) libraries.push_back(liberty::read_library(path.string()));
  std::vector<VariationFile> files;
  for (const fs::path& path : variation) files.push_back(read_variation(path.string()));
  liberty::Group library = characterise::merge_libraries(libraries, "idelcalc merge");
  join_variation(library, libraries.front().time_unit, libraries.front().capacitance_unit, files);
  return library;
}

// a copy of the gate's variation file with one change, and the line of a fragment of the copy
struct Spoiled {
  fs::path path;
  std::string text;
  int line(const std::string& fragment) const { return testfiles::line_of(text, fragment); }
};

Spoiled spoiled(const GateFiles& files, const std::string& name, const std::string& from, const std::string& to) {
  Spoiled copy{files.variation.parent_path() / (name + ".variation.toml"),
               testfiles::replaced(testfiles::read(files.variation), from, to)};
  write(copy.path, copy.text);
  return copy;
}

}  // namespace

TEST(VariationFile, NameBesideTheCellFile) {
  EXPECT_EQ(variation_file_name("sky130_fd_sc_hd__inv_1"), "sky130_fd_sc_hd__inv_1.variation.toml");
  EXPECT_TRUE(is_variation_file("lib/sky130/tt_025C_1v80/sky130_fd_sc_hd__inv_1.variation.toml"));
  EXPECT_FALSE(is_variation_file("lib/sky130/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib"));
  EXPECT_FALSE(is_variation_file("lib/sky130/tt_025C_1v80/sky130_fd_sc_hd__inv_1.variation.lib"));
  EXPECT_FALSE(is_variation_file("lib/variation.toml/inv_1.lib"));
  EXPECT_FALSE(is_variation_file(".variation.toml"));
}

// every table, index value and group attribute of a written file reads back
TEST(VariationFile, WriterThenReaderRoundTrip) {
  fs::path folder = scratch("round_trip");
  GateFiles files = gate_files(folder);
  EXPECT_EQ(files.variation, folder / "nokit_gate.variation.toml");
  ASSERT_EQ(files.cell.groups.size(), 3u);

  VariationFile file = read_variation(files.variation.string());
  const CellVariation& read = file.cell;
  EXPECT_EQ(file.library, "nokit_typical");
  EXPECT_EQ(read.cell, "nokit_gate");
  ASSERT_EQ(read.groups.size(), files.cell.groups.size());
  for (std::size_t g = 0; g < read.groups.size(); ++g) {
    const VariationGroup& given = files.cell.groups[g];
    const VariationGroup& back = read.groups[g];
    EXPECT_EQ(back.output, given.output);
    EXPECT_EQ(back.related_pin, given.related_pin);
    EXPECT_EQ(back.when, given.when);
    EXPECT_EQ(back.sdf_cond, given.sdf_cond);
    EXPECT_EQ(back.timing_sense, given.timing_sense);
    EXPECT_EQ(back.timing_type, given.timing_type);
    ASSERT_EQ(back.tables.size(), given.tables.size());
    for (const auto& [quantity, table] : given.tables)
      expect_same(back.tables.at(quantity), table, given.when + " " + liberty::group_name(quantity));
  }
  EXPECT_EQ(read.groups[0].when, "!B");
  EXPECT_EQ(read.groups[1].when, "B");
  EXPECT_EQ(read.groups[2].when, "");
  EXPECT_FALSE(read.groups[0].sdf_cond.empty());

  // the corner's library name and units, index_1 the slew and index_2 the load in ns and pF, sigma_type
  // on the sigmas, and no NLDM table
  std::string text = testfiles::read(files.variation);
  EXPECT_TRUE(has(text, "\nlibrary = \"nokit_typical\"\ntime_unit = \"1ns\"\ncapacitive_load_unit = \"1pf\"\n")) << text;
  std::string rise = text.substr(text.find("[timing.ocv_sigma_cell_rise]"));
  EXPECT_EQ(rise.substr(0, rise.find("]\n\n") + 2),
            "[timing.ocv_sigma_cell_rise]\nsigma_type = \"early_and_late\"\nindex_1 = [0.01, 0.08, 0.5]\n"
            "index_2 = [0.0005, 0.012, 0.04]\nvalues = [\n  [0.01, 0.01011, 0.01022],\n  [0.0107, 0.010823, "
            "0.010946],\n  [0.0114, 0.011536, 0.011672],\n]\n");
  std::size_t shift = text.find("[timing.ocv_mean_shift_cell_rise]");
  std::string shift_table = text.substr(shift, text.find("[timing.", shift + 1) - shift);
  EXPECT_FALSE(has(shift_table, "sigma_type")) << shift_table;
  EXPECT_FALSE(has(text, "[timing.cell_rise]"));
  EXPECT_FALSE(has(text, "library ("));
}

// the writer refuses what the calculator or the merge could not read
TEST(VariationFile, WriterRefusesBadTables) {
  CellVariation good{"nokit_gate", {VariationGroup{"Y", "A", "", "", "negative_unate", "combinational", edge_tables(1e-12)}}};
  EXPECT_NO_THROW(variation_text(nokit_corner(), good, command, scope));

  auto refused = [&](const std::function<void(CellVariation&)>& spoil, const std::string& words) {
    CellVariation bad = good;
    spoil(bad);
    try {
      variation_text(nokit_corner(), bad, command, scope);
      ADD_FAILURE() << "written: " << words;
    } catch (const std::invalid_argument& error) {
      EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
    }
  };
  CellVariation unshifted = good;
  unshifted.groups[0].tables.erase(Quantity::ocv_mean_shift_cell_fall);
  EXPECT_NO_THROW(variation_text(nokit_corner(), unshifted, command, scope)) << "a sigma without its mean shift is written";
  refused([](CellVariation& v) { v.groups[0].tables.erase(Quantity::ocv_sigma_cell_rise); },
          "ocv_mean_shift_cell_rise without ocv_sigma_cell_rise");
  refused([](CellVariation& v) { v.groups[0].tables.at(Quantity::ocv_sigma_cell_rise).values[2][1] = -1e-15; },
          "a sigma is negative");
  refused([](CellVariation& v) { v.groups[0].tables.at(Quantity::ocv_sigma_cell_rise).values[1].pop_back(); },
          "a row of 2 values for 3 loads");
  refused([](CellVariation& v) { v.groups[0].tables.at(Quantity::ocv_sigma_cell_rise).values.pop_back(); },
          "2 rows for 3 slews");
  refused([](CellVariation& v) { std::swap(v.groups[0].tables.at(Quantity::ocv_sigma_cell_rise).slews[0],
                                           v.groups[0].tables.at(Quantity::ocv_sigma_cell_rise).slews[1]); },
          "slews are empty, not finite or not increasing");
  refused([](CellVariation& v) { v.groups[0].tables.at(Quantity::ocv_mean_shift_cell_rise).values[0][0] = NAN; },
          "not finite");
  refused([](CellVariation& v) { v.groups[0].tables[Quantity::cell_rise] = made_up(1e-12); },
          "cell_rise belongs in the NLDM file");
  refused([](CellVariation& v) { v.groups[0].tables.clear(); }, "holds no table");
  refused([](CellVariation& v) { v.groups[0].related_pin.clear(); }, "needs its output and related pin");

  // a mean shift may be negative
  CellVariation negative = good;
  negative.groups[0].tables.at(Quantity::ocv_mean_shift_cell_rise).values[0][0] = -2e-12;
  EXPECT_NO_THROW(variation_text(nokit_corner(), negative, command, scope));
}

// the comment names the command and then says what the tables carry
TEST(VariationFile, CommentNamesTheCommandAndTheScope) {
  fs::path folder = scratch("comment");
  GateFiles files = gate_files(folder);
  EXPECT_EQ(testfiles::read(files.variation).rfind("comment = \"Generated by " + command + ". " + scope + "\"\n", 0), 0u);
  EXPECT_EQ(read_variation(files.variation.string()).comment, "Generated by " + command + ". " + scope);

  CellVariation good{"nokit_gate", {VariationGroup{"Y", "A", "", "", "negative_unate", "combinational", edge_tables(1e-12)}}};
  for (const std::string bad : {"", "a \"quoted\" scope", "two\nlines"}) {
    try {
      variation_text(nokit_corner(), good, command, bad);
      ADD_FAILURE() << "written with the scope '" << bad << "'";
    } catch (const std::invalid_argument& error) {
      EXPECT_NE(std::string(error.what()).find("says what its tables carry"), std::string::npos) << error.what();
    }
  }
}

// each fault of a file fails at its line
TEST(VariationFile, ReaderRefusesAtTheLine) {
  fs::path folder = scratch("reader_refuses");
  GateFiles files = gate_files(folder);
  ASSERT_NO_THROW(read_variation(files.variation.string()));

  Spoiled nldm = spoiled(files, "nldm_table", "[timing.ocv_mean_shift_cell_fall]", "[timing.cell_fall]");
  expect_error_at([&] { read_variation(nldm.path.string()); }, nldm.path.string(), nldm.line("[timing.cell_fall]"),
                  "only ocv_sigma and ocv_mean_shift tables, not cell_fall");

  Spoiled unknown = spoiled(files, "unknown", "sdf_cond = ", "sdf_condition = ");
  expect_error_at([&] { read_variation(unknown.path.string()); }, unknown.path.string(), unknown.line("sdf_condition"),
                  "unknown key 'sdf_condition'");

  Spoiled garbled = spoiled(files, "garbled", "index_2 = [0.0005, 0.012, 0.04]", "index_2 = [0.0005, 0.012, 0.04");
  expect_error_at([&] { read_variation(garbled.path.string()); }, garbled.path.string(),
                  garbled.line("index_2 = [0.0005, 0.012, 0.04\n") + 1, "");

  Spoiled word = spoiled(files, "word", "  [0.01, 0.01011, 0.01022],", "  [0.01, \"0.01011\", 0.01022],");
  expect_error_at([&] { read_variation(word.path.string()); }, word.path.string(), word.line("\"0.01011\""),
                  "ocv_sigma_cell_rise values holds a value that is not a number");

  Spoiled short_row = spoiled(files, "short_row", "  [0.01, 0.01011, 0.01022],", "  [0.01, 0.01011],");
  expect_error_at([&] { read_variation(short_row.path.string()); }, short_row.path.string(),
                  short_row.line("[[timing]]"), "a row of 2 values for 3 loads");

  Spoiled negative = spoiled(files, "negative", "  [0.01, 0.01011, 0.01022],", "  [0.01, -0.01011, 0.01022],");
  expect_error_at([&] { read_variation(negative.path.string()); }, negative.path.string(),
                  negative.line("[[timing]]"), "a sigma is negative");

  Spoiled unit = spoiled(files, "unit", "time_unit = \"1ns\"", "time_unit = \"1nF\"");
  expect_error_at([&] { read_variation(unit.path.string()); }, unit.path.string(), unit.line("time_unit"), "time_unit: ");

  Spoiled nameless = spoiled(files, "nameless", "cell = \"nokit_gate\"\n", "");
  expect_error_at([&] { read_variation(nameless.path.string()); }, nameless.path.string(), 1, "missing 'cell'");

  // a mean shift without the delay sigma of its edge
  std::string text = testfiles::read(files.variation);
  std::size_t from = text.find("[timing.ocv_sigma_cell_rise]");
  std::size_t to = text.find("[timing.", from + 1);
  Spoiled lone{folder / "lone_shift.variation.toml", text.substr(0, from) + text.substr(to)};
  write(lone.path, lone.text);
  expect_error_at([&] { read_variation(lone.path.string()); }, lone.path.string(), lone.line("[[timing]]"),
                  "ocv_mean_shift_cell_rise without ocv_sigma_cell_rise");

  fs::path missing = folder / "missing.variation.toml";
  EXPECT_TRUE(has(testfiles::error_of([&] { read_variation(missing.string()); }), missing.string()));
}

// the sigma tables carry early_and_late; early or late alone, or a sigma_type on a mean shift, fails at its line
TEST(VariationFile, SigmaTypeOtherThanEarlyAndLateFails) {
  fs::path folder = scratch("sigma_type");
  GateFiles files = gate_files(folder);
  for (const std::string type : {"early", "late", "early_or_late"}) {
    SCOPED_TRACE(type);
    Spoiled copy = spoiled(files, "sigma_type", "sigma_type = \"early_and_late\"", "sigma_type = \"" + type + "\"");
    expect_error_at([&] { read_variation(copy.path.string()); }, copy.path.string(), copy.line("\"" + type + "\""),
                    "only early_and_late is read");
  }
  Spoiled shift = spoiled(files, "shift_type", "[timing.ocv_mean_shift_cell_rise]\n",
                          "[timing.ocv_mean_shift_cell_rise]\nsigma_type = \"early_and_late\"\n");
  expect_error_at([&] { read_variation(shift.path.string()); }, shift.path.string(),
                  shift.line("[timing.ocv_mean_shift_cell_rise]") + 1, "ocv_mean_shift_cell_rise carries no sigma_type");
}

// a file that a Liberty reader is given fails there: it holds no library group
TEST(VariationFile, IsNoLibertyFile) {
  fs::path folder = scratch("no_liberty");
  GateFiles files = gate_files(folder);
  EXPECT_THROW(liberty::read_library(files.variation.string()), std::exception);
}

// each table joins the NLDM group of its own arc: the two conditional groups and the default
TEST(VariationMerge, TablesJoinTheirOwnGroups) {
  fs::path folder = scratch("merge_joins");
  GateFiles files = gate_files(folder);
  fs::path out = folder / "merged.lib";
  ASSERT_EQ(run(std::string(IDELCALC_BINARY) + " merge --out '" + out.string() + "' '" + files.variation.string() +
                "' '" + files.nldm.string() + "' > '" + (folder / "merge.txt").string() + "' 2>&1"),
            0)
      << testfiles::read(folder / "merge.txt");
  EXPECT_NE(testfiles::read(folder / "merge.txt").find("with the variation tables of 1"), std::string::npos);

  liberty::Library library = liberty::read_library(out.string());
  const liberty::Pin* pin = library.cell("nokit_gate")->pin("Y");
  ASSERT_EQ(pin->timing.size(), 3u);
  for (std::size_t g = 0; g < 3; ++g) {
    const liberty::TimingGroup& timing = pin->timing[g];
    const VariationGroup& given = files.cell.groups[g];
    EXPECT_EQ(timing.when ? timing.when->text() : "", given.when);
    EXPECT_EQ(timing.tables.size(), 4u + given.tables.size());
    for (const auto& [quantity, table] : given.tables) {
      const liberty::Table* joined = timing.table(quantity);
      ASSERT_NE(joined, nullptr) << g << " " << liberty::group_name(quantity);
      for (std::size_t i = 0; i < grid_slews.size(); ++i)
        for (std::size_t j = 0; j < grid_loads.size(); ++j)
          EXPECT_NEAR(joined->at(i, j), table.values[i][j], 1e-7 * std::fabs(table.values[i][j]));
    }
    EXPECT_NE(timing.delay(Edge::rise), nullptr);
  }

  // the variation grid's template stands ahead of the cell beside the NLDM one, and the table's text is
  // the file's
  liberty::Group tree = liberty::read_file(out.string());
  std::vector<const liberty::Group*> templates = tree.children("lu_table_template");
  EXPECT_EQ(templates.size(), 2u);
  std::size_t first_cell = 0;
  while (tree.groups[first_cell].type != "cell") ++first_cell;
  for (std::size_t k = first_cell; k < tree.groups.size(); ++k) EXPECT_EQ(tree.groups[k].type, "cell");
  const liberty::Group* timing = tree.child("cell", "nokit_gate")->child("pin", "Y")->children("timing").front();
  const liberty::Group* sigma = timing->children("ocv_sigma_cell_rise").front();
  EXPECT_EQ(sigma->text("sigma_type"), "early_and_late");
  EXPECT_EQ(sigma->attribute("index_1")->values.at(0).text, "0.01, 0.08, 0.5");
  EXPECT_EQ(sigma->attribute("index_2")->values.at(0).text, "0.0005, 0.012, 0.04");
  EXPECT_EQ(sigma->attribute("values")->values.at(0).text, "0.01, 0.01011, 0.01022");
  EXPECT_EQ(tree.child("lu_table_template", sigma->name())->attribute("index_1")->values.at(0).text, "0.01, 0.08, 0.5");
  EXPECT_EQ(timing->children("ocv_mean_shift_cell_rise").front()->attribute("sigma_type"), nullptr);
}

// a file in ps and fF joins the library's ns and pF tables with the same values: 10 ps is 0.01 ns
TEST(VariationMerge, FileUnitsAreTheFilesOwn) {
  fs::path folder = scratch("merge_units");
  GateFiles files = gate_files(folder);
  std::string text = testfiles::read(files.variation);
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"time_unit = \"1ns\"", "time_unit = \"1ps\""},
           {"capacitive_load_unit = \"1pf\"", "capacitive_load_unit = \"1ff\""},
           {"index_1 = [0.01, 0.08, 0.5]", "index_1 = [10, 80, 500]"},
           {"index_2 = [0.0005, 0.012, 0.04]", "index_2 = [0.5, 12, 40]"},
           {"  [0.01, 0.01011, 0.01022],", "  [10, 10.11, 10.22],"}})
    text = testfiles::replaced(text, from, to);
  fs::path picoseconds = folder / "ps.variation.toml";
  write(picoseconds, text);
  liberty::Group library = merged({files.nldm}, {picoseconds});
  const liberty::Group* timing = library.child("cell", "nokit_gate")->child("pin", "Y")->children("timing").front();
  const liberty::Group* sigma = timing->children("ocv_sigma_cell_rise").front();
  EXPECT_EQ(sigma->attribute("index_1")->values.at(0).text, "0.01, 0.08, 0.5");
  EXPECT_EQ(sigma->attribute("index_2")->values.at(0).text, "0.0005, 0.012, 0.04");
  EXPECT_EQ(sigma->attribute("values")->values.at(0).text, "0.01, 0.01011, 0.01022");
}

TEST(VariationMerge, GroupWithoutMatchFails) {
  fs::path folder = scratch("merge_unmatched");
  GateFiles files = gate_files(folder);
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"when = \"!B\"", "when = \"!B&B\""},
           {"related_pin = \"A\"", "related_pin = \"B\""},
           {"timing_sense = \"negative_unate\"", "timing_sense = \"positive_unate\""},
           {"timing_type = \"combinational\"", "timing_type = \"rising_edge\""},
           {"pin = \"Y\"", "pin = \"Z\""}}) {
    SCOPED_TRACE(to);
    Spoiled copy = spoiled(files, "unmatched", from, to);
    expect_error_at([&] { merged({files.nldm}, {copy.path}); }, copy.path.string(), copy.line("[[timing]]"),
                    "no NLDM timing group of nokit_gate");
  }
}

// a group that matches two NLDM groups names both
TEST(VariationMerge, GroupWithTwoMatchesFails) {
  fs::path folder = scratch("merge_two");
  GateFiles files = gate_files(folder);
  std::string nldm = testfiles::read(files.nldm);
  std::string doubled = testfiles::replaced(nldm, "when : \"B\";", "when : \"!B\";");
  write(files.nldm, doubled);
  std::string text = testfiles::read(files.variation);
  expect_error_at([&] { merged({files.nldm}, {files.variation}); }, files.variation.string(),
                  testfiles::line_of(text, "[[timing]]"),
                  "two NLDM timing groups of nokit_gate Y related_pin \"A\", when \"!B\"");
}

TEST(VariationMerge, VariationWithoutItsNldmFileFails) {
  fs::path folder = scratch("merge_alone");
  GateFiles files = gate_files(folder);
  fs::path other = folder / "other";
  fs::create_directories(other);
  characterise::CellJob job = gate_job();
  job.cell = "nokit_other";
  fs::path other_nldm = other / "nokit_other.lib";
  liberty::write_file(other_nldm.string(), characterise::cell_library(nokit(), nokit_corner(), job, command));

  std::string text = testfiles::read(files.variation);
  expect_error_at([&] { merged({other_nldm}, {files.variation}); }, files.variation.string(),
                  testfiles::line_of(text, "cell = \"nokit_gate\""), "cell nokit_gate has no NLDM file among the merged");

  // the command, with no NLDM file at all
  fs::path out = folder / "merged.lib";
  EXPECT_EQ(run(std::string(IDELCALC_BINARY) + " merge --out '" + out.string() + "' '" + files.variation.string() +
                "' > '" + (folder / "merge.txt").string() + "' 2>&1"),
            1);
  EXPECT_NE(testfiles::read(folder / "merge.txt").find(files.variation.string() + ": a variation file needs its cell's NLDM file"),
            std::string::npos)
      << testfiles::read(folder / "merge.txt");
  EXPECT_FALSE(fs::exists(out));
}

TEST(VariationMerge, SecondVariationFileOfACellFails) {
  fs::path folder = scratch("merge_second");
  GateFiles files = gate_files(folder);
  fs::path copy = folder / "copy";
  fs::create_directories(copy);
  fs::path second = copy / "nokit_gate.variation.toml";
  fs::copy_file(files.variation, second);
  std::string text = testfiles::read(second);
  expect_error_at([&] { merged({files.nldm}, {files.variation, second}); }, second.string(),
                  testfiles::line_of(text, "cell = \"nokit_gate\""),
                  "second variation file of cell nokit_gate, the first is " + files.variation.string());
}

// a variation table that the NLDM group already holds and a library of another corner fail at the
// variation file's line, and a template name taken by another grid at the template's
TEST(VariationMerge, ClashesWithTheNldmFilesFail) {
  fs::path folder = scratch("merge_clash");
  GateFiles files = gate_files(folder);
  std::string text = testfiles::read(files.variation);

  // the first group twice over: the second copy's first table is already there
  fs::path twice = folder / "twice.variation.toml";
  std::size_t first = text.find("[[timing]]");
  std::size_t second = text.find("[[timing]]", first + 1);
  std::string repeated = text.substr(0, second) + text.substr(first, second - first) + text.substr(second);
  write(twice, repeated);
  expect_error_at([&] { merged({files.nldm}, {twice}); }, twice.string(),
                  nth_line_of(repeated, "[timing.ocv_sigma_cell_rise]", 2), "already holds ocv_sigma_cell_rise");

  // an NLDM template under the name of the variation grid's, on another grid
  liberty::Group joined = merged({files.nldm}, {files.variation});
  std::string nldm = testfiles::read(files.nldm);
  std::string nldm_name = nldm.substr(nldm.find("lu_table_template (\"") + 20);
  nldm_name = nldm_name.substr(0, nldm_name.find('"'));
  std::string variation_name;
  for (const liberty::Group* shape : joined.children("lu_table_template"))
    if (shape->name() != nldm_name) variation_name = shape->name();
  ASSERT_FALSE(variation_name.empty());
  // an NLDM file of that text in a folder of its own fails the merge at its first template
  auto fails_at_template = [&](const std::string& subfolder, const std::string& text) {
    fs::path path = folder / subfolder / "nokit_gate.lib";
    fs::create_directories(path.parent_path());
    write(path, text);
    expect_error_at([&] { merged({path}, {files.variation}); }, path.string(), testfiles::line_of(text, "lu_table_template"),
                    "lu_table_template " + variation_name + " stands for another grid");
  };
  std::string taken = nldm;
  while (taken.find(nldm_name) != std::string::npos) taken.replace(taken.find(nldm_name), nldm_name.size(), variation_name);
  fails_at_template("renamed", taken);

  // a template under that name with the variation grid's index_1 and no index_2
  std::string slews = joined.child("lu_table_template", variation_name)->attribute("index_1")->values.at(0).text;
  std::string lacking = nldm;
  lacking.insert(lacking.find("  lu_table_template"), "  lu_table_template (\"" + variation_name +
                                                           "\") {\n    variable_1 : input_net_transition;\n"
                                                           "    variable_2 : total_output_net_capacitance;\n"
                                                           "    index_1 (\"" + slews + "\");\n  }\n");
  fails_at_template("without", lacking);

  Spoiled other = spoiled(files, "other_corner", "library = \"nokit_typical\"", "library = \"nokit_slow\"");
  expect_error_at([&] { merged({files.nldm}, {other.path}); }, other.path.string(), other.line("library = "),
                  "library nokit_slow is not the one of the NLDM files, nokit_typical");
}
