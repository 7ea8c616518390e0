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

// <cell>.variation.lib, beside the cell's <cell>.lib
std::string variation_file_name(const std::string& cell);
bool is_variation_file(const std::string& path);

// the cell's variation file: the NLDM file's header, a template per grid and the cell's output pins
// with their timing groups and ocv tables, in library units. Its comment names the command and then
// gives scope, what the tables carry (scope_sentence of kits/mismatch_scope.h). A table off its
// grid's shape, a negative or non-finite sigma, a mean shift without the delay sigma of its edge, or an
// empty scope is refused.
liberty::Group variation_library(const kits::Corner& corner, const CellVariation& variation,
                                 const std::string& command, const std::string& scope);

// writes folder/<cell>.variation.lib and returns its path
std::string write_variation(const std::string& folder, const kits::Corner& corner, const CellVariation& variation,
                            const std::string& command, const std::string& scope);

// the one cell of a variation file read by liberty::read_library, in seconds and farads; errors name
// the file and line
CellVariation cell_variation(const liberty::Library& library);
CellVariation read_variation(const std::string& path);

// a table whose own index differs from its template's fails at the table's line
void check_table_grid(const liberty::Group& library, const liberty::Group& table);

// appends the tables of each variation file to the timing groups of a merged NLDM library and its
// templates to the merged header. A cell without an NLDM file in the merge, a group with no match or
// two, a second file for one cell or a header unlike the merged one fails at the variation file's line.
void join_variation(liberty::Group& merged, const std::vector<liberty::Library>& variations);

}  // namespace idelcalc::variation
