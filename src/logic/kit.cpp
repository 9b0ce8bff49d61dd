#include "logic/kit.hpp"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace fsg::logic {

std::vector<KitCell> readKitFunctions(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("KIT-0002", "cannot read the kit's function list " + path);
  std::vector<KitCell> cells;
  std::string line;
  int functions = 0, declared = -1;  // function lines read, and the count its '# end: N functions' line gives
  for (int lineNo = 1; std::getline(in, line); ++lineNo) {
    if (line.rfind("# end: ", 0) == 0) {
      declared = std::atoi(line.c_str() + 7);
      continue;
    }
    ++functions;
    std::istringstream fields(line);
    std::string name, pin, function;
    fields >> name >> pin;
    std::getline(fields, function);
    // XOR and the tie cells' constants cannot be a single complementary stage, so they never equal ours.
    if (function.find('^') != std::string::npos ||
        std::none_of(function.begin(), function.end(), [](char c) { return std::isalpha(static_cast<unsigned char>(c)); }))
      continue;
    std::replace(function.begin(), function.end(), '*', '&');
    std::replace(function.begin(), function.end(), '+', '|');
    const Expr f = parseExpr(function, SourcePos{path, lineNo, static_cast<int>(name.size() + pin.size()) + 2});
    const size_t underscore = name.rfind('_');
    const std::string suffix = name.substr(underscore + 1);
    const bool hasDrive = !suffix.empty() && std::all_of(suffix.begin(), suffix.end(), ::isdigit);
    cells.push_back({name, hasDrive ? std::stoi(suffix) : 1, TruthTable::of(f, variables(f))});
  }
  if (cells.empty()) throw Error("KIT-0003", "the kit's function list " + path + " holds no cell");
  // A list cut at a line's end still parses: only its last line tells that it is whole.
  if (declared != functions)
    throw Error("KIT-0004", "the kit's function list " + path + " holds " + std::to_string(functions) +
                                " functions" + (declared < 0 ? " and no '# end: N functions' line: it is cut short"
                                                             : ", its last line says " + std::to_string(declared)));
  return cells;
}

std::vector<std::string> sameFunction(const CellSpec& spec, const std::vector<KitCell>& kit) {
  std::vector<std::string> names;
  for (const KitCell& k : kit)
    if (equalUpToPermutation(spec.truth, k.function)) names.push_back(k.name);
  return names;
}

void rejectKitDuplicates(const std::vector<CellSpec>& specs, const std::vector<KitCell>& kit) {
  for (const CellSpec& s : specs)
    for (int drive : s.drives)
      for (const KitCell& k : kit)
        if (k.drive == drive && equalUpToPermutation(s.truth, k.function))
          throw Error("LOG-0030", s.pos,
                      s.name(drive) + " has the function and drive of the kit's " + k.name);
}

}  // namespace fsg::logic
