#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "characterise/logic.h"
#include "characterise/tables.h"
#include "kits/kit.h"
#include "spice/netlist.h"

namespace idelcalc::characterise {

using kits::Corner;
using kits::Grid;
using kits::Kit;
using kits::Thresholds;

struct PairTables {
  Grid kit_grid;
  std::vector<double> slews;
  std::vector<double> loads;
  std::vector<StateTables> values;  // per side state
  int added_points = 0;                            // index values added by refinement
};

struct CellJob {
  std::string cell;
  spice::Subckt subckt;
  CellPins pins;
  TruthTable truth;
  std::map<std::string, std::string> functions;
  std::vector<ArcPair> arcs;
  std::vector<PairTables> tables;
  std::map<std::string, std::array<double, 2>> capacitance;  // per input, fall then rise, farads
  double area = 0;
  std::string failure;
};

}  // namespace idelcalc::characterise
