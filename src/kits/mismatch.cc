#include "kits/mismatch.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <stdexcept>

#include "spice/text.h"

namespace idelcalc::kits {

namespace fs = std::filesystem;

namespace {

using spice::lower;

std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t");
  return text.substr(first, last - first + 1);
}

std::string first_word(const std::string& text) {
  size_t end = text.find_first_of(" \t");
  return lower(text.substr(0, end));
}

// where the text after the first word starts
size_t after_first_word(const std::string& text) {
  size_t end = text.find_first_of(" \t");
  if (end == std::string::npos) return text.size();
  size_t next = text.find_first_not_of(" \t", end);
  return next == std::string::npos ? text.size() : next;
}

std::string normal(const std::string& path) { return fs::absolute(path).lexically_normal().string(); }

std::string resolve(const std::string& name, const fs::path& base) {
  fs::path path(name);
  if (path.is_relative()) path = base / path;
  return path.lexically_normal().string();
}

// the end of a value that starts at text[at]: it runs on over brackets, braces and quotes, up to the
// next name = or the end, because the kit writes values such as {0.0+corner_factor*0.0} + x*y
size_t value_end(const std::string& text, size_t at, const std::string& place) {
  static const std::regex next_assignment("^\\s+[A-Za-z_][A-Za-z0-9_]*(\\([^)]*\\))?\\s*=(?!=)");
  int depth = 0;
  for (size_t i = at; i < text.size(); ++i) {
    char c = text[i];
    if (c == '\'' || c == '"') {
      size_t close = text.find(c, i + 1);
      if (close == std::string::npos) throw std::runtime_error(place + ": unclosed quote in '" + text + "'");
      i = close;
    } else if (c == '{' || c == '(') {
      ++depth;
    } else if (c == '}' || c == ')') {
      if (--depth < 0) throw std::runtime_error(place + ": unbalanced '" + std::string(1, c) + "' in '" + text + "'");
    } else if ((c == ' ' || c == '\t') && depth == 0) {
      std::smatch match;
      std::string rest = text.substr(i);
      if (std::regex_search(rest, match, next_assignment)) return i;
      if (rest.find_first_not_of(" \t") == std::string::npos) return i;
    }
  }
  if (depth != 0) throw std::runtime_error(place + ": unclosed bracket or brace in '" + text + "'");
  return text.size();
}

// whether a statement calls agauss or gauss
bool calls_draw(const std::string& statement) {
  static const std::regex call("(^|[^A-Za-z0-9_])a?gauss\\s*\\(", std::regex::icase);
  return std::regex_search(statement, call);
}

struct Walker {
  ModelText& out;
  std::set<std::pair<std::string, std::string>> seen;

  void option(const std::string& statement, const std::string& place) {
    static const std::regex scale("(^|\\s)scale\\s*=\\s*(\\S+)", std::regex::icase);
    std::smatch match;
    if (!std::regex_search(statement, match, scale)) return;
    auto value = spice_number(match[2].str());
    if (!value || *value <= 0) throw std::runtime_error(place + ": unreadable scale '" + match[2].str() + "'");
    if (!out.scale_place.empty() && out.scale != *value)
      throw std::runtime_error(place + ": scale " + match[2].str() + " differs from the one at " + out.scale_place);
    out.scale = *value;
    out.scale_place = place;
  }

  void walk(const std::string& path, const std::string& section) {
    if (!seen.insert({path, lower(section)}).second) return;
    if (std::find(out.files.begin(), out.files.end(), path) == out.files.end()) out.files.push_back(path);
    fs::path base = fs::path(path).parent_path();
    bool inside = section.empty();
    bool found = section.empty();
    int depth = 0;
    for (const Statement& line : statements(path, "model file")) {
      const std::string& statement = line.text;
      std::string place = line.place();
      std::string keyword = first_word(statement);
      auto parts = spice::words(statement);
      if (!section.empty()) {
        if (keyword == ".lib" && parts.size() == 2) {
          inside = lower(parts[1]) == lower(section);
          found = found || inside;
          continue;
        }
        if (keyword == ".endl") {
          if (inside) break;
          continue;
        }
      }
      if (!inside) continue;
      if (keyword == ".subckt") ++depth;
      if (keyword == ".ends") --depth;
      if (depth > 0 || keyword == ".ends") continue;
      if ((keyword == ".include" || keyword == ".inc") && parts.size() >= 2) {
        walk(resolve(parts[1], base), "");
      } else if (keyword == ".lib" && parts.size() >= 3) {
        walk(resolve(parts[1], base), parts[2]);
      } else if (keyword == ".param") {
        for (auto& definition : assignments(line, after_first_word(statement)))
          out.parameters[lower(definition.name)].push_back(definition);
      } else if (keyword == ".option" || keyword == ".options") {
        option(statement, place);
      } else if (keyword == ".if" || keyword == ".elseif" || keyword == ".else" || keyword == ".endif") {
        throw std::runtime_error(place + ": conditional model text outside a subckt is not read");
      }
    }
    if (!found) throw std::runtime_error(path + ": no section " + section);
  }
};

// names are looked up in lower case; a name given twice with two texts is refused
const Definition* single_definition(const std::vector<Definition>& definitions, const std::string& name) {
  if (definitions.empty()) return nullptr;
  for (const auto& other : definitions)
    if (trim(other.text) != trim(definitions.front().text))
      throw std::runtime_error(other.place + ": parameter " + name + " is given as '" + other.text + "' here and as '" +
                               definitions.front().text + "' at " + definitions.front().place);
  return &definitions.front();
}

class GlobalScope : public ExpressionContext {
 public:
  GlobalScope(const ModelText& text, std::map<std::string, double> overrides)
      : text_(text), known_(std::move(overrides)) {}

  double value(const std::string& name) override {
    auto found = known_.find(name);
    if (found != known_.end()) return found->second;
    auto definitions = text_.parameters.find(name);
    const Definition* definition =
        definitions == text_.parameters.end() ? nullptr : single_definition(definitions->second, name);
    if (!definition) throw std::runtime_error("parameter " + name + " is not given in the kit's model text");
    if (!busy_.insert(name).second) throw std::runtime_error(definition->place + ": parameter " + name + " refers to itself");
    double result = ModelExpression::parse(definition->text, definition->place).evaluate(*this, name);
    busy_.erase(name);
    known_[name] = result;
    return result;
  }

  double draw(const std::string&) override { return 0; }

 private:
  const ModelText& text_;
  std::map<std::string, double> known_;
  std::set<std::string> busy_;
};

class SubcktScope : public ExpressionContext {
 public:
  SubcktScope(GlobalScope& global, const std::map<std::string, ModelExpression>& instance,
              const std::map<std::string, ModelExpression>& locals, const std::map<std::string, double>& draws)
      : global_(global), instance_(instance), locals_(locals), draws_(draws) {}

  double value(const std::string& name) override {
    auto given = instance_.find(name);
    if (given != instance_.end()) return given->second.evaluate(global_, name);
    auto local = locals_.find(name);
    if (local == locals_.end()) return global_.value(name);
    auto found = known_.find(name);
    if (found != known_.end()) return found->second;
    if (!busy_.insert(name).second) throw std::runtime_error(local->second.where() + ": parameter " + name + " refers to itself");
    double result = local->second.evaluate(*this, name);
    busy_.erase(name);
    known_[name] = result;
    return result;
  }

  double draw(const std::string& id) override {
    if (std::find(seen_.begin(), seen_.end(), id) == seen_.end()) seen_.push_back(id);
    auto found = draws_.find(id);
    return found == draws_.end() ? 0 : found->second;
  }

  const std::vector<std::string>& seen() const { return seen_; }

 private:
  GlobalScope& global_;
  const std::map<std::string, ModelExpression>& instance_;
  const std::map<std::string, ModelExpression>& locals_;
  const std::map<std::string, double>& draws_;
  std::map<std::string, double> known_;
  std::set<std::string> busy_;
  std::vector<std::string> seen_;
};

// the parameters of a subckt, header defaults and .param lines, each parsed once
std::map<std::string, ModelExpression> local_expressions(const MismatchSubckt& subckt) {
  std::map<std::string, std::vector<Definition>> grouped;
  for (const auto& definition : subckt.locals) grouped[lower(definition.name)].push_back(definition);
  std::map<std::string, ModelExpression> locals;
  for (const auto& [name, definitions] : grouped)
    if (name.find('(') == std::string::npos)
      locals.emplace(name, ModelExpression::parse(single_definition(definitions, name)->text, definitions.front().place));
  return locals;
}

std::string listed(const std::vector<std::string>& names) {
  if (names.empty()) return "nothing";
  std::string text;
  for (size_t i = 0; i < names.size(); ++i) text += (i == 0 ? "" : i + 1 == names.size() ? " and " : ", ") + names[i];
  return text;
}

struct Sigma {
  double sigma = 0;
  double nominal = 0;
  int draws = 0;
};

Sigma sigma_of(const MismatchModel& model, const std::map<std::string, ModelExpression>& instance,
               const std::map<std::string, ModelExpression>& locals, const ModelExpression& target,
               const std::map<std::string, double>& overrides) {
  GlobalScope global(model.text, overrides);
  const std::string& owner = model.subckt.parameter;
  std::vector<std::string> ids;
  auto evaluate = [&](const std::map<std::string, double>& draws) {
    SubcktScope scope(global, instance, locals, draws);
    double value = target.evaluate(scope, owner);
    if (draws.empty()) ids = scope.seen();
    return value;
  };

  // the parameter is linear in each draw, so one unit step either side gives its weight exactly
  Sigma result;
  result.nominal = evaluate({});
  double sum = 0;
  for (const auto& id : ids) {
    double up = evaluate({{id, 1.0}}) - result.nominal;
    double down = result.nominal - evaluate({{id, -1.0}});
    if (std::fabs(up - down) > 1e-9 * std::max(std::fabs(up), std::fabs(down)) + 1e-18)
      throw std::runtime_error(target.where() + ": " + owner + " of " + model.subckt.model + " is not linear in its draw " +
                               id + ", so its sigma is not one number");
    if (up != 0) ++result.draws;
    sum += up * up;
  }
  result.sigma = std::sqrt(sum);
  return result;
}

}  // namespace

std::vector<Definition> assignments(const Statement& statement, size_t offset) {
  const std::string& text = statement.text;
  const std::string place = statement.place(offset);
  std::vector<Definition> out;
  size_t at = offset;
  auto skip = [&] {
    while (at < text.size() && (text[at] == ' ' || text[at] == '\t')) ++at;
  };
  auto unreadable = [&](const std::string& why) {
    return std::runtime_error(place + ": unreadable parameter text '" + text + "': " + why);
  };
  while (true) {
    skip();
    if (at >= text.size()) return out;
    size_t start = at;
    if (!std::isalpha(static_cast<unsigned char>(text[at])) && text[at] != '_') throw unreadable("no name at '" + text.substr(at) + "'");
    while (at < text.size() && (std::isalnum(static_cast<unsigned char>(text[at])) || text[at] == '_')) ++at;
    std::string name = text.substr(start, at - start);

    // a function definition, f(x) = ..., is kept under its name with the brackets
    if (at < text.size() && text[at] == '(') {
      size_t close = text.find(')', at);
      if (close == std::string::npos) throw unreadable("unclosed '(' after " + name);
      name += "()";
      at = close + 1;
    }
    skip();
    if (at >= text.size() || text[at] != '=') throw unreadable("no '=' after " + name);
    ++at;
    skip();
    if (at >= text.size()) throw unreadable("no value for " + name);
    size_t end = value_end(text, at, place);
    out.push_back({name, text.substr(at, end - at), statement.place(start)});
    at = end;
  }
}

ModelText read_model_text(const std::vector<std::string>& model_lines) {
  ModelText text;
  Walker walker{text, {}};
  for (const auto& line : model_lines) {
    auto parts = spice::words(line);
    std::string keyword = parts.empty() ? "" : lower(parts[0]);
    if ((keyword == ".include" || keyword == ".inc") && parts.size() == 2)
      walker.walk(resolve(parts[1], "."), "");
    else if (keyword == ".lib" && parts.size() == 3)
      walker.walk(resolve(parts[1], "."), parts[2]);
    else
      throw std::runtime_error("model line '" + line + "' is neither .lib FILE SECTION nor .include FILE");
  }
  return text;
}

MismatchSubckt read_mismatch_subckt(const std::string& file, const std::string& model, const std::string& parameter) {
  MismatchSubckt subckt;
  subckt.model = model;
  subckt.file = file;
  subckt.parameter = lower(parameter);
  fs::path base = fs::path(file).parent_path();
  const std::regex setting("(^|\\s)" + subckt.parameter + "\\s*=\\s*", std::regex::icase);

  struct Setting {
    std::string device;
    std::string expression;
    std::string place;
  };
  std::vector<Setting> settings;
  bool inside = false;
  int depth = 0;
  for (const Statement& line : statements(file, "model file")) {
    const std::string& statement = line.text;
    std::string place = line.place();
    std::string keyword = first_word(statement);
    auto parts = spice::words(statement);
    if (!inside) {
      if (keyword != ".subckt" || parts.size() < 2 || lower(parts[1]) != lower(model)) continue;
      inside = true;
      depth = 1;
      subckt.line = line.lines.front().second;

      // header: ports, then name=value defaults, the first of which is the word before the first '='
      size_t equal = statement.find('=');
      if (equal != std::string::npos) {
        size_t name_end = statement.find_last_not_of(" \t", equal - 1);
        size_t name_start = statement.find_last_of(" \t", name_end);
        for (auto& definition : assignments(line, name_start + 1)) subckt.locals.push_back(definition);
      }
      continue;
    }
    if (keyword == ".subckt") ++depth;
    if (keyword == ".ends" && --depth == 0) break;
    if (depth > 1) continue;
    if (keyword == ".param") {
      for (auto& definition : assignments(line, after_first_word(statement))) subckt.locals.push_back(definition);
    } else if (keyword == ".model") {
      if (subckt.model_draw_place.empty() && calls_draw(statement)) subckt.model_draw_place = place;
    } else if ((keyword == ".include" || keyword == ".inc") && parts.size() >= 2) {
      std::string included = resolve(parts[1], base);
      for (const Statement& other : statements(included, "model file")) {
        std::string other_keyword = first_word(other.text);
        if (other_keyword == ".param")
          for (auto& definition : assignments(other, after_first_word(other.text))) subckt.locals.push_back(definition);
        if (other_keyword == ".model" && subckt.model_draw_place.empty() && calls_draw(other.text))
          subckt.model_draw_place = other.place();
      }
    } else if (!keyword.empty() && keyword[0] != '.') {
      // every name = value pair of the device line, from the first on
      static const std::regex first_assignment("(^|\\s)[A-Za-z_][A-Za-z0-9_]*\\s*=(?!=)");
      InnerLine inner{lower(parts[0]), {}, place};
      std::smatch first;
      if (std::regex_search(statement, first, first_assignment))
        inner.parameters = assignments(line, static_cast<size_t>(first.position(0) + first.length(1)));
      subckt.inner_lines.push_back(inner);

      std::smatch match;
      if (!std::regex_search(statement, match, setting)) continue;
      size_t at = static_cast<size_t>(match.position(0) + match.length(0));
      if (at >= statement.size()) throw std::runtime_error(place + ": no value for " + subckt.parameter);
      size_t end = value_end(statement, at, place);
      settings.push_back({lower(parts[0]), statement.substr(at, end - at), line.place(at)});
    }
  }
  if (!inside) throw std::runtime_error(file + ": no subckt " + model);
  if (depth != 0) throw std::runtime_error(file + ":" + std::to_string(subckt.line) + ": subckt " + model + " has no .ends");
  if (settings.empty())
    throw std::runtime_error(file + ":" + std::to_string(subckt.line) + ": no device line of subckt " + model + " sets " +
                             subckt.parameter);

  // the branches of a conditional subckt must agree, so that the draw does not depend on which is taken
  for (const auto& other : settings)
    if (other.device != settings.front().device || trim(other.expression) != trim(settings.front().expression))
      throw std::runtime_error(other.place + ": " + other.device + " sets " + subckt.parameter + " to '" + other.expression +
                               "', unlike " + settings.front().device + " at " + settings.front().place);
  subckt.expression = settings.front().expression;
  subckt.expression_place = settings.front().place;
  subckt.inner_device = settings.front().device;
  return subckt;
}

KitSigma kit_sigma(const MismatchModel& model, const std::vector<std::pair<std::string, std::string>>& instance) {
  std::map<std::string, ModelExpression> given;
  for (const auto& [name, text] : instance)
    given.emplace(lower(name), ModelExpression::parse(text, "device parameter " + name));
  std::map<std::string, ModelExpression> locals = local_expressions(model.subckt);
  ModelExpression target = ModelExpression::parse(model.subckt.expression, model.subckt.expression_place);

  Sigma sigma = sigma_of(model, given, locals, target, {});
  std::string what = model.subckt.parameter + " of " + model.subckt.model + " (" + model.subckt.expression_place + ")";
  if (sigma.sigma == 0)
    throw std::runtime_error(what + " has no mismatch draw that moves it; the kit's mismatch section may not be chosen");

  // the named coefficient must scale the draw, which tells that the right parameter is named
  std::string coefficient = lower(model.coefficient);
  double value = global_value(model.text, coefficient);
  Sigma doubled = sigma_of(model, given, locals, target, {{coefficient, 2 * value}});
  if (std::fabs(doubled.sigma - 2 * sigma.sigma) > 1e-9 * sigma.sigma)
    throw std::runtime_error(what + ": its sigma does not scale with " + model.coefficient);

  KitSigma result;
  result.sigma = sigma.sigma;
  result.nominal = sigma.nominal;
  result.draws = sigma.draws;
  return result;
}

double global_value(const ModelText& text, const std::string& name) {
  GlobalScope scope(text, {});
  return scope.value(lower(name));
}

SwitchPlace switch_place(const MismatchModel& model, const std::string& mismatch_switch) {
  std::string name = lower(mismatch_switch);
  for (const auto& definition : model.subckt.locals)
    if (lower(definition.name) == name) return SwitchPlace::instance;
  if (model.text.parameters.count(name)) return SwitchPlace::global;
  throw std::runtime_error(model.subckt.file + ":" + std::to_string(model.subckt.line) + ": the mismatch switch " +
                           mismatch_switch + " is neither a parameter of subckt " + model.subckt.model +
                           " nor a global parameter of the kit's model text");
}

std::vector<DrawnParameter> drawn_parameters(const MismatchModel& model, const std::string& mismatch_switch) {
  const MismatchSubckt& subckt = model.subckt;
  if (!subckt.model_draw_place.empty())
    throw std::runtime_error(subckt.model_draw_place + ": a .model card inside subckt " + subckt.model +
                             " draws, and the mismatch reader lists the instance parameters of its device line only");
  if (subckt.inner_lines.empty())
    throw std::runtime_error(subckt.file + ":" + std::to_string(subckt.line) + ": subckt " + subckt.model + " has no device line");
  std::string name = lower(mismatch_switch);
  SwitchPlace place = switch_place(model, mismatch_switch);
  std::map<std::string, ModelExpression> locals = local_expressions(subckt);

  // the parameters of a device line that one of their draws moves, with the switch at a value
  auto moved = [&](const InnerLine& inner, bool on) {
    std::map<std::string, double> overrides;
    std::map<std::string, ModelExpression> instance;
    if (place == SwitchPlace::global)
      overrides[name] = on ? 1 : 0;
    else
      instance.emplace(name, ModelExpression::parse(on ? "1" : "0", "the mismatch switch " + mismatch_switch));
    GlobalScope global(model.text, overrides);
    std::vector<std::string> out;
    for (const auto& definition : inner.parameters) {
      std::string parameter = lower(definition.name);
      if (std::find(out.begin(), out.end(), parameter) != out.end()) continue;
      ModelExpression target = ModelExpression::parse(definition.text, definition.place);
      std::vector<std::string> ids;
      auto evaluate = [&](const std::map<std::string, double>& draws) {
        SubcktScope scope(global, instance, locals, draws);
        double value = target.evaluate(scope, parameter);
        if (draws.empty()) ids = scope.seen();
        return value;
      };
      double nominal = evaluate({});
      bool moves = false;
      for (const auto& id : ids) moves = moves || evaluate({{id, 1.0}}) != nominal;
      if (moves) out.push_back(parameter);
    }
    return out;
  };

  const InnerLine& first = subckt.inner_lines.front();
  std::vector<std::string> names = moved(first, true);
  for (const auto& inner : subckt.inner_lines) {
    if (inner.device != first.device)
      throw std::runtime_error(inner.place + ": subckt " + subckt.model + " holds device " + inner.device + " besides " +
                               first.device + " at " + first.place + ", and the mismatch reader reads one device");
    std::vector<std::string> here = moved(inner, true);
    if (here != names)
      throw std::runtime_error(inner.place + ": " + inner.device + " draws " + listed(here) + ", unlike the line at " +
                               first.place + ", which draws " + listed(names));
    std::vector<std::string> off = moved(inner, false);
    if (!off.empty())
      throw std::runtime_error(inner.place + ": " + listed(off) + " of " + inner.device + " in subckt " + subckt.model +
                               " still drawn with the mismatch switch " + mismatch_switch +
                               " at 0, so the switch does not gate every draw");
  }

  std::vector<DrawnParameter> result;
  for (const auto& parameter : names)
    for (const auto& definition : first.parameters)
      if (lower(definition.name) == parameter) {
        result.push_back({parameter, definition.text, definition.place});
        break;
      }
  return result;
}

ModelText mismatch_model_text(const Kit& kit, const Corner& corner) {
  if (corner.mismatch_model_lines.empty())
    throw std::runtime_error(kit.description_file + ": corner " + corner.name + " has no mismatch_models");
  return read_model_text(corner.mismatch_model_lines);
}

MismatchModel kind_mismatch_model(const Kit& kit, const Corner& corner, const DeviceKind& kind, const ModelText& text) {
  if (!kind.mismatch) throw std::runtime_error(kit.description_file + ": device " + kind.name + " has no mismatch entry");
  const DeviceMismatch& source = *kind.mismatch;
  auto read = std::find_if(text.files.begin(), text.files.end(),
                           [&](const std::string& file) { return normal(file) == normal(source.file); });
  if (read == text.files.end())
    throw std::runtime_error(kit.description_file + ": mismatch file " + source.file + " of " + kind.name +
                             " is not read by the mismatch models of corner " + corner.name);
  MismatchModel model;
  model.text = text;
  model.subckt = read_mismatch_subckt(source.file, kind.model, source.parameter);
  model.coefficient = source.coefficient;
  return model;
}

}  // namespace idelcalc::kits
