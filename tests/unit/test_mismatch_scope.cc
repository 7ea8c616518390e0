#include <gtest/gtest.h>

#include <fstream>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "kits/mismatch.h"
#include "kits/mismatch_scope.h"
#include "testfiles.h"

using namespace idelcalc;
using namespace idelcalc::kits;

namespace {

const std::string source = IDELCALC_SOURCE_DIR;
const std::string cases = source + "/tests/cases/variation/";
const std::string draws_file = cases + "nokit_mismatch_draws.spice";

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

using testfiles::error_of;

MismatchModel made_up(const std::string& subckt) {
  MismatchModel model;
  model.text = read_model_text({".include " + draws_file});
  model.subckt = read_mismatch_subckt(draws_file, subckt, "delvto");
  model.coefficient = "nokit_mm";
  return model;
}

std::vector<std::string> names(const std::vector<DrawnParameter>& drawn) {
  std::vector<std::string> out;
  for (const auto& parameter : drawn) out.push_back(parameter.name);
  return out;
}

std::vector<std::string> kind_names(const MismatchScope& scope, const std::string& kind) {
  return names(scope.kind(kind).drawn);
}

// nokit with one device kind of the made-up models
kits::Kit made_up_kit(const std::string& subckt, const std::string& file = draws_file,
                      const std::string& models = ".include " + draws_file) {
  kits::Kit kit = kits::load_kit(source + "/tests/cases/kits/nokit.toml");
  kits::DeviceKind kind;
  kind.name = "nmos";
  kind.model = subckt;
  kind.mismatch = kits::DeviceMismatch{file, "delvto", "nokit_mm", "mm_ok"};
  kit.devices = {kind};
  kit.corners.front().mismatch_model_lines = {models};
  return kit;
}

}  // namespace

TEST(MismatchDraws, WidthLengthThresholdAndMobilityUnderTheSubcktsSwitch) {
  MismatchModel model = made_up("nokit_full");
  EXPECT_EQ(model.subckt.inner_lines.size(), 2u);
  EXPECT_EQ(switch_place(model, "mm_ok"), SwitchPlace::instance);
  std::vector<DrawnParameter> drawn = drawn_parameters(model, "MM_OK");
  EXPECT_EQ(names(drawn), (std::vector<std::string>{"w", "l", "delvto", "factuo"}));
  EXPECT_EQ(drawn[0].expression, "'agauss(w, nokit_dw, (mm_ok != 1 ? 0 : 1))'");
  EXPECT_TRUE(has(drawn[3].place, "nokit_mismatch_draws.spice:13")) << drawn[3].place;
}

// a global draw is one value for the whole circuit, so the mobility term is no mismatch
TEST(MismatchDraws, ThresholdInALocalParameterUnderAGlobalSwitch) {
  MismatchModel model = made_up("nokit_global_switch");
  EXPECT_EQ(switch_place(model, "nokit_switch"), SwitchPlace::global);
  EXPECT_EQ(names(drawn_parameters(model, "nokit_switch")), std::vector<std::string>{"delvto"});
}

TEST(MismatchDraws, ReaderFaults) {
  std::string unknown = error_of([] { drawn_parameters(made_up("nokit_full"), "nokit_absent"); });
  EXPECT_TRUE(has(unknown, "the mismatch switch nokit_absent is neither a parameter of subckt nokit_full")) << unknown;
  std::string global = error_of([] { drawn_parameters(made_up("nokit_global_switch"), "mm_ok"); });
  EXPECT_TRUE(has(global, "neither")) << global;

  std::string ungated = error_of([] { drawn_parameters(made_up("nokit_ungated"), "mm_ok"); });
  EXPECT_TRUE(has(ungated, "w of n1 in subckt nokit_ungated still drawn with the mismatch switch mm_ok at 0")) << ungated;
  EXPECT_TRUE(has(ungated, "nokit_mismatch_draws.spice:32")) << ungated;

  std::string uneven = error_of([] { drawn_parameters(made_up("nokit_uneven"), "mm_ok"); });
  EXPECT_TRUE(has(uneven, "n1 draws delvto, unlike the line at")) << uneven;
  EXPECT_TRUE(has(uneven, "which draws delvto and w")) << uneven;

  std::string card = error_of([] { drawn_parameters(made_up("nokit_card"), "mm_ok"); });
  EXPECT_TRUE(has(card, "nokit_mismatch_draws.spice:47: a .model card inside subckt nokit_card draws")) << card;

  EXPECT_TRUE(drawn_parameters(made_up("nokit_plain"), "mm_ok").empty());
}

// the agauss of a sigma argument of zero gives its nominal, as in ngspice 45, so the switch off leaves the
// kit's sigma without a draw
TEST(MismatchDraws, SwitchOffLeavesNoSigma) {
  MismatchModel model = made_up("nokit_full");
  EXPECT_NEAR(kit_sigma(model, {{"w", "1u"}, {"l", "1u"}, {"mm_ok", "1"}}).sigma, 4e-3, 1e-15);
  std::string off = error_of([&] { kit_sigma(model, {{"w", "1u"}, {"l", "1u"}, {"mm_ok", "0"}}); });
  EXPECT_TRUE(has(off, "has no mismatch draw that moves it")) << off;
}

// sky130 draws the threshold alone, through a local parameter under MC_MM_SWITCH, on both device kinds
TEST(MismatchDraws, Sky130DrawsDelvtoAlone) {
  kits::Kit kit = kits::load_kit(source + "/kits/sky130.toml");
  MismatchScope scope = mismatch_scope(kit, kit.corner("tt_025C_1v80"));
  ASSERT_EQ(scope.kinds.size(), 2u);
  for (const std::string kind : {"nfet_01v8", "pfet_01v8_hvt"}) {
    SCOPED_TRACE(kind);
    EXPECT_EQ(kind_names(scope, kind), std::vector<std::string>{"delvto"});
    EXPECT_EQ(scope.kind(kind).switch_place, SwitchPlace::global);
    EXPECT_TRUE(scope.kind(kind).others().empty());
    EXPECT_TRUE(has(scope.kind(kind).drawn.front().place, "models_fet.spice")) << scope.kind(kind).drawn.front().place;
  }
  EXPECT_EQ(scope_sentence(scope),
            "The ocv tables carry threshold variation only, the sigma of delvto. The kit's mismatch model (switch "
            "MC_MM_SWITCH) draws delvto alone on nfet_01v8 and pfet_01v8_hvt, so the tables cover every instance "
            "parameter that it draws.");
}

// sg13g2 draws width, length, threshold and mobility on every instance under mm_ok
TEST(MismatchDraws, Sg13g2DrawsWidthLengthAndMobilityBesides) {
  kits::Kit kit = kits::load_kit(source + "/kits/sg13g2.toml");
  MismatchScope scope = mismatch_scope(kit, kit.corner("typ_1p20V_25C"));
  ASSERT_EQ(scope.kinds.size(), 2u);
  for (const std::string kind : {"lv_nmos", "lv_pmos"}) {
    SCOPED_TRACE(kind);
    EXPECT_EQ(kind_names(scope, kind), (std::vector<std::string>{"w", "l", "delvto", "factuo"}));
    EXPECT_EQ(scope.kind(kind).others(), (std::vector<std::string>{"w", "l", "factuo"}));
    EXPECT_EQ(scope.kind(kind).switch_place, SwitchPlace::instance);
  }
  EXPECT_TRUE(has(scope.kind("lv_pmos").drawn.front().expression, "sg13g2_lv_pmos_dw_mm"));
  EXPECT_EQ(scope_sentence(scope),
            "The ocv tables carry threshold variation only, the sigma of delvto. The kit's mismatch model (switch mm_ok) "
            "also draws, per instance, w, l and factuo on lv_nmos and w, l and factuo on lv_pmos. The tables leave "
            "those out, so they are not the kit's full local variation.");
}

TEST(MismatchScopeText, KindsWithAndWithoutOtherDraws) {
  MismatchScope scope;
  scope.kinds = {{"nmos", "nokit_nmos", "delvto", "mm_ok", SwitchPlace::instance, {{"delvto", "", ""}, {"w", "", ""}}},
                 {"pmos", "nokit_pmos", "delvto", "mm_ok", SwitchPlace::instance, {{"delvto", "", ""}}}};
  EXPECT_EQ(scope_sentence(scope),
            "The ocv tables carry threshold variation only, the sigma of delvto. The kit's mismatch model (switch mm_ok) "
            "also draws, per instance, w on nmos. It draws delvto alone on pmos. The tables leave those out, so they "
            "are not the kit's full local variation.");
  scope.kinds.front().drawn.pop_back();
  EXPECT_EQ(scope_sentence(scope),
            "The ocv tables carry threshold variation only, the sigma of delvto. The kit's mismatch model (switch mm_ok) "
            "draws delvto alone on nmos and pmos, so the tables cover every instance parameter that it draws.");
  EXPECT_THROW(scope_sentence(MismatchScope{}), std::logic_error);
}

TEST(MismatchScopeKit, MadeUpKitReadsItsDraws) {
  kits::Kit kit = made_up_kit("nokit_full");
  MismatchScope scope = mismatch_scope(kit, kit.corners.front());
  EXPECT_EQ(kind_names(scope, "nmos"), (std::vector<std::string>{"w", "l", "delvto", "factuo"}));
}

// a mismatch file that cannot be read, or a kind that yields no parameter, fails with the kit and the kind
TEST(MismatchScopeKit, UnreadableOrEmptyFails) {
  std::string absent = cases + "absent.spice";
  kits::Kit unread = made_up_kit("nokit_full", draws_file, ".include " + absent);
  std::string models = error_of([&] { mismatch_scope(unread, unread.corners.front()); });
  EXPECT_TRUE(has(models, "nokit.toml: the mismatch models of corner nokit_low cannot be read")) << models;
  EXPECT_TRUE(has(models, absent + ": cannot read the model file")) << models;

  kits::Kit elsewhere = made_up_kit("nokit_full", absent);
  std::string file = error_of([&] { mismatch_scope(elsewhere, elsewhere.corners.front()); });
  EXPECT_TRUE(has(file, "mismatch of nmos")) << file;
  EXPECT_TRUE(has(file, "is not read by the mismatch models")) << file;

  kits::Kit plain = made_up_kit("nokit_plain");
  std::string none = error_of([&] { mismatch_scope(plain, plain.corners.front()); });
  EXPECT_TRUE(has(none, "mismatch of nmos: subckt nokit_plain")) << none;
  EXPECT_TRUE(has(none, "draws no instance parameter under the mismatch switch mm_ok")) << none;

  kits::Kit width = made_up_kit("nokit_width");
  std::string carried = error_of([&] { mismatch_scope(width, width.corners.front()); });
  EXPECT_TRUE(has(carried, "subckt nokit_width draws w but not delvto")) << carried;

  kits::Kit bare = made_up_kit("nokit_full");
  bare.corners.front().mismatch_model_lines.clear();
  std::string lines = error_of([&] { mismatch_scope(bare, bare.corners.front()); });
  EXPECT_TRUE(has(lines, "corner nokit_low has no mismatch_models")) << lines;
}

TEST(MismatchScopeKit, DescriptionWithoutTheSwitchFails) {
  std::string text = testfiles::read(source + "/kits/sg13g2.toml");
  text = testfiles::replaced(text, ", switch = \"mm_ok\" }", " }");
  auto folder = testfiles::folder("idelcalc_scope_", "switch");
  std::string path = (folder / "sg13g2.toml").string();
  std::ofstream(path) << text;
  std::string error = error_of([&] { kits::load_kit(path); });
  EXPECT_TRUE(has(error, "missing text 'switch'")) << error;
  EXPECT_TRUE(has(error, "sg13g2.toml:")) << error;
}
