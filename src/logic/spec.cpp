#include "logic/spec.hpp"

#include <cctype>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "logic/network.hpp"

namespace fsg::logic {
namespace {

const std::regex kHeader(R"(^\s*([a-z][a-z0-9]*)\s+drives((?:\s+[0-9]+)+)\s*:\s*([A-Za-z_][A-Za-z0-9_]*)\s*=)");

CellSpec parseLine(const std::string& line, const SourcePos& pos) {
  std::smatch m;
  if (!std::regex_search(line, m, kHeader))
    throw Error("LOG-0010", pos, "expected '<family> drives <n> ... : <OUTPUT> = <function>'");
  CellSpec c;
  c.family = m[1];
  c.output = m[3];
  c.pos = pos;
  std::istringstream drives(m[2]);
  for (int d; drives >> d;) {
    if (d < 1) throw Error("LOG-0012", pos, "drive must be 1 or more");
    c.drives.push_back(d);
  }
  SourcePos fpos = pos;
  fpos.col = static_cast<int>(m.length(0)) + 1;
  c.function = parseExpr(line.substr(m.length(0)), fpos);
  const std::vector<std::string> inputs = variables(c.function);
  for (const std::string& in : inputs)
    if (in == c.output || in == "VDD" || in == "VSS")
      throw Error("LOG-0013", pos, "input " + in + " clashes with the output or a supply name");
  if (inputs.size() > 8) throw Error("LOG-0014", pos, "more than 8 inputs: one stage cannot hold such a stack");
  c.truth = TruthTable::of(c.function, inputs);
  if (const auto problem = singleStageProblem(c.truth)) throw Error("LOG-0015", pos, *problem);
  pullDown(c.function, pos);  // rejects a function written with an input in both polarities
  return c;
}

}  // namespace

namespace {

void parseInto(std::istream& in, const std::string& file, std::vector<CellSpec>& specs,
               std::map<std::string, SourcePos>& seen) {
  std::string line;
  for (int lineNo = 1; std::getline(in, line); ++lineNo) {
    if (const size_t hash = line.find('#'); hash != std::string::npos) line.erase(hash);
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    CellSpec c = parseLine(line, SourcePos{file, lineNo, 1});
    if (const auto it = seen.find(c.family); it != seen.end())
      throw Error("LOG-0017", c.pos,
                  "duplicate cell family '" + c.family + "' (first defined at " + it->second.file + ":" +
                      std::to_string(it->second.line) + ")");
    seen.emplace(c.family, c.pos);
    specs.push_back(std::move(c));
  }
}

}  // namespace

std::vector<CellSpec> readSpecs(const std::vector<std::string>& paths) {
  std::vector<CellSpec> specs;
  std::map<std::string, SourcePos> seen;
  for (const std::string& path : paths) {
    std::ifstream in(path);
    if (!in) throw Error("LOG-0016", "cannot read spec file " + path);
    parseInto(in, path, specs, seen);
  }
  return specs;
}

void rejectDeepStacks(const std::vector<CellSpec>& specs, int maxStack) {
  for (const CellSpec& c : specs) {
    const SwitchNet pdn = pullDown(c.function, c.pos);
    for (const auto& [name, depth] : {std::pair{"pull-down", seriesDepth(pdn)}, {"pull-up", seriesDepth(dual(pdn))}})
      if (depth > maxStack)
        throw Error("LOG-0018", c.pos,
                    std::string(name) + " stacks " + std::to_string(depth) + " devices in series; the row holds at most " +
                        std::to_string(maxStack));
  }
}

std::vector<CellSpec> parseSpecs(std::istream& in, const std::string& file) {
  std::vector<CellSpec> specs;
  std::map<std::string, SourcePos> seen;
  parseInto(in, file, specs, seen);
  return specs;
}

}  // namespace fsg::logic
