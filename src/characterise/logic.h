#pragma once

#include <map>
#include <string>
#include <vector>

#include "spice/pins.h"

namespace idelcalc::characterise {

using spice::CellPins;

// one output column: bit v of the input vector is inputs[v]; entry is 0 or 1
using TruthTable = std::map<std::string, std::vector<int>>;

struct SideState {
  std::map<std::string, int> levels;  // every other input of the cell
  bool positive = false;              // output follows the input

  std::string when() const;
  std::string sdf_cond() const;
};

struct ArcPair {
  std::string input;
  std::string output;
  std::vector<SideState> states;
};

// a product term of the input levels, the key of the minimiser's sets: bit v of value is the level
// of input v where bit v of mask is clear
struct Implicant {
  unsigned value = 0;
  unsigned mask = 0;  // set bits are don't-care
  bool operator<(const Implicant& other) const;
  bool operator==(const Implicant& other) const { return mask == other.mask && value == other.value; }
  bool covers(unsigned minterm) const { return (minterm & ~mask) == (value & ~mask); }
};

std::string minimal_sum_of_products(const std::vector<std::string>& inputs, const std::vector<int>& column);
std::vector<ArcPair> enumerate_arcs(const CellPins& pins, const TruthTable& table);

// the logic level of an output read at DC, which must lie within margin times the supply from a rail
int logic_level(double volts, double supply, double margin, const std::string& what);

}  // namespace idelcalc::characterise
