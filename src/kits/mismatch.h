#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "kits/kit.h"
#include "kits/model_expression.h"
#include "spice/statements.h"

namespace idelcalc::kits {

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

// one device line inside a model subckt with its name = value pairs; a conditional subckt holds one
// such line per branch
struct InnerLine {
  std::string device;  // in lower case
  std::vector<Definition> parameters;
  std::string place;
};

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
  std::vector<InnerLine> inner_lines;  // every device line of the subckt, in order
  std::string model_draw_place;  // the first .model card inside the subckt that calls agauss or gauss
};

MismatchSubckt read_mismatch_subckt(const std::string& file, const std::string& model, const std::string& parameter);

// a device kind's mismatch as the kit states it
struct MismatchModel {
  ModelText text;
  MismatchSubckt subckt;
  std::string coefficient;  // the global parameter that scales the draw
};

// the corner's mismatch model text; a corner without mismatch_models fails
ModelText mismatch_model_text(const Kit& kit, const Corner& corner);

// a device kind's mismatch subckt under the corner's mismatch models, whose text must read the kind's
// mismatch file
MismatchModel kind_mismatch_model(const Kit& kit, const Corner& corner, const DeviceKind& kind, const ModelText& text);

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

// an instance parameter of the inner device line that carries a mismatch draw
struct DrawnParameter {
  std::string name;  // in lower case
  std::string expression;  // its text on the first inner device line
  std::string place;
};

// where a subckt's mismatch switch lives: a parameter of the subckt, set on each instance, or a global
// parameter of the model text, set by the kit's mismatch section
enum class SwitchPlace { instance, global };
SwitchPlace switch_place(const MismatchModel& model, const std::string& mismatch_switch);

// the instance parameters of the subckt's inner device line that carry a mismatch draw of the subckt's
// own text (agauss or gauss, in the line itself or in a parameter of the subckt) that moves the parameter
// while the switch is 1 and leaves it at its nominal while the switch is 0, in the order of the line. A
// draw in a global parameter is one value for the whole circuit and no mismatch. The reader fails on a
// draw that moves a parameter with the switch at 0, on branches of a conditional subckt that draw
// different parameters or name different devices, on a .model card inside the subckt that draws, and on
// a switch that is neither a parameter of the subckt nor a global parameter of the model text.
std::vector<DrawnParameter> drawn_parameters(const MismatchModel& model, const std::string& mismatch_switch);

}  // namespace idelcalc::kits
