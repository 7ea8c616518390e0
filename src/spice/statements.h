#pragma once

#include <string>
#include <utility>
#include <vector>

namespace idelcalc::spice {

// one statement of a SPICE file as ngspice joins it: + continuations, no comment lines and no
// in-line comments (';' anywhere, '$' after a blank)
struct Statement {
  std::string text;
  std::string file;
  std::vector<std::pair<size_t, int>> lines;  // where each joined line starts in text, and its number

  std::string place(size_t offset = 0) const;  // file:line of the character at offset
};

// what names the file in the error for one that can't be read ("model file", "kit netlist")
std::vector<Statement> statements(const std::string& path, const std::string& what);

}  // namespace idelcalc::spice
