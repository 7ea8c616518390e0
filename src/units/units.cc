#include "units/units.h"

#include <cctype>
#include <charconv>
#include <cmath>

namespace idelcalc::units {

namespace {

struct Scale {
  std::string_view prefix;
  double factor;
};

// meg and mil ahead of m
const Scale scales[] = {{"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9},   {"k", 1e3},   {"m", 1e-3},
                        {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};

struct Leading {
  double value = 0;
  std::size_t length = 0;
};

// from_chars takes no leading plus, which some writers emit
std::optional<Leading> leading_number(std::string_view text) {
  std::size_t skipped = 0;
  if (text.size() > 1 && text[0] == '+' && text[1] != '-' && text[1] != '+') skipped = 1;
  double value = 0;
  const char* begin = text.data() + skipped;
  auto [stop, error] = std::from_chars(begin, text.data() + text.size(), value);
  if (error != std::errc() || stop == begin || !std::isfinite(value)) return std::nullopt;
  return Leading{value, static_cast<std::size_t>(stop - text.data())};
}

struct Spelling {
  Dimension dimension;
  std::string_view name;
  std::string_view letter;
  std::string_view example;
};

const Spelling spellings[] = {{Dimension::none, "number", "", "2.5u"},
                              {Dimension::time, "time", "s", "40ps"},
                              {Dimension::capacitance, "capacitance", "f", "5fF"},
                              {Dimension::voltage, "voltage", "v", "1.8V"}};

const Spelling& spelling(Dimension dimension) {
  for (const Spelling& entry : spellings)
    if (entry.dimension == dimension) return entry;
  return spellings[0];
}

}  // namespace

std::string dimension_name(Dimension dimension) { return std::string(spelling(dimension).name); }

std::optional<double> number(std::string_view text) {
  std::optional<Leading> found = leading_number(text);
  if (!found || found->length != text.size()) return std::nullopt;
  return found->value;
}

double parse(std::string_view text, Dimension dimension, Unit unit) {
  auto fail = [&]() {
    return Error("'" + std::string(text) + "' is not a " + dimension_name(dimension) + ", such as " +
                 std::string(spelling(dimension).example));
  };
  std::optional<Leading> found = leading_number(text);
  if (!found) throw fail();

  std::string rest;
  for (char c : text.substr(found->length)) rest += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  double factor = 1;
  bool scaled = false;
  for (const Scale& scale : scales) {
    if (scale.prefix == "mil" && dimension != Dimension::none) continue;
    if (rest.compare(0, scale.prefix.size(), scale.prefix) != 0) continue;
    factor = scale.factor;
    scaled = true;
    rest.erase(0, scale.prefix.size());
    break;
  }

  if (dimension == Dimension::none) {
    if (!scaled && !rest.empty()) throw fail();
    return found->value * factor;
  }
  if (rest == spelling(dimension).letter) return found->value * factor;
  if (rest.empty() && unit == Unit::optional) return found->value * factor;
  throw fail();
}

}  // namespace idelcalc::units
