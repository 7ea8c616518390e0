#pragma once

#include <string>
#include <vector>

namespace idelcalc::characterise {

struct PendingRow {
  std::string key;  // NAME:CHECK or NAME:CHECK:ITEM
  std::string reason;
  int line = 0;
};

std::vector<PendingRow> read_pending(const std::string& path);
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& path);

// rows that would waive an accuracy gate: kit median, table error, calculator, chains, sigma, time step,
// device sigma against the kit's sample
std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow>& rows);

}  // namespace idelcalc::characterise
