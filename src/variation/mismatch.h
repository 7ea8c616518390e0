#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "spice/statements.h"
#include "variation/model_expression.h"

namespace idelcalc::variation {

struct Definition {
  std::string name;
  std::string text;
  std::string place;  // file:line
};

// the global parameters and options of a corner's model text, as ngspice reads them from its model lines
struct ModelText {
  std::map<std::string, std::vector<Definition>> parameters;  // by lower-case name, in reading order
  std::vector<std::string> files;  // every file read, in reading order
  double scale = 1;  // .option scale, the unit of W and L on device lines
  std::string scale_place;
};

ModelText read_model_text(const std::vector<std::string>& model_lines);

using spice::Statement;
using spice::statements;

// the name = value pairs of a statement from offset on, with braces and quotes kept
std::vector<Definition> assignments(const Statement& statement, size_t offset);

// the subckt of one device model and the expression of the instance parameter that carries its mismatch draw
struct MismatchSubckt {
  std::string model;
  std::string file;
  int line = 0;
  std::vector<Definition> locals;  // header defaults, then .param lines, in order
  std::string parameter;  // the instance parameter, delvto
  std::string expression;  // its text on the inner device line
  std::string expression_place;
  std::string inner_device;  // the name of the inner device line, in lower case
};

MismatchSubckt read_mismatch_subckt(const std::string& file, const std::string& model, const std::string& parameter);

// a device kind's mismatch as the kit states it
struct MismatchModel {
  ModelText text;
  MismatchSubckt subckt;
  std::string coefficient;  // the global parameter that scales the draw
};

struct KitSigma {
  double sigma = 0;  // volts
  double nominal = 0;  // the parameter with every draw at zero
  int draws = 0;  // mismatch draws that move the parameter
};

// the standard deviation of the instance parameter over the subckt's own draws, for a device line's
// parameters (w, l, m as the cell netlist writes them); a draw in a global parameter is one value for
// the whole circuit, so it is no mismatch and stays at its nominal value
KitSigma kit_sigma(const MismatchModel& model, const std::vector<std::pair<std::string, std::string>>& instance);

// the value of a global parameter of the model text
double global_value(const ModelText& text, const std::string& name);

}  // namespace idelcalc::variation
