#include "timing/chain.h"

#include <array>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

#include "units/units.h"

namespace idelcalc::timing {

namespace {

class Reader {
 public:
  Reader(std::string file, const kits::KitFolder& kits) : file_(std::move(file)), kits_(kits) {}

  Chain run(const std::string& text) {
    chain_.file = file_;
    chain_.name = std::filesystem::path(file_).stem().string();
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
      ++line_;
      std::string content = line.substr(0, line.find('#'));
      std::istringstream words(content);
      std::vector<std::string> tokens;
      for (std::string word; words >> word;) tokens.push_back(word);
      if (tokens.empty()) continue;
      if (tokens[0] == "kit")
        kit(tokens);
      else if (tokens[0] == "slew")
        slew(tokens);
      else if (tokens[0] == "stage")
        stage(tokens);
      else
        throw error("unknown keyword '" + tokens[0] + "', expected kit, slew or stage");
    }

    // the whole case
    if (!chain_.kit_line) throw error("no kit line");
    if (slew_line_ == 0) throw error("no slew line");
    if (chain_.stages.empty()) throw error("no stage line");
    return chain_;
  }

 private:
  CaseError error(const std::string& reason) const { return CaseError(file_, line_, reason); }

  void kit(const std::vector<std::string>& tokens) {
    if (tokens.size() != 2) throw error("kit takes one name, one of " + kits_.names());
    if (chain_.kit_line) throw error("second kit line, the first is line " + std::to_string(chain_.kit_line));
    const kits::KitNames* kit = kits_.find(tokens[1]);
    if (!kit) throw error("unknown kit " + tokens[1] + ", the kits in " + kits_.folder + " are " + kits_.names());
    chain_.kit = *kit;
    chain_.kit_line = line_;
  }

  void slew(const std::vector<std::string>& tokens) {
    if (tokens.size() != 2) throw error("slew takes one time, such as 40ps");
    if (slew_line_) throw error("second slew line, the first is line " + std::to_string(slew_line_));
    chain_.slew = quantity(tokens[1], units::Dimension::time);
    slew_line_ = line_;
  }

  void stage(const std::vector<std::string>& tokens) {
    std::size_t count = tokens.size();
    if (count < 6 || tokens[count - 2] != "load")
      throw error("stage takes CELL INPUT OUTPUT, side levels PIN=0 or PIN=1, and load VALUE");
    Stage stage;
    stage.cell = tokens[1];
    stage.input = tokens[2];
    stage.output = tokens[3];
    stage.line = line_;
    if (stage.input == stage.output) throw error("input and output are both " + stage.input);
    for (std::size_t i = 4; i + 2 < count; ++i) {
      const std::string& token = tokens[i];
      std::size_t equals = token.find('=');
      std::string pin = token.substr(0, equals);
      std::string level = equals == std::string::npos ? "" : token.substr(equals + 1);
      if (pin.empty() || (level != "0" && level != "1"))
        throw error("side level '" + token + "' is not PIN=0 or PIN=1");
      if (pin == stage.input || pin == stage.output) throw error("side level given for " + pin + ", a stage pin");
      if (!stage.side_levels.emplace(pin, level == "1").second) throw error("side pin " + pin + " given twice");
    }
    stage.load = quantity(tokens[count - 1], units::Dimension::capacitance);
    chain_.stages.push_back(std::move(stage));
  }

  double quantity(const std::string& token, units::Dimension dimension) const {
    double value = 0;
    try {
      value = units::parse(token, dimension, units::Unit::required);
    } catch (const units::Error& reason) {
      throw error(reason.what());
    }
    if (value < 0) throw error("'" + token + "' is negative");
    return value;
  }

  std::string file_;
  const kits::KitFolder& kits_;
  int line_ = 0;
  int slew_line_ = 0;
  Chain chain_;
};

// the input edges an arc of this sense carries to the output edge
bool maps(Sense sense, Edge input, Edge output) {
  if (sense == Sense::positive_unate) return input == output;
  if (sense == Sense::negative_unate) return input != output;
  return true;
}

std::string levels_missing(const Cell& cell, const Stage& stage) {
  std::string missing;
  for (const Pin& pin : cell.pins)
    if (pin.direction == "input" && pin.name != stage.input && !stage.side_levels.count(pin.name))
      missing += (missing.empty() ? "" : ", ") + pin.name;
  return missing;
}

}  // namespace

CaseError::CaseError(std::string file, int line, const std::string& reason)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + reason), file_(std::move(file)), line_(line) {}

Chain parse_chain(const std::string& text, const std::string& file, const kits::KitFolder& kits) {
  return Reader(file, kits).run(text);
}

Chain read_chain(const std::string& path, const kits::KitFolder& kits) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw CaseError(path, 0, "cannot open the chain case");
  std::ostringstream text;
  text << in.rdbuf();
  return parse_chain(text.str(), path, kits);
}

const Cell& stage_cell(const Chain& chain, const Stage& stage, const Library& library) {
  auto error = [&](const std::string& reason) { return CaseError(chain.file, stage.line, reason); };
  const kits::KitNames& kit = chain.kit;
  if (kit.name.empty()) throw CaseError(chain.file, chain.kit_line, "the case names no kit");
  if (library.name.rfind(kit.library, 0) != 0)
    throw CaseError(chain.file, chain.kit_line,
                    "kit " + kit.name + " needs a " + kit.library + " library, " + library.path + " holds " +
                        library.name);

  // cell and pins
  const std::string& prefix = kit.cell_prefix;
  std::string name = prefix + stage.cell;
  const Cell* cell = library.cell(name);
  if (!cell && stage.cell.size() > prefix.size() && stage.cell.compare(0, prefix.size(), prefix) == 0)
    throw error("unknown cell " + stage.cell + ", a stage names the cell without the kit's prefix " + prefix +
                ", as " + stage.cell.substr(prefix.size()));
  if (!cell) throw error("unknown cell " + stage.cell + ", " + library.path + " has no " + name);
  std::string sequential = sequential_reason(*cell);
  if (!sequential.empty()) throw error(sequential);
  const Pin* input = cell->pin(stage.input);
  if (!input || input->direction != "input") throw error(name + " has no input pin " + stage.input);
  const Pin* output = cell->pin(stage.output);
  if (!output || output->direction != "output") throw error(name + " has no output pin " + stage.output);
  for (const auto& [pin, level] : stage.side_levels) {
    const Pin* side = cell->pin(pin);
    if (!side || side->direction != "input") throw error(name + " has no input pin " + pin + " for a side level");
  }
  std::string missing = levels_missing(*cell, stage);
  if (!missing.empty()) throw error("side pins without a level: " + missing);
  return *cell;
}

void check_chain(const Chain& chain, const Library& library) {
  for (const Stage& stage : chain.stages) stage_cell(chain, stage, library);
}

std::size_t edge_index(Edge edge) { return edge == Edge::rise ? 0 : 1; }

std::string slew_mode_name(SlewMode mode) { return mode == SlewMode::arc ? "arc" : "opensta"; }

std::optional<SlewMode> find_slew_mode(const std::string& name) {
  for (SlewMode mode : {SlewMode::arc, SlewMode::opensta})
    if (slew_mode_name(mode) == name) return mode;
  return std::nullopt;
}

namespace {

// the largest slew of every arc into the output pin, for both edges
void merge_pin_slews(const Cell& cell, const Stage& stage, const EdgeValues& input_slews, const EdgeValues& loads,
                     StageResult& result, std::array<SlewSource, 2>& sources) {
  const Pin& output = *cell.pin(stage.output);
  for (Edge out : {Edge::rise, Edge::fall}) {
    double& largest = result.pin_slews[edge_index(out)];
    for (const TimingGroup& group : output.timing) {
      if (!group.combinational() || !group.slew(out)) continue;
      for (const std::string& related : group.related_pins) {
        bool side = stage.side_levels.count(related) > 0;
        if (related != stage.input && !side) continue;
        for (Edge in : {Edge::rise, Edge::fall}) {
          if (!maps(group.sense, in, out)) continue;
          double slew = group.slew(out)->lookup(side ? 0.0 : input_slews[edge_index(in)], loads[edge_index(out)]);
          if (sources[edge_index(out)].group && slew <= largest) continue;
          largest = slew;
          sources[edge_index(out)] = {&group, related, in};
        }
      }
    }
    if (!sources[edge_index(out)].group)
      throw ArcError(cell.name + " " + stage.output + " has no arc with a " + edge_name(out) + " slew table");
  }
}

}  // namespace

StageResult time_stage(const Cell& cell, const Stage& stage, Edge input_edge, const EdgeValues& input_slews,
                       const EdgeValues& loads, SlewMode mode) {
  StageResult result;
  result.stage = &stage;
  result.cell = &cell;
  result.input_edge = input_edge;
  result.input_slew = input_slews[edge_index(input_edge)];
  result.arc = choose_arc(cell, stage.input, stage.output, input_edge, stage.side_levels);

  // the chosen arc
  Edge out = result.arc.output_edge;
  const TimingGroup& group = *result.arc.group;
  result.load = loads[edge_index(out)];
  result.delay = group.delay(out)->lookup(result.input_slew, result.load);
  result.arc_slew = group.slew(out)->lookup(result.input_slew, result.load);
  result.delay_place = group.delay(out)->place(result.input_slew, result.load);
  result.slew_place = group.slew(out)->place(result.input_slew, result.load);

  // slews carried on
  if (mode == SlewMode::arc) {
    result.pin_slews.fill(std::numeric_limits<double>::quiet_NaN());
    result.pin_slews[edge_index(out)] = result.arc_slew;
    result.output_slew = result.arc_slew;
    result.slew_source = {&group, stage.input, input_edge};
    return result;
  }
  std::array<SlewSource, 2> sources{};
  merge_pin_slews(cell, stage, input_slews, loads, result, sources);
  result.output_slew = result.pin_slews[edge_index(out)];
  result.slew_source = sources[edge_index(out)];

  // the carried slew's own lookup, where it is not the chosen group's
  const SlewSource& source = result.slew_source;
  if (source.group != &group || source.pin != stage.input || source.edge != input_edge) {
    double slew = source.pin == stage.input ? input_slews[edge_index(source.edge)] : 0.0;
    result.carried_place = source.group->slew(out)->place(slew, result.load);
  }
  return result;
}

std::optional<StageVariation> stage_variation(const StageResult& stage, const std::string& library_path) {
  const TimingGroup& group = *stage.arc.group;
  Edge out = stage.arc.output_edge;
  const Table* sigma = group.table(liberty::delay_sigma_quantity(out));
  const Table* shift = group.table(liberty::mean_shift_quantity(out));
  if (!sigma && !shift) return std::nullopt;
  if (!sigma)
    throw liberty::Error(liberty::Location{library_path, group.line},
                         stage.cell->name + " timing group holds " + liberty::group_name(liberty::mean_shift_quantity(out)) +
                             " but no " + liberty::group_name(liberty::delay_sigma_quantity(out)));
  StageVariation result;
  if (shift) {
    result.shifted = true;
    result.shift = shift->lookup(stage.input_slew, stage.load);
    result.shift_place = shift->place(stage.input_slew, stage.load);
  }
  result.mean = stage.delay + result.shift;
  result.sigma = sigma->lookup(stage.input_slew, stage.load);
  result.sigma_place = sigma->place(stage.input_slew, stage.load);
  return result;
}

PathResult propagate(const Chain& chain, const Library& library, Edge input_edge, SlewMode mode) {
  check_chain(chain, library);
  PathResult path;
  path.input_edge = input_edge;
  path.mode = mode;
  EdgeValues slews{chain.slew, chain.slew};
  Edge edge = input_edge;

  for (std::size_t i = 0; i < chain.stages.size(); ++i) {
    const Stage& stage = chain.stages[i];

    // loads: lumped, then the next input pin for the edge arriving there
    EdgeValues loads{stage.load, stage.load};
    if (i + 1 < chain.stages.size()) {
      const Stage& next = chain.stages[i + 1];
      const Cell& next_cell = stage_cell(chain, next, library);
      for (Edge arriving : {Edge::rise, Edge::fall}) {
        std::optional<double> pin_load = next_cell.pin(next.input)->load(arriving);
        if (!pin_load)
          throw CaseError(chain.file, next.line, next_cell.name + " pin " + next.input + " has no capacitance");
        loads[edge_index(arriving)] += *pin_load;
      }
    }

    StageResult result;
    try {
      result = time_stage(stage_cell(chain, stage, library), stage, edge, slews, loads, mode);
    } catch (const ArcError& error) {
      throw CaseError(chain.file, stage.line, error.what());
    }
    result.variation = stage_variation(result, library.path);
    path.delay += result.delay;
    path.stages.push_back(result);
    slews = result.pin_slews;
    edge = result.arc.output_edge;
  }

  // the path's spread where every stage has one
  StageVariation total;
  double variance = 0;
  for (const StageResult& stage : path.stages) {
    if (!stage.variation) return path;
    total.shifted = total.shifted || stage.variation->shifted;
    total.shift += stage.variation->shift;
    total.mean += stage.variation->mean;
    variance += stage.variation->sigma * stage.variation->sigma;
  }
  total.sigma = std::sqrt(variance);
  if (!path.stages.empty()) path.variation = total;
  return path;
}

}  // namespace idelcalc::timing
