#pragma once

#include <cmath>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "nokit_bench.h"
#include "spice/runner.h"
#include "testfiles.h"
#include "variation/sensitivity.h"

// the sensitivity engine on the stand-in ngspice of nokit, which moves delay and slew with each
// device's delvto or gate source
namespace standin {

namespace fs = std::filesystem;

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

using testfiles::error_of;

inline bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }
using namespace idelcalc;

inline const std::string variation_cases = nokit::source + "/tests/cases/variation";

// per mV of delvto: XN +0.2 ps and 0.01 ps per mV squared, XP -0.3 ps and 0.02 ps per mV squared
inline const std::string model =
    "{\"function\": {\"y\": \"1 - a\"}, \"delay\": \"30 + 0.1 * p + 2 * c\", \"slew\": \"20 + 0.2 * p + c\", "
    "\"capacitance\": \"2\", \"settle\": \"0\", \"shift\": {\"XN\": [0.2, 0.01], \"XP\": [-0.3, 0.02]}}";

// the sigma of the made-up mismatch models at W 1 um (XN) and 2 um (XP), L 0.15 um
inline const double sigma_n = 4e-3 / std::sqrt(1 * 0.15);
inline const double sigma_p = 0.5 * 4e-3 / std::sqrt(2 * 0.15);

struct StandIn {
  fs::path folder;
  kits::Kit kit;
  spice::Runner runner;
  variation::SensitivityCounts counts;

  // fault and deck set STANDIN_FAULT and STANDIN_DECK of the stand-in; cell_model is its CELL_MODEL
  StandIn(const std::string& name, const std::string& fault = "", const std::string& deck = "",
          const std::string& cell_model = model)
      : folder(nokit::scratch("sensitivity_" + name)),
        kit(load(folder, fault, deck, cell_model)),
        runner(spice::RunnerOptions{(folder / "cache").string(), (folder / "run").string(), 3,
                                    variation_cases + "/ngspice_sensitivity/ngspice", true}) {}

  variation::SensitivityOptions options(variation::PointSet points) const {
    variation::SensitivityOptions out;
    out.points = points;
    out.decks_folder = nokit::source + "/decks";
    return out;
  }

  std::vector<variation::ArcEdge> run(const variation::SensitivityOptions& given) {
    variation::Sensitivity sensitivity(kit, kit.corners.front(), runner, given);
    std::vector<variation::ArcEdge> edges = sensitivity.run({"nokit_inv"});
    counts = sensitivity.counts();
    return edges;
  }

  std::vector<variation::ArcEdge> run(variation::PointSet points) { return run(options(points)); }

 private:
  static kits::Kit load(const fs::path& folder, const std::string& fault, const std::string& deck,
                        const std::string& cell_model) {
    using testfiles::replaced;
    std::string models = variation_cases + "/nokit_sensitivity_models.spice";
    std::string mismatch = "mismatch = { file = \"" + models + "\", parameter = \"delvto\", coefficient = \"nokit_mm\", switch = \"mm_ok\" }\n";
    std::string text = nokit::description(folder / "model.json");
    text = replaced(text, "delvto_sign = 1\n", "delvto_sign = 1\ndelvto_instance = \"Nnokit_nmos\"\n" + mismatch);
    text = replaced(text, "delvto_sign = -1\n", "delvto_sign = -1\ndelvto_instance = \"Nnokit_pmos\"\n" + mismatch);
    text = replaced(text, "models = [\"* the stand-in reads no models\"]\n",
                    "models = [\"* the stand-in reads no models\"]\nmismatch_models = [\".include " + models + "\"]\n");
    text = replaced(text, "[environment]\n",
                    "[environment]\nSTANDIN_FAULT = \"" + fault + "\"\nSTANDIN_DECK = \"" + deck + "\"\n");
    nokit::write(folder / "model.json", cell_model);
    nokit::write(folder / "nokit.toml", text);
    return kits::load_kit((folder / "nokit.toml").string());
  }
};

inline const variation::ArcEdge& edge_of(const std::vector<variation::ArcEdge>& edges, bool output_rise) {
  for (const auto& edge : edges)
    if (edge.output_rise == output_rise) return edge;
  throw std::logic_error("no such edge");
}

}  // namespace standin
