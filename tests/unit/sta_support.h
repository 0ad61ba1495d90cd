// Shared by the calculator's tests: the project's files and scratch files of a test's own.
#pragma once
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <string>

namespace arcdelay::testing {

inline std::string project_file(const std::string& relative) {
  return std::string(ARCDELAY_SOURCE_DIR) + "/" + relative;
}

// A fresh folder under the temporary directory, one a test and process.
inline std::filesystem::path scratch_folder(const std::string& tag) {
  const auto dir = std::filesystem::temp_directory_path() / ("arcdelay_sta_" + tag + "_" + std::to_string(getpid()));
  std::filesystem::remove_all(dir);
  std::filesystem::create_directories(dir);
  return dir;
}

inline std::string write_file(const std::filesystem::path& dir, const std::string& name, const std::string& text) {
  const auto path = dir / name;
  std::ofstream(path) << text;
  return path.string();
}

}  // namespace arcdelay::testing
