#include <gtest/gtest.h>

#include <iterator>
#include <string>

#include "liberty/library.h"

namespace liberty = idelcalc::liberty;
using liberty::Edge;
using liberty::Quantity;

namespace {

// one cell whose timing group holds the nominal and sigma tables of a rising output; every sigma
// value differs from its nominal one
std::string library_text(const std::string& timing_extra = "", const std::string& header_extra = "") {
  return "library (nokit_model) {\n"
         "  time_unit : \"1ns\";\n"
         "  capacitive_load_unit (1, pf);\n" +
         header_extra +
         "  lu_table_template (grid) {\n"
         "    variable_1 : input_net_transition;\n"
         "    variable_2 : total_output_net_capacitance;\n"
         "    index_1 (\"0.1, 0.2\");\n"
         "    index_2 (\"0.01, 0.02\");\n"
         "  }\n"
         "  cell (nokit_inv) {\n"
         "    pin (Y) {\n"
         "      direction : output;\n"
         "      timing () {\n"
         "        related_pin : \"A\";\n"
         "        cell_rise (grid) { values (\"0.1, 0.2\", \"0.3, 0.4\"); }\n"
         "        ocv_sigma_cell_rise (grid) { values (\"0.011, 0.012\", \"0.013, 0.015\"); }\n"
         "        ocv_sigma_rise_transition (grid) {\n"
         "          index_1 (\"0.1, 0.4\"); values (\"0.021, 0.022\", \"0.023, 0.026\");\n"
         "        }\n" +
         timing_extra +
         "      }\n"
         "    }\n"
         "  }\n"
         "}\n";
}

const std::string thresholds =
    "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;\n"
    "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;\n"
    "  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;\n"
    "  slew_lower_threshold_pct_fall : 30; slew_upper_threshold_pct_fall : 70;\n"
    "  slew_derate_from_library : 0.5;\n";

liberty::Library build(const std::string& text) {
  return liberty::build_library(liberty::read_text(text, "nokit.lib"), "nokit.lib");
}

}  // namespace

TEST(LibraryModel, QuantityNamesAndEdges) {
  const char* names[] = {"cell_rise",           "cell_fall",           "rise_transition",
                         "fall_transition",     "ocv_sigma_cell_rise", "ocv_sigma_cell_fall",
                         "ocv_sigma_rise_transition", "ocv_sigma_fall_transition",
                         "ocv_mean_shift_cell_rise",  "ocv_mean_shift_cell_fall"};
  ASSERT_EQ(liberty::quantities.size(), std::size(names));
  for (std::size_t k = 0; k < liberty::quantities.size(); ++k) {
    Quantity quantity = liberty::quantities[k];
    EXPECT_EQ(liberty::group_name(quantity), names[k]);
    EXPECT_EQ(liberty::find_quantity(names[k]), quantity) << names[k];
    bool rise = std::string(names[k]).find("rise") != std::string::npos;
    EXPECT_EQ(liberty::output_edge(quantity), rise ? Edge::rise : Edge::fall) << names[k];
  }
  EXPECT_FALSE(liberty::find_quantity("rise_power"));
  EXPECT_EQ(liberty::delay_quantity(Edge::fall), Quantity::cell_fall);
  EXPECT_EQ(liberty::slew_quantity(Edge::rise), Quantity::rise_transition);
  EXPECT_EQ(liberty::edge_quantities(Edge::fall)[3], Quantity::ocv_sigma_fall_transition);
  EXPECT_EQ(liberty::edge_quantities(Edge::rise)[4], Quantity::ocv_mean_shift_cell_rise);
  EXPECT_EQ(liberty::mean_shift_quantity(Edge::fall), Quantity::ocv_mean_shift_cell_fall);
  EXPECT_EQ(liberty::delay_sigma_quantity(Edge::fall), Quantity::ocv_sigma_cell_fall);
  EXPECT_EQ(liberty::slew_sigma_quantity(Edge::rise), Quantity::ocv_sigma_rise_transition);
  for (Quantity quantity : liberty::quantities)
    EXPECT_EQ(liberty::sigma_quantity(quantity), liberty::group_name(quantity).rfind("ocv_sigma", 0) == 0)
        << liberty::group_name(quantity);
}

// sigma_type early_and_late or none is read; early or late alone fails at its line
TEST(LibraryModel, SigmaTypeEarlyAndLateOnly) {
  std::string shift = "        ocv_mean_shift_cell_rise (grid) { values (\"0.001, 0.002\", \"0.003, -0.004\"); }\n";
  liberty::Library library = build(library_text(shift));
  const liberty::TimingGroup& timing = library.cell("nokit_inv")->pin("Y")->timing.at(0);
  ASSERT_NE(timing.table(Quantity::ocv_mean_shift_cell_rise), nullptr);
  EXPECT_NEAR(timing.table(Quantity::ocv_mean_shift_cell_rise)->lookup(0.2e-9, 0.02e-12), -0.004e-9, 1e-21);

  std::string text = library_text();
  std::string tagged = text;
  tagged.replace(tagged.find("ocv_sigma_cell_rise (grid) { "), 29, "ocv_sigma_cell_rise (grid) { sigma_type : early_and_late; ");
  EXPECT_NO_THROW(build(tagged));
  for (const std::string type : {"early", "late"}) {
    std::string spoiled = text;
    spoiled.replace(spoiled.find("ocv_sigma_cell_rise (grid) { "), 29,
                    "ocv_sigma_cell_rise (grid) { sigma_type : " + type + "; ");
    try {
      build(spoiled);
      ADD_FAILURE() << "sigma_type " << type << " was read";
    } catch (const liberty::Error& error) {
      EXPECT_EQ(error.where().file, "nokit.lib");
      EXPECT_EQ(error.where().line, 16) << error.what();
      EXPECT_NE(std::string(error.what()).find("sigma_type '" + type + "', only early_and_late is read"),
                std::string::npos)
          << error.what();
    }
  }
}

// the sigma tables read back by quantity, each on its own index
TEST(LibraryModel, SigmaTablesReadBackByQuantity) {
  liberty::Library library = build(library_text());
  const liberty::TimingGroup& timing = library.cell("nokit_inv")->pin("Y")->timing.at(0);
  ASSERT_EQ(timing.tables.size(), 3u);
  EXPECT_EQ(timing.table(Quantity::cell_fall), nullptr);
  const liberty::Table* delay_sigma = timing.table(Quantity::ocv_sigma_cell_rise);
  const liberty::Table* slew_sigma = timing.table(Quantity::ocv_sigma_rise_transition);
  ASSERT_NE(delay_sigma, nullptr);
  ASSERT_NE(slew_sigma, nullptr);
  EXPECT_NEAR(delay_sigma->lookup(0.2e-9, 0.02e-12), 0.015e-9, 1e-21);
  EXPECT_NEAR(slew_sigma->axes[0].points[1], 0.4e-9, 1e-21);
  EXPECT_NEAR(slew_sigma->lookup(0.4e-9, 0.01e-12), 0.023e-9, 1e-21);
  EXPECT_NEAR(timing.delay(Edge::rise)->lookup(0.1e-9, 0.01e-12), 0.1e-9, 1e-21);
}

TEST(LibraryModel, SecondTableOfOneQuantityFailsAtItsLine) {
  std::string text = library_text("        cell_rise (grid) { values (\"0.1, 0.2\", \"0.3, 0.4\"); }\n");
  try {
    build(text);
    FAIL() << "a timing group with two cell_rise tables was read";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(error.where().line, 20) << error.what();
    EXPECT_NE(std::string(error.what()).find("second cell_rise"), std::string::npos) << error.what();
  }
}

// thresholds and operating conditions are read once into the model
TEST(LibraryModel, HeaderValues) {
  std::string conditions =
      "  default_operating_conditions : fast;\n"
      "  operating_conditions (slow) { voltage : 1.6; temperature : 100; }\n"
      "  operating_conditions (fast) { voltage : 1.95; temperature : -40; process : 0.9; }\n";
  liberty::Library library = build(library_text("", thresholds + conditions));
  EXPECT_EQ(library.time_unit, 1e-9);
  EXPECT_EQ(library.capacitance_unit, 1e-12);
  EXPECT_EQ(library.thresholds().slew_lower_fall, 30);
  EXPECT_EQ(library.thresholds().slew_derate, 0.5);
  ASSERT_TRUE(library.conditions);
  EXPECT_EQ(library.conditions->name, "fast");
  EXPECT_EQ(library.conditions->voltage, 1.95);
  EXPECT_EQ(library.conditions->process, 0.9);

  // without a default the last group holds, and a missing threshold fails only when asked for
  liberty::Library bare = build(library_text("", conditions.substr(conditions.find('\n') + 1)));
  EXPECT_EQ(bare.conditions->name, "fast");
  try {
    bare.thresholds();
    FAIL() << "a header without thresholds gave them";
  } catch (const liberty::Error& error) {
    EXPECT_EQ(std::string(error.what()), "nokit.lib:1: the Liberty header has no numeric 'input_threshold_pct_rise'");
  }
  EXPECT_FALSE(build(library_text()).conditions);
}
