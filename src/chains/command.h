#pragma once

#include <string>
#include <vector>

#include "timing/chain.h"

namespace idelcalc::chains {

struct ChainsOptions {
  std::vector<std::string> files;  // merged libraries (.lib) and chain cases (.chain)
  std::string kits_folder;
  std::string decks_folder;
  std::string cache_folder = "build/cache";
  std::string run_folder = "build/run/chains";
  int jobs = 1;
  bool quiet = false;
  timing::SlewMode slews = timing::SlewMode::arc;  // held to the bound; the other mode is reported beside it
  std::string report;   // written, with OpenSTA's figures, when named
  std::string commit;   // of the libraries, for the report
  std::string command;  // as typed, for the report
};

// simulates every chain case in ngspice against the calculator on the library of its kit; exits 1
// on a case or edge outside the bound, a failed measure or run, or an OpenSTA run that failed
int chains_command(const ChainsOptions& options);

}  // namespace idelcalc::chains
