#include "sizing/ron.hpp"

#include <cmath>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <vector>

#include "common/error.hpp"
#include "common/files.hpp"

namespace fsg::sizing {

double ronEq43(const DcPoint& atVdd, const DcPoint& atHalfVdd) {
  return 0.5 * (atVdd.vds / atVdd.id + atHalfVdd.vds / atHalfVdd.id);
}

RonFit fitFromBench(std::istream& in, const std::string& nmos, const std::string& pmos) {
  std::map<std::string, std::vector<DcPoint>> points;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream f(line);
    std::string tag, device;
    DcPoint p{};
    if (f >> tag >> device >> p.vds >> p.id && tag == "POINT") points[device].push_back(p);
  }
  auto fit = [&](const std::string& device) {
    const auto& pts = points[device];
    if (pts.size() != 2 || pts[0].id <= 0 || pts[1].id <= 0 || std::abs(pts[1].vds * 2 - pts[0].vds) > 1e-9)
      throw Error("SIZ-0001", "the R_on bench gave no valid (VDD, VDD/2) pair of points for " + device);
    return ronEq43(pts[0], pts[1]);
  };
  RonFit r;
  r.nmosOhmUm = fit(nmos);
  r.pmosOhmUm = fit(pmos);
  r.vdd = points[nmos][0].vds;
  return r;
}

namespace {
// Four significant digits: the fit is a model, and a fixed precision keeps the committed file stable.
double round4(double x) {
  const double scale = std::pow(10.0, 3 - std::floor(std::log10(std::abs(x))));
  return std::round(x * scale) / scale;
}
}  // namespace

RonTable readRonTable(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("SIZ-0002", "cannot read the R_on table " + path + " (run `make ron`)");
  RonTable t;
  try {
    const nlohmann::json j = nlohmann::json::parse(in);
    for (const auto& [corner, v] : j.at("corners").items())
      t[corner] = RonFit{v.at("vdd"), v.at("nmos_ohm_um"), v.at("pmos_ohm_um")};
  } catch (const nlohmann::json::exception& e) {
    throw Error("SIZ-0003", path + ": " + e.what());
  }
  return t;
}

void writeRonTable(const RonTable& table, const std::string& path) {
  nlohmann::ordered_json j;
  j["method"] = "R_on = mean of Vds/Id at |Vds| = VDD and VDD/2, |Vgs| = VDD, L = gate length (eq. 4.3)";
  for (const auto& [corner, r] : table)
    j["corners"][corner] = {{"vdd", r.vdd}, {"nmos_ohm_um", round4(r.nmosOhmUm)}, {"pmos_ohm_um", round4(r.pmosOhmUm)}};
  writeAll({{path, j.dump(2) + "\n"}});
}

}  // namespace fsg::sizing
