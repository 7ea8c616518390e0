#include <gtest/gtest.h>

#include <sys/wait.h>
#include <zlib.h>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "characterise/writer.h"
#include "kits/kit.h"
#include "liberty/model.h"
#include "nokit_bench.h"
#include "spice/deck_text.h"
#include "testfiles.h"

using namespace idelcalc;
using namespace idelcalc::characterise;
using namespace idelcalc::kits;
namespace fs = std::filesystem;

namespace {

std::string read(const fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

using testfiles::line_of;
using testfiles::replaced;

struct KitCase {
  std::string name;
  std::string text;
  std::string message;  // expected after "file:" or "file:line: "
  int line = 0;          // 0 where the error has no line
};

// each case must fail with the description's name, its line where one is known, and the words
void expect_kit_error(const KitCase& item) {
  auto folder = nokit::scratch("kit_" + item.name);
  fs::path path = folder / "nokit.toml";
  nokit::write(path, item.text);
  try {
    load_kit(path.string());
    ADD_FAILURE() << item.name << ": the description was read without error";
  } catch (const std::runtime_error& error) {
    std::string what = error.what();
    std::string prefix = path.string() + (item.line ? ":" + std::to_string(item.line) : std::string()) + ": ";
    EXPECT_EQ(what.rfind(prefix, 0), 0u) << item.name << ": " << what;
    EXPECT_NE(what.find(item.message), std::string::npos) << item.name << ": " << what;
  }
}

const std::string base = nokit::description("/nonexistent/model.json");

}  // namespace

// the kit description

TEST(KitReader, TheBaseDescriptionLoads) {
  auto folder = nokit::scratch("kit_base");
  nokit::write(folder / "nokit.toml", base);
  Kit kit = load_kit((folder / "nokit.toml").string());
  EXPECT_EQ(kit.name, "nokit");
  ASSERT_EQ(kit.corners.size(), 1u);
  EXPECT_DOUBLE_EQ(kit.corners[0].voltage, 1.8);
  EXPECT_EQ(kit.supplies.size(), 2u);
  EXPECT_EQ(kit.devices.size(), 2u);
}

TEST(KitReader, MissingFileFailsWithItsName) {
  try {
    load_kit("/nonexistent/nokit.toml");
    FAIL() << "a missing description was read";
  } catch (const std::runtime_error& error) {
    EXPECT_EQ(std::string(error.what()).rfind("/nonexistent/nokit.toml", 0), 0u) << error.what();
  }
}

TEST(KitReader, GarbledTextFailsAtItsLine) {
  std::string text = replaced(base, "library = \"nokit_cells\"", "library = nokit_cells");
  expect_kit_error({"garbled", text, "", line_of(text, "library = ")});
  text = replaced(base, "name = \"typical\"", "name = \"typical");
  expect_kit_error({"open_string", text, "", line_of(text, "name = \"typical")});
}

TEST(KitReader, MissingOrMistypedKeysFail) {
  expect_kit_error({"no_library", replaced(base, "library = \"nokit_cells\"\n", ""), "missing text 'library'", 0});
  expect_kit_error({"name_number", replaced(base, "name = \"nokit\"", "name = 3"), "'name' must be text", 0});
  expect_kit_error({"no_cells", replaced(base, "cells = [\"nokit_inv\", \"nokit_o21ai\"]", "cells = []"), "no 'cells'", 0});
  expect_kit_error({"cells_numbers", replaced(base, "\"nokit_inv\", \"nokit_o21ai\"", "1, 2"), "'cells' must be a list of text", 0});

  std::string text = replaced(base, "liberty = ", "# liberty = ");
  expect_kit_error({"no_liberty", text, "missing text 'liberty'", line_of(text, "[[corner]]")});
  text = replaced(base, "model = \"nokit_pmos\"\n", "");
  expect_kit_error({"no_model", text, "missing text 'model'", line_of(text, "[devices.pmos]")});
  text = replaced(base, "level = \"0\", ", "");
  expect_kit_error({"no_level", text, "missing text 'level'", line_of(text, "VSS = ")});
  text = replaced(base, "CELL_MODEL = \"/nonexistent/model.json\"", "CELL_MODEL = 1");
  expect_kit_error({"environment_number", text, "environment values must be text", line_of(text, "CELL_MODEL")});
  expect_kit_error({"no_supplies", replaced(replaced(base, "VDD = { level = \"vdd\", pg_type = \"primary_power\" }\n", ""),
                                            "VSS = { level = \"0\", pg_type = \"primary_ground\" }\n", ""),
                    "no [supplies]", 0});
  expect_kit_error({"no_corner", base.substr(0, base.find("[[corner]]")), "no [[corner]]", 0});
}

// a misspelt key was skipped before, and the kit ran without what it named
TEST(KitReader, UnknownKeysFailAtTheirLine) {
  std::string text = replaced(base, "cells = ", "cell = ");
  expect_kit_error({"top", text, "unknown key 'cell'", line_of(text, "cell = ")});
  text = replaced(base, "models = ", "model = ");
  expect_kit_error({"corner", text, "unknown key 'model'", line_of(text, "model = [")});
  text = replaced(base, "pg_type = \"primary_ground\"", "pgtype = \"primary_ground\"");
  expect_kit_error({"supply", text, "unknown key 'pgtype'", line_of(text, "VSS = ")});
  text = replaced(base, "channel = \"p\"", "chanel = \"p\"");
  expect_kit_error({"device", text, "unknown key 'chanel'", line_of(text, "chanel")});
}

// a garbled level stopped the run in std::stod without a file name before
TEST(KitReader, GarbledValuesFailAtTheirLine) {
  std::string text = replaced(base, "level = \"vdd\"", "level = \"1v8\"");
  expect_kit_error({"level", text, "level of VDD must be vdd or volts, not '1v8'", line_of(text, "VDD = ")});
  text = replaced(base, "level = \"0\"", "level = \"ground\"");
  expect_kit_error({"ground_level", text, "not 'ground'", line_of(text, "VSS = ")});
  text = replaced(base, "pg_type = \"primary_ground\"", "pg_type = \"ground\"");
  expect_kit_error({"pg_type", text, "unknown pg_type 'ground' of VSS", line_of(text, "VSS = ")});
  text = replaced(base, "channel = \"p\"", "channel = \"q\"");
  expect_kit_error({"channel", text, "channel must be n or p", line_of(text, "[devices.pmos]")});
  text = replaced(base, "pg_type = \"primary_ground\"", "pg_type = \"primary_power\"");
  expect_kit_error({"two_powers", text, "exactly one primary_power", 0});
  text = replaced(base, "netlist = \"", "netlist = \"$IDELCALC_NOKIT_UNSET/");
  expect_kit_error({"unset_variable", text, "$IDELCALC_NOKIT_UNSET is not set", 0});
}

TEST(KitReader, CellPrefixIsRequiredAndBeginsEveryCell) {
  expect_kit_error({"no_prefix", replaced(base, "cell_prefix = \"nokit_\"\n", ""), "missing text 'cell_prefix'", 0});
  expect_kit_error({"other_prefix", replaced(base, "cell_prefix = \"nokit_\"", "cell_prefix = \"nokit_o\""),
                    "cell nokit_inv does not begin with the cell_prefix nokit_o", 0});
}

// the method section

namespace {

const std::vector<std::string> method_keys = {
    "ramp_start",   "ramp_segments",       "longest_step", "edge_step",         "ramp_steps",
    "sharp_edge_steps", "least_step_divisor", "settle",     "settle_ramps",      "settle_at_last_load",
    "reruns",       "rerun_stop_factor",   "refinement_rounds", "miss_percent", "miss_floor",
    "logic_margin", "capacitance_margin",  "final_level_at", "operating_point"};

// the base description with one line of the method replaced
std::string method_line(const std::string& key, const std::string& line) {
  std::string text = base;
  auto at = text.find("\n" + key + " = ");
  if (at == std::string::npos) throw std::logic_error("no method key " + key);
  return text.replace(at + 1, text.find('\n', at + 1) - at - 1, line);
}

}  // namespace

TEST(KitReader, MethodIsReadWithItsUnits) {
  auto folder = nokit::scratch("kit_method");
  nokit::write(folder / "nokit.toml", base);
  const Method method = load_kit((folder / "nokit.toml").string()).method;
  EXPECT_EQ(method.ramp_start, 20e-12);
  EXPECT_EQ(method.ramp_segments, 10);
  EXPECT_EQ(method.longest_step, 50e-12);
  EXPECT_EQ(method.edge_step, 5e-12);
  EXPECT_EQ(method.ramp_steps, 10);
  EXPECT_EQ(method.sharp_edge_steps, 20);
  EXPECT_EQ(method.least_step_divisor, 50);
  EXPECT_EQ(method.settle, 1e-9);
  EXPECT_EQ(method.settle_ramps, 2);
  EXPECT_EQ(method.settle_at_last_load, 8e-9);
  EXPECT_EQ(method.reruns, 3);
  EXPECT_EQ(method.rerun_stop_factor, 4);
  EXPECT_EQ(method.refinement_rounds, 3);
  EXPECT_EQ(method.miss_percent, 2.5);
  EXPECT_EQ(method.miss_floor, 1e-12);
  EXPECT_EQ(method.logic_margin, 0.1);
  EXPECT_EQ(method.capacitance_margin, 0.1);
  EXPECT_EQ(method.final_level_at, 0.995);
  EXPECT_FALSE(method.gmin_operating_point);
}

// gmin takes every operating point of a cell deck straight to gmin stepping, and newton leaves
// ngspice's own order; the choice reaches the option line of the deck
TEST(KitReader, OperatingPointRouteReachesTheDeckOptions) {
  auto folder = nokit::scratch("kit_operating_point");
  nokit::write(folder / "nokit.toml", method_line("operating_point", "operating_point = \"gmin\""));
  const Kit gmin = load_kit((folder / "nokit.toml").string());
  EXPECT_TRUE(gmin.method.gmin_operating_point);
  EXPECT_EQ(idelcalc::spice::deck_options(gmin.method), " noopiter");

  nokit::write(folder / "nokit.toml", base);
  const Kit newton = load_kit((folder / "nokit.toml").string());
  EXPECT_EQ(idelcalc::spice::deck_options(newton.method), "");

  for (const char* line : {"operating_point = \"Gmin\"", "operating_point = \"\"", "operating_point = 1"}) {
    std::string text = method_line("operating_point", line);
    expect_kit_error({"garbled_operating_point", text, "method operating_point must be \"newton\" or \"gmin\"",
                      line_of(text, line)});
  }
}

TEST(KitReader, MissingMethodKeyFailsWithItsName) {
  for (const std::string& key : method_keys) {
    std::string text = base;
    auto at = text.find("\n" + key + " = ");
    ASSERT_NE(at, std::string::npos) << key;
    text.erase(at + 1, text.find('\n', at + 1) - at);
    expect_kit_error({"no_" + key, text, "[method] has no '" + key + "'", 0});
  }
  std::string text = base;
  text.erase(text.find("[method]"), text.find("[[corner]]") - text.find("[method]"));
  expect_kit_error({"no_method", text, "no [method]", 0});
}

TEST(KitReader, GarbledMethodValueFailsAtItsLine) {
  struct Garbled {
    std::string key;
    std::string line;
    std::string words;
  };
  for (const Garbled& item : std::vector<Garbled>{
           {"longest_step", "longest_step = \"50qs\"", "method longest_step: '50qs' is not a time, such as 40ps"},
           {"settle", "settle = \"1\"", "method settle: '1' is not a time"},
           {"edge_step", "edge_step = 5e-12", "method edge_step must be a time with its unit"},
           {"miss_floor", "miss_floor = \"1pF\"", "'1pF' is not a time"},
           {"reruns", "reruns = 2.5", "method reruns must be a whole number"},
           {"ramp_segments", "ramp_segments = \"10\"", "method ramp_segments must be a whole number"},
           {"miss_percent", "miss_percent = \"2.5\"", "method miss_percent must be a plain number"},
           {"final_level_at", "final_level_at = true", "method final_level_at must be a plain number"},
           {"settle_ramps", "settle_ramp = 2", "unknown key 'settle_ramp'"},
       }) {
    std::string text = method_line(item.key, item.line);
    expect_kit_error({"garbled_" + item.key, text, item.words, line_of(text, item.line)});
  }
}

// each limit just past, and just inside where the limit is allowed
TEST(KitReader, MethodValuesPastTheirLimitsFail) {
  struct Limit {
    std::string key;
    std::string line;
    std::string words;
  };
  for (const Limit& item : std::vector<Limit>{
           {"ramp_start", "ramp_start = \"0ps\"", "must be above zero, not 0ps"},
           {"longest_step", "longest_step = \"-1ps\"", "must be above zero"},
           {"ramp_segments", "ramp_segments = 0", "must be a whole number of at least 1, not 0"},
           {"least_step_divisor", "least_step_divisor = 0", "must be a whole number of at least 1, not 0"},
           {"reruns", "reruns = -1", "must be a whole number of at least 0, not -1"},
           {"refinement_rounds", "refinement_rounds = -1", "must be a whole number of at least 0, not -1"},
           {"rerun_stop_factor", "rerun_stop_factor = 1", "must be above 1, not 1"},
           {"settle_ramps", "settle_ramps = 0", "must be above 0, not 0"},
           {"miss_percent", "miss_percent = 0", "must be above 0, not 0"},
           {"logic_margin", "logic_margin = 0.5", "must be above 0 and below 0.5, not 0.5"},
           {"capacitance_margin", "capacitance_margin = 0", "must be above 0 and below 0.5, not 0"},
           {"final_level_at", "final_level_at = 1.001", "must be above 0 and at most 1, not 1.001"},
           {"final_level_at", "final_level_at = 0", "must be above 0 and at most 1, not 0"},
       }) {
    std::string text = method_line(item.key, item.line);
    expect_kit_error({"limit_" + item.key, text, "method " + item.key + " " + item.words, line_of(text, item.line)});
  }

  auto folder = nokit::scratch("kit_method_inside");
  std::string text = method_line("reruns", "reruns = 0");
  text = replaced(text, "refinement_rounds = 3", "refinement_rounds = 0");
  text = replaced(text, "final_level_at = 0.995", "final_level_at = 1");
  text = replaced(text, "rerun_stop_factor = 4", "rerun_stop_factor = 1.001");
  text = replaced(text, "logic_margin = 0.1", "logic_margin = 0.499");
  nokit::write(folder / "nokit.toml", text);
  const Method method = load_kit((folder / "nokit.toml").string()).method;
  EXPECT_EQ(method.reruns, 0);
  EXPECT_EQ(method.refinement_rounds, 0);
  EXPECT_EQ(method.final_level_at, 1);
  EXPECT_EQ(method.rerun_stop_factor, 1.001);
  EXPECT_EQ(method.logic_margin, 0.499);
}

// the kit folder that chain cases name their kit from

TEST(KitFolder, ListsTheDescriptionsByFileName) {
  KitFolder folder = read_kit_folder(nokit::source + "/kits");
  EXPECT_EQ(folder.folder, nokit::source + "/kits");
  EXPECT_EQ(folder.names(), "sg13g2, sky130");
  const KitNames* sky130 = folder.find("sky130");
  ASSERT_NE(sky130, nullptr);
  EXPECT_EQ(sky130->library, "sky130_fd_sc_hd");
  EXPECT_EQ(sky130->cell_prefix, "sky130_fd_sc_hd__");
  EXPECT_EQ(sky130->description_file, nokit::source + "/kits/sky130.toml");
  const KitNames* sg13g2 = folder.find("sg13g2");
  ASSERT_NE(sg13g2, nullptr);
  EXPECT_EQ(sg13g2->library, "sg13g2_stdcell");
  EXPECT_EQ(sg13g2->cell_prefix, "sg13g2_");
  EXPECT_EQ(folder.find("nokit"), nullptr);
}

TEST(KitFolder, EmptyMissingDoubledOrGarbledFails) {
  auto expect_fails = [](const fs::path& folder, const std::string& prefix, const std::string& words) {
    try {
      read_kit_folder(folder.string());
      ADD_FAILURE() << folder << " was read";
    } catch (const std::runtime_error& error) {
      std::string what = error.what();
      EXPECT_EQ(what.rfind(prefix, 0), 0u) << what;
      EXPECT_NE(what.find(words), std::string::npos) << what;
    }
  };
  auto folder = nokit::scratch("kit_folder");
  expect_fails(folder, folder.string() + ": ", "no kit description (*.toml)");
  expect_fails(folder / "absent", (folder / "absent").string() + ": ", "cannot read the kit folder");

  nokit::write(folder / "a.toml", base);
  nokit::write(folder / "b.toml", base);
  expect_fails(folder, (folder / "b.toml").string() + ": ",
               "kit nokit is also described by " + (folder / "a.toml").string());

  std::string text = replaced(base, "cell_prefix = \"nokit_\"", "cell_prefix = nokit_");
  nokit::write(folder / "b.toml", text);
  expect_fails(folder, (folder / "b.toml").string() + ":" + std::to_string(line_of(text, "cell_prefix")) + ": ", "");
  nokit::write(folder / "b.toml", replaced(base, "cell_prefix = \"nokit_\"\n", ""));
  expect_fails(folder, (folder / "b.toml").string() + ": ", "missing text 'cell_prefix'");
}

TEST(KitReader, CornerFaultsNameTheCorner) {
  std::string corner = base.substr(base.find("[[corner]]"));
  std::string text = base + "\n" + corner;
  int second = 1 + static_cast<int>(std::count(text.begin(), text.begin() + text.rfind("[[corner]]"), '\n'));
  expect_kit_error({"twice", text, "corner typical is given twice", second});

  auto folder = nokit::scratch("kit_corner");
  nokit::write(folder / "nokit.toml", base);
  Kit kit = load_kit((folder / "nokit.toml").string());
  try {
    kit.corner("nokit_fast");
    FAIL() << "an unknown corner was found";
  } catch (const std::runtime_error& error) {
    EXPECT_EQ(std::string(error.what()), (folder / "nokit.toml").string() + ": kit nokit has no corner nokit_fast, its corners are typical");
  }

  nokit::write(folder / "missing.toml", replaced(base, "/nokit.lib\"", "/absent.lib\""));
  try {
    load_kit((folder / "missing.toml").string());
    FAIL() << "a missing Liberty file was read";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find(nokit::cases + "/absent.lib"), std::string::npos) << error.what();
  }
}

// a corner of several Liberty files, one of them gzipped

namespace {

// nokit.lib with its header and only the named cell
std::string library_with(const std::string& cell, const std::string& header_change = "") {
  liberty::Group library = liberty::read_file(nokit::cases + "/nokit.lib");
  std::vector<liberty::Group> kept;
  for (const auto& group : library.groups)
    if (group.type != "cell" || group.name() == cell) kept.push_back(group);
  library.groups = kept;
  if (!header_change.empty()) library.set("slew_derate_from_library", header_change, false);
  std::ostringstream text;
  liberty::write(text, library);
  return text.str();
}

void write_gzipped(const fs::path& path, const std::string& text) {
  gzFile file = gzopen(path.c_str(), "wb");
  ASSERT_NE(file, nullptr);
  ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
  ASSERT_EQ(gzclose(file), Z_OK);
}

// the base description with its corner on the given files
std::string on_files(const std::vector<fs::path>& files) {
  std::string list;
  for (const auto& file : files) list += (list.empty() ? "\"" : ", \"") + file.string() + "\"";
  return replaced(base, "liberty = \"" + nokit::cases + "/nokit.lib\"", "liberty = [" + list + "]");
}

}  // namespace

TEST(KitReader, CornerOfTwoFilesOneGzipped) {
  auto folder = nokit::scratch("kit_two_files");
  nokit::write(folder / "inv.lib", library_with("nokit_inv"));
  write_gzipped(folder / "o21ai.lib.gz", library_with("nokit_o21ai"));
  nokit::write(folder / "nokit.toml", on_files({folder / "inv.lib", folder / "o21ai.lib.gz"}));
  Kit kit = load_kit((folder / "nokit.toml").string());

  nokit::write(folder / "single.toml", base);
  Kit single = load_kit((folder / "single.toml").string());
  const Corner& corner = kit.corners.at(0);
  ASSERT_EQ(corner.liberty_paths.size(), 2u);
  EXPECT_EQ(corner.library_name, single.corners.at(0).library_name);
  EXPECT_EQ(corner.time_unit, single.corners.at(0).time_unit);
  EXPECT_EQ(corner.thresholds.slew_derate, single.corners.at(0).thresholds.slew_derate);
  for (auto [cell, input] : {std::pair<std::string, std::string>{"nokit_inv", "A"}, {"nokit_o21ai", "B1"}}) {
    Grid grid = kit_grid(corner, cell, input, "Y");
    Grid expected = kit_grid(single.corners.at(0), cell, input, "Y");
    EXPECT_EQ(grid.slews, expected.slews) << cell;
    EXPECT_EQ(grid.loads, expected.loads) << cell;
  }
  EXPECT_THROW(kit_grid(corner, "nokit_nand", "A", "Y"), std::runtime_error);
}

TEST(KitReader, CornerFilesMustAgreeAndHoldACellOnce) {
  auto folder = nokit::scratch("kit_files_disagree");
  nokit::write(folder / "inv.lib", library_with("nokit_inv"));
  write_gzipped(folder / "o21ai.lib.gz", library_with("nokit_o21ai", "0.5"));
  nokit::write(folder / "nokit.toml", on_files({folder / "inv.lib", folder / "o21ai.lib.gz"}));
  try {
    load_kit((folder / "nokit.toml").string());
    FAIL() << "files of unequal headers made one corner";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(error.where().file, (folder / "o21ai.lib.gz").string()) << error.what();
    EXPECT_NE(std::string(error.what()).find("differ from those of " + (folder / "inv.lib").string()),
              std::string::npos)
        << error.what();
  }

  write_gzipped(folder / "both.lib.gz", library_with("nokit_inv"));
  nokit::write(folder / "twice.toml", on_files({folder / "inv.lib", folder / "both.lib.gz"}));
  Kit kit = load_kit((folder / "twice.toml").string());
  try {
    kit_grid(kit.corners.at(0), "nokit_inv", "A", "Y");
    FAIL() << "a cell of two files gave a grid";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("cell nokit_inv is also in " + (folder / "inv.lib").string()),
              std::string::npos)
        << error.what();
  }

  std::string empty = replaced(base, "liberty = \"" + nokit::cases + "/nokit.lib\"", "liberty = []");
  expect_kit_error({"no_files", empty, "'liberty' names no file", line_of(empty, "[[corner]]")});
  std::string number = replaced(base, "liberty = \"" + nokit::cases + "/nokit.lib\"", "liberty = 3");
  expect_kit_error({"liberty_number", number, "'liberty' must be text or a list of text", line_of(number, "[[corner]]")});
}

// merge

namespace {

std::string cell_file(const std::string& cell, const std::string& header = "time_unit : \"1ns\";",
                      const std::string& index = "1, 2") {
  return "library (nokit_typical) {\n"
         "  " + header + "\n"
         "  capacitive_load_unit (1, pf);\n"
         "  lu_table_template (delay_template_2x2) {\n"
         "    variable_1 : input_net_transition;\n"
         "    variable_2 : total_output_net_capacitance;\n"
         "    index_1 (\"" + index + "\");\n"
         "    index_2 (\"1, 2\");\n"
         "  }\n"
         "  cell (" + cell + ") {\n"
         "    area : 1.5;\n"
         "  }\n"
         "}\n";
}

struct MergeRun {
  int status = 0;
  std::string log;
};

// idelcalc merge on files written to the folder; an empty text names a file that is not written
MergeRun merge(const fs::path& folder, const std::vector<std::pair<std::string, std::string>>& files) {
  std::string command = std::string(IDELCALC_BINARY) + " merge --out " + (folder / "merged/nokit.lib").string();
  for (const auto& [name, text] : files) {
    if (!text.empty()) nokit::write(folder / name, text);
    command += " " + (folder / name).string();
  }
  command += " > " + (folder / "log").string() + " 2>&1";
  int status = std::system(command.c_str());
  MergeRun run;
  run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  run.log = read(folder / "log");
  return run;
}

}  // namespace

TEST(Merge, CellsOfTwoFilesJoinUnderOneHeader) {
  auto folder = nokit::scratch("merge_join");
  auto run = merge(folder, {{"nokit_nand.lib", cell_file("nokit_nand")}, {"nokit_inv.lib", cell_file("nokit_inv")}});
  ASSERT_EQ(run.status, 0) << run.log;
  liberty::Group merged = liberty::read_file((folder / "merged/nokit.lib").string());
  auto cells = merged.children("cell");
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_EQ(cells[0]->name(), "nokit_inv");
  EXPECT_EQ(cells[1]->name(), "nokit_nand");
  EXPECT_EQ(merged.children("lu_table_template").size(), 1u);
}

TEST(Merge, MissingOrGarbledFileFailsWithItsName) {
  auto folder = nokit::scratch("merge_missing");
  auto run = merge(folder, {{"nokit_inv.lib", cell_file("nokit_inv")}, {"absent.lib", ""}});
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.log.find((folder / "absent.lib").string() + ":"), std::string::npos) << run.log;
  EXPECT_FALSE(fs::exists(folder / "merged/nokit.lib"));

  std::string garbled = replaced(cell_file("nokit_nand"), "area : 1.5;", "area : 1.5 {");
  run = merge(folder, {{"nokit_inv.lib", cell_file("nokit_inv")}, {"garbled.lib", garbled}});
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.log.find((folder / "garbled.lib").string() + ":"), std::string::npos) << run.log;
}

TEST(Merge, CellInTwoFilesNamesBoth) {
  auto folder = nokit::scratch("merge_twice");
  auto run = merge(folder, {{"first.lib", cell_file("nokit_inv")}, {"second.lib", cell_file("nokit_inv")}});
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.log.find((folder / "second.lib").string() + ": cell nokit_inv is also in " +
                         (folder / "first.lib").string()),
            std::string::npos)
      << run.log;
}

TEST(Merge, UnequalHeadersFailInEitherOrder) {
  auto folder = nokit::scratch("merge_header");
  std::string other = cell_file("nokit_nand", "time_unit : \"1ps\";");
  auto run = merge(folder, {{"nokit_inv.lib", cell_file("nokit_inv")}, {"nokit_nand.lib", other}});
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.log.find((folder / "nokit_nand.lib").string() + ": header differs from " +
                         (folder / "nokit_inv.lib").string()),
            std::string::npos)
      << run.log;
  run = merge(folder, {{"nokit_nand.lib", other}, {"nokit_inv.lib", cell_file("nokit_inv")}});
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.log.find((folder / "nokit_inv.lib").string() + ": header differs from " +
                         (folder / "nokit_nand.lib").string()),
            std::string::npos)
      << run.log;
}

// a file without a cell and two templates of one name that differ were both taken silently before
TEST(Merge, FileWithoutCellAndUnequalTemplatesFail) {
  auto folder = nokit::scratch("merge_empty");
  std::string empty = replaced(cell_file("nokit_nand"), "  cell (nokit_nand) {\n    area : 1.5;\n  }\n", "");
  auto run = merge(folder, {{"nokit_inv.lib", cell_file("nokit_inv")}, {"empty.lib", empty}});
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.log.find((folder / "empty.lib").string() + ": holds no cell"), std::string::npos) << run.log;

  std::string other = cell_file("nokit_nand", "time_unit : \"1ns\";", "1, 3");
  run = merge(folder, {{"nokit_inv.lib", cell_file("nokit_inv")}, {"nokit_nand.lib", other}});
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.log.find((folder / "nokit_nand.lib").string() + ": lu_table_template delay_template_2x2 differs from "
                         "the one in " + (folder / "nokit_inv.lib").string()),
            std::string::npos)
      << run.log;
}
