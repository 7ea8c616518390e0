#include "characterise/logic.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <tuple>
#include <sstream>
#include <stdexcept>

namespace idelcalc::characterise {

int logic_level(double volts, double supply, double margin, const std::string& what) {
  if (!std::isfinite(volts)) throw std::runtime_error(what + ": no DC level");
  double volts_margin = margin * supply;
  if (std::fabs(volts - supply) <= volts_margin) return 1;
  if (std::fabs(volts) <= volts_margin) return 0;
  char text[160];
  std::snprintf(text, sizeof text, ": the output settled at %.4g V, not within %.4g %% of a rail (0 or %.4g V)", volts,
                100 * margin, supply);
  throw std::runtime_error(what + text);
}

std::string SideState::when() const {
  std::string out;
  for (const auto& [pin, level] : levels) {
    if (!out.empty()) out += "&";
    out += (level ? "" : "!") + pin;
  }
  return out;
}

std::string SideState::sdf_cond() const {
  std::string out;
  for (const auto& [pin, level] : levels) {
    if (!out.empty()) out += " && ";
    out += pin + " == 1'b" + (level ? "1" : "0");
  }
  return out;
}

bool Implicant::operator<(const Implicant& other) const {
  return std::tie(mask, value) < std::tie(other.mask, other.value);
}

namespace {

int literal_count(const Implicant& term, int width) {
  int count = 0;
  for (int bit = 0; bit < width; ++bit)
    if (!(term.mask >> bit & 1)) ++count;
  return count;
}

}  // namespace

std::string minimal_sum_of_products(const std::vector<std::string>& inputs, const std::vector<int>& column) {
  const int width = static_cast<int>(inputs.size());
  if (width > 8) throw std::runtime_error("more than 8 inputs");
  std::vector<unsigned> minterms;
  for (unsigned v = 0; v < column.size(); ++v)
    if (column[v]) minterms.push_back(v);
  if (minterms.empty()) return "0";
  if (minterms.size() == column.size()) return "1";

  // prime implicants by repeated merging
  std::set<Implicant> current;
  for (unsigned m : minterms) current.insert({m, 0});
  std::set<Implicant> primes;
  while (!current.empty()) {
    std::set<Implicant> next;
    std::set<Implicant> merged;
    for (auto a = current.begin(); a != current.end(); ++a)
      for (auto b = std::next(a); b != current.end(); ++b) {
        if (a->mask != b->mask) continue;
        unsigned difference = a->value ^ b->value;
        if (difference && !(difference & (difference - 1)) && !(difference & a->mask)) {
          next.insert({a->value & ~difference, a->mask | difference});
          merged.insert(*a);
          merged.insert(*b);
        }
      }
    for (const auto& term : current)
      if (!merged.count(term)) primes.insert(term);
    current = next;
  }

  // smallest cover, then fewest literals
  std::vector<Implicant> list(primes.begin(), primes.end());
  const size_t count = list.size();
  if (count > 20) throw std::runtime_error("too many prime implicants");
  unsigned best = 0;
  int best_terms = 1 << 30, best_literals = 1 << 30;
  for (unsigned choice = 1; choice < (1u << count); ++choice) {
    int terms = __builtin_popcount(choice);
    if (terms > best_terms) continue;
    bool covered = true;
    for (unsigned m : minterms) {
      bool hit = false;
      for (size_t i = 0; i < count && !hit; ++i)
        if (choice >> i & 1 && list[i].covers(m)) hit = true;
      if (!hit) {
        covered = false;
        break;
      }
    }
    if (!covered) continue;
    int literals = 0;
    for (size_t i = 0; i < count; ++i)
      if (choice >> i & 1) literals += literal_count(list[i], width);
    if (terms < best_terms || literals < best_literals) {
      best = choice;
      best_terms = terms;
      best_literals = literals;
    }
  }

  std::vector<std::string> products;
  for (size_t i = 0; i < count; ++i) {
    if (!(best >> i & 1)) continue;
    std::string product;
    for (int bit = 0; bit < width; ++bit) {
      if (list[i].mask >> bit & 1) continue;
      if (!product.empty()) product += "&";
      product += (list[i].value >> bit & 1 ? "" : "!") + inputs[bit];
    }
    products.push_back(product);
  }
  std::sort(products.begin(), products.end());
  if (products.size() == 1) return "(" + products[0] + ")";
  std::string out;
  for (const auto& product : products) out += (out.empty() ? "(" : " | (") + product + ")";
  return out;
}

std::vector<ArcPair> enumerate_arcs(const CellPins& pins, const TruthTable& table) {
  const size_t width = pins.inputs.size();
  std::vector<ArcPair> arcs;
  for (size_t bit = 0; bit < width; ++bit) {
    for (const auto& output : pins.outputs) {
      auto column = table.find(output);
      if (column == table.end() || column->second.size() != (1u << width))
        throw std::runtime_error("truth table has no full column for " + output);
      ArcPair arc{pins.inputs[bit], output, {}};
      for (unsigned v = 0; v < (1u << width); ++v) {
        if (v >> bit & 1) continue;
        int low = column->second[v];
        int high = column->second[v | (1u << bit)];
        if (low == high) continue;
        SideState state;
        state.positive = high > low;
        for (size_t other = 0; other < width; ++other)
          if (other != bit) state.levels[pins.inputs[other]] = v >> other & 1;
        arc.states.push_back(state);
      }
      if (!arc.states.empty()) arcs.push_back(arc);
    }
  }
  return arcs;
}

}  // namespace idelcalc::characterise
