#include "variation/shift_check.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>
#include <set>
#include <stdexcept>

#include "characterise/pending.h"
#include "spice/deck_text.h"
#include "spice/measure.h"
#include "spice/text.h"
#include "units/units.h"

namespace idelcalc::variation {

using characterise::CellJob;
using characterise::Point;
using spice::fill_template;
using spice::spice_value;

namespace {

using spice::format;

std::string millivolts(double volts) { return format("%+.3f mV", volts * 1e3); }
std::string picoseconds(double seconds) { return format("%+.3f ps", seconds * 1e12); }

double device_number(const spice::Subckt& cell, const spice::Device& device, const std::string& key, double fallback) {
  std::string text = device.parameter(key);
  std::string where = cell.file + ":" + std::to_string(device.line) + ": ";
  if (text.empty()) {
    if (std::isnan(fallback)) throw std::runtime_error(where + device.name + " of " + cell.name + " has no " + key);
    return fallback;
  }
  try {
    return units::parse(text, units::Dimension::none);
  } catch (const units::Error& error) {
    throw std::runtime_error(where + key + " of " + device.name + ": " + error.what());
  }
}

spice::Subckt probe_of(const spice::Subckt& cell, const spice::Device& device) {
  spice::Subckt probe;
  probe.name = "shift_probe";
  probe.ports = {"d", "g", "s", "b"};
  probe.file = cell.file;
  probe.line = cell.line;
  spice::Device alone = device;
  alone.nodes = {"d", "g", "s", "b"};
  probe.devices.push_back(alone);
  return probe;
}

// the measure of one run, which must have completed
double measured(const std::map<int, spice::PointOutput>& points, int index, const std::string& name,
                const std::string& label, const std::string& what) {
  auto found = points.find(index);
  if (found == points.end()) throw std::runtime_error(label + ": ngspice printed nothing for " + what);
  if (!found->second.completed)
    throw std::runtime_error(label + ": " + what + " failed: " + spice::fault_text(found->second));
  auto value = found->second.values.find(name);
  if (value == found->second.values.end()) throw std::runtime_error(label + ": no " + name + " measured for " + what);
  return value->second;
}

}  // namespace

ShiftAgreement judge_shift(double applied, double measured_shift, double limit) {
  if (!std::isfinite(applied) || applied == 0) throw std::invalid_argument("a shift of " + spice_value(applied) + " V cannot be judged");
  ShiftAgreement agreement;
  agreement.applied = applied;
  agreement.measured = measured_shift;
  agreement.error = (measured_shift - applied) / applied;
  agreement.within = std::isfinite(measured_shift) && std::abs(measured_shift - applied) <= limit * std::abs(applied);
  return agreement;
}

RatioAgreement judge_ratio(double ratio, double applied, double measured_shift, double limit) {
  if (!std::isfinite(ratio) || !(ratio > 0))
    throw std::invalid_argument("a delvto ratio of " + spice_value(ratio) + " cannot be judged");
  if (!std::isfinite(applied) || applied == 0) throw std::invalid_argument("a shift of " + spice_value(applied) + " V cannot be judged");
  RatioAgreement agreement;
  agreement.ratio = ratio;
  agreement.applied = applied;
  agreement.expected = ratio * applied;
  agreement.measured = measured_shift;
  agreement.error = (measured_shift - agreement.expected) / applied;
  agreement.within = std::isfinite(measured_shift) && std::abs(measured_shift - agreement.expected) <= limit * std::abs(applied);
  return agreement;
}

double delvto_dc_ratio(const kits::Kit& kit, const kits::DeviceKind& kind) {
  if (!kind.delvto_dc_ratio)
    throw std::runtime_error(kit.description_file + ": device " + kind.name +
                             " has no 'delvto_dc_ratio', the measured DC shift under delvto over the shift");
  return *kind.delvto_dc_ratio;
}

bool ratio_definition(const ThresholdDefinition& definition) {
  const ThresholdDefinition measured_at;
  auto same = [](double one, double other) { return std::abs(one - other) <= 1e-9 * std::abs(other); };
  return same(definition.current_per_square, measured_at.current_per_square) && same(definition.drain, measured_at.drain);
}

DelayAgreement judge_delay(double delvto_change, double gate_change) {
  DelayAgreement agreement;
  agreement.delvto_change = delvto_change;
  agreement.gate_change = gate_change;
  agreement.ratio = delvto_change != 0 ? gate_change / delvto_change : std::numeric_limits<double>::quiet_NaN();
  agreement.same_direction = std::isfinite(agreement.ratio) && agreement.ratio > 0;
  return agreement;
}

double squares(const spice::Subckt& cell, const spice::Device& device) {
  double width = device_number(cell, device, "w", NAN);
  double length = device_number(cell, device, "l", NAN);
  double multiplier = device_number(cell, device, "m", device_number(cell, device, "mult", 1));
  if (!(width > 0) || !(length > 0) || !(multiplier > 0))
    throw std::runtime_error(cell.file + ":" + std::to_string(device.line) + ": " + device.name +
                             " needs a positive w, l and multiplier");
  return width / length * multiplier;
}

std::vector<const spice::Device*> probe_devices(const kits::Kit& kit, const spice::Subckt& cell) {
  std::vector<const spice::Device*> found;
  for (char channel : {'n', 'p'}) {
    const spice::Device* first = nullptr;
    for (const auto& device : cell.devices)
      if (!first && device.kind == 'm' && device_kind(kit, cell, device).channel == channel) first = &device;
    if (!first) throw std::runtime_error(cell.file + ": " + cell.name + " has no " + std::string(1, channel) + "-channel device");
    found.push_back(first);
  }
  return found;
}

std::string fewest_devices(const std::vector<std::pair<std::string, int>>& cells) {
  if (cells.empty()) throw std::runtime_error("no cell to choose from");
  auto least = cells.begin();
  for (auto it = cells.begin(); it != cells.end(); ++it)
    if (it->second < least->second) least = it;
  return least->first;
}

std::string run_setup(const ThresholdShift& delvto, const ThresholdShift& gate, const Shifts& on_delvto,
                      const Shifts& on_gate) {
  return delvto.apply(on_delvto) + gate.apply(on_gate);
}

DcProbe::DcProbe(const kits::Kit& kit, const kits::Corner& corner, const spice::Subckt& cell,
                 const spice::Device& device, std::vector<double> shifts, const ThresholdDefinition& definition,
                 const std::string& decks_folder, const std::string& ngspice_version)
    : shifts_(std::move(shifts)),
      probe_(probe_of(cell, device)),
      delvto_(kit, probe_, Route::delvto),
      gate_(kit, probe_, Route::gate_source) {
  char channel = device_kind(kit, cell, device).channel;
  double direction = channel == 'n' ? 1 : -1;
  spice::DeckTemplates templates(decks_folder);

  std::string runs = delvto_.preamble();
  std::vector<std::string> setups = {run_setup(delvto_, gate_, {}, {})};
  for (double shift : shifts_) {
    setups.push_back(run_setup(delvto_, gate_, {{device.name, shift}}, {}));
    setups.push_back(run_setup(delvto_, gate_, {}, {{device.name, shift}}));
  }
  for (size_t index = 0; index < setups.size(); ++index)
    runs += fill_template(templates.text("shift_dc_run.sp"),
                          {{"index", std::to_string(index)},
                           {"setup", setups[index]},
                           {"gate_end", spice_value(direction * corner.voltage)},
                           {"gate_step", spice_value(direction * definition.step)},
                           {"log_current", spice_value(std::log10(definition.current_per_square * squares(cell, device)))}},
                          "shift_dc_run.sp");

  std::string title = cell.name + " " + device.name + " threshold shift at DC at " + corner.name;
  std::map<std::string, std::string> fields = spice::corner_fields(kit, corner, ngspice_version);
  fields.insert({{"title", title},
                 {"subckt", gate_.subckt().render()},
                 {"probe", probe_.name},
                 {"drain", spice_value(direction * definition.drain)},
                 {"runs", runs}});
  deck_ = {cell.name + " " + device.name + " at DC", fill_template(templates.text("shift_dc.sp"), fields, "shift_dc.sp"),
           kit.environment};
}

DcProbe::Result DcProbe::read(const std::string& output) const {
  auto points = spice::read_points(output, deck_.label);
  Result result;
  result.nominal_delvto = delvto_.nominal(points, deck_.label).at(probe_.devices.front().name);
  result.threshold = measured(points, 0, "threshold0", deck_.label, "the nominal sweep");
  for (size_t i = 0; i < shifts_.size(); ++i) {
    for (int route = 0; route < 2; ++route) {
      int index = static_cast<int>(1 + 2 * i + route);
      std::string what = "the sweep at a shift of " + spice_value(shifts_[i]) + " V under " +
                         route_name(route ? Route::gate_source : Route::delvto);
      double threshold = measured(points, index, "threshold" + std::to_string(index), deck_.label, what);
      (route ? result.gate_shifts : result.delvto_shifts).push_back(threshold - result.threshold);
    }
  }
  return result;
}

DelayProbe::DelayProbe(characterise::Characteriser& characteriser, const kits::Kit& kit, const CellJob& job,
                       const spice::Device& device, char channel, std::vector<double> shifts, double step_scale)
    : shifts_(std::move(shifts)),
      delvto_(kit, job.subckt, Route::delvto),
      output_rise_(channel == 'p') {
  if (job.arcs.empty() || job.tables.empty()) throw std::runtime_error(job.cell + ": no arc for the delay of a shift");
  input_ = job.arcs.front().input;
  output_ = job.arcs.front().output;
  ThresholdShift gate(kit, job.subckt, Route::gate_source);
  CellJob shifted = job;
  shifted.subckt = gate.subckt();

  const kits::Grid& grid = job.tables.front().kit_grid;
  if (grid.slews.empty() || grid.loads.empty()) throw std::runtime_error(job.cell + ": the kit grid of " + arc_name() + " is empty");
  points_ = {{"the middle of the kit grid", {grid.slews[grid.slews.size() / 2], grid.loads[grid.loads.size() / 2]}},
             {"the last slew with the first load", {grid.slews.back(), grid.loads.front()}}};
  std::vector<Point> points;
  for (const auto& named : points_) points.push_back(named.point);

  std::vector<std::string> setups = {run_setup(delvto_, gate, {}, {})};
  for (double shift : shifts_) {
    setups.push_back(run_setup(delvto_, gate, {{device.name, shift}}, {}));
    setups.push_back(run_setup(delvto_, gate, {}, {{device.name, shift}}));
  }
  deck_ = {job.cell + " " + device.name + " " + arc_name(),
           characteriser.arc_runs_deck(shifted, 0, 0, output_rise_, points, delvto_.preamble(), setups, step_scale),
           kit.environment};
}

std::string DelayProbe::arc_name() const { return input_ + " to " + output_ + (output_rise_ ? " rise" : " fall"); }

DelayProbe::Result DelayProbe::read(const std::string& output) const {
  auto points = spice::read_points(output, deck_.label);
  delvto_.nominal(points, deck_.label);
  auto run = [&](size_t number, const std::string& what) {
    std::vector<double> delays;
    for (size_t k = 0; k < points_.size(); ++k) {
      int index = static_cast<int>(number * points_.size() + k);
      delays.push_back(measured(points, index, "delay" + std::to_string(index), deck_.label, what + " at " + points_[k].name));
    }
    return delays;
  };
  Result result;
  result.nominal = run(0, "the nominal run");
  for (size_t i = 0; i < shifts_.size(); ++i) {
    std::string at = " at a shift of " + spice_value(shifts_[i]) + " V";
    result.delvto.push_back(run(1 + 2 * i, "the delvto run" + at));
    result.gate.push_back(run(2 + 2 * i, "the gate-source run" + at));
  }
  return result;
}

int shift_check_command(const ShiftCheckOptions& options) {
  auto started = std::chrono::steady_clock::now();
  kits::Kit kit = kits::load_kit(options.kit);
  const kits::Corner& corner = kit.corner(options.corner);
  for (double shift : options.shifts)
    if (!std::isfinite(shift) || shift == 0) throw std::runtime_error("--shift must be a voltage other than zero");
  const ThresholdDefinition& definition = options.threshold;
  if (!(options.step_scale > 0) || options.step_scale > 1) throw std::runtime_error("--step-scale must lie in (0, 1]");
  if (!(definition.current_per_square > 0) || !(definition.drain > 0) || !(definition.step > 0) ||
      !(definition.step < corner.voltage))
    throw std::runtime_error("--current, --drain and --step must be positive, and the step below the supply");

  std::string cell = options.cell;
  if (cell.empty()) {
    std::vector<std::pair<std::string, int>> counts;
    for (const auto& name : kit.cells) {
      spice::Subckt subckt = spice::import_subckt(kit.netlist, name);
      int transistors = 0;
      for (const auto& device : subckt.devices) transistors += device.kind == 'm';
      counts.emplace_back(name, transistors);
    }
    cell = fewest_devices(counts);
  } else if (std::find(kit.cells.begin(), kit.cells.end(), cell) == kit.cells.end()) {
    throw std::runtime_error(options.kit + ": cell " + cell + " is not in the kit's list");
  }

  spice::RunnerOptions runner_options;
  runner_options.cache_folder = options.cache_folder;
  runner_options.run_folder = options.run_folder;
  runner_options.jobs = options.jobs;
  runner_options.quiet = true;
  spice::Runner runner(runner_options);
  characterise::SweepOptions sweep;
  sweep.decks_folder = options.decks_folder;
  characterise::Characteriser characteriser(kit, corner, runner, sweep);
  CellJob job = characteriser.prepare(cell);
  characteriser.derive_logic({&job});

  auto devices = probe_devices(kit, job.subckt);
  std::vector<DcProbe> dc;
  std::vector<DelayProbe> delay;
  std::vector<spice::Deck> decks;
  for (const spice::Device* device : devices) {
    dc.emplace_back(kit, corner, job.subckt, *device, options.shifts, options.threshold, options.decks_folder,
                    runner.version());
    delay.emplace_back(characteriser, kit, job, *device, device_kind(kit, job.subckt, *device).channel, options.shifts,
                       options.step_scale);
  }
  for (const auto& probe : dc) decks.push_back(probe.deck());
  for (const auto& probe : delay) decks.push_back(probe.deck());
  auto results = runner.run(decks, {"shift check", {}, {}});

  std::cout << "shift check of " << kit.name << " at " << corner.name << " on " << cell << "\n"
            << "threshold at DC: gate voltage at |Id| = " << format("%g", options.threshold.current_per_square * 1e9)
            << " nA x W/L with |Vds| = " << format("%g", options.threshold.drain) << " V, source and bulk at 0 V, in "
            << format("%g", options.threshold.step * 1e3) << " mV steps\n"
            << "delay: time steps " << format("%g", options.step_scale) << " times those of the tables\n";
  int shifts_judged = 0, shifts_missed = 0, delays_judged = 0, delays_missed = 0, ratios_judged = 0,
      ratios_missed = 0;
  std::vector<std::string> missed_keys, ratio_faults;
  std::set<std::string> measured_kinds;
  bool judge_ratios = ratio_definition(definition);
  for (size_t d = 0; d < devices.size(); ++d) {
    const spice::Device& device = *devices[d];
    const kits::DeviceKind& kind = device_kind(kit, job.subckt, device);
    DcProbe::Result at_dc = dc[d].read(results[d].output);
    DelayProbe::Result delays = delay[d].read(results[devices.size() + d].output);
    measured_kinds.insert(kind.name);
    std::string key = kit.name + "/" + kind.name;

    double ratio = NAN;
    try {
      ratio = delvto_dc_ratio(kit, kind);
    } catch (const std::runtime_error& error) {
      ratio_faults.push_back(error.what());
    }

    std::cout << device.name << " " << kind.name << " (" << kind.channel << "-channel, delvto sign "
              << (kind.delvto_sign > 0 ? "+1" : "-1") << ", delvto DC ratio "
              << (std::isnan(ratio) ? std::string("none") : format("%g", ratio)) << ", W/L "
              << format("%.4g", squares(job.subckt, device))
              << ", nominal delvto " << millivolts(at_dc.nominal_delvto) << "): threshold " << millivolts(at_dc.threshold)
              << " at " << format("%.4g", options.threshold.current_per_square * squares(job.subckt, device) * 1e9)
              << " nA\n";
    for (size_t i = 0; i < options.shifts.size(); ++i) {
      std::cout << "  DC shift at " << millivolts(options.shifts[i]) << ":";
      for (int route = 0; route < 2; ++route) {
        double value = route ? at_dc.gate_shifts[i] : at_dc.delvto_shifts[i];
        ShiftAgreement agreement = judge_shift(options.shifts[i], value);
        ++shifts_judged;
        shifts_missed += !agreement.within;
        if (!agreement.within) missed_keys.push_back(gate_source_key(kit.name, kind.name));
        std::cout << (route ? ", gate source " : " delvto ") << millivolts(value) << " ("
                  << format("%+.2f %%", agreement.error * 100) << (agreement.within ? "" : ", past 2 %") << ")";
      }
      std::cout << "\n";
      if (!judge_ratios || std::isnan(ratio)) continue;
      RatioAgreement against = judge_ratio(ratio, options.shifts[i], at_dc.delvto_shifts[i]);
      ++ratios_judged;
      ratios_missed += !against.within;
      std::string off = format("%+.2f %%", against.error * 100);
      std::cout << "    delvto against " << format("%g", ratio) << " times the shift: " << millivolts(against.expected)
                << " expected, " << off << " of the shift off (" << (against.within ? "within" : "past") << " 0.5 %)\n";
      if (!against.within)
        ratio_faults.push_back("delvto moves " + key + " by " + millivolts(against.measured) + " at " +
                               millivolts(against.applied) + ", " + off + " of the shift from " + format("%g", ratio) +
                               " times it, past 0.5 % of its delvto_dc_ratio in " + kit.description_file);
    }
    const auto& named = delay[d].points();
    for (size_t k = 0; k < named.size(); ++k) {
      std::cout << "  delay " << delay[d].arc_name() << " at " << named[k].name << " (slew "
                << format("%.4g", named[k].point.first * 1e12) << " ps, load " << format("%.4g", named[k].point.second * 1e15)
                << " fF): nominal " << format("%.3f ps", delays.nominal[k] * 1e12) << "\n";
      for (size_t i = 0; i < options.shifts.size(); ++i) {
        DelayAgreement agreement =
            judge_delay(delays.delvto[i][k] - delays.nominal[k], delays.gate[i][k] - delays.nominal[k]);
        ++delays_judged;
        delays_missed += !agreement.same_direction;
        std::cout << "    at " << millivolts(options.shifts[i]) << ": delvto " << picoseconds(agreement.delvto_change)
                  << ", gate source " << picoseconds(agreement.gate_change) << ", ratio "
                  << format("%.3f", agreement.ratio) << (agreement.same_direction ? "" : ", opposite directions") << "\n";
      }
    }
  }
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::vector<std::string> pending_keys;
  if (!options.pending.empty())
    for (const auto& row : characterise::read_pending(options.pending)) pending_keys.push_back(row.key);
  ListedMisses listing = judge_listed(kit.name, missed_keys, pending_keys);
  for (const auto& key : listing.listed) std::cout << "listed miss " << key << ", on " << options.pending << "\n";
  for (const auto& key : listing.unlisted) std::cout << "miss " << key << " is not on the pending list\n";
  for (const auto& key : listing.stale)
    std::cout << "row " << key << " of " << options.pending << " stands, but its device does not miss here\n";

  // a kind that no probe reaches has no measured shift to hold against its ratio
  for (const auto& kind : kit.devices)
    if (!measured_kinds.count(kind.name))
      ratio_faults.push_back("device " + kind.name + " of " + kit.description_file + " is not measured: no device of " +
                             cell + " uses it, so its delvto shift is not judged");
  if (!judge_ratios) {
    const ThresholdDefinition measured_at;
    ratio_faults.push_back("the delvto_dc_ratio of every device of " + kit.description_file + " holds at " +
                           format("%g nA x W/L and ", measured_at.current_per_square * 1e9) +
                           format("%g V", measured_at.drain) +
                           ", so no ratio is judged at this --current and --drain");
  }
  for (const auto& fault : ratio_faults) std::cout << fault << "\n";

  bool pass = listing.unlisted.empty() && listing.stale.empty() && delays_missed == 0 && ratio_faults.empty();
  std::cout << "shift check " << kit.name << ": " << shifts_judged - shifts_missed << " of " << shifts_judged
            << " DC shifts within 2 %, " << delays_judged - delays_missed << " of " << delays_judged
            << " delay changes in one direction, " << ratios_judged - ratios_missed << " of " << ratios_judged
            << " delvto DC shifts within 0.5 % of their ratio, " << format("%.1f", wall)
            << " s wall: " << (pass ? "pass" : "FAIL") << "\n";
  return pass ? 0 : 1;
}

std::string gate_source_key(const std::string& kit, const std::string& kind) {
  return "idelcalc:gate-source:" + kit + "/" + kind;
}

ListedMisses judge_listed(const std::string& kit, const std::vector<std::string>& missed_keys,
                          const std::vector<std::string>& pending_keys) {
  std::set<std::string> missed(missed_keys.begin(), missed_keys.end());
  std::set<std::string> pending(pending_keys.begin(), pending_keys.end());
  ListedMisses out;
  for (const auto& key : missed) (pending.count(key) ? out.listed : out.unlisted).push_back(key);
  std::string prefix = gate_source_key(kit, "");
  for (const auto& key : pending)
    if (key.compare(0, prefix.size(), prefix) == 0 && !missed.count(key)) out.stale.push_back(key);
  return out;
}

}  // namespace idelcalc::variation
