#pragma once

#include <string>
#include <vector>

namespace idelcalc::variation {

struct DeviceSigmaOptions {
  std::vector<std::string> kits;  // kit descriptions, each with the corner of the same place
  std::vector<std::string> corners;
  std::vector<std::string> cells;  // the sampled cells, each from the kit that lists it; default every cell
  std::string decks_folder;
  std::string cache_folder = "build/cache";
  std::string run_folder = "build/run";
  std::string report;  // markdown report, written where given
  std::string commit;  // for the report
  std::string command;  // as typed, for the report
  int jobs = 1;
  bool quiet = false;
  int larger_sample = 0;  // devices of the reported larger samples of each size, none where 0
};

// the sigma of every device size, the area-law fit and the check of the used sigma against the kit's
// sampled spread; 0 when every sampled size holds, 1 otherwise. A larger sample of each size, at the
// check's seed and at a second seed, is reported beside the check and decides nothing
int device_sigma_command(const DeviceSigmaOptions& options);

}  // namespace idelcalc::variation
