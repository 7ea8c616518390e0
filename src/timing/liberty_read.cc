#include "timing/liberty_read.h"

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

extern char** environ;

namespace fs = std::filesystem;

namespace idelcalc::timing {

const std::string read_sentinel = "liberty-read: read library ";

namespace {

// a Tcl word that stands for the text as it is
std::string tcl_quoted(const std::string& text) {
  std::string quoted = "\"";
  for (char c : text) {
    if (c == '\\' || c == '"' || c == '$' || c == '[' || c == ']') quoted += '\\';
    quoted += c;
  }
  return quoted + "\"";
}

std::string script_text(const std::string& file) {
  return "read_liberty " + tcl_quoted(file) + "\nputs \"" + read_sentinel + "[get_name [lindex [get_libs *] 0]]\"\n";
}

std::string read_all(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// the tool's wait status
int run_tool(const std::string& tool, const std::string& script, const std::string& log) {
  std::vector<std::string> arguments = {tool, "-no_init", "-no_splash", "-exit", script};
  std::vector<char*> argv;
  for (auto& argument : arguments) argv.push_back(argument.data());
  argv.push_back(nullptr);

  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);
  pid_t child = 0;
  int error = ::posix_spawnp(&child, tool.c_str(), &actions, nullptr, argv.data(), environ);
  posix_spawn_file_actions_destroy(&actions);
  if (error != 0) throw std::runtime_error("liberty-read: cannot start " + tool + ": " + std::strerror(error));

  int status = 0;
  while (::waitpid(child, &status, 0) < 0)
    if (errno != EINTR) throw std::runtime_error("liberty-read: lost " + tool + " process " + std::to_string(child));
  return status;
}

}  // namespace

LibertyReading reading_of(const std::string& file, const std::string& output) {
  LibertyReading reading;
  reading.file = file;
  bool read = false;
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!read && line.size() > read_sentinel.size() && line.compare(0, read_sentinel.size(), read_sentinel) == 0) {
      read = true;
      reading.library = line.substr(read_sentinel.size());
      continue;
    }
    reading.findings.push_back(line);
  }
  if (!read) reading.failure = "OpenSTA ended without the line that follows read_liberty";
  return reading;
}

int liberty_read_command(const LibertyReadOptions& options) {
  if (options.files.empty()) throw std::runtime_error("liberty-read: no Liberty file given");
  fs::create_directories(options.run_folder);

  std::size_t findings = 0;
  std::size_t failed = 0;
  for (std::size_t index = 0; index < options.files.size(); ++index) {
    const std::string& file = options.files[index];
    LibertyReading reading;
    std::error_code error;
    if (!fs::is_regular_file(file, error)) {
      reading.file = file;
      reading.failure = fs::exists(file, error) ? "not a regular file" : "no such file";
    } else {
      std::string number = std::to_string(index + 1);
      number.insert(0, number.size() < 3 ? 3 - number.size() : 0, '0');
      std::string stem =
          (fs::path(options.run_folder) / (number + "_" + fs::path(file).filename().string())).string();
      std::string script = stem + ".tcl", log = stem + ".log";
      {
        std::ofstream out(script, std::ios::binary | std::ios::trunc);
        out << script_text(file);
        out.close();
        if (!out) throw std::runtime_error("liberty-read: " + script + ": cannot write");
      }
      int status = run_tool(options.tool, script, log);
      reading = reading_of(file, read_all(log));
      if (WIFSIGNALED(status))
        reading.failure = options.tool + " was ended by signal " + std::to_string(WTERMSIG(status));
      else if (WEXITSTATUS(status) != 0)
        reading.failure = options.tool + " exited with status " + std::to_string(WEXITSTATUS(status));
      if (!reading.failure.empty()) reading.failure += " (script " + script + ", log " + log + ")";
    }

    for (const auto& line : reading.findings) std::cout << file << ": " << line << "\n";
    findings += reading.findings.size();
    if (!reading.failure.empty()) {
      ++failed;
      std::cout.flush();
      std::cerr << "idelcalc: liberty-read: " << file << ": " << reading.failure << "\n";
    }
  }

  // a file not read to its end leaves the count open, so no figure is printed
  if (failed > 0) {
    std::cout.flush();
    std::cerr << "idelcalc: liberty-read: " << failed << " of " << options.files.size()
              << " files were not read to their end, with " << findings << " findings printed\n";
    return 1;
  }
  std::cout << "files = " << options.files.size() << "\nfindings = " << findings << "\n";
  return 0;
}

}  // namespace idelcalc::timing
