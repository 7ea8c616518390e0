#pragma once

#include <string>
#include <utility>
#include <vector>

#include "characterise/characteriser.h"
#include "kits/kit.h"
#include "spice/netlist.h"
#include "spice/runner.h"
#include "variation/shift.h"

namespace idelcalc::variation {

// the threshold at DC is the gate voltage at which the drain current reaches a current per square
// times W/L (times the multiplier) with a fixed voltage across the channel, source and bulk at 0 V,
// interpolated on the logarithm of the current over a sweep in fixed steps
struct ThresholdDefinition {
  double current_per_square = 100e-9;
  double drain = 0.1;
  double step = 1e-3;
};

// the delay runs step as the sensitivity decks of release 2, at 0.3 times the tables' steps
constexpr double release2_step_scale = 0.3;

// a measured shift must lie within 2 % of the applied one
constexpr double shift_limit = 0.02;

struct ShiftAgreement {
  double applied = 0;
  double measured = 0;
  double error = 0;  // measured / applied - 1, negative where the measured shift is smaller
  bool within = false;
};
ShiftAgreement judge_shift(double applied, double measured, double limit = shift_limit);

// a delvto DC shift must lie within 0.5 % of the shift from the device kind's measured ratio times the
// shift, whether or not its device stands on the pending list
constexpr double ratio_limit = 0.005;

struct RatioAgreement {
  double ratio = 0;
  double applied = 0;
  double expected = 0;  // ratio times applied
  double measured = 0;
  double error = 0;     // (measured - expected) / applied, negative where the measured shift is smaller
  bool within = false;
};
RatioAgreement judge_ratio(double ratio, double applied, double measured, double limit = ratio_limit);

// the kind's delvto_dc_ratio; fails naming the kit description where the kind has none
double delvto_dc_ratio(const kits::Kit& kit, const kits::DeviceKind& kind);

// the ratios of the kit descriptions hold at the default threshold definition only, at any step
bool ratio_definition(const ThresholdDefinition& definition);

// the delay change under the gate source over that under delvto; both must move the delay one way
struct DelayAgreement {
  double delvto_change = 0;
  double gate_change = 0;
  double ratio = 0;
  bool same_direction = false;
};
DelayAgreement judge_delay(double delvto_change, double gate_change);

double squares(const spice::Subckt& cell, const spice::Device& device);  // W/L times the multiplier

// the first device of each channel type in netlist order, n-channel first
std::vector<const spice::Device*> probe_devices(const kits::Kit& kit, const spice::Subckt& cell);

// the name with the fewest transistors, the first on a tie
std::string fewest_devices(const std::vector<std::pair<std::string, int>>& cells);

// one device alone at DC: the nominal sweep, then one sweep per shift under delvto and one under the gate source
class DcProbe {
 public:
  struct Result {
    double nominal_delvto = 0;
    double threshold = 0;  // nominal, volts
    std::vector<double> delvto_shifts, gate_shifts;  // measured, one per applied shift
  };

  DcProbe(const kits::Kit& kit, const kits::Corner& corner, const spice::Subckt& cell, const spice::Device& device,
          std::vector<double> shifts, const ThresholdDefinition& definition, const std::string& decks_folder,
          const std::string& ngspice_version);
  const spice::Deck& deck() const { return deck_; }
  Result read(const std::string& output) const;

 private:
  std::vector<double> shifts_;
  spice::Subckt probe_;
  ThresholdShift delvto_, gate_;
  spice::Deck deck_;
};

// the delay of one arc at named points, nominal and then once per shift under each route
class DelayProbe {
 public:
  struct NamedPoint {
    std::string name;
    characterise::Point point;
  };
  struct Result {
    std::vector<double> nominal;  // per point
    std::vector<std::vector<double>> delvto, gate;  // per shift, per point
  };

  DelayProbe(characterise::Characteriser& characteriser, const kits::Kit& kit, const characterise::CellJob& job,
             const spice::Device& device, char channel, std::vector<double> shifts, double step_scale);
  const spice::Deck& deck() const { return deck_; }
  const std::vector<NamedPoint>& points() const { return points_; }
  std::string arc_name() const;
  Result read(const std::string& output) const;

 private:
  std::vector<double> shifts_;
  ThresholdShift delvto_;
  bool output_rise_;
  std::string input_, output_;
  std::vector<NamedPoint> points_;
  spice::Deck deck_;
};

// the setup lines of a run: one route shifted, the other at nominal
std::string run_setup(const ThresholdShift& delvto, const ThresholdShift& gate, const Shifts& on_delvto,
                      const Shifts& on_gate);

// a device whose DC shift misses may stand on the pending list under
// idelcalc:gate-source:KIT/DEVICE_KIND; every other miss fails, and so does a row of this kit whose
// device passes
struct ListedMisses {
  std::vector<std::string> unlisted;  // keys of misses with no row
  std::vector<std::string> listed;    // keys of misses with a row
  std::vector<std::string> stale;     // keys of this kit's rows whose device does not miss
};
std::string gate_source_key(const std::string& kit, const std::string& kind);
ListedMisses judge_listed(const std::string& kit, const std::vector<std::string>& missed_keys,
                          const std::vector<std::string>& pending_keys);

struct ShiftCheckOptions {
  std::string kit;
  std::string corner;
  std::string cell;  // empty for the kit's cell with the fewest transistors
  std::vector<double> shifts = {10e-3, -10e-3};
  ThresholdDefinition threshold;
  double step_scale = release2_step_scale;
  std::string decks_folder;
  std::string cache_folder = "build/cache";
  std::string run_folder = "build/run";
  std::string pending;  // the pending list, read for listed misses; empty to list none
  int jobs = 1;
};

// prints every figure; 0 when every DC shift is within its limit or its device stands on the pending
// list, every delvto DC shift follows its kind's ratio, every kind of the kit is measured and every
// delay change agrees in direction, 1 otherwise
int shift_check_command(const ShiftCheckOptions& options);

}  // namespace idelcalc::variation
