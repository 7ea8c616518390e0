#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <random>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <unistd.h>
#include <zlib.h>

#include "liberty/model.h"

namespace liberty = idelcalc::liberty;

namespace {

std::string case_path(const std::string& name) {
  return std::string(IDELCALC_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set; set it to the folder that holds the kits");
  return root;
}

std::string slurp(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string written(const liberty::Group& group) {
  std::ostringstream out;
  liberty::write(out, group);
  return out.str();
}

void expect_same_tree(const liberty::Group& a, const liberty::Group& b) {
  EXPECT_EQ(a.type, b.type);
  EXPECT_EQ(a.names, b.names) << a.type;
  ASSERT_EQ(a.attributes.size(), b.attributes.size()) << a.type << " " << a.name();
  for (std::size_t i = 0; i < a.attributes.size(); ++i) {
    const liberty::Attribute& x = a.attributes[i];
    const liberty::Attribute& y = b.attributes[i];
    EXPECT_EQ(x.name, y.name);
    EXPECT_EQ(x.complex, y.complex) << x.name;
    ASSERT_EQ(x.values.size(), y.values.size()) << x.name;
    for (std::size_t k = 0; k < x.values.size(); ++k) {
      EXPECT_EQ(x.values[k].text, y.values[k].text) << x.name;
      EXPECT_EQ(x.values[k].quoted, y.values[k].quoted) << x.name;
    }
  }
  ASSERT_EQ(a.groups.size(), b.groups.size()) << a.type << " " << a.name();
  for (std::size_t i = 0; i < a.groups.size(); ++i)
    expect_same_tree(a.groups[i], b.groups[i]);
}

// the error must name the file and the line, in what() and in where()
void expect_error(const std::string& name, int line, const std::string& words) {
  std::string path = case_path(name);
  try {
    liberty::read_file(path);
    ADD_FAILURE() << name << " was read without error";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(error.where().file, path);
    EXPECT_EQ(error.where().line, line) << error.what();
    std::string prefix = path + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(std::string(error.what()).rfind(prefix, 0), 0u) << error.what();
    EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
  }
}

const liberty::Group& must_child(const liberty::Group& group, const std::string& type,
                                 const std::string& name) {
  const liberty::Group* found = group.child(type, name);
  if (!found)
    throw std::runtime_error("no " + type + " (" + name + ") in " + group.type + " " + group.name());
  return *found;
}

// text as gzip writes it, in one member or split into two
std::string gzipped(const std::string& text, bool two_members = false) {
  std::string packed;
  auto member = [&](const std::string& part) {
    uLong bound = compressBound(part.size()) + 32;
    std::string out(bound, '\0');
    z_stream stream{};
    deflateInit2(&stream, 6, Z_DEFLATED, 16 + MAX_WBITS, 8, Z_DEFAULT_STRATEGY);
    stream.next_in = reinterpret_cast<Bytef*>(const_cast<char*>(part.data()));
    stream.avail_in = part.size();
    stream.next_out = reinterpret_cast<Bytef*>(out.data());
    stream.avail_out = out.size();
    deflate(&stream, Z_FINISH);
    out.resize(out.size() - stream.avail_out);
    deflateEnd(&stream);
    packed += out;
  };
  if (!two_members) {
    member(text);
    return packed;
  }
  member(text.substr(0, text.size() / 2));
  member(text.substr(text.size() / 2));
  return packed;
}

std::string scratch_file(const std::string& name, const std::string& bytes) {
  std::string path = testing::TempDir() + "liberty_" + std::to_string(::getpid()) + "_" + name;
  std::ofstream(path, std::ios::binary) << bytes;
  return path;
}

}  // namespace

TEST(LibertyRead, SmallLibraryTree) {
  liberty::Group library = liberty::read_file(case_path("small.lib"));
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.name(), "nokit_tt_1p80v_25c");
  EXPECT_EQ(library.where.line, 3);
  EXPECT_EQ(library.text("delay_model"), "table_lookup");
  EXPECT_EQ(library.text("time_unit"), "1ns");
  EXPECT_TRUE(library.attribute("time_unit")->values[0].quoted);
  EXPECT_FALSE(library.attribute("delay_model")->values[0].quoted);
  EXPECT_EQ(library.text("missing", "none"), "none");
  EXPECT_EQ(library.number("nom_voltage"), 1.8);
  EXPECT_EQ(library.number("nom_temperature"), -40.0);
  EXPECT_EQ(library.number("default_max_transition"), 1.0e-3);
  EXPECT_EQ(library.attribute("default_max_transition")->where.line, 11);
  EXPECT_FALSE(library.number("missing").has_value());

  const liberty::Attribute* unit = library.attribute("capacitive_load_unit");
  ASSERT_NE(unit, nullptr);
  EXPECT_TRUE(unit->complex);
  ASSERT_EQ(unit->values.size(), 2u);
  EXPECT_EQ(unit->values[0].text, "1");
  EXPECT_EQ(unit->values[1].text, "pf");
  EXPECT_FALSE(unit->values[1].is_number());
  EXPECT_EQ(library.attributes_named("define").size(), 1u);

  const liberty::Group& table = must_child(library, "lu_table_template", "delay_2x3");
  EXPECT_EQ(liberty::number_list(table.attribute("index_2")->values[0], table.where),
            (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(table.attribute("index_2")->where.line, 16);

  const liberty::Group& cell = must_child(library, "cell", "nokit_nand2_1");
  EXPECT_EQ(cell.where.line, 19);
  EXPECT_EQ(cell.number("area"), 3.75);
  EXPECT_EQ(cell.children("pin").size(), 3u);
  EXPECT_EQ(cell.children("leakage_power")[0]->text("when"), "A & !B");
  EXPECT_EQ(must_child(cell, "pin", "B").number("capacitance"), 1.5e-3);
  EXPECT_EQ(must_child(cell, "pin", "B").text("direction"), "input");

  const liberty::Group& pin = must_child(cell, "pin", "Y");
  EXPECT_EQ(pin.where.line, 34);
  EXPECT_EQ(pin.text("function"), "!(A & B)");
  const liberty::Group* timing = pin.children("timing").at(0);
  const liberty::Group& fall = must_child(*timing, "cell_fall", "delay_2x3");
  const liberty::Attribute* values = fall.attribute("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(values->where.line, 43);
  std::vector<std::vector<double>> rows = liberty::table_values(*values);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0], (std::vector<double>{0.0123297, 0.02, -0.07}));
  EXPECT_EQ(rows[1], (std::vector<double>{1e-05, 0.5, -72.666}));

  const liberty::Group& rise = must_child(*timing, "cell_rise", "scalar");
  EXPECT_EQ(liberty::table_values(*rise.attribute("values")),
            (std::vector<std::vector<double>>{{1.5}}));

  const liberty::Group& bus = must_child(must_child(library, "cell", "nokit_reg_4"), "bus", "D");
  EXPECT_EQ(must_child(bus, "pin", "D[3:0]").where.line, 56);
}

TEST(LibertyRead, WindowsLineEndingsGiveTheSameTree) {
  std::string text = slurp(case_path("small.lib"));
  std::string crlf;
  for (char c : text) {
    if (c == '\n')
      crlf += '\r';
    crlf += c;
  }
  expect_same_tree(liberty::read_text(text, "small.lib"), liberty::read_text(crlf, "small.lib"));
}

TEST(LibertyRead, TextAndFileGiveTheSameTree) {
  std::string path = case_path("small.lib");
  liberty::Group from_file = liberty::read_file(path);
  liberty::Group from_text = liberty::read_text(slurp(path), "small.lib");
  expect_same_tree(from_file, from_text);
  EXPECT_EQ(from_text.where.file, "small.lib");
  EXPECT_EQ(from_file.where.file, path);
}

// a gzipped file is recognised by its first bytes, whatever its name
TEST(LibertyRead, GzippedFileGivesTheSameTree) {
  std::string text = slurp(case_path("small.lib"));
  liberty::Group plain = liberty::read_file(case_path("small.lib"));
  for (bool two_members : {false, true}) {
    std::string path = scratch_file(two_members ? "two.lib" : "one.lib.gz", gzipped(text, two_members));
    expect_same_tree(plain, liberty::read_file(path));
  }
}

TEST(LibertyGarbled, CutOrDamagedGzipFailsWithItsName) {
  std::string packed = gzipped(slurp(case_path("small.lib")));
  std::string cut = scratch_file("cut.lib.gz", packed.substr(0, packed.size() / 2));
  std::string damaged = packed;
  for (std::size_t at = 12; at < 40 && at < damaged.size(); ++at) damaged[at] = static_cast<char>(~damaged[at]);
  std::string bad = scratch_file("damaged.lib.gz", damaged);
  for (const std::string& path : {cut, bad}) {
    try {
      liberty::read_file(path);
      ADD_FAILURE() << path << " was read without error";
    } catch (const liberty::Error& error) {
      EXPECT_EQ(error.where().file, path);
      EXPECT_EQ(std::string(error.what()).rfind(path + ":", 0), 0u) << error.what();
    }
  }
}

// a gzipped file whose text is garbled fails at its line as the plain file does
TEST(LibertyGarbled, GzippedTextFailsAtItsLine) {
  std::string path = scratch_file("brace.lib.gz", gzipped(slurp(case_path("missing_brace.lib"))));
  try {
    liberty::read_file(path);
    ADD_FAILURE() << "garbled gzip text was read";
  } catch (const liberty::Error& error) {
    try {
      liberty::read_file(case_path("missing_brace.lib"));
    } catch (const liberty::Error& plain) {
      EXPECT_EQ(error.where().line, plain.where().line) << error.what();
    }
  }
}

TEST(LibertyRead, ThreadsEachParseTheirOwnFile) {
  std::string text = slurp(case_path("small.lib"));
  liberty::Group expected = liberty::read_text(text, "small.lib");
  std::vector<liberty::Group> results(4);
  std::vector<std::thread> threads;
  for (std::size_t i = 0; i < results.size(); ++i)
    threads.emplace_back([&, i] {
      for (int round = 0; round < 50; ++round)
        results[i] = liberty::read_text(text, "small.lib");
    });
  for (std::thread& thread : threads)
    thread.join();
  for (const liberty::Group& result : results)
    expect_same_tree(expected, result);
}

TEST(LibertyWrite, RoundTripKeepsTheTree) {
  liberty::Group library = liberty::read_file(case_path("small.lib"));
  std::string text = written(library);
  liberty::Group again = liberty::read_text(text, "written.lib");
  expect_same_tree(library, again);
  EXPECT_EQ(written(again), text);
}

TEST(LibertyWrite, LayoutOfAttributesAndRows) {
  liberty::Group library;
  library.type = "library";
  library.names = {"nokit"};
  library.set("delay_model", "table_lookup", false);
  library.set("time_unit", "1ns", true);
  library.set("nom_voltage", 1.8);
  library.add_complex("capacitive_load_unit", {{"1.0", false}, {"pf", false}});
  liberty::Group& cell = library.add_group("cell", {"nokit_inv_1"});
  cell.set("area", 11.2608);
  liberty::Group& table = cell.add_group("cell_fall", {"delay_2x2"});
  table.add_complex("index_1", {{"0.01, 0.1", true}});
  table.add_complex("values", {{"0.0123297, -72.666", true}, {"1e-05, 2", true}});

  std::string expected =
      "library (\"nokit\") {\n"
      "  delay_model : table_lookup;\n"
      "  time_unit : \"1ns\";\n"
      "  nom_voltage : 1.8;\n"
      "  capacitive_load_unit (1.0, pf);\n"
      "  cell (\"nokit_inv_1\") {\n"
      "    area : 11.2608;\n"
      "    cell_fall (\"delay_2x2\") {\n"
      "      index_1 (\"0.01, 0.1\");\n"
      "      values (\"0.0123297, -72.666\", \\\n"
      "        \"1e-05, 2\");\n"
      "    }\n"
      "  }\n"
      "}\n";
  EXPECT_EQ(written(library), expected);

  library.set("nom_voltage", 1.2);
  EXPECT_EQ(library.attributes_named("nom_voltage").size(), 1u);
  EXPECT_EQ(library.text("nom_voltage"), "1.2");
  EXPECT_NE(library.child("cell", "nokit_inv_1"), nullptr);
  EXPECT_EQ(library.child("cell", "nokit_inv_2"), nullptr);
}

TEST(LibertyWrite, FileIsReplacedWholeAndReadsBack) {
  std::filesystem::path folder =
      std::filesystem::temp_directory_path() / ("liberty_write_" + std::to_string(::getpid()));
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  std::string path = (folder / "out.lib").string();
  {
    std::ofstream old(path);
    old << "old contents that are not liberty\n";
  }

  liberty::Group library = liberty::read_file(case_path("small.lib"));
  liberty::write_file(path, library);
  expect_same_tree(library, liberty::read_file(path));
  EXPECT_EQ(std::distance(std::filesystem::directory_iterator(folder),
                          std::filesystem::directory_iterator()),
            1);

  EXPECT_THROW(liberty::write_file((folder / "no_such_folder" / "out.lib").string(), library),
               liberty::Error);
  std::filesystem::remove_all(folder);
}

TEST(LibertyNumbers, NumberListSplitsQuotedText) {
  liberty::Location where{"hand.lib", 7};
  EXPECT_EQ(liberty::number_list({"0.1, 0.2, 0.3", true}, where),
            (std::vector<double>{0.1, 0.2, 0.3}));
  EXPECT_EQ(liberty::number_list({" -0.07,1.0e-3 ,\t1e-05 ", true}, where),
            (std::vector<double>{-0.07, 1.0e-3, 1e-05}));
  EXPECT_EQ(liberty::number_list({"+2.5", true}, where), (std::vector<double>{2.5}));
}

TEST(LibertyNumbers, NumberListRejectsGarbledEntries) {
  liberty::Location where{"hand.lib", 7};
  for (std::string text : {"0.1, 0.2x, 0.3", "0.1, , 0.3", "0.1, 0.2,", "", "1ns", "nan", "0.1 0.2",
                           "+-1", "1e999"}) {
    try {
      liberty::number_list({text, true}, where);
      ADD_FAILURE() << "accepted '" << text << "'";
    } catch (const liberty::Error& error) {
      EXPECT_EQ(error.where().line, 7);
      EXPECT_EQ(std::string(error.what()).rfind("hand.lib:7: ", 0), 0u) << error.what();
    }
  }
  try {
    liberty::number_list({"0.1, 0.2x, 0.3", true}, where);
    ADD_FAILURE() << "accepted '0.2x'";
  } catch (const liberty::Error& error) {
    EXPECT_NE(std::string(error.what()).find("'0.2x'"), std::string::npos) << error.what();
  }
}

TEST(LibertyNumbers, TableValuesRowsAndScalar) {
  liberty::Attribute values{"values", true, {{"1, 2, 3", true}, {"4, 5, 6", true}}, {"hand.lib", 3}};
  EXPECT_EQ(liberty::table_values(values),
            (std::vector<std::vector<double>>{{1, 2, 3}, {4, 5, 6}}));
  liberty::Attribute scalar{"values", true, {{"1.5", true}}, {"hand.lib", 4}};
  EXPECT_EQ(liberty::table_values(scalar), (std::vector<std::vector<double>>{{1.5}}));
}

TEST(LibertyNumbers, TableValuesRejectsUnequalRowsAndEmpty) {
  liberty::Attribute unequal{"values", true, {{"1, 2, 3", true}, {"4, 5", true}}, {"hand.lib", 3}};
  try {
    liberty::table_values(unequal);
    ADD_FAILURE() << "unequal rows accepted";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(std::string(error.what()).rfind("hand.lib:3: ", 0), 0u) << error.what();
  }
  liberty::Attribute empty{"values", true, {}, {"hand.lib", 5}};
  EXPECT_THROW(liberty::table_values(empty), liberty::Error);
  liberty::Attribute garbled{"values", true, {{"1, 2", true}, {"3, x", true}}, {"hand.lib", 6}};
  EXPECT_THROW(liberty::table_values(garbled), liberty::Error);
}

TEST(LibertyNumbers, TablesInGarbledFilesFailAtTheirLine) {
  liberty::Group unequal = liberty::read_file(case_path("unequal_rows.lib"));
  const liberty::Group* table =
      unequal.groups[0].child("pin", "Y")->children("timing")[0]->children("cell_fall")[0];
  try {
    liberty::table_values(*table->attribute("values"));
    ADD_FAILURE() << "unequal rows accepted";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(error.where().line, 7) << error.what();
  }

  liberty::Group bad = liberty::read_file(case_path("bad_index.lib"));
  const liberty::Attribute* index =
      bad.groups[0].child("pin", "Y")->children("timing")[0]->children("cell_fall")[0]->attribute("index_1");
  try {
    liberty::number_list(index->values[0], index->where);
    ADD_FAILURE() << "bad index accepted";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(error.where().line, 7) << error.what();
    EXPECT_NE(std::string(error.what()).find("0.2x"), std::string::npos) << error.what();
  }

  liberty::Group area = liberty::read_file(case_path("area_not_number.lib"));
  try {
    area.groups[0].number("area");
    ADD_FAILURE() << "area 'big' accepted";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(error.where().line, 3) << error.what();
  }
}

TEST(LibertyNumbers, FormatNumberIsShortAndRoundTrips) {
  EXPECT_EQ(liberty::format_number(0.0123297), "0.0123297");
  EXPECT_EQ(liberty::format_number(-72.666), "-72.666");
  EXPECT_EQ(liberty::format_number(1e-05), "1e-05");
  EXPECT_EQ(liberty::format_number(11.2608), "11.2608");
  EXPECT_EQ(liberty::format_number(1.8), "1.8");
  EXPECT_EQ(liberty::format_number(25), "25");
  for (double value : {1.0 / 3.0, 0.1 + 0.2, -1.23456789e-12, 6.02214076e23, 1.5000000000}) {
    std::string text = liberty::format_number(value);
    EXPECT_EQ((liberty::Value{text, false}.number()), value) << text;
  }
  EXPECT_THROW(liberty::format_number(std::numeric_limits<double>::quiet_NaN()), liberty::Error);
}

TEST(LibertyGarbled, MissingClosingBraceAtEndOfFile) {
  expect_error("missing_brace.lib", 4, "group library (nokit) opened at line 1 is not closed");
}

TEST(LibertyGarbled, MissingInnerBraceIsFoundAtEndOfFile) {
  expect_error("missing_inner_brace.lib", 8, "opened at line 1 is not closed");
}

TEST(LibertyGarbled, StrayBraceAfterTheEnd) {
  expect_error("stray_brace_after_end.lib", 6, "unexpected '}'");
}

TEST(LibertyGarbled, StrayBraceInsideClosesTheLibraryEarly) {
  expect_error("stray_brace_inside.lib", 6, "closed at line 5");
}

TEST(LibertyGarbled, UnterminatedString) {
  expect_error("unterminated_string.lib", 4, "unterminated string");
}

TEST(LibertyGarbled, UnterminatedComment) {
  expect_error("unterminated_comment.lib", 2, "unterminated comment");
}

TEST(LibertyGarbled, MissingValueAfterColon) {
  expect_error("missing_value.lib", 3, "missing value for attribute area");
  expect_error("missing_value_at_line_end.lib", 4, "missing value for attribute area");
}

TEST(LibertyGarbled, StrayCharacter) {
  expect_error("stray_character.lib", 4, "stray character '@'");
}

TEST(LibertyGarbled, NoGroupAtAll) {
  expect_error("no_group.lib", 1, "no library group");
}

TEST(LibertyGarbled, MissingFileFailsAtLineZero) {
  std::string path = case_path("no_such_file.lib");
  try {
    liberty::read_file(path);
    ADD_FAILURE() << "missing file read without error";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(error.where().file, path);
    EXPECT_EQ(error.where().line, 0);
    EXPECT_EQ(std::string(error.what()).rfind(path + ":0: ", 0), 0u) << error.what();
  }
  EXPECT_THROW(liberty::read_file(std::string(IDELCALC_SOURCE_DIR) + "/tests/cases/liberty"),
               liberty::Error);
}

TEST(LibertyGarbled, DeepNestingFailsWithoutCrash) {
  std::string text;
  for (int depth = 0; depth < 20000; ++depth)
    text += "group () {\n";
  EXPECT_THROW(liberty::read_text(text, "deep.lib"), liberty::Error);
}

TEST(LibertyGarbled, EveryTruncationAndByteFlipFailsCleanly) {
  std::string text = slurp(case_path("small.lib"));
  ASSERT_FALSE(text.empty());
  int failures = 0;
  for (std::size_t size = 0; size < text.size(); ++size) {
    try {
      liberty::read_text(text.substr(0, size), "cut.lib");
    } catch (const liberty::Error& error) {
      ++failures;
      EXPECT_EQ(error.where().file, "cut.lib");
      EXPECT_GE(error.where().line, 1) << error.what();
    }
  }
  EXPECT_GT(failures, 0);

  std::mt19937 random(20240611);
  const char replacements[] = {'{', '}', '(', ')', '"', ';', ':', ',', '\\', '\n', '\0', '@', '/', '*'};
  for (int round = 0; round < 3000; ++round) {
    std::string changed = text;
    std::size_t at = random() % changed.size();
    changed[at] = replacements[random() % sizeof replacements];
    try {
      liberty::read_text(changed, "flip.lib");
    } catch (const liberty::Error& error) {
      EXPECT_GE(error.where().line, 1) << error.what();
    }
  }
}

TEST(LibertyKit, Sky130TypicalParsesWithSpotChecks) {
  std::string path = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
  ASSERT_TRUE(std::filesystem::exists(path)) << "kit file absent: " << path;
  liberty::Group library = liberty::read_file(path);
  EXPECT_EQ(library.name(), "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(library.children("cell").size(), 428u);

  const liberty::Group& cell = must_child(library, "cell", "sky130_fd_sc_hd__inv_8");
  EXPECT_DOUBLE_EQ(cell.number("area").value(), 11.2608);
  const liberty::Group& pin = must_child(cell, "pin", "Y");
  const liberty::Group* timing = pin.children("timing").at(0);
  const liberty::Group* fall = timing->children("cell_fall").at(0);
  std::vector<double> index = liberty::number_list(fall->attribute("index_1")->values.at(0), fall->where);
  ASSERT_FALSE(index.empty());
  EXPECT_DOUBLE_EQ(index[0], 0.01);
  std::vector<std::vector<double>> rows = liberty::table_values(*fall->attribute("values"));
  EXPECT_EQ(rows.size(), index.size());
  EXPECT_DOUBLE_EQ(rows[0][0], 0.0123297);
}

TEST(LibertyKit, Sg13g2TypicalParsesWithSpotChecks) {
  std::string path = pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
  ASSERT_TRUE(std::filesystem::exists(path)) << "kit file absent: " << path;
  liberty::Group library = liberty::read_file(path);
  EXPECT_EQ(library.name(), "sg13g2_stdcell_typ_1p20V_25C");
  EXPECT_EQ(library.text("delay_model"), "table_lookup");
  EXPECT_EQ(library.children("cell").size(), 84u);

  const liberty::Group& cell = must_child(library, "cell", "sg13g2_nor3_1");
  EXPECT_EQ(must_child(cell, "pin", "Y").text("function"), "!(A+B+C)");
  for (const liberty::Group* timing : must_child(cell, "pin", "Y").children("timing"))
    for (const liberty::Group* table : timing->children("cell_rise"))
      EXPECT_EQ(liberty::table_values(*table->attribute("values")).size(), 7u);
}

TEST(LibertyKit, Sky130TypicalRoundTrips) {
  std::string path = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
  ASSERT_TRUE(std::filesystem::exists(path)) << "kit file absent: " << path;
  liberty::Group library = liberty::read_file(path);
  expect_same_tree(library, liberty::read_text(written(library), "written.lib"));
}
