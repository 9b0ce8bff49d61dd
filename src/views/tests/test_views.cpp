#include <catch2/catch_test_macros.hpp>
#include <sstream>

#include "common/tech.hpp"
#include "logic/spec.hpp"
#include "sizing/sizer.hpp"
#include "views/views.hpp"

using namespace fsg;

namespace {
logic::CellSpec a21oi() {
  std::istringstream in("a21oi drives 1 : Y = !((A1 & A2) | B1)\n");
  return logic::parseSpecs(in, "test.cells").at(0);
}
}  // namespace

TEST_CASE("CDL in the kit's style") {
  const logic::CellSpec c = a21oi();
  const logic::SwitchNet pdn = logic::pullDown(c.function, c.pos);
  logic::SwitchNet sized = pdn;
  sizing::sizeNetwork(sized, 1000, 1480, {0.005, 0.15, 1.48});
  const auto n = logic::flatten(c.name(1), c.truth.inputs, c.output, sized, logic::dual(sized));
  const std::string text = views::cdl(n, {{'N', "sg13_lv_nmos"}, {'P', "sg13_lv_pmos"}}, 0.13, "f");
  CHECK(text.find(".SUBCKT fsg_a21oi_1 Y A1 A2 B1 VDD VSS\n*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B\n") !=
        std::string::npos);
  CHECK(text.find("MN0 Y A1 net1 VSS sg13_lv_nmos m=1 w=2.96u l=0.13u ng=2\n") != std::string::npos);
  CHECK(text.find("MN2 Y B1 VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1\n") != std::string::npos);
  CHECK(text.find(" VDD VDD sg13_lv_pmos") != std::string::npos);  // pull-up source on VDD
  CHECK(text.substr(text.size() - 6) == ".ENDS\n");
}

TEST_CASE("Verilog: a path from every input, conditional where side inputs matter") {
  const logic::CellSpec c = a21oi();
  const std::string v = views::verilog("fsg_a21oi_1", c);
  CHECK(v.find("module fsg_a21oi_1 (Y, A1, A2, B1);") != std::string::npos);
  CHECK(v.find("assign Y = ~((A1 & A2) | B1);") != std::string::npos);
  // A1 flips Y only with A2 = 1, B1 = 0: one unconditional path, as the kit writes it.
  CHECK(v.find("\t\t(posedge A1 => (Y : A1)) = (0.0,0.0);") != std::string::npos);
  // B1 flips Y in three states of A1, A2: three conditional paths and ifnone.
  CHECK(v.find("if (A1 == 1'b0 && A2 == 1'b1)\n\t\t\t(negedge B1 => (Y : B1))") != std::string::npos);
  CHECK(v.find("ifnone\n\t\t\t(posedge B1 => (Y : B1))") != std::string::npos);
}

TEST_CASE("truth table lists every vector in pin order") {
  const std::string t = views::truthTable(a21oi().truth);
  CHECK(t == "# A1 A2 B1 -> out\n000 1\n100 1\n010 1\n110 0\n001 0\n101 0\n011 0\n111 0\n");
}
