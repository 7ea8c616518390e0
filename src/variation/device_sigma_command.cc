#include "variation/device_sigma_command.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "kits/kit.h"
#include "spice/deck_text.h"
#include "spice/runner.h"
#include "spice/text.h"
#include "variation/device_sigma.h"
#include "variation/mismatch_sample.h"

namespace idelcalc::variation {

namespace fs = std::filesystem;

namespace {

struct KitRun {
  kits::Kit kit;
  std::string description;
  std::string corner;
  KitSigmas sigmas;
  std::vector<std::string> cells;  // sampled
};

// a reported sample of more devices than the check's, judged by nothing
struct LargerSample {
  std::uint32_t seed = 0;
  double spread = 0;
  double error = 0;
};

struct Sampled {
  size_t run = 0;
  size_t kind = 0;
  size_t size = 0;
  std::uint32_t seed = 0;
  double spread = 0;
  double error = 0;
  bool holds = false;
  double ngspice_seconds = 0;
  std::vector<LargerSample> larger;  // at the check's seed, then at the second seed
};

bool locate(const KitSigmas& sigmas, const DeviceSize& size, size_t& kind, size_t& index) {
  const SizeSigma* found = sigmas.find(size.kind, size.width, size.length, size.multiplier);
  for (kind = 0; kind < sigmas.kinds.size(); ++kind)
    for (index = 0; index < sigmas.kinds[kind].sizes.size(); ++index)
      if (&sigmas.kinds[kind].sizes[index] == found) return true;
  return false;
}

std::string signed_percent(double share) {
  if (std::fabs(100 * share) < 0.05) return "0.0 %";
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%+.1f %%", 100 * share);
  return buffer;
}

std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

std::string millivolts(double volts) { return spice::fixed(1e3 * volts, 2); }

// kit paths as the report shows them, under $PDK_ROOT where they lie there
std::string shown(const std::string& text) { return spice::under_pdk_root(text); }

// text inside a markdown table cell
std::string cell_text(std::string text) {
  for (size_t at = text.find('|'); at != std::string::npos; at = text.find('|', at + 2)) text.insert(at, "\\");
  return text;
}

std::string size_name(const DeviceSize& size) {
  return "W " + number(size.width) + " L " + number(size.length) + " m " + number(size.multiplier);
}

// where no single coefficient can lie within the limit at every size, the report says so
bool single_coefficient_possible(const KindSigma& kind) {
  double least = INFINITY, most = 0;
  for (const auto& size : kind.sizes) {
    double implied = size.kit * std::sqrt(size.size.area());
    least = std::min(least, implied);
    most = std::max(most, implied);
  }
  return most * (1 - fit_limit) <= least * (1 + fit_limit);
}

std::string departure(const KitRun& run, const KindSigma& kind) {
  int misses = 0;
  std::string implied;
  for (const auto& size : kind.sizes) {
    misses += !size.uses_fit;
    implied += (implied.empty() ? "" : ", ") + spice::fixed(1e3 * size.kit * std::sqrt(size.size.area()), 2) + " mV um at " +
               size_name(size.size);
  }
  if (misses == 0) return "";
  std::string text = "The area law does not hold for " + run.kit.name + " " + kind.kind.name +
                     ": the kit's own sigma implies A_vt of " + implied + ". The fitted " +
                     spice::fixed(1e3 * kind.area_coefficient, 2) + " mV um misses the kit's value by more than 10 % at " +
                     std::to_string(misses) + " of " + std::to_string(kind.sizes.size()) +
                     " sizes, which take the kit's value.";
  if (!single_coefficient_possible(kind)) text += " No single coefficient lies within 10 % of the kit at every size.";
  return text;
}

// the scatter of one n-device spread of a normal draw, as a share of its sigma
double spread_scatter(int devices) { return 1 / std::sqrt(2.0 * (devices - 1)); }

std::string larger_section(const std::vector<KitRun>& runs, const std::vector<Sampled>& sampled, int devices) {
  std::ostringstream out;
  out << "\n## Larger samples\n\n"
      << "Every sampled size was also drawn with " << devices << " devices, once at the check's seed and once at a "
      << "second seed of the same size. The first " << sample_devices << " devices at the check's seed repeat the "
      << "check's own draws, which this run confirmed value for value, so that column extends the check's sample. "
      << "The second seed is independent of it. One " << devices << "-device spread scatters by "
      << spice::fixed(100 * spread_scatter(devices), 1) << " % and one " << sample_devices << "-device spread by "
      << spice::fixed(100 * spread_scatter(sample_devices), 1) << " %. These figures come from the run named above "
      << "and are reported only, so they pass or fail nothing.\n\n"
      << "| Kit | Device | W (um) | L (um) | m | Used sigma (mV) | " << sample_devices
      << " at the check's seed (mV) | Error | " << devices << " at the check's seed (mV) | Error | Second seed | "
      << devices << " at the second seed (mV) | Error |\n"
      << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  // in the order of the size tables above
  std::vector<const Sampled*> ordered;
  for (const auto& entry : sampled) ordered.push_back(&entry);
  std::stable_sort(ordered.begin(), ordered.end(), [](const Sampled* one, const Sampled* other) {
    return std::tie(one->run, one->kind, one->size) < std::tie(other->run, other->kind, other->size);
  });
  for (const Sampled* found : ordered) {
    const Sampled& entry = *found;
    const KitRun& run = runs[entry.run];
    const KindSigma& kind = run.sigmas.kinds[entry.kind];
    const SizeSigma& size = kind.sizes[entry.size];
    const LargerSample& same = entry.larger.at(0);
    const LargerSample& second = entry.larger.at(1);
    out << "| " << run.kit.name << " | " << kind.kind.name << " | " << number(size.size.width) << " | "
        << number(size.size.length) << " | " << number(size.size.multiplier) << " | " << millivolts(size.used) << " | "
        << millivolts(entry.spread) << " | " << signed_percent(entry.error) << " | " << millivolts(same.spread) << " | "
        << signed_percent(same.error) << " | " << second.seed << " | " << millivolts(second.spread) << " | "
        << signed_percent(second.error) << " |\n";
  }
  return out.str();
}

std::string report_text(const std::vector<KitRun>& runs, const std::vector<Sampled>& sampled,
                        const DeviceSigmaOptions& options, double ngspice_seconds, double larger_seconds) {
  std::ostringstream out;
  out << "# Device threshold sigma\n\n"
      << "Every transistor of the characterised cells takes a threshold sigma from its kit's own mismatch "
         "expression, evaluated at its W, L and m from the parameter values in the kit's model files. One "
         "area-law coefficient A_vt per kit and device kind, in sigma = A_vt / sqrt(W L m) with W and L in "
         "micrometres, is fitted over the sizes of the kit's cells by least squares on the ratio of fitted to kit "
         "sigma, each size counted once. A size uses the fitted sigma where it lies within 10 % of the kit's, and "
         "the kit's otherwise.\n\n"
      << "The sigma used at each size is then compared with the spread of " << sample_devices
      << " devices drawn by ngspice from the kit's own mismatch models at one fixed seed per size. The spread is "
         "the standard deviation, about the sample mean, of the delvto that ngspice prints for each drawn "
         "device, which is the very parameter that carries the kit's threshold draw. The check fails where the "
         "used sigma lies more than 15 % from the spread.\n\n"
      << "This report was written by `" << options.command << "` on " << spice::today() << " at commit "
      << (options.commit.empty() ? "unknown" : options.commit) << ". The samples took " << spice::fixed(ngspice_seconds, 1)
      << " ngspice seconds";
  if (options.larger_sample > 0) out << ", and the larger samples " << spice::fixed(larger_seconds, 1);
  out << ".\n";

  for (size_t index = 0; index < runs.size(); ++index) {
    const KitRun& run = runs[index];
    out << "\n## " << run.kit.name << ", corner " << run.corner << "\n\n"
        << "The mismatch models are";
    const auto& lines = run.kit.corner(run.corner).mismatch_model_lines;
    for (size_t line = 0; line < lines.size(); ++line) out << (line ? ", " : " ") << "`" << shown(lines[line]) << "`";
    out << ". W and L on the cells' device lines are in units of " << number(run.sigmas.scale) << " m.\n\n"
        << "| Device | Model | Coefficient | Value | Mismatch expression | Fitted A_vt (mV um) |\n"
        << "|---|---|---|---|---|---|\n";
    for (const auto& kind : run.sigmas.kinds)
      out << "| " << kind.kind.name << " | " << kind.kind.model << " | `" << kind.kind.mismatch->coefficient << "` ("
          << shown(kind.coefficient_place) << ") | " << number(kind.coefficient) << " | `" << kind.kind.mismatch->parameter
          << " = " << cell_text(kind.expression) << "` (" << shown(kind.expression_place) << ") | "
          << (kind.sizes.empty() ? "no device" : spice::fixed(1e3 * kind.area_coefficient, 2)) << " |\n";

    for (size_t kind_index = 0; kind_index < run.sigmas.kinds.size(); ++kind_index) {
      const KindSigma& kind = run.sigmas.kinds[kind_index];
      if (kind.sizes.empty()) continue;
      out << "\n### " << run.kit.name << " " << kind.kind.name << "\n\n"
          << "| W (um) | L (um) | m | Devices | Kit sigma (mV) | Fitted sigma (mV) | Fit residual | Used | Used sigma "
             "(mV) | Sample spread (mV) | Error | Seed |\n"
          << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
      for (size_t size_index = 0; size_index < kind.sizes.size(); ++size_index) {
        const SizeSigma& size = kind.sizes[size_index];
        out << "| " << number(size.size.width) << " | " << number(size.size.length) << " | " << number(size.size.multiplier)
            << " | " << size.size.devices << " | " << millivolts(size.kit) << " | " << millivolts(size.fitted) << " | "
            << signed_percent(size.fitted / size.kit - 1) << " | " << (size.uses_fit ? "fitted" : "kit") << " | "
            << millivolts(size.used) << " | ";
        auto found = std::find_if(sampled.begin(), sampled.end(), [&](const Sampled& entry) {
          return entry.run == index && entry.kind == kind_index && entry.size == size_index;
        });
        if (found == sampled.end())
          out << "not sampled | | |\n";
        else
          out << millivolts(found->spread) << " | " << signed_percent(found->error) << (found->holds ? "" : ", missed")
              << " | " << found->seed << " |\n";
      }
      std::string text = departure(run, kind);
      if (!text.empty()) out << "\n" << text << "\n";
    }
  }
  if (options.larger_sample > 0) out << larger_section(runs, sampled, options.larger_sample);
  return out.str();
}

void write_report(const std::string& path, const std::string& text) {
  fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());
  fs::path temporary = target;
  temporary += ".tmp";
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << text;
    if (!out) throw std::runtime_error(temporary.string() + ": cannot write");
  }
  fs::rename(temporary, target);
}

}  // namespace

int device_sigma_command(const DeviceSigmaOptions& options) {
  auto started = std::chrono::steady_clock::now();
  if (options.kits.empty()) throw std::runtime_error("device-sigma needs a --kit");
  if (options.kits.size() != options.corners.size())
    throw std::runtime_error("device-sigma takes one --corner for each --kit, in the same order");
  if (options.larger_sample != 0 && options.larger_sample <= sample_devices)
    throw std::runtime_error("--larger-sample " + std::to_string(options.larger_sample) + " is not more than the check's " +
                             std::to_string(sample_devices) + " devices");

  std::vector<KitRun> runs;
  for (size_t index = 0; index < options.kits.size(); ++index) {
    KitRun run;
    run.kit = kits::load_kit(options.kits[index]);
    run.description = options.kits[index];
    run.corner = run.kit.corner(options.corners[index]).name;
    run.sigmas = device_sigmas(run.kit, run.kit.corner(run.corner));
    if (options.cells.empty()) run.cells = run.kit.cells;
    runs.push_back(std::move(run));
  }
  for (const auto& cell : options.cells) {
    bool listed = false;
    for (auto& run : runs)
      if (std::find(run.kit.cells.begin(), run.kit.cells.end(), cell) != run.kit.cells.end()) {
        run.cells.push_back(cell);
        listed = true;
      }
    if (!listed) throw std::runtime_error("--cell " + cell + " is not a characterised cell of the kits given");
  }

  // one deck for each size of the sampled cells
  spice::Runner runner(spice::RunnerOptions{options.cache_folder, options.run_folder, options.jobs, "ngspice", options.quiet});
  spice::DeckTemplates templates(options.decks_folder);
  std::vector<Sampled> sampled;
  std::vector<spice::Deck> decks;
  for (size_t index = 0; index < runs.size(); ++index) {
    KitRun& run = runs[index];
    if (run.cells.empty()) continue;
    const kits::Corner& corner = run.kit.corner(run.corner);
    for (const auto& size : device_sizes(run.kit, run.cells, run.sigmas.scale)) {
      Sampled entry;
      entry.run = index;
      if (!locate(run.sigmas, size, entry.kind, entry.size))
        throw std::runtime_error(size.example + ": size missing from the sizes of kit " + run.kit.name);
      const KindSigma& kind = run.sigmas.kinds[entry.kind];
      entry.seed = sample_seed(run.kit.name, kind.sizes[entry.size].size);
      decks.push_back(sample_deck(run.kit, corner, run.sigmas.models[entry.kind], kind.sizes[entry.size].size, templates,
                                  runner.version(), entry.seed));
      sampled.push_back(entry);
    }
  }

  // the larger samples follow the check's decks, two a size
  const size_t checked = decks.size();
  if (options.larger_sample > 0)
    for (auto& entry : sampled) {
      const KitRun& run = runs[entry.run];
      const DeviceSize& size = run.sigmas.kinds[entry.kind].sizes[entry.size].size;
      for (int stream = 1; stream <= 2; ++stream) {
        LargerSample larger;
        larger.seed = sample_seed(run.kit.name, size, stream);
        decks.push_back(sample_deck(run.kit, run.kit.corner(run.corner), run.sigmas.models[entry.kind], size, templates,
                                    runner.version(), larger.seed, options.larger_sample));
        entry.larger.push_back(larger);
      }
    }
  std::vector<spice::DeckResult> results = runner.run(decks, {"device sigma", {}, {}});

  double ngspice_seconds = 0, larger_seconds = 0;
  for (size_t index = 0; index < sampled.size(); ++index) {
    Sampled& entry = sampled[index];
    const KitRun& run = runs[entry.run];
    const SizeSigma& size = run.sigmas.kinds[entry.kind].sizes[entry.size];
    const kits::MismatchSubckt& subckt = run.sigmas.models[entry.kind].subckt;
    auto values = read_sample(results[index].output, subckt, entry.seed, sample_devices, decks[index].label + " output");
    entry.spread = spread(values);
    entry.error = size.used / entry.spread - 1;
    entry.holds = sample_holds(size.used, entry.spread);
    entry.ngspice_seconds = results[index].cpu_seconds;
    ngspice_seconds += entry.ngspice_seconds;

    for (size_t stream = 0; stream < entry.larger.size(); ++stream) {
      size_t at = checked + 2 * index + stream;
      LargerSample& larger = entry.larger[stream];
      std::string source = decks[at].label + " at seed " + std::to_string(larger.seed) + " output";
      auto drawn = read_sample(results[at].output, subckt, larger.seed, options.larger_sample, source);
      larger_seconds += results[at].cpu_seconds;

      // the check's seed must repeat the check's draws, so that its column extends the check's sample
      if (stream == 0)
        for (size_t device = 0; device < values.size(); ++device)
          if (drawn[device] != values[device])
            throw std::runtime_error(source + ": device " + std::to_string(device + 1) + " drew " + number(drawn[device]) +
                                     " where the check's sample drew " + number(values[device]) + " at the same seed");
      larger.spread = spread(drawn);
      larger.error = size.used / larger.spread - 1;
    }
  }

  // per kit and kind: the source, the fit and each size
  std::vector<std::string> misses;
  std::vector<double> errors;
  std::vector<std::string> names;
  for (size_t index = 0; index < runs.size(); ++index) {
    const KitRun& run = runs[index];
    for (size_t kind_index = 0; kind_index < run.sigmas.kinds.size(); ++kind_index) {
      const KindSigma& kind = run.sigmas.kinds[kind_index];
      std::cout << run.kit.name << " " << run.corner << " " << kind.kind.name << ": " << kind.kind.mismatch->coefficient
                << " = " << number(kind.coefficient) << " (" << shown(kind.coefficient_place) << "), fitted A_vt "
                << spice::fixed(1e3 * kind.area_coefficient, 2) << " mV um over " << kind.sizes.size() << " sizes\n";
      for (size_t size_index = 0; size_index < kind.sizes.size(); ++size_index) {
        const SizeSigma& size = kind.sizes[size_index];
        std::cout << "  " << size_name(size.size) << " (" << size.size.devices << (size.size.devices == 1 ? " device" : " devices") << "): kit " << millivolts(size.kit)
                  << " mV, fitted " << millivolts(size.fitted) << " mV (" << signed_percent(size.fitted / size.kit - 1)
                  << "), uses " << (size.uses_fit ? "fitted " : "kit ") << millivolts(size.used) << " mV";
        auto found = std::find_if(sampled.begin(), sampled.end(), [&](const Sampled& entry) {
          return entry.run == index && entry.kind == kind_index && entry.size == size_index;
        });
        if (found == sampled.end()) {
          std::cout << ", not sampled\n";
          continue;
        }
        std::string name = run.kit.name + " " + kind.kind.name + " " + size_name(size.size);
        std::cout << ", sample " << millivolts(found->spread) << " mV at seed " << found->seed << ", error "
                  << signed_percent(found->error);
        if (!found->holds) {
          std::cout << ", off the kit's " << sample_devices << "-device spread by more than 15 %";
          misses.push_back(name + " (" + signed_percent(found->error) + ")");
        }
        std::cout << "\n";
        if (!found->larger.empty()) {
          std::cout << "    reported only:";
          for (size_t stream = 0; stream < found->larger.size(); ++stream)
            std::cout << (stream ? "," : "") << " " << options.larger_sample << " devices at "
                      << (stream ? "second seed " : "the check's seed ") << found->larger[stream].seed << " "
                      << millivolts(found->larger[stream].spread) << " mV, error "
                      << signed_percent(found->larger[stream].error);
          std::cout << "\n";
        }
        errors.push_back(found->error);
        names.push_back(name);
      }
      std::string text = departure(run, kind);
      if (!text.empty()) std::cout << "  " << text << "\n";
    }
  }

  const auto& counts = runner.counts();
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cout << "decks " << counts.decks << ", cache hits " << counts.cache_hits << ", ngspice seconds of the samples "
            << spice::fixed(ngspice_seconds, 1);
  if (options.larger_sample > 0) std::cout << ", of the larger samples " << spice::fixed(larger_seconds, 1);
  std::cout << ", wall seconds " << spice::fixed(wall, 1) << "\n";

  if (!options.report.empty()) {
    write_report(options.report, report_text(runs, sampled, options, ngspice_seconds, larger_seconds));
    std::cout << "report written to " << options.report << "\n";
  }

  if (errors.empty()) throw std::runtime_error("device-sigma sampled no size, so nothing was checked");
  size_t worst = worst_error(errors);
  std::cout.flush();
  if (!misses.empty()) {
    std::cerr << "idelcalc: device-sigma: " << misses.size() << " of " << errors.size() << " sampled sizes off the kit's "
              << sample_devices << "-device spread by more than 15 %:";
    for (const auto& miss : misses) std::cerr << " " << miss << ";";
    std::cerr << "\n";
    return 1;
  }
  std::cout << "device-sigma: " << errors.size() << " sampled sizes within 15 % of the kit's " << sample_devices
            << "-device spread, worst " << signed_percent(errors[worst]) << " at " << names[worst] << "\n";
  return 0;
}

}  // namespace idelcalc::variation
