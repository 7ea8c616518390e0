#include "timing/opensta_run.h"

#include <sys/wait.h>

#include <cstdlib>
#include <fstream>
#include <sstream>

namespace idelcalc::timing {

std::string run_opensta(const std::string& script, const std::string& report_path, const std::string& tool) {
  std::string command = tool + " -no_init -no_splash -exit '" + script + "' > '" + report_path + "' 2>&1";
  int status = std::system(command.c_str());
  std::ifstream in(report_path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  if (status == -1 || !WIFEXITED(status)) throw ReportError(tool + " did not run to its end on " + script);
  if (WEXITSTATUS(status) == 127) throw ReportError(tool + " is not on PATH: " + text.str());
  if (WEXITSTATUS(status) != 0)
    throw ReportError(tool + " exited with status " + std::to_string(WEXITSTATUS(status)) + " on " + script + ": " +
                      text.str());
  if (text.str().empty()) throw ReportError(tool + " wrote nothing for " + script);
  return text.str();
}

}  // namespace idelcalc::timing
