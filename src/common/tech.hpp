// Technology data of tech/<kit>/tech.json: where the kit's files are, device names, and rule values
// looked up by the kit's rule IDs in its own DRC rule table (never retyped here).
#pragma once
#include <map>
#include <string>

namespace fsg {

struct Tech {
  std::string dir;  // tech/<kit>/
  std::string kitCdl;
  std::string referenceInverter;
  std::map<char, std::string> device;  // 'N' / 'P' -> model name
  std::string sizingCorner;
  int maxSeriesStack = 0;  // deepest series stack a cell may have
  double gridUm = 0;
  double gateLengthUm = 0;
  double minWidthUm = 0;
  double maxFingerUm[2] = {0, 0};  // [0] NMOS, [1] PMOS: the row template's diffusion heights
  std::map<std::string, double> rules;  // every rule of the kit's table, by rule ID (Cnt_a, M1_b ...)
  std::string rowPath;                  // the row template, read by the layout stage

  double rule(const std::string& id) const;

  std::string ronTablePath() const { return dir + "/ron.json"; }
  std::string cornerPath(const std::string& corner) const { return dir + "/corners/" + corner + ".spice"; }
};

Tech loadTech(const std::string& dir);

// Replaces $NAME with the environment's value; an unset variable is an error naming it.
std::string expandEnv(const std::string& s);

}  // namespace fsg
