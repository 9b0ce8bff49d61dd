#include "common/files.hpp"

#include <cstdio>
#include <filesystem>
#include <fstream>

#include "common/error.hpp"

namespace fsg {

void writeAll(const std::map<std::string, std::string>& contentByPath) {
  namespace fs = std::filesystem;
  auto removeTemporaries = [&] {
    for (const auto& [path, content] : contentByPath) fs::remove(path + ".tmp");
  };
  for (const auto& [path, content] : contentByPath) {
    const fs::path parent = fs::path(path).parent_path();
    std::error_code ec;
    if (!parent.empty()) fs::create_directories(parent, ec);
    std::ofstream out(path + ".tmp", std::ios::binary);
    out << content;
    out.close();
    if (ec || !out) {
      removeTemporaries();
      throw Error("FIL-0001", "cannot write " + path);
    }
  }
  for (const auto& [path, content] : contentByPath) fs::rename(path + ".tmp", path);
}

}  // namespace fsg
