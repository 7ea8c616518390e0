#pragma once

#include <string>
#include <vector>

namespace idelcalc::timing {

// the line the script prints once read_liberty has returned, followed by the library's name
extern const std::string read_sentinel;

struct LibertyReading {
  std::string file;
  std::string library;                // from the sentinel; empty where it is missing
  std::vector<std::string> findings;  // every other line that OpenSTA printed
  std::string failure;                // why the file was not read to its end
};

// the sentinel and findings of one run's output; a missing sentinel is a failure
LibertyReading reading_of(const std::string& file, const std::string& output);

struct LibertyReadOptions {
  std::vector<std::string> files;
  std::string run_folder = "build/run/liberty-read";
  std::string tool = "sta";
};

// each file in an OpenSTA process of its own; prints every finding with its file and the figures
// files and findings, and exits 1 when a file was not read to its end
int liberty_read_command(const LibertyReadOptions& options);

}  // namespace idelcalc::timing
