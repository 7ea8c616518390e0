#pragma once

#include <string>
#include <vector>

#include "characterise/job.h"
#include "kits/kit.h"
#include "liberty/library.h"

namespace idelcalc::characterise {

// the kit's header of the corner with its numbers in the written form, the command as its comment
// and no template or cell
liberty::Group library_header(const Corner& corner, const std::string& command);

// the name of the lu_table_template of one grid (seconds and farads), which is added to the library
// ahead of its cells unless it is there; files written apart agree on the name of a grid
std::string grid_template(liberty::Group& library, const std::vector<double>& slews, const std::vector<double>& loads,
                          const Corner& corner);

// one table in the corner's units with its own index, on a template of its grid; an ocv_sigma table
// carries sigma_type early_and_late
void add_grid_table(liberty::Group& timing, liberty::Quantity quantity, const liberty::Table& table,
                    const Corner& corner, const std::string& template_name);

// the header as merged files must agree on it: the library group without its comment, templates
// and cells, as written text
std::string header_text(const liberty::Group& library);

// a complete library holding one cell, whose comment names the command that wrote it
liberty::Group cell_library(const Kit& kit, const Corner& corner, const CellJob& job, const std::string& command);

// one library with one header from per-cell libraries of the same kit and corner; the cell files'
// comments are left out of the header comparison and the merged file names its own command
liberty::Group merge_libraries(const std::vector<liberty::Library>& libraries, const std::string& command);

// every number of a written library: seven significant digits, as ngspice prints its measures
std::string written_number(double value);

// values over scale in the written form, separated by ", "
std::string joined(const std::vector<double>& values, double scale);

// the library-level comment of a written file
std::string generated_by(const std::string& command);

}  // namespace idelcalc::characterise
