#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/characteriser.h"
#include "kits/kit.h"
#include "liberty/library.h"
#include "spice/runner.h"
#include "variation/combine.h"
#include "variation/device_sigma.h"
#include "variation/shift.h"
#include "variation/shift_check.h"
#include "variation/variation_tables.h"

namespace idelcalc::variation {

// a point of an arc's kit grid, or between its points, with the name the checks give it
struct NamedPoint {
  std::string name;
  double slew = 0;  // seconds
  double load = 0;  // farads
};

// the four corners of the grid and the middle index of both axes
std::vector<NamedPoint> named_points(const kits::Grid& grid);

// the midpoints of the intervals just above the middle index on both axes
NamedPoint unseen_point(const kits::Grid& grid);

// every grid point, slew by slew, each corner and the middle under its name
std::vector<NamedPoint> grid_points(const kits::Grid& grid);

struct SensitivityDevice {
  std::string name;
  std::string kind;
  char channel = 'n';
  double sigma = 0;  // volts
};

struct PointFigures {
  NamedPoint point;
  Combination delay;
  Combination slew;  // the written output slew, derated
};

// an interpolated sigma off a simulated one by more than this share and more than the floor misses
constexpr double unseen_percent = 5;
constexpr double unseen_floor = 0.2e-12;

// the interpolated sigma of a table against the simulated one
struct UnseenCheck {
  double interpolated = 0;
  double simulated = 0;
  bool holds = false;
};
UnseenCheck check_unseen(const liberty::Table& table, const NamedPoint& point, double simulated);

// one arc, side state and output edge of a cell
struct ArcEdge {
  std::string cell;
  size_t pair = 0;
  size_t state = 0;
  bool output_rise = false;
  std::string input;
  std::string output;
  std::string when;  // empty where the cell has no other input
  std::string sdf_cond;
  bool positive = false;
  kits::Grid kit_grid;  // the kit's own, whose corners and middle are the named points
  kits::Grid grid;      // the sigma grid: the kit's, with the points gained where the unseen point missed
  int rounds = 0;       // of points gained
  std::vector<SensitivityDevice> devices;
  std::vector<PointFigures> points;       // through each model's delvto
  std::vector<PointFigures> gate_points;  // through gate sources, where they were run
  std::string failure;

  std::string label() const;
  const PointFigures* find(const std::string& point_name, bool gate_source = false) const;
  const PointFigures* at(double slew, double load) const;

  // the independent sigma of delay or slew on the sigma grid
  liberty::Table sigma_table(bool slew) const;

  // the unseen point of delay (0) and slew (1) against the sigma grid, or against the written table
  std::vector<UnseenCheck> unseen;
};

enum class PointSet {
  grid,   // every kit grid point and the unseen point
  named,  // the five named points and the unseen point
};

struct SensitivityOptions {
  PointSet points = PointSet::grid;
  bool gate_source = false;         // also run the gate-source route at the five named points
  std::vector<std::string> arcs;    // CELL:INPUT to run; empty runs every arc of the cells
  double step_scale = release2_step_scale;  // against the tables' time steps
  int deck_transients = 1000;       // the most transients one deck holds, whole points at a time
  std::string decks_folder;

  // the written library of a named run, whose sigma grids place the unseen point and judge it
  const liberty::Library* written = nullptr;
};

// the deck counts of a run, for the progress and the closing lines
struct SensitivityCounts {
  int arc_edges = 0;
  int points = 0;
  int decks = 0;
  int transients = 0;
};

// points of one arc edge to run on one route
struct SensitivityRequest {
  size_t edge = 0;
  bool gate_source = false;
  std::vector<NamedPoint> points;
};

// one deck: some points of one request, each under every run of the edge's devices
struct PlannedDeck {
  size_t request = 0;
  size_t first = 0;  // the request's index of the deck's first point
  std::vector<NamedPoint> points;
  std::vector<Shifts> runs;  // the nominal run, then each device at +sigma and at -sigma
  std::string label;

  int transients() const { return static_cast<int>(points.size() * runs.size()); }
};

// the runs of an edge's devices: none shifted, then each device at +sigma and at -sigma
std::vector<Shifts> device_runs(const std::vector<SensitivityDevice>& devices);

// the decks of the requests in order, each request's points split into decks of at most
// deck_transients transients, whole points at a time, and at least one point
std::vector<PlannedDeck> plan_decks(const std::vector<ArcEdge>& edges, const std::vector<SensitivityRequest>& requests,
                                    int deck_transients);

// the delay and slew of each point under each run, in seconds
struct RunFigures {
  std::vector<std::vector<double>> delay;  // [point][run], NAN where not measured
  std::vector<std::vector<double>> slew;   // the measured slew over the corner's slew derate
  bool missing = false;                    // a delay or slew measure is missing, so the deck runs again
};

// one deck's ngspice output, where point k of run r carries the index r * points + k. A deck without
// the nominal delvto of its route, a point that ngspice did not print or did not finish, an unreadable
// value and a slew of zero or less fail, naming the deck's label.
RunFigures read_deck(const std::string& output, const PlannedDeck& deck, const ThresholdShift& shift, double derate);

// the combination at each point of a request from its runs, in the order of device_runs
std::vector<PointFigures> combine_runs(const std::vector<NamedPoint>& points,
                                       const std::vector<SensitivityDevice>& devices, const RunFigures& runs);

class Sensitivity {
 public:
  Sensitivity(const kits::Kit& kit, const kits::Corner& corner, spice::Runner& runner, SensitivityOptions options);

  // every arc edge of the cells, each with its figures or its failure
  std::vector<ArcEdge> run(const std::vector<std::string>& cells);

  const SensitivityCounts& counts() const { return counts_; }

  // the devices of a cell with their sigma, in netlist order
  std::vector<SensitivityDevice> devices(const spice::Subckt& cell) const;

 private:
  class Decks;
  void simulate(Decks& decks, std::vector<ArcEdge>& edges, const std::vector<SensitivityRequest>& requests);

  const kits::Kit& kit_;
  const kits::Corner& corner_;
  spice::Runner& runner_;
  SensitivityOptions options_;
  KitSigmas sigmas_;
  SensitivityCounts counts_;
};

// the written timing group of an edge: its conditional group, or the default group of its sense
// where the arc has no other input
const liberty::TimingGroup& written_group(const liberty::Library& library, const ArcEdge& edge);

// the quantity of an edge's independent sigma of delay or of slew
liberty::Quantity sigma_table_quantity(bool output_rise, bool slew);

// the variation tables of one cell from the figures of all its arc edges: a conditional group per side
// state and a default group per sense, whose every point takes the figures of the state of that sense
// with the largest nominal delay there, the first on a tie. Every edge of the cell must have run
// without failure on the same sigma grid as the other edges of its arc. The groups hold the independent
// sigma of delay and slew and no mean shift, because at the decks' step the second-order shifts carry
// step error of up to a few tenths of a picosecond summed over a cell's devices.
CellVariation cell_variation_of(const std::vector<ArcEdge>& edges, const std::string& cell);

// whether CELL:INPUT names the arc; an empty list takes every arc
bool arc_selected(const std::vector<std::string>& arcs, const std::string& cell, const std::string& input);

}  // namespace idelcalc::variation
