#pragma once

#include "liberty/library.h"

// the calculator times the library model's cells under their own names
namespace idelcalc::timing {

using liberty::Axis;
using liberty::build_library;
using liberty::Cell;
using liberty::Edge;
using liberty::edge_name;
using liberty::Expression;
using liberty::ExpressionError;
using liberty::GridPlace;
using liberty::Library;
using liberty::opposite;
using liberty::Outside;
using liberty::Pin;
using liberty::Quantity;
using liberty::read_library;
using liberty::Sense;
using liberty::sense_name;
using liberty::sequential_reason;
using liberty::Table;
using liberty::TimingGroup;
using liberty::Variable;

}  // namespace idelcalc::timing
