#include "timing/command.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "spice/text.h"
#include "timing/opensta_input.h"

namespace idelcalc::timing {

namespace {

void write_file(const std::string& path, const std::string& text) {
  std::filesystem::path parent = std::filesystem::path(path).parent_path();
  if (!parent.empty()) std::filesystem::create_directories(parent);
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw std::runtime_error("cannot write " + path);
}

double milliseconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - start).count();
}

std::string axis_marks(const GridPlace& place) {
  std::string text;
  for (auto [axis, side] : {std::pair<const char*, Outside>{"slew", place.slew}, {"load", place.load}}) {
    if (side == Outside::none) continue;
    text += (text.empty() ? "" : ",") + std::string(axis) + (side == Outside::below ? "<" : ">");
  }
  return text;
}

}  // namespace

StageMarks stage_marks(const StageResult& stage) {
  StageMarks marks;
  std::vector<std::pair<const char*, GridPlace>> lookups{{"delay", stage.delay_place}, {"slew", stage.slew_place}};
  if (stage.carried_place) lookups.push_back({"carried", *stage.carried_place});
  if (stage.variation) {
    if (stage.variation->shifted) lookups.push_back({"shift", stage.variation->shift_place});
    lookups.push_back({"sigma", stage.variation->sigma_place});
  }
  for (const auto& [table, place] : lookups) {
    ++marks.lookups;
    if (place.inside()) continue;
    ++marks.off_grid;
    marks.text += (marks.text.empty() ? "" : " ") + std::string(table) + ":" + axis_marks(place);
  }
  marks.negative = stage.delay < 0;
  if (marks.negative) marks.text += marks.text.empty() ? "negative" : " negative";
  return marks;
}

void print_path(std::ostream& out, const PathResult& path) {
  std::vector<std::vector<std::string>> rows{{"stage", "cell", "arc", "when", "sense", "input slew (ps)", "load (fF)",
                                              "delay (ps)", "arc slew (ps)", "output slew (ps)", "slew from", "marks"}};
  bool varied = path.variation.has_value();
  bool any_varied = std::any_of(path.stages.begin(), path.stages.end(),
                                [](const StageResult& stage) { return stage.variation.has_value(); });
  if (varied) rows[0].insert(rows[0].end() - 2, {"mean shift (ps)", "mean (ps)", "sigma (ps)"});
  int lookups = 0, off_grid = 0, negative = 0;
  std::string plain;
  for (std::size_t i = 0; i < path.stages.size(); ++i) {
    const StageResult& stage = path.stages[i];
    const TimingGroup& group = *stage.arc.group;
    const SlewSource& source = stage.slew_source;
    StageMarks marks = stage_marks(stage);
    lookups += marks.lookups;
    off_grid += marks.off_grid;
    negative += marks.negative;
    rows.push_back({std::to_string(i + 1), stage.cell->name,
                    stage.stage->input + " " + edge_name(stage.input_edge) + " to " + stage.stage->output + " " +
                        edge_name(stage.arc.output_edge),
                    group.when ? group.when->text() : "none", sense_name(stage.arc.sense),
                    spice::fixed(stage.input_slew * 1e12, 4), spice::fixed(stage.load * 1e15, 4), spice::fixed(stage.delay * 1e12, 4),
                    spice::fixed(stage.arc_slew * 1e12, 4), spice::fixed(stage.output_slew * 1e12, 4),
                    source.pin + " " + edge_name(source.edge) + ", line " + std::to_string(source.group->line),
                    marks.text});
    if (varied) {
      const StageVariation& variation = *stage.variation;
      rows.back().insert(rows.back().end() - 2,
                         {variation.shifted ? spice::fixed(variation.shift * 1e12, 4) : "none",
                          spice::fixed(variation.mean * 1e12, 4),
                          spice::fixed(variation.sigma * 1e12, 4)});
    }
    if (!stage.variation) plain += (plain.empty() ? "" : ", ") + std::to_string(i + 1);
  }

  // text columns to the left, numbers to the right
  std::vector<std::size_t> widths(rows[0].size(), 0);
  for (const auto& row : rows)
    for (std::size_t k = 0; k < row.size(); ++k) widths[k] = std::max(widths[k], row[k].size());
  out << "input " << edge_name(path.input_edge) << "\n";
  for (const auto& row : rows) {
    std::string line;
    for (std::size_t k = 0; k < row.size(); ++k) {
      std::string pad(widths[k] - row[k].size(), ' ');
      bool number = k >= 5 && k + 2 < row.size();
      line += (k > 0 ? "  " : "") + (number ? pad + row[k] : row[k] + pad);
    }
    out << line.substr(0, line.find_last_not_of(' ') + 1) << "\n";
  }
  out << "path delay " << spice::fixed(path.delay * 1e12, 4) << " ps\n";
  if (varied)
    out << "path mean " << spice::fixed(path.variation->mean * 1e12, 4)
        << (path.variation->shifted ? " ps (delay plus mean shift), sigma " : " ps (the delay; no mean shift tables), sigma ")
        << spice::fixed(path.variation->sigma * 1e12, 4)
        << " ps (root-sum-square of the independent stage sigmas)\n";
  else if (any_varied)
    out << "no path mean or sigma: the chosen timing group of "
        << (plain.find(',') == std::string::npos ? "stage " + plain + " holds" : "stages " + plain + " hold")
        << " no ocv sigma of its output edge\n";

  // the values off the grid are extrapolated from the end interval, as OpenSTA does
  out << off_grid << " of " << lookups << " lookups off the grid, " << negative << " negative stage "
      << (negative == 1 ? "delay" : "delays");
  if (off_grid + negative > 0)
    out << ". Marks: the table (delay or slew of the chosen group, carried for the one that set the carried "
           "slew"
        << (any_varied ? ", shift and sigma for its ocv tables" : "")
        << "), the axis (slew or load) and < below its first index point or > past its last, the value "
           "extrapolated as in OpenSTA; negative for a stage delay below zero.";
  out << "\n";
}

int delay_command(const DelayOptions& options) {
  if (options.parse_only) {
    auto start = std::chrono::steady_clock::now();
    liberty::Group tree = liberty::read_file(options.library);
    double parse = milliseconds_since(start);
    start = std::chrono::steady_clock::now();
    Library library = build_library(std::move(tree), options.library);
    double model = milliseconds_since(start);
    std::cout << "idelcalc: " << options.library << ": " << library.cells.size() << " cells, parse " << spice::fixed(parse, 4)
              << " ms, tables " << spice::fixed(model, 4) << " ms, total " << spice::fixed(parse + model, 4) << " ms\n";
    return 0;
  }
  if (options.chain.empty()) throw std::runtime_error("delay needs a chain case, or --parse-only");
  if (!options.tcl.empty() && options.verilog.empty())
    throw std::runtime_error("--tcl needs --verilog for the netlist");

  Library library = read_library(options.library);
  Chain chain = read_chain(options.chain, kits::read_kit_folder(options.kits_folder));
  std::vector<PathResult> paths{propagate(chain, library, Edge::rise, options.slews),
                                propagate(chain, library, Edge::fall, options.slews)};

  std::cout << "chain " << chain.file << ", kit " << chain.kit.name << ", library " << library.name << " from "
            << library.path << ", input slew " << spice::fixed(chain.slew * 1e12, 4) << " ps, slews "
            << slew_mode_name(options.slews) << "\n";
  for (const PathResult& path : paths) {
    std::cout << "\n";
    print_path(std::cout, path);
  }

  // OpenSTA netlist and script
  if (!options.verilog.empty()) {
    std::ostringstream verilog;
    write_verilog(verilog, chain, library);
    write_file(options.verilog, verilog.str());
  }
  if (!options.tcl.empty()) {
    std::ostringstream tcl;
    write_tcl(tcl, chain, library, options.verilog);
    write_file(options.tcl, tcl.str());
  }
  return 0;
}

}  // namespace idelcalc::timing
