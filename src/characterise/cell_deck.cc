#include "characterise/characteriser.h"

#include <map>

#include "spice/deck_text.h"

namespace idelcalc::characterise {

using spice::fill_template;
using spice::spice_node;

std::string Characteriser::common_fields_deck(const CellJob& job, const std::string& title, const std::string& sources,
                                              const std::string& output, const std::string& saved,
                                              const std::string& points) {
  std::string ports;
  for (const auto& port : job.subckt.ports) ports += (ports.empty() ? "" : " ") + spice_node(port);
  std::map<std::string, std::string> fields = corner_fields_;
  fields.insert({
      {"title", title},
      {"subckt", job.subckt.render()},
      {"sources", sources},
      {"output", spice_node(output)},
      {"ports", ports},
      {"cell", job.cell},
      {"saved", saved},
      {"points", points},
  });
  return fill_template(deck_template("cell.sp"), fields, "cell.sp");
}

}  // namespace idelcalc::characterise
