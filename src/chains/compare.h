#pragma once

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "chains/simulate.h"

namespace idelcalc::chains {

// the bound on the calculator's path delay, as a share of ngspice's path delay; slews are reported
// and not bounded
const double spice_bound = 0.10;

// |value - reference| / |reference|; infinite against a zero reference, not a number for a value
// that is not one
double relative_error(double value, double reference);

// not a number is outside
bool within_bound(double error);

// one slew mode's path against ngspice
struct ModeFigures {
  timing::SlewMode mode = timing::SlewMode::arc;
  double delay = 0;
  double slew = 0;         // the last stage's output slew
  double delay_error = 0;  // of ngspice's path delay
  double slew_error = 0;   // of ngspice's slew
};

// one stage in one slew mode
struct StageFigures {
  double delay = 0;
  double output_slew = 0;  // the slew the mode carries on
  std::string slew_from;
};

// the stage figures behind a path, for finding the cause of a miss
struct StageRow {
  std::string cell;
  std::string arc;  // input and output pins and edges
  double spice_delay = 0;
  double spice_slew = 0;
  StageFigures bounded;
  std::optional<StageFigures> beside;
};

// one case and input edge
struct EdgeRow {
  std::string case_name;
  std::string kit;
  timing::Edge input_edge = timing::Edge::rise;
  timing::Edge output_edge = timing::Edge::rise;
  Measured spice;
  ModeFigures bounded;                // the mode held to the bound
  std::optional<ModeFigures> beside;  // the other mode, reported beside it
  std::optional<double> opensta_delay;
  std::optional<double> opensta_slew;
  std::string opensta_failure;
  std::vector<StageRow> stages;  // with ngspice's figures where it measured them
  std::string deck;              // where the deck of a miss was kept
  bool pass = false;
  std::string reason;  // why it failed, empty when it passed
};

// the path delay of the path's slew mode against ngspice's, which alone decides the row
EdgeRow judge(const std::string& case_name, const std::string& kit, const timing::PathResult& path,
              const Measured& spice);

// the same case and edge in the other slew mode, for the record; the stages and edges must agree
void add_beside(EdgeRow& row, const timing::PathResult& path);

// OpenSTA's path delay and last output slew, and the figures it was compared on
void add_opensta(EdgeRow& row, double delay, double slew);

// the row with the largest error, the first of equals; none if no row was measured
const EdgeRow* worst_delay(const std::vector<EdgeRow>& rows);
const EdgeRow* worst_slew(const std::vector<EdgeRow>& rows);
const EdgeRow* worst_beside_delay(const std::vector<EdgeRow>& rows);

struct RunNote {
  std::string command;  // as typed
  std::string date;
  std::string commit;  // of the libraries
  std::vector<std::string> libraries;
  std::string ngspice;
  int decks = 0;
  int cache_hits = 0;
  double ngspice_seconds = 0;
};

void print_rows(std::ostream& out, const std::vector<EdgeRow>& rows);
void write_report(std::ostream& out, const std::vector<EdgeRow>& rows, const RunNote& note);

}  // namespace idelcalc::chains
