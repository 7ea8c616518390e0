#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "timing/library.h"

namespace idelcalc::timing {

class ArcError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

struct ArcChoice {
  const TimingGroup* group = nullptr;
  Sense sense = Sense::positive_unate;  // what the function shows at the side levels
  Edge output_edge = Edge::rise;
};

// the timing group of output related to input for one input edge, with every other input of the
// cell at its side level; a group whose when holds replaces the groups without when, and the
// function at the side levels decides the sense, as OpenSTA does under set_case_analysis
ArcChoice choose_arc(const Cell& cell, const std::string& input, const std::string& output, Edge input_edge,
                     const std::map<std::string, bool>& side_levels);

std::string describe_levels(const std::map<std::string, bool>& levels);

}  // namespace idelcalc::timing
