// Geometry of a cell: the row template (tech/<kit>/row.json) with rule values from the kit's table by
// rule ID, a placement's gates and diffusion, contact straps and gate pins as fixed Metal1, and the
// router's wires. Written as JSON of rectangles and labels for scripts/klayout/write_gds.py.
#pragma once
#include <array>
#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "common/tech.hpp"
#include "logic/network.hpp"
#include "place/place.hpp"

namespace fsg::layout {

struct Shape {
  std::string layer;
  std::string net;  // "" where no net applies (wells, implants, boundary)
  int64_t x1, y1, x2, y2;  // nm
};

struct Label {
  std::string text;
  int64_t x, y;
};

struct CellLayout {
  std::string cell;
  int64_t width = 0, height = 0;
  int sites = 0;
  std::string placer;
  std::vector<std::string> metal2Nets;  // nets the router had to take over Metal2
  std::vector<Shape> shapes;
  std::vector<Label> labels;  // pin names on Metal1.text
  std::map<std::string, int64_t> diffusionArea;  // nm2 of source and drain diffusion per net
};

// Places with each of `placers` and routes the narrowest candidates of all first, so that the layout
// kept is the narrowest that routes (in Metal1 alone before Metal2 at each width); tries the gate
// pins' slots in turn and throws LAY-0001 naming the nets when none routes.
CellLayout build(const logic::Netlist& n, const Tech& tech, const std::vector<const place::Placer*>& placers);

std::string toJson(const CellLayout& l, const Tech& tech);

// The narrowest NMOS [0] and PMOS [1] the row template can contact: a device's diffusion must hold a
// contact on one of the router's Metal1 rows (um).
std::array<double, 2> narrowestContacted(const Tech& tech);

}  // namespace fsg::layout
