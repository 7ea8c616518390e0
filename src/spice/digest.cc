#include "spice/digest.h"

#include "spice/text.h"

#include <openssl/evp.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace idelcalc::spice {

namespace fs = std::filesystem;

std::string sha256_hex(const std::string& text) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  EVP_Digest(text.data(), text.size(), digest, &length, EVP_sha256(), nullptr);
  static const char* hex = "0123456789abcdef";
  std::string out;
  for (unsigned int i = 0; i < length; ++i) {
    out += hex[digest[i] >> 4];
    out += hex[digest[i] & 15];
  }
  return out;
}

std::string file_sha256(const std::string& path) {
  // model files are read many times per run, so their digests are kept by path and mtime
  static std::mutex lock;
  static std::map<std::string, std::pair<fs::file_time_type, std::string>> known;
  std::error_code error;
  auto stamp = fs::last_write_time(path, error);
  if (error) throw std::runtime_error(path + ": cannot read (" + error.message() + ")");
  {
    std::lock_guard<std::mutex> guard(lock);
    auto found = known.find(path);
    if (found != known.end() && found->second.first == stamp) return found->second.second;
  }
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(path + ": cannot read");
  std::ostringstream text;
  text << in.rdbuf();
  std::string digest = sha256_hex(text.str());
  std::lock_guard<std::mutex> guard(lock);
  known[path] = {stamp, digest};
  return digest;
}

namespace {

std::string resolve(const std::string& name, const fs::path& base) {
  fs::path path(name);
  if (path.is_relative()) path = base / path;
  return path.lexically_normal().string();
}

// include follows .include and .lib FILE SECTION; inside FILE only SECTION is read
void walk(const std::string& path, const std::string& section, std::vector<std::string>& out,
          std::set<std::pair<std::string, std::string>>& seen) {
  if (!seen.insert({path, section}).second) return;
  if (std::find(out.begin(), out.end(), path) == out.end()) out.push_back(path);
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": model file not found");
  fs::path base = fs::path(path).parent_path();
  bool inside = section.empty();
  std::string line;
  while (std::getline(in, line)) {
    auto parts = words(line);
    if (parts.empty()) continue;
    std::string keyword = lower(parts[0]);
    if (!section.empty()) {
      if (keyword == ".lib" && parts.size() == 2 && lower(parts[1]) == lower(section)) {
        inside = true;
        continue;
      }
      if (keyword == ".endl") {
        inside = false;
        continue;
      }
    }
    if (!inside) continue;
    if ((keyword == ".include" || keyword == ".inc") && parts.size() >= 2) {
      walk(resolve(parts[1], base), "", out, seen);
    } else if (keyword == ".lib" && parts.size() >= 3) {
      walk(resolve(parts[1], base), parts[2], out, seen);
    }
  }
}

}  // namespace

std::vector<std::string> nested_model_files(const std::string& model_line, const std::string& base_folder) {
  auto parts = words(model_line);
  std::vector<std::string> out;
  std::set<std::pair<std::string, std::string>> seen;
  if (parts.empty()) return out;
  std::string keyword = lower(parts[0]);
  if ((keyword == ".include" || keyword == ".inc") && parts.size() >= 2) {
    walk(resolve(parts[1], base_folder), "", out, seen);
  } else if (keyword == ".lib" && parts.size() >= 3) {
    walk(resolve(parts[1], base_folder), parts[2], out, seen);
  } else if (keyword == ".lib" && parts.size() == 2) {
    walk(resolve(parts[1], base_folder), "", out, seen);
  }
  return out;
}

}  // namespace idelcalc::spice
