#include "timing/arc.h"

#include <vector>

namespace idelcalc::timing {

namespace {

bool fits(Sense group_sense, Sense function_sense) {
  return group_sense == Sense::non_unate || group_sense == function_sense;
}

std::string lines_of(const std::vector<const TimingGroup*>& groups) {
  std::string text;
  for (const TimingGroup* group : groups) text += (text.empty() ? "" : ", ") + std::to_string(group->line);
  return text;
}

}  // namespace

std::string describe_levels(const std::map<std::string, bool>& levels) {
  if (levels.empty()) return "no side pins";
  std::string text;
  for (const auto& [pin, level] : levels) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
  return text;
}

ArcChoice choose_arc(const Cell& cell, const std::string& input, const std::string& output, Edge input_edge,
                     const std::map<std::string, bool>& side_levels) {
  std::string stage =
      cell.name + " " + input + " " + edge_name(input_edge) + " to " + output + " at " + describe_levels(side_levels);
  auto error = [&](const std::string& reason) { return ArcError("no timing arc for " + stage + ": " + reason); };

  std::string sequential = sequential_reason(cell);
  if (!sequential.empty()) throw ArcError(sequential);

  // pins and levels
  const Pin* from = cell.pin(input);
  const Pin* to = cell.pin(output);
  if (!from || from->direction != "input") throw error(cell.name + " has no input pin " + input);
  if (!to || to->direction != "output") throw error(cell.name + " has no output pin " + output);
  for (const Pin& pin : cell.pins) {
    bool side = pin.direction == "input" && pin.name != input;
    if (side && !side_levels.count(pin.name)) throw error("side pin " + pin.name + " has no level");
  }
  for (const auto& [pin, level] : side_levels) {
    const Pin* found = cell.pin(pin);
    if (!found || found->direction != "input" || pin == input)
      throw error(pin + " is not a side input of " + cell.name);
  }

  // sense from the function
  if (!to->function) throw error(output + " has no function to decide the sense");
  std::map<std::string, bool> levels = side_levels;
  bool low = false, high = false;
  try {
    levels[input] = false;
    low = to->function->evaluate(levels);
    levels[input] = true;
    high = to->function->evaluate(levels);
  } catch (const ExpressionError& reason) {
    throw error(reason.what());
  }
  if (low == high) throw error(output + " = " + to->function->text() + " does not depend on " + input + " there");
  ArcChoice choice;
  choice.sense = high ? Sense::positive_unate : Sense::negative_unate;
  choice.output_edge = high ? input_edge : opposite(input_edge);

  // groups of this pin pair with both tables for the output edge
  std::vector<const TimingGroup*> holding, unconditional;
  for (const TimingGroup& group : to->timing) {
    if (!group.relates(input) || !group.combinational()) continue;
    if (!group.delay(choice.output_edge) || !group.slew(choice.output_edge)) continue;
    if (!group.when) {
      unconditional.push_back(&group);
      continue;
    }
    for (const std::string& name : group.when->names())
      if (!side_levels.count(name))
        throw error("when \"" + group.when->text() + "\" at line " + std::to_string(group.line) + " names " + name +
                    ", which has no side level");
    if (group.when->evaluate(side_levels)) holding.push_back(&group);
  }
  const std::vector<const TimingGroup*>& pool = holding.empty() ? unconditional : holding;
  if (pool.empty())
    throw error("no timing group of " + output + " related to " + input + " with " + edge_name(choice.output_edge) +
                " tables applies");

  // the sense the function shows
  std::vector<const TimingGroup*> chosen;
  for (const TimingGroup* group : pool)
    if (fits(group->sense, choice.sense)) chosen.push_back(group);
  if (chosen.empty())
    throw error("the function shows " + sense_name(choice.sense) + ", the timing groups at lines " + lines_of(pool) +
                " do not");
  if (chosen.size() > 1) throw error("timing groups at lines " + lines_of(chosen) + " all apply");
  choice.group = chosen.front();
  return choice;
}

}  // namespace idelcalc::timing
