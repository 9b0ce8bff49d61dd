// tech.json's guards: a missing or garbled file, an unset environment variable in a kit path and a rule
// ID the kit's table lacks each stop the run with their own ID, never a default value.
#include <catch2/catch_test_macros.hpp>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <unistd.h>

#include "common/error.hpp"
#include "common/tech.hpp"

using namespace fsg;
namespace fs = std::filesystem;

namespace {
const std::string kTech = std::string(FSG_SOURCE_DIR) + "/tech/sg13g2";

std::string readText(const std::string& path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

// A copy of the committed tech folder's tech.json (TEXT) and row.json in a folder of its own; each test
// case runs in its own process under ctest -j, so the folder carries the process ID.
std::string techDir(const std::string& name, const std::string& text) {
  const fs::path dir = fs::temp_directory_path() / (std::to_string(::getpid()) + "_" + name);
  fs::create_directories(dir);
  std::ofstream(dir / "tech.json") << text;
  fs::copy_file(kTech + "/row.json", dir / "row.json", fs::copy_options::overwrite_existing);
  return dir.string();
}

std::string techDir(const std::string& name, const nlohmann::json& j) { return techDir(name, j.dump(2)); }

nlohmann::json committed() { return nlohmann::json::parse(readText(kTech + "/tech.json")); }

std::pair<std::string, std::string> errorOf(const std::string& dir) {
  try {
    loadTech(dir);
  } catch (const Error& e) {
    return {e.id(), e.what()};
  }
  return {"", ""};
}
}  // namespace

TEST_CASE("a copy of the committed tech.json loads (the cases below change one thing each)") {
  CHECK_NOTHROW(loadTech(techDir("tech_copy", committed())));
}

TEST_CASE("tech.json missing: TEC-0001") {
  const fs::path dir = fs::temp_directory_path() / (std::to_string(::getpid()) + "_tech_none");
  fs::create_directories(dir);
  const auto [id, what] = errorOf(dir.string());
  CHECK(id == "TEC-0001");
  CHECK(what.find((dir / "tech.json").string()) != std::string::npos);
}

TEST_CASE("the kit's rule table missing: TEC-0001") {
  nlohmann::json j = committed();
  j["rule_table"] = "no/such/rule_table.json";
  CHECK(errorOf(techDir("tech_no_table", j)).first == "TEC-0001");
}

TEST_CASE("tech.json cut short, or without a key: TEC-0002") {
  const std::string text = readText(kTech + "/tech.json");
  CHECK(errorOf(techDir("tech_cut", text.substr(0, text.size() / 2))).first == "TEC-0002");
  nlohmann::json j = committed();
  j.erase("devices");
  const auto [id, what] = errorOf(techDir("tech_no_devices", j));
  CHECK(id == "TEC-0002");
  CHECK(what.find("devices") != std::string::npos);
}

TEST_CASE("a kit path naming an unset environment variable: TEC-0003") {
  ::unsetenv("FSG_TEST_UNSET_ROOT");
  nlohmann::json j = committed();
  j["kit_root"] = "$FSG_TEST_UNSET_ROOT/ihp-sg13g2";
  const auto [id, what] = errorOf(techDir("tech_unset", j));
  CHECK(id == "TEC-0003");
  CHECK(what.find("FSG_TEST_UNSET_ROOT") != std::string::npos);
}

TEST_CASE("a rule ID the kit's table lacks: TEC-0004; one the table holds again: TEC-0005") {
  nlohmann::json j = committed();
  j["rules"]["grid"] = "No_such_rule";
  const auto [id, what] = errorOf(techDir("tech_rule", j));
  CHECK(id == "TEC-0004");
  CHECK(what.find("No_such_rule") != std::string::npos);
  nlohmann::json k = committed();
  k["rules_in_deck_only"]["Cnt_a"] = 0.16;
  CHECK(errorOf(techDir("tech_deck_only", k)).first == "TEC-0005");
}
