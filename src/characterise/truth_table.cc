#include "characterise/characteriser.h"

#include <stdexcept>

#include "spice/deck_text.h"
#include "spice/measure.h"

namespace idelcalc::characterise {

using spice::fill_template;
using spice::spice_node;
using spice::spice_value;

void Characteriser::derive_logic(std::vector<CellJob*> jobs) {
  std::vector<spice::Deck> decks;
  spice::Stage stage{"truth table", {}, {}};
  for (CellJob* job : jobs) {
    std::string sources;
    for (const auto& input : job->pins.inputs) sources += "vin_" + spice_node(input) + " " + spice_node(input) + " 0 dc 0\n";
    std::string points;
    const size_t width = job->pins.inputs.size();
    for (unsigned vector = 0; vector < (1u << width); ++vector) {
      std::string levels, prints;
      for (size_t bit = 0; bit < width; ++bit)
        levels += "alter vin_" + spice_node(job->pins.inputs[bit]) + " dc = " + spice_value((vector >> bit & 1) ? corner_.voltage : 0) + "\n";
      for (const auto& output : job->pins.outputs) prints += "print v(" + spice_node(output) + ")\n";
      if (!levels.empty()) levels.pop_back();
      prints.pop_back();
      points += fill_template(deck_template("truth_point.sp"),
                              {{"index", std::to_string(vector)}, {"levels", levels}, {"prints", prints}},
                              "truth_point.sp");
    }
    std::string saved;
    for (const auto& output : job->pins.outputs) saved += (saved.empty() ? "" : " ") + std::string("v(") + spice_node(output) + ")";
    std::string text = common_fields_deck(*job, job->cell + " truth table at " + corner_.name, sources,
                                          job->pins.outputs.front(), saved, points);
    decks.push_back({job->cell + " truth table", text, kit_.environment});
    stage.cells.push_back(job->cell);
    stage.transients.push_back(0);
  }
  auto results = runner_.run(decks, stage);

  for (size_t j = 0; j < jobs.size(); ++j) {
    CellJob& job = *jobs[j];
    auto points = spice::read_points(results[j].output, decks[j].label);
    const size_t width = job.pins.inputs.size();
    for (const auto& output : job.pins.outputs) {
      std::vector<int> column;
      for (unsigned vector = 0; vector < (1u << width); ++vector) {
        auto found = points.find(static_cast<int>(vector));
        std::string what = job.cell + " output " + output + " at input vector " + std::to_string(vector) + " (";
        for (size_t bit = 0; bit < width; ++bit)
          what += (bit ? " " : "") + job.pins.inputs[bit] + "=" + std::to_string(vector >> bit & 1);
        what += ")";
        if (found == points.end()) throw std::runtime_error(what + ": ngspice printed nothing for this vector");
        if (!found->second.completed) throw std::runtime_error(what + ": the DC solution failed: " + spice::fault_text(found->second));
        auto value = found->second.values.find("v(" + spice_node(output) + ")");
        if (value == found->second.values.end()) throw std::runtime_error(what + ": no output level printed");
        column.push_back(logic_level(value->second, corner_.voltage, kit_.method.logic_margin, what));
      }
      job.truth[output] = column;
      job.functions[output] = minimal_sum_of_products(job.pins.inputs, column);
    }
    job.arcs = enumerate_arcs(job.pins, job.truth);
    if (job.arcs.empty()) throw std::runtime_error(job.cell + ": no input reaches an output");
    job.tables.clear();
    for (const auto& arc : job.arcs) {
      PairTables tables;
      tables.kit_grid = kit_grid(corner_, job.cell, arc.input, arc.output);
      tables.slews = merged_axis({}, tables.kit_grid.slews);
      tables.loads = merged_axis({}, tables.kit_grid.loads);
      tables.values.resize(arc.states.size());
      job.tables.push_back(tables);
    }
  }
}

}  // namespace idelcalc::characterise
