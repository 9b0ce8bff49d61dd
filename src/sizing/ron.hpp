// Switch-model on-resistance of the kit's devices (textbook eq. 4.3): R_on is the mean of Vds/Id at
// Vout = VDD and Vout = VDD/2 with |Vgs| = VDD, from the DC points of scripts/spice/ron.cir.
#pragma once
#include <istream>
#include <map>
#include <string>

namespace fsg::sizing {

struct DcPoint {
  double vds;
  double id;
};

// R_on of one device from its two DC points; with a 1 um wide bench device this is ohm * um.
double ronEq43(const DcPoint& atVdd, const DcPoint& atHalfVdd);

struct RonFit {
  double vdd = 0;
  double nmosOhmUm = 0;  // R_on of a 1 um wide device; divide by the width in um
  double pmosOhmUm = 0;
};

// Reads the `POINT <device> <vds> <id>` lines that the bench prints.
RonFit fitFromBench(std::istream& benchOutput, const std::string& nmos, const std::string& pmos);

using RonTable = std::map<std::string, RonFit>;  // by corner name

RonTable readRonTable(const std::string& path);
void writeRonTable(const RonTable& table, const std::string& path);

}  // namespace fsg::sizing
