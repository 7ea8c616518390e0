#pragma once

#include <map>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "spice/deck_text.h"
#include "spice/netlist.h"
#include "timing/chain.h"

namespace idelcalc::chains {

// the output edge of every stage for one edge at the chain input
struct EdgePlan {
  timing::Edge input_edge = timing::Edge::rise;
  std::vector<timing::Edge> stage_edges;
};

EdgePlan plan_of(const timing::PathResult& path);

// the node of a stage's output: n1, n2 and so on, the last stage's is out
std::string net_of(const timing::Chain& chain, std::size_t stage);

// transistor-level decks of chain cases, written from decks/chain.sp, chain_edge.sp and chain_stage.sp
class DeckWriter {
 public:
  DeckWriter(const kits::Kit& kit, const kits::Corner& corner, const kits::Thresholds& thresholds,
             const std::string& ngspice_version, std::string decks_folder);

  // one deck, one point an input edge: index 0 for the first plan, 1 for the second
  std::string deck(const timing::Chain& chain, const std::vector<EdgePlan>& plans, double stop_scale,
                   double step_scale);

  const kits::Kit& kit() const { return kit_; }
  const kits::Corner& corner() const { return corner_; }
  const kits::Thresholds& thresholds() const { return thresholds_; }

 private:
  const spice::Subckt& subckt(const std::string& cell);
  double stop_time(const timing::Chain& chain, double ramp, double scale);

  const kits::Kit& kit_;
  const kits::Corner& corner_;
  kits::Thresholds thresholds_;
  spice::DeckTemplates templates_;
  std::map<std::string, std::string> corner_fields_;
  std::map<std::string, spice::Subckt> subckts_;
};

}  // namespace idelcalc::chains
