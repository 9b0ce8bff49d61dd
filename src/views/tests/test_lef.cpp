#include <catch2/catch_test_macros.hpp>
#include <regex>
#include <sstream>

#include "common/tech.hpp"
#include "layout/layout.hpp"
#include "logic/spec.hpp"
#include "sizing/sizer.hpp"
#include "views/lef.hpp"

using namespace fsg;

namespace {
struct Macro {
  Tech tech = loadTech(std::string(FSG_SOURCE_DIR) + "/tech/sg13g2");
  sizing::SizedCell sized;
  layout::CellLayout cell;
  std::string text;
  explicit Macro(const std::string& line) {
    std::istringstream in(line);
    const logic::CellSpec c = logic::parseSpecs(in, "t.cells").at(0);
    const sizing::Rules rules[2] = {{tech.gridUm, tech.minWidthUm, tech.maxFingerUm[0]},
                                    {tech.gridUm, tech.minWidthUm, tech.maxFingerUm[1]}};
    sized = sizing::sizeCell(c, c.drives[0], sizing::readReferenceInverter(tech.kitCdl, tech.referenceInverter),
                             sizing::readRonTable(tech.ronTablePath()).at("tt"), rules, {});
    const place::EulerPlacer euler;
    const place::InputOrderPlacer inputOrder;
    cell = layout::build(sized.netlist, tech, {&euler, &inputOrder});
    text = views::lefMacro(cell, sized.netlist, tech.gateLengthUm);
  }
  // The lines of one PIN or OBS block.
  std::string block(const std::string& head, const std::string& end) const {
    const size_t a = text.find(head + "\n"), b = text.find(end + "\n", a);
    REQUIRE(a != std::string::npos);
    return text.substr(a, b - a);
  }
  size_t rects(const std::string& s) const {
    size_t n = 0;
    for (size_t at = s.find(" RECT "); at != std::string::npos; at = s.find(" RECT ", at + 1)) ++n;
    return n;
  }
};
}  // namespace

TEST_CASE("LEF macro: size in sites, every pin with its direction, use and Metal1 shapes") {
  const Macro m("a211oi drives 1 : Y = !((A1 & A2) | B1 | C1)");
  CHECK(m.text.find("MACRO fsg_a211oi_1\n  CLASS CORE ;\n") == 0);
  char size[64];
  std::snprintf(size, sizeof size, "  SIZE %g BY 3.78 ;\n", m.cell.width / 1000.0);
  CHECK(m.text.find(size) != std::string::npos);
  CHECK(m.text.find("  SYMMETRY X Y ;\n  SITE CoreSite ;\n") != std::string::npos);
  CHECK(m.block("  PIN VSS", "  END VSS").find("USE GROUND ;\n    SHAPE ABUTMENT ;") != std::string::npos);
  CHECK(m.block("  PIN VDD", "  END VDD").find("USE POWER ;") != std::string::npos);
  CHECK(m.block("  PIN Y", "  END Y").find("DIRECTION OUTPUT ;") != std::string::npos);
  for (const std::string pin : {"A1", "A2", "B1", "C1", "Y", "VDD", "VSS"}) {
    size_t shapes = 0;
    for (const auto& s : m.cell.shapes) shapes += s.layer == "Metal1" && s.net == pin;
    INFO(pin);
    CHECK(m.rects(m.block("  PIN " + pin, "  END " + pin)) == shapes);
  }
  CHECK(m.text.substr(m.text.size() - 17) == "END fsg_a211oi_1\n");
}

TEST_CASE("LEF antenna areas: an input's gate area, the output's diffusion area") {
  const Macro m("a211oi drives 1 : Y = !((A1 & A2) | B1 | C1)");
  double gate = 0;
  for (const auto& d : m.sized.netlist.devices)
    if (d.gate == "B1") gate += d.width_um * m.tech.gateLengthUm;
  std::smatch g, dif;
  const std::string b1 = m.block("  PIN B1", "  END B1"), y = m.block("  PIN Y", "  END Y");
  REQUIRE(std::regex_search(b1, g, std::regex("ANTENNAGATEAREA ([0-9.]+) LAYER Metal1 ;")));
  CHECK(std::abs(std::stod(g[1]) - gate) < 1e-6);
  REQUIRE(std::regex_search(y, dif, std::regex("ANTENNADIFFAREA ([0-9.]+) LAYER Metal1 ;")));
  CHECK(std::abs(std::stod(dif[1]) - m.cell.diffusionArea.at("Y") * 1e-6) < 1e-6);
  CHECK(y.find("ANTENNAGATEAREA") == std::string::npos);
}

TEST_CASE("LEF obstructions: the inner nets' Metal1, all Metal2 and no pin's Metal1") {
  const Macro m("a211oi drives 1 : Y = !((A1 & A2) | B1 | C1)");
  size_t inner = 0;
  for (const auto& s : m.cell.shapes)
    inner += (s.layer == "Metal1" && s.net.rfind("net", 0) == 0) || s.layer == "Metal2";
  REQUIRE(inner > 0);
  CHECK(m.rects(m.block("  OBS", "  END")) == inner);
}

TEST_CASE("LEF library: header, the macros in order, END LIBRARY") {
  const std::string lib = views::lefLibrary({"MACRO a\nEND a\n", "MACRO b\nEND b\n"});
  CHECK(lib.find("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n") != std::string::npos);
  CHECK(lib.find("MACRO a") < lib.find("MACRO b"));
  CHECK(lib.substr(lib.size() - 12) == "END LIBRARY\n");
}
