#pragma once

#include <map>
#include <string>
#include <vector>

#include "kits/kit.h"
#include "liberty/library.h"

namespace idelcalc::variation {

// one ocv table on its grid: values[slew][load], seconds
struct VariationTable {
  std::vector<double> slews;  // seconds
  std::vector<double> loads;  // farads
  std::vector<std::vector<double>> values;
};

// the ocv tables of one timing group of the cell's NLDM file, which the merge finds by output pin,
// related_pin, when, timing_sense and timing_type
struct VariationGroup {
  std::string output;
  std::string related_pin;
  std::string when;  // empty for the default group
  std::string sdf_cond;
  std::string timing_sense;
  std::string timing_type;
  std::map<liberty::Quantity, VariationTable> tables;
};

struct CellVariation {
  std::string cell;
  std::vector<VariationGroup> groups;
};

// the ocv_sigma and ocv_mean_shift quantities, the only ones a variation file holds
bool variation_quantity(liberty::Quantity quantity);

// <cell>.variation.toml, beside the cell's <cell>.lib
std::string variation_file_name(const std::string& cell);
bool is_variation_file(const std::string& path);

// the cell's variation file, in TOML and not in Liberty, so that no Liberty reader takes it for a
// library: the corner's library name and units, the cell, and per timing group its match keys and
// ocv tables in library units, with Liberty's names. The comment names the command and then gives
// scope, what the tables carry (scope_sentence of kits/mismatch_scope.h). A table off its grid's
// shape, a negative or non-finite sigma, a mean shift without the delay sigma of its edge, or an
// empty scope is refused.
std::string variation_text(const kits::Corner& corner, const CellVariation& variation, const std::string& command,
                           const std::string& scope);

// writes folder/<cell>.variation.toml and returns its path
std::string write_variation(const std::string& folder, const kits::Corner& corner, const CellVariation& variation,
                            const std::string& command, const std::string& scope);

// a variation file as read, in seconds and farads, with the line of each part for the merge's errors
struct VariationFile {
  std::string path;
  std::string comment;
  std::string library;
  CellVariation cell;
  int library_line = 0;
  int cell_line = 0;
  std::vector<int> group_lines;
  std::vector<std::map<liberty::Quantity, int>> table_lines;
};

// errors name the file and line
VariationFile read_variation(const std::string& path);

// appends the tables of each variation file to the timing groups of a merged NLDM library, on
// templates of their grids ahead of the cells, in the library's units (seconds and farads per unit).
// A library name unlike the merged one, a cell without an NLDM file in the merge, a group with no
// match or two, a table the NLDM group already holds or a second file for one cell fails at the
// variation file's line.
void join_variation(liberty::Group& merged, double time_unit, double capacitance_unit,
                    const std::vector<VariationFile>& variations);

}  // namespace idelcalc::variation
