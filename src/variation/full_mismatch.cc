#include "variation/full_mismatch.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <ctime>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "characterise/characteriser.h"
#include "kits/kit.h"
#include "kits/mismatch_scope.h"
#include "liberty/library.h"
#include "spice/deck_text.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "spice/text.h"
#include "variation/mismatch_sample.h"
#include "variation/sensitivity.h"
#include "variation/sensitivity_command.h"

namespace idelcalc::variation {

namespace {

using spice::format;

std::string stripped(const std::string& text) {
  std::string out;
  for (char c : text)
    if (!std::isspace(static_cast<unsigned char>(c))) out += c;
  return out;
}

std::string picoseconds(double seconds) { return format("%.3f", seconds * 1e12); }

std::string read_text(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(path + ": cannot read the " + what);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// one arc edge of the run with what its deck needs
struct EdgeRun {
  ArcChoice choice;
  characterise::CellJob job;  // with the mismatch switch set on every device
  ArcEdge edge;               // names the written group
  std::vector<NamedPoint> points;
  SampleDelays measured;
  std::string failure;
};

NamedPoint named(const kits::Grid& grid, const std::string& name) {
  for (const auto& point : named_points(grid))
    if (point.name == name) return point;
  throw std::logic_error("no named point " + name);
}

}  // namespace

std::string ArcChoice::text() const {
  return cell + ":" + input + ":" + (output_rise ? "rise" : "fall") + (when_given ? ":" + when : "");
}

ArcChoice parse_arc_choice(const std::string& text) {
  std::vector<std::string> parts;
  size_t start = 0;
  for (int k = 0; k < 3; ++k) {
    size_t colon = text.find(':', start);
    if (colon == std::string::npos) break;
    parts.push_back(text.substr(start, colon - start));
    start = colon + 1;
  }
  parts.push_back(text.substr(start));
  auto refuse = [&](const std::string& why) {
    return std::runtime_error("--arc '" + text + "': " + why + "; expected CELL:INPUT:EDGE or CELL:INPUT:EDGE:WHEN");
  };
  if (parts.size() < 3) throw refuse("too few parts");
  ArcChoice choice;
  choice.cell = parts[0];
  choice.input = parts[1];
  if (choice.cell.empty() || choice.input.empty()) throw refuse("no cell or no input");
  if (parts[2] != "rise" && parts[2] != "fall") throw refuse("the output edge '" + parts[2] + "' is neither rise nor fall");
  choice.output_rise = parts[2] == "rise";
  if (parts.size() == 4) {
    if (parts[3].empty()) throw refuse("an empty side state");
    choice.when = parts[3];
    choice.when_given = true;
  }
  return choice;
}

SampleDelays read_sample_delays(const std::string& output, const std::string& label, int samples, size_t points,
                                std::uint32_t seed) {
  if (samples < 1 || points < 1) throw std::logic_error(label + ": a sample read needs samples and points");

  // the seed that setseed gave, before the first point
  static const std::regex seed_line("^@seed (\\S+)\\s*$");
  std::istringstream in(output);
  std::string line;
  int number = 0;
  bool seeded = false;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.rfind("@point ", 0) == 0) break;
    std::smatch match;
    if (!std::regex_match(line, match, seed_line)) continue;
    if (match[1].str() != std::to_string(seed))
      throw std::runtime_error(label + ": output line " + std::to_string(number) + ": ngspice drew with seed " +
                               match[1].str() + ", not the deck's " + std::to_string(seed));
    seeded = true;
  }
  if (!seeded)
    throw std::runtime_error(label + ": no @seed line before the first point, so the seed of the draws is unknown");

  std::map<int, spice::PointOutput> read = spice::read_points(output, label);
  SampleDelays result;
  result.delays.assign(points, std::vector<double>(samples, NAN));
  for (int s = 0; s < samples; ++s)
    for (size_t k = 0; k < points; ++k) {
      int index = static_cast<int>(s * points + k);
      std::string where = label + ": sample " + std::to_string(s + 1) + " point " + std::to_string(k);
      auto found = read.find(index);
      if (found == read.end()) throw std::runtime_error(where + ": ngspice printed nothing");
      if (!found->second.completed) throw std::runtime_error(where + " failed: " + spice::fault_text(found->second));
      auto delay = found->second.values.find("delay" + std::to_string(index));
      if (delay == found->second.values.end()) {
        result.missing = true;
        continue;
      }
      result.delays[k][s] = delay->second;
    }
  return result;
}

double sample_sigma(const std::vector<double>& values, const std::string& what) {
  if (values.size() < 2) throw std::runtime_error(what + ": a sample sigma needs two samples or more");
  for (size_t s = 0; s < values.size(); ++s)
    if (!std::isfinite(values[s])) throw std::runtime_error(what + ": sample " + std::to_string(s + 1) + " has no delay");
  return spread(values);
}

std::string full_mismatch_section(const FullMismatchRun& run, const std::vector<FullMismatchRow>& rows) {
  std::ostringstream out;
  out << full_mismatch_heading << "\n\n"
      << run.scope << "\n\n"
      << "The table sets the written sigma beside a Monte Carlo of the kit's full mismatch model on a fixed list of "
         "arc edges, at the middle of the kit grid (the middle index of both axes) and at the last slew with the first "
         "load. Each edge ran "
      << run.samples << " samples in one ngspice process with one thread, under the kit's mismatch section "
      << run.models << " and with " << run.switches << ". Before each sample ngspice's `mc_source` draws every device "
      << "of the cell afresh, and one `setseed " << run.seed << "` in each deck fixes the draws. The delay is measured "
      << "at the thresholds of the tables' decks with time steps " << format("%g", run.step_scale)
      << " times the tables', as in the sensitivity decks. The full-model sigma is the standard deviation of the "
         "samples with the n − 1 divisor, which scatters by about "
      << format("%.0f", 100 / std::sqrt(2.0 * (run.samples - 1)))
      << " % at this count. The written sigma is the independent sigma of delay read from `" << run.library
      << "` by cell, pins, `when` and index values at the same slew and load. No bound is set on their ratio, which "
         "shows how much of the kit's local variation the tables leave out.\n\n"
      << "| Arc | Point | Slew (ps) | Load (fF) | Mean delay (ps) | Full-model σ (ps) | Written σ (ps) | Ratio |\n"
      << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : rows)
    out << "| " << row.arc << " | " << row.point << " | " << format("%.4g", row.slew * 1e12) << " | "
        << format("%.4g", row.load * 1e15) << " | " << picoseconds(row.mean) << " | " << picoseconds(row.sigma) << " | "
        << picoseconds(row.written) << " | " << (row.written > 0 ? format("%.3f", row.sigma / row.written) : "none")
        << " |\n";
  out << "\nThis section was written by `" << run.command << "` on " << run.date << " at commit "
      << (run.commit.empty() ? std::string("(not given)") : run.commit) << ", kit " << run.kit << ", corner "
      << run.corner << ", with " << run.ngspice << ". The run held " << run.decks << (run.decks == 1 ? " deck" : " decks") << " of "
      << run.transients << " transients. Of all its decks, the truth-table decks included, "
      << run.cache_hits << " came from the simulation cache, and the others took ngspice "
      << format("%.0f", run.ngspice_seconds) << " s of its own elapsed time.\n";
  return out.str();
}

std::string with_section(const std::string& report, const std::string& section) {
  if (section.rfind(full_mismatch_heading + "\n", 0) != 0)
    throw std::runtime_error("a full-mismatch section must start with '" + full_mismatch_heading + "'");
  std::string own = section;
  if (own.back() != '\n') own += "\n";
  std::string marker = "\n" + full_mismatch_heading + "\n";
  size_t at = report.find(marker);
  if (at == std::string::npos) {
    std::string base = report;
    if (!base.empty() && base.back() != '\n') base += "\n";
    return base + "\n" + own;
  }
  size_t start = at + 1;
  size_t next = report.find("\n## ", start + full_mismatch_heading.size());
  std::string tail = next == std::string::npos ? "" : report.substr(next + 1);
  return report.substr(0, start) + own + (tail.empty() ? "" : "\n" + tail);
}

std::string read_section(const std::string& path) {
  std::string text = read_text(path, "full-mismatch figures");
  if (text.rfind(full_mismatch_heading + "\n", 0) != 0)
    throw std::runtime_error(path + ": full-mismatch figures must start with '" + full_mismatch_heading + "'");
  return text;
}

int full_mismatch_command(const FullMismatchOptions& options) {
  auto started = std::chrono::steady_clock::now();
  if (options.arcs.empty()) throw std::runtime_error("full-mismatch needs an --arc");
  if (options.library.empty()) throw std::runtime_error("full-mismatch needs --library, whose tables give the written sigma");
  if (options.samples < 2) throw std::runtime_error("full-mismatch needs two samples or more");
  double step_scale = options.step_scale > 0 ? options.step_scale : release2_step_scale;
  if (step_scale > 1) throw std::runtime_error("the step scale must lie in (0, 1]");

  kits::Kit kit = kits::load_kit(options.kit);
  const kits::Corner& corner = kit.corner(options.corner);
  kits::MismatchScope scope = kits::mismatch_scope(kit, corner);
  for (const auto& kind : scope.kinds)
    if (kind.switch_place != kits::SwitchPlace::instance)
      throw std::runtime_error(kit.description_file + ": full-mismatch sets the mismatch switch on every instance, and " +
                               kind.mismatch_switch + " of " + kind.kind +
                               " is a global parameter of the kit's model text, not a parameter of its subckt");
  liberty::Library library = liberty::read_library(options.library);
  std::vector<ArcChoice> choices;
  for (const auto& text : options.arcs) choices.push_back(parse_arc_choice(text));

  spice::RunnerOptions runner_options;
  runner_options.cache_folder = options.cache_folder;
  runner_options.run_folder = options.run_folder;
  runner_options.jobs = options.jobs;
  runner_options.quiet = options.quiet;
  spice::Runner runner(runner_options);

  // the cells' logic under the kit's own models, then the decks under its mismatch section
  characterise::Characteriser plain(kit, corner, runner, {options.decks_folder, "", 1});
  std::vector<characterise::CellJob> jobs;
  for (const auto& choice : choices)
    if (std::none_of(jobs.begin(), jobs.end(), [&](const characterise::CellJob& job) { return job.cell == choice.cell; })) {
      if (std::find(kit.cells.begin(), kit.cells.end(), choice.cell) == kit.cells.end())
        throw std::runtime_error("--arc " + choice.text() + ": " + choice.cell + " is not a cell of " + kit.description_file);
      jobs.push_back(plain.prepare(choice.cell));
    }
  std::vector<characterise::CellJob*> pointers;
  for (auto& job : jobs) pointers.push_back(&job);
  plain.derive_logic(pointers);
  for (const auto& job : jobs)
    if (!job.failure.empty()) throw std::runtime_error(job.cell + ": " + job.failure);

  kits::Corner drawing_corner = corner;
  drawing_corner.model_lines = corner.mismatch_model_lines;
  characterise::Characteriser drawing(kit, drawing_corner, runner, {options.decks_folder, "", 1});

  std::vector<EdgeRun> runs;
  std::vector<size_t> pairs, states;
  for (const auto& choice : choices) {
    const characterise::CellJob& job =
        *std::find_if(jobs.begin(), jobs.end(), [&](const characterise::CellJob& one) { return one.cell == choice.cell; });
    std::vector<size_t> found;
    for (size_t pair = 0; pair < job.arcs.size(); ++pair)
      if (job.arcs[pair].input == choice.input) found.push_back(pair);
    if (found.size() != 1)
      throw std::runtime_error("--arc " + choice.text() + ": " + std::to_string(found.size()) + " arcs of " + choice.cell +
                               " start at " + choice.input);
    size_t pair = found.front();
    const auto& arc = job.arcs[pair];
    std::string whens;
    size_t state = arc.states.size();
    for (size_t s = 0; s < arc.states.size(); ++s) {
      whens += (s ? ", " : "") + (arc.states[s].when().empty() ? std::string("(none)") : arc.states[s].when());
      if (choice.when_given ? stripped(arc.states[s].when()) == stripped(choice.when) : arc.states.size() == 1) state = s;
    }
    if (state == arc.states.size())
      throw std::runtime_error("--arc " + choice.text() + ": " +
                               (choice.when_given ? "no side state " + choice.when : std::string("several side states")) +
                               " of " + choice.cell + " " + choice.input + " to " + arc.output + "; its side states are " +
                               whens);

    EdgeRun run;
    run.choice = choice;
    run.job = job;
    for (auto& device : run.job.subckt.devices) {
      if (device.kind != 'm') continue;
      const kits::DeviceKind& kind = device_kind(kit, job.subckt, device);
      device.set_parameter(scope.kind(kind.name).mismatch_switch, options.mismatch_on ? "1" : "0");
    }
    run.edge.cell = choice.cell;
    run.edge.input = arc.input;
    run.edge.output = arc.output;
    run.edge.when = arc.states[state].when();
    run.edge.positive = arc.states[state].positive;
    run.edge.output_rise = choice.output_rise;
    run.edge.kit_grid = job.tables[pair].kit_grid;
    run.points = {named(run.edge.kit_grid, "middle"), named(run.edge.kit_grid, "last slew, first load")};
    runs.push_back(run);
    pairs.push_back(pair);
    states.push_back(state);
  }

  // one deck per arc edge: a seed, then a fresh draw of the cell before each sample's points
  std::string preamble = "setseed " + std::to_string(options.seed) + "\necho @seed $rndseed\n";
  int decks = 0, transients = 0;
  auto label_of = [&](size_t r) {
    return kit.name + " " + runs[r].edge.label() + " full mismatch, " + std::to_string(options.samples) + " samples";
  };
  auto write = [&](size_t r, double stop_scale) {
    const EdgeRun& run = runs[r];
    std::string save = "save v(" + spice::spice_node(run.edge.input) + ") v(" + spice::spice_node(run.edge.output) + ")\n";
    std::vector<std::string> setups(options.samples, "mc_source\n" + save);
    std::vector<characterise::Point> points;
    for (const auto& point : run.points) points.push_back({point.slew, point.load});
    spice::Deck deck{label_of(r),
                     drawing.arc_runs_deck(run.job, pairs[r], states[r], run.edge.output_rise, points, preamble, setups,
                                           step_scale, stop_scale),
                     kit.environment};
    int count = options.samples * static_cast<int>(points.size());
    ++decks;
    transients += count;
    return characterise::Characteriser::StageDeck{deck, run.edge.cell, count};
  };
  auto read = [&](size_t r, const spice::Deck& deck, const spice::DeckResult& result) {
    EdgeRun& run = runs[r];
    try {
      run.measured = read_sample_delays(result.output, deck.label, options.samples, run.points.size(), options.seed);
    } catch (const std::exception& error) {
      run.failure = std::string(error.what()) + " (deck kept as " + runner.keep(deck) + ")";
      return false;
    }
    return run.measured.missing;
  };
  auto give_up = [&](size_t r) {
    runs[r].failure = label_of(r) + ": a delay is still missing after " + std::to_string(kit.method.reruns) +
                      " reruns with a longer stop time";
  };
  drawing.run_with_reruns(runs.size(), "full mismatch", write, read, give_up);

  int failed = 0;
  for (const auto& run : runs)
    if (!run.failure.empty()) {
      ++failed;
      std::cout << run.edge.label() << ": FAILED: " << run.failure << "\n";
    }
  if (failed) {
    std::cout << "full-mismatch " << kit.name << ": " << failed << " arc edges failed, nothing written: FAIL\n";
    return 1;
  }

  // the figures beside the written sigma at the same point
  std::vector<FullMismatchRow> rows;
  for (const auto& run : runs) {
    const liberty::TimingGroup& group = written_group(library, run.edge);
    liberty::Quantity quantity = sigma_table_quantity(run.edge.output_rise, false);
    const liberty::Table* table = group.table(quantity);
    if (!table)
      throw std::runtime_error(library.path + ":" + std::to_string(group.line) + ": " + run.edge.label() + " has no " +
                               liberty::group_name(quantity));
    std::string cell = run.edge.cell.compare(0, kit.cell_prefix.size(), kit.cell_prefix) == 0
                           ? run.edge.cell.substr(kit.cell_prefix.size())
                           : run.edge.cell;
    for (size_t k = 0; k < run.points.size(); ++k) {
      const NamedPoint& point = run.points[k];
      std::optional<double> written = value_at_index(*table, point.slew, point.load);
      if (!written)
        throw std::runtime_error(library.path + ":" + std::to_string(group.line) + ": the " + liberty::group_name(quantity) +
                                 " of " + run.edge.label() + " has no value at slew " +
                                 format("%.4g ps", point.slew * 1e12) + ", load " + format("%.4g fF", point.load * 1e15));
      FullMismatchRow row;
      row.arc = cell + " " + run.edge.input + " to " + run.edge.output +
                (run.edge.when.empty() ? "" : " when `" + run.edge.when + "`") + (run.edge.output_rise ? " rise" : " fall");
      row.point = point.name;
      row.slew = point.slew;
      row.load = point.load;
      const std::vector<double>& delays = run.measured.delays[k];
      for (double delay : delays) row.mean += delay / delays.size();
      row.sigma = sample_sigma(delays, run.edge.label() + " at " + point.name);
      row.written = *written;
      rows.push_back(row);
      std::cout << run.edge.label() << " at " << point.name << " (slew " << format("%.4g ps", point.slew * 1e12)
                << ", load " << format("%.4g fF", point.load * 1e15) << "): mean " << format("%.3f ps", row.mean * 1e12)
                << ", full-model sigma " << format("%.4f ps", row.sigma * 1e12) << " of " << options.samples
                << " samples, written sigma " << format("%.4f ps", row.written * 1e12) << ", ratio "
                << (row.written > 0 ? format("%.3f", row.sigma / row.written) : std::string("none")) << "\n";
    }
  }

  FullMismatchRun run;
  run.command = options.command;
  run.date = spice::today();
  run.commit = options.commit;
  run.ngspice = runner.version();
  run.kit = kit.name;
  run.corner = corner.name;
  for (size_t i = 0; i < corner.mismatch_model_lines.size(); ++i)
    run.models += (i ? ", " : "") + std::string("`") + spice::under_pdk_root(corner.mismatch_model_lines[i]) + "`";
  run.scope = kits::scope_sentence(scope);
  std::vector<std::string> switches;
  for (const auto& kind : scope.kinds) {
    std::string text = "`" + kind.mismatch_switch + "=" + (options.mismatch_on ? "1" : "0") + "`";
    if (std::find(switches.begin(), switches.end(), text) == switches.end()) switches.push_back(text);
  }
  for (size_t i = 0; i < switches.size(); ++i) run.switches += (i ? " and " : "") + switches[i];
  run.switches += " on every instance" + std::string(options.mismatch_on ? "" : " (the switch off, so the samples must not spread)");
  run.library = options.library;
  run.samples = options.samples;
  run.seed = options.seed;
  run.step_scale = step_scale;
  run.decks = decks;
  run.transients = transients;
  run.ngspice_seconds = runner.counts().cpu_seconds;
  run.cache_hits = runner.counts().cache_hits;
  std::string section = full_mismatch_section(run, rows);

  if (!options.figures.empty()) {
    spice::write_atomic(options.figures, section);
    std::cout << "figures written to " << options.figures << "\n";
  }
  if (!options.report.empty()) {
    spice::write_atomic(options.report, with_section(read_text(options.report, "sensitivity report"), section));
    std::cout << "section written into " << options.report << "\n";
  }
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cout << "full-mismatch " << kit.name << " " << corner.name << ": " << runs.size() << " arc edges, " << decks
            << " decks, " << transients << " transients, " << runner.counts().cache_hits << " cache hits, "
            << format("%.0f", runner.counts().cpu_seconds) << " ngspice s, " << format("%.0f", wall) << " s wall at -j "
            << options.jobs << "\n";
  return 0;
}

}  // namespace idelcalc::variation
