#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "characterise/job.h"
#include "kits/kit.h"
#include "spice/deck_text.h"
#include "spice/runner.h"

namespace idelcalc::characterise {

// the figures of the method come from the kit, and a step_scale below 1 makes every step finer for a
// reference run
struct SweepOptions {
  std::string decks_folder;
  std::string netlist;  // {cell} is replaced by the cell name; empty for the kit netlist
  double step_scale = 1;
};

// the written capacitance of one input edge: the largest over the side states, each of which must be positive
double largest_capacitance(const std::vector<double>& farads, const std::string& cell, const std::string& input,
                           bool input_rise);

class Characteriser {
 public:
  Characteriser(const Kit& kit, const Corner& corner, spice::Runner& runner, SweepOptions options);

  std::vector<CellJob> run(const std::vector<std::string>& cells);

  // the steps of run, also used alone by the tests
  CellJob prepare(const std::string& cell);
  void derive_logic(std::vector<CellJob*> jobs);
  StateTables measure_arc(const CellJob& job, size_t pair, size_t state, bool output_rise,
                          const std::vector<Point>& points, double step_scale);
  double measure_capacitance(const CellJob& job, const std::string& input, bool input_rise, double step_scale);
  Point capacitance_point(const CellJob& job, const std::string& input) const;

  // a deck of a stage and what the progress lines count of it
  struct StageDeck {
    spice::Deck deck;
    std::string cell;
    int transients = 0;
  };

  // runs one deck for each of count requests as a stage, and again with the settling stretched by
  // the kit's factor for every request whose read asks for it, at most the kit's number of reruns;
  // the requests that still ask after that are given up
  void run_with_reruns(size_t count, const std::string& stage,
                       const std::function<StageDeck(size_t request, double stop_scale)>& write,
                       const std::function<bool(size_t request, const spice::Deck&, const spice::DeckResult&)>& read,
                       const std::function<void(size_t request)>& give_up);

  // one arc deck that runs the points once after each setup of control lines, all in one process:
  // point k of run r takes the index r * points.size() + k, and the preamble goes before the first
  std::string arc_runs_deck(const CellJob& job, size_t pair, size_t state, bool output_rise,
                            const std::vector<Point>& points, const std::string& preamble,
                            const std::vector<std::string>& setups, double step_scale, double stop_scale = 1);

 private:
  struct ArcRequest {
    CellJob* job;
    size_t pair;
    size_t state;
    bool output_rise;
    std::vector<Point> points;
  };
  struct CapacitanceRequest {
    CellJob* job;
    std::string input;
    size_t pair;
    size_t state;
    bool input_rise;
  };

  void sweep(std::vector<ArcRequest>& requests, double step_scale, const std::string& stage);
  void capacitances(std::vector<CapacitanceRequest>& requests, double step_scale, std::vector<double>& farads);
  void refine(std::vector<CellJob*> jobs);

  std::string arc_deck(const CellJob& job, size_t pair, size_t state, bool output_rise,
                       const std::vector<Point>& points, double stop_scale, double step_scale, bool capacitance,
                       const std::string& preamble = "", const std::vector<std::string>& setups = {});
  std::string common_fields_deck(const CellJob& job, const std::string& title, const std::string& sources,
                                 const std::string& output, const std::string& saved, const std::string& points);
  double stop_time(const PairTables& tables, double ramp, double load, double scale) const;

  const Kit& kit_;
  const Corner& corner_;
  spice::Runner& runner_;
  SweepOptions options_;
  std::map<std::string, std::string> corner_fields_;
  spice::DeckTemplates templates_;
  const std::string& deck_template(const std::string& name) { return templates_.text(name); }
};

}  // namespace idelcalc::characterise
