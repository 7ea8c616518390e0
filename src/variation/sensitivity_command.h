#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty/model.h"
#include "liberty/table.h"
#include "variation/sensitivity.h"

namespace idelcalc::variation {

// a sigma read back from the written Liberty may differ from its deck's by this share at most
constexpr double read_back_limit = 0.001;

struct SensitivityCommandOptions {
  std::string kit;
  std::string corner;
  std::vector<std::string> cells;  // default: every cell of the kit
  SensitivityOptions method;
  std::string out;      // folder for the variation files, grid runs only
  std::string results;  // folder for the per-cell results in JSON
  std::string library;  // merged Liberty whose variation tables are read back at the named points
  std::string report;   // markdown report, grid runs only
  std::string full_mismatch;  // figures of idelcalc full-mismatch that the report includes as a section
  std::string commit;   // for the report
  std::string command;  // as typed, for the report
  std::string written_by;  // the arguments that shape the variation files, for their comment
  std::string cache_folder = "build/cache";
  std::string run_folder = "build/run";
  int jobs = 1;
  bool quiet = false;
};

// the figures of one arc edge that the report and the closing lines give
struct EdgeSummary {
  std::optional<double> middle_independent;  // 3 sigma / mu at the middle point
  std::optional<double> middle_correlated;
  std::optional<double> largest_independent;  // over the points whose mu is at least least_mean
  std::optional<double> largest_correlated;
  std::string largest_at;  // the point of the largest independent ratio
  size_t contributor = 0;  // the device of the largest delta at the middle point
  double contributor_share = 0;  // its delta squared over the sum of squares
  double mean_shift = 0;  // mu - d0 at the middle point
};

EdgeSummary summarise(const ArcEdge& edge);

// the value of a written table at an index point, found by its index values within a part in a million
std::optional<double> value_at_index(const liberty::Table& table, double slew, double load);

bool read_back_holds(double written, double deck);

// the markdown report of a grid run; scope says what the tables carry (scope_sentence), and a
// full-mismatch section, where not empty, ends the report
std::string sensitivity_report(const kits::Kit& kit, const kits::Corner& corner, const std::vector<ArcEdge>& edges,
                               const SensitivityCounts& counts, const spice::RunnerCounts& runs,
                               const SensitivityCommandOptions& options, double wall_seconds, const std::string& scope,
                               const std::string& full_mismatch = "");

int sensitivity_command(const SensitivityCommandOptions& options);

}  // namespace idelcalc::variation
