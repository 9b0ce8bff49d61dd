#include "common/tech.hpp"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <nlohmann/json.hpp>
#include <regex>

#include "common/error.hpp"

namespace fsg {
namespace {

nlohmann::json readJson(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("TEC-0001", "cannot read " + path);
  try {
    return nlohmann::json::parse(in);
  } catch (const nlohmann::json::exception& e) {
    throw Error("TEC-0002", path + ": " + e.what());
  }
}

}  // namespace

std::string expandEnv(const std::string& s) {
  static const std::regex var(R"(\$([A-Za-z_][A-Za-z0-9_]*))");
  std::string out;
  auto last = s.cbegin();
  for (std::sregex_iterator it(s.begin(), s.end(), var), end; it != end; ++it) {
    const char* value = std::getenv((*it)[1].str().c_str());
    if (!value) throw Error("TEC-0003", "environment variable " + (*it)[1].str() + " is not set (needed by " + s + ")");
    out.append(last, s.cbegin() + it->position()).append(value);
    last = s.cbegin() + it->position() + it->length();
  }
  return out.append(last, s.cend());
}

double Tech::rule(const std::string& id) const {
  const auto it = rules.find(id);
  if (it == rules.end()) throw Error("TEC-0004", "rule " + id + " is not in the kit's rule table");
  return it->second;
}

Tech loadTech(const std::string& dir) {
  const nlohmann::json j = readJson(dir + "/tech.json");
  Tech t;
  t.dir = dir;
  try {
    const std::string kitRoot = expandEnv(j.at("kit_root").get<std::string>());
    t.kitCdl = kitRoot + "/" + j.at("kit_cdl").get<std::string>();
    t.referenceInverter = j.at("reference_inverter");
    t.device['N'] = j.at("devices").at("N");
    t.device['P'] = j.at("devices").at("P");
    t.sizingCorner = j.at("sizing_corner");
    t.maxSeriesStack = j.at("max_series_stack");
    const std::string rulePath = kitRoot + "/" + j.at("rule_table").get<std::string>();
    const nlohmann::json table = readJson(rulePath);  // named: items() must not outlive it
    for (const auto& [id, value] : table.at("drc_rules").items())
      if (value.is_number()) t.rules[id] = value.get<double>();
    for (const auto& [id, value] : j.at("rules_in_deck_only").items()) {
      if (t.rules.count(id)) throw Error("TEC-0005", id + " is in the kit's rule table now: drop it from rules_in_deck_only");
      t.rules[id] = value.get<double>();
    }
    t.gridUm = t.rule(j.at("rules").at("grid"));
    t.gateLengthUm = t.rule(j.at("rules").at("gate_length"));
    // A device's diffusion must hold a contact (Cnt.a enclosed by Cnt.c) as well as meet Act.a.
    t.minWidthUm = std::max(t.rule(j.at("rules").at("min_width")), t.rule("Cnt_a") + 2 * t.rule("Cnt_c"));
    t.rowPath = dir + "/row.json";
    const nlohmann::json row = readJson(t.rowPath);
    t.maxFingerUm[0] = row.at("nmos_max_finger");
    t.maxFingerUm[1] = row.at("pmos_max_finger");
  } catch (const nlohmann::json::exception& e) {
    throw Error("TEC-0002", dir + "/tech.json: " + e.what());
  }
  return t;
}

}  // namespace fsg
