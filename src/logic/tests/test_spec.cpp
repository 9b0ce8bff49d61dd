#include <catch2/catch_test_macros.hpp>
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "logic/kit.hpp"
#include "logic/spec.hpp"

using namespace fsg;
using namespace fsg::logic;

namespace {
// Each test case runs in its own process under ctest -j: file names carry the process ID.
std::string write(const std::string& name, const std::string& text) {
  const std::string path =
      (std::filesystem::temp_directory_path() / (std::to_string(::getpid()) + "_" + name)).string();
  std::ofstream(path) << text;
  return path;
}

std::string errorOf(const std::vector<std::string>& paths) {
  try {
    readSpecs(paths);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}
}  // namespace

TEST_CASE("a spec line gives family, drives, output, pins and names") {
  const auto specs = readSpecs({write("ok.cells", "# c\n\na211oi drives 1 2 : Y = !((A1 & A2) | B1 | C1)\n")});
  REQUIRE(specs.size() == 1);
  CHECK(specs[0].drives == std::vector<int>{1, 2});
  CHECK(specs[0].truth.inputs == std::vector<std::string>{"A1", "A2", "B1", "C1"});
  CHECK(specs[0].name(2) == "fsg_a211oi_2");
  CHECK(specs[0].pos.line == 3);
}

TEST_CASE("bad specs are refused with file:line") {
  const std::string p = write("bad.cells", "nand2 drives 1 : Y = !(A & B)\nnand2 drives 2 : Y = !(A & B)\n");
  CHECK(errorOf({p}) == p + ":2:1: LOG-0017: duplicate cell family 'nand2' (first defined at " + p + ":1)");
  const std::string q = write("bad2.cells", "and2 drives 1 : Y = A & B\n");
  CHECK(errorOf({q}).rfind(q + ":1:1: LOG-0015: function is non-inverting in A", 0) == 0);
  const std::string r = write("bad3.cells", "nand2 : Y = !(A & B)\n");
  CHECK(errorOf({r}).rfind(r + ":1:1: LOG-0010", 0) == 0);
}

TEST_CASE("a cell equal to a kit cell of the same drive is refused; another drive is not") {
  const std::string kit = write("kit.txt", "sg13g2_a21oi_1 Y !((A1*A2)+B1)\nsg13g2_xor2_1 X A^B\nsg13g2_tiehi L_HI 1\n# end: 3 functions\n");
  const auto cells = readKitFunctions(kit);
  REQUIRE(cells.size() == 1);
  const auto same = readSpecs({write("dup.cells", "\naoi drives 2 1 : Y = !(C | (A & B))\n")});
  try {
    rejectKitDuplicates(same, cells);
    FAIL("duplicate not caught");
  } catch (const Error& e) {
    CHECK(std::string(e.what()).find(":2:1: LOG-0030: fsg_aoi_1 has the function and drive of the kit's sg13g2_a21oi_1") !=
          std::string::npos);
  }
  CHECK_NOTHROW(rejectKitDuplicates(readSpecs({write("d2.cells", "aoi drives 2 : Y = !(C | (A & B))\n")}), cells));
}

namespace {
// The ID of the error FN throws, and its message.
template <typename Fn>
std::pair<std::string, std::string> idOf(Fn fn) {
  try {
    fn();
  } catch (const Error& e) {
    return {e.id(), e.what()};
  }
  return {"", ""};
}
}  // namespace

TEST_CASE("a spec file that cannot be read is refused, not read as no cell") {
  const std::string missing = write("absent.cells", "") + ".missing";
  const auto [id, what] = idOf([&] { readSpecs({write("ok2.cells", "nand2 drives 4 : Y = !(A & B)\n"), missing}); });
  CHECK(id == "LOG-0016");
  CHECK(what.find(missing) != std::string::npos);
}

TEST_CASE("a kit function list that is missing, holds no cell, a line that does not parse or is cut short is refused") {
  const std::string missing = write("kit_absent.txt", "") + ".missing";
  CHECK(idOf([&] { readKitFunctions(missing); }).first == "KIT-0002");
  // Empty, and only what is skipped (XOR, a tie cell's constant): nothing to compare our cells with.
  CHECK(idOf([&] { readKitFunctions(write("kit_empty.txt", "")); }).first == "KIT-0003");
  CHECK(idOf([&] { readKitFunctions(write("kit_skipped.txt", "sg13g2_xor2_1 X A^B\nsg13g2_tiehi L_HI 1\n")); }).first ==
        "KIT-0003");
  // A list cut short inside a function: refused at its line, not read as a shorter list.
  const std::string cut = write("kit_cut.txt", "sg13g2_nand2_1 Y !(A*B)\nsg13g2_a21oi_1 Y !((A1*A2)+\n");
  const auto [id, what] = idOf([&] { readKitFunctions(cut); });
  CHECK(id == "LOG-0001");
  CHECK(what.rfind(cut + ":2:", 0) == 0);
  // Cut at a line's end, every line parses: only the missing or disagreeing last line tells.
  CHECK(idOf([&] { readKitFunctions(write("kit_short.txt", "sg13g2_nand2_1 Y !(A*B)\n")); }).first == "KIT-0004");
  CHECK(idOf([&] {
          readKitFunctions(write("kit_fewer.txt", "sg13g2_nand2_1 Y !(A*B)\n# end: 2 functions\n"));
        }).first == "KIT-0004");
  CHECK(readKitFunctions(write("kit_whole.txt", "sg13g2_nand2_1 Y !(A*B)\n# end: 1 functions\n")).size() == 1);
}
