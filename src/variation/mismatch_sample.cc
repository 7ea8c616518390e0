#include "variation/mismatch_sample.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "spice/digest.h"
#include "spice/text.h"

namespace idelcalc::variation {

namespace {

}  // namespace

std::uint32_t sample_seed(const std::string& kit, const DeviceSize& size, int stream) {
  if (stream < 1) throw std::runtime_error("a sample seed's stream counts from 1, not " + std::to_string(stream));
  std::string name = kit + " " + size.kind + " w=" + spice::formatted("%.6g", size.width) + " l=" + spice::formatted("%.6g", size.length) +
                     " m=" + spice::formatted("%.6g", size.multiplier);
  // stream 1 keeps the name the check's seeds have always come from
  if (stream > 1) name += " stream=" + std::to_string(stream);
  auto seed = static_cast<std::uint32_t>(std::stoul(spice::sha256_hex(name).substr(0, 8), nullptr, 16) & 0x7fffffffu);
  return seed == 0 ? 1 : seed;
}

std::string sample_vector(const kits::MismatchSubckt& subckt, int index) {
  return "@" + subckt.inner_device.substr(0, 1) + ".x" + std::to_string(index) + "." + subckt.inner_device + "[" +
         subckt.parameter + "]";
}

spice::Deck sample_deck(const kits::Kit& kit, const kits::Corner& corner, const kits::MismatchModel& model,
                        const DeviceSize& size, spice::DeckTemplates& templates, const std::string& ngspice_version,
                        std::uint32_t seed, int count) {
  kits::Corner mismatch = corner;
  mismatch.model_lines = corner.mismatch_model_lines;
  auto fields = spice::corner_fields(kit, mismatch, ngspice_version);

  std::string parameters;
  for (const auto& [key, value] : size.parameters) parameters += " " + key + "=" + value;
  std::ostringstream devices, prints;
  for (int index = 1; index <= count; ++index) {
    devices << "x" << index << " bias bias 0 0 " << model.subckt.model << parameters << "\n";
    prints << "print " << sample_vector(model.subckt, index) << "\n";
  }
  fields["title"] = kit.name + " " + size.kind + " mismatch sample, W " + spice::formatted("%.6g", size.width) + " um, L " +
                    spice::formatted("%.6g", size.length) + " um, m " + spice::formatted("%.6g", size.multiplier) + ", like " + size.example;
  fields["seed"] = std::to_string(seed);
  fields["devices"] = devices.str();
  fields["prints"] = prints.str();

  spice::Deck deck;
  deck.label = kit.name + " " + size.kind + " W " + spice::formatted("%.6g", size.width) + " L " + spice::formatted("%.6g", size.length) + " m " +
               spice::formatted("%.6g", size.multiplier) + " sample";
  deck.text = spice::fill_template(templates.text("mismatch_sample.sp"), fields, "mismatch_sample.sp");
  deck.environment = kit.environment;
  return deck;
}

std::vector<double> read_sample(const std::string& output, const kits::MismatchSubckt& subckt, std::uint32_t seed, int count,
                                const std::string& source) {
  static const std::regex draw_line("^(@\\S+) = (\\S+)$");
  std::map<std::string, int> expected;
  for (int index = 1; index <= count; ++index) expected[spice::lower(sample_vector(subckt, index))] = index;

  std::vector<double> values(count);
  std::vector<bool> given(count, false);
  std::istringstream in(output);
  std::string line;
  int number = 0;
  bool seeded = false, begun = false, ended = false;
  auto fail = [&](const std::string& message) {
    return std::runtime_error(source + ":" + std::to_string(number) + ": " + message);
  };
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!begun) {
      if (line.rfind("@seed ", 0) == 0) {
        if (line.substr(6) != std::to_string(seed))
          throw fail("ngspice drew with seed " + line.substr(6) + ", not the deck's " + std::to_string(seed));
        seeded = true;
      }
      if (line == "@begin") {
        if (!seeded) throw fail("no @seed line before @begin, so the seed of the draws is unknown");
        begun = true;
      }
      continue;
    }
    if (line == "@end") {
      ended = true;
      break;
    }
    if (line.empty()) continue;
    std::smatch match;
    if (!std::regex_match(line, match, draw_line)) throw fail("unreadable sample line '" + line + "'");
    auto found = expected.find(spice::lower(match[1].str()));
    if (found == expected.end()) throw fail("unexpected sample vector " + match[1].str());
    std::string text = match[2].str();
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value)) throw fail("unreadable value '" + text + "'");
    int index = found->second - 1;
    if (given[index]) throw fail("sample device " + std::to_string(index + 1) + " is given twice");
    given[index] = true;
    values[index] = value;
  }
  if (!begun) throw fail("no @begin line: the sample output is missing");
  if (!ended) throw fail("no @end line: the sample output is cut short");
  for (int index = 0; index < count; ++index)
    if (!given[index]) throw fail("no value for sample device " + std::to_string(index + 1) + " of " + std::to_string(count));
  return values;
}

double spread(const std::vector<double>& values) {
  if (values.size() < 2) throw std::runtime_error("a spread needs two values or more");
  double mean = 0;
  for (double value : values) mean += value;
  mean /= static_cast<double>(values.size());
  double sum = 0;
  for (double value : values) sum += (value - mean) * (value - mean);
  return std::sqrt(sum / static_cast<double>(values.size() - 1));
}

}  // namespace idelcalc::variation
