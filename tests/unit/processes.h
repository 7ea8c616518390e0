#pragma once

#include <dirent.h>
#include <fcntl.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <ctime>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace processes {

inline void pause(long milliseconds) {
  struct timespec wait = {milliseconds / 1000, (milliseconds % 1000) * 1000000};
  ::nanosleep(&wait, nullptr);
}

// starts a program with extra environment settings and its stdout and stderr in log
inline pid_t start(const std::vector<std::string>& arguments, const std::map<std::string, std::string>& settings,
                   const std::string& log) {
  std::vector<std::string> environment;
  for (char** item = environ; *item; ++item) {
    std::string text = *item;
    if (!settings.count(text.substr(0, text.find('=')))) environment.push_back(text);
  }
  for (const auto& [name, value] : settings) environment.push_back(name + "=" + value);
  std::vector<std::string> texts = arguments;
  std::vector<char*> argv, envp;
  for (auto& text : texts) argv.push_back(text.data());
  for (auto& text : environment) envp.push_back(text.data());
  argv.push_back(nullptr);
  envp.push_back(nullptr);

  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);
  pid_t pid = -1;
  if (::posix_spawn(&pid, argv[0], &actions, nullptr, argv.data(), envp.data()) != 0) pid = -1;
  posix_spawn_file_actions_destroy(&actions);
  return pid;
}

// polls every 50 ms, at most the given count, and is true with the status once the process has ended
inline bool wait(pid_t pid, int& status, int polls) {
  for (int poll = 0; poll < polls; ++poll) {
    if (::waitpid(pid, &status, WNOHANG) == pid) return true;
    pause(50);
  }
  return false;
}

// the processes whose environment holds NAME=VALUE, with their command names
inline std::map<pid_t, std::string> marked(const std::string& name, const std::string& value) {
  std::map<pid_t, std::string> found;
  const std::string setting = name + "=" + value;
  DIR* folder = ::opendir("/proc");
  if (!folder) return found;
  while (dirent* item = ::readdir(folder)) {
    char* end = nullptr;
    long pid = std::strtol(item->d_name, &end, 10);
    if (*end != '\0' || pid <= 0) continue;
    std::ifstream in("/proc/" + std::string(item->d_name) + "/environ", std::ios::binary);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::istringstream entries(text);
    std::string entry;
    bool has = false;
    while (std::getline(entries, entry, '\0')) has = has || entry == setting;
    if (!has) continue;
    std::ifstream comm("/proc/" + std::string(item->d_name) + "/comm");
    std::string command;
    std::getline(comm, command);
    found[static_cast<pid_t>(pid)] = command;
  }
  ::closedir(folder);
  return found;
}

}  // namespace processes
