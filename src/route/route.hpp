// Our own grid router: Metal1 wires on a grid of columns (the diffusion slots) and rows, each net's
// groups of fixed shapes (contact straps, pins) joined by A* searches. Where a cell cannot be wired
// in Metal1 alone, Metal2 may be enabled: horizontal Metal2 over the same grid, reached by Via1.
// Legality is geometric: a piece is allowed only where it keeps the spacing rule of its layer from
// every shape of every other net (and Via1 from every other Via1). A net that finds no legal path rips
// up the routed nets in its way and they are routed again.
#pragma once
#include <cstdint>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace fsg::route {

struct Rect {
  int64_t x1, y1, x2, y2;  // nm
};

enum Layer { kMetal1 = 0, kMetal2 = 1, kVia1 = 2 };

struct Node {
  int k, j;    // column, row
  int l = kMetal1;
  bool operator<(const Node& o) const { return k != o.k ? k < o.k : j != o.j ? j < o.j : l < o.l; }
  bool operator==(const Node& o) const { return k == o.k && j == o.j && l == o.l; }
};

// A terminal of a net (on Metal1): nodes already drawn (a strap, a pin), or with `chooseOne` the
// places where a contact may go, of which the router picks the one its wire reaches.
struct Group {
  std::vector<Node> nodes;
  bool chooseOne = false;
};

// Metal2 and Via1 geometry, from the kit's rules.
struct Metal2Rules {
  int64_t halfWidth = 0, spacing = 0;  // Metal2 wires
  int64_t viaHalf = 0, viaSpacing = 0;
  int64_t m1Pad[2] = {0, 0}, m2Pad[2] = {0, 0};  // half extents (x, y) of the pads around a via
};

struct Problem {
  std::vector<int64_t> xs, ys;  // column and row coordinates
  int64_t halfWidth = 0;        // Metal1 wires are 2 * halfWidth wide
  int64_t spacing = 0;          // Metal1 to shapes of other nets
  bool metal2 = false;          // whether Metal2 may be used
  Metal2Rules m2;
  std::map<std::string, std::vector<Group>> groups;  // per net: terminals to join
  std::map<std::string, std::vector<Rect>> fixed;    // per net: Metal1 shapes already drawn
  // Via windows over the pins: no Metal2 of any net, the pin's own included, comes within Metal2
  // spacing, so that the block router's Via1 can land anywhere on a pin (the LEF makes all of a
  // cell's Metal2 an obstruction).
  std::vector<Rect> metal2Windows;
  // Where no routed Metal1 (a wire or a via's pad) may come within Metal1 spacing: the cell's left and
  // right edges, so that a neighbour's Metal1 at its own edge keeps the spacing.
  std::vector<Rect> metal1Keepouts;
};

struct Piece {
  Layer layer;
  Rect r;
};

struct Result {
  std::map<std::string, std::vector<Piece>> wires;  // routed shapes per net
  std::map<std::string, std::vector<Node>> chosen;  // per net: the node picked in each chooseOne group
  std::vector<std::string> failed;                 // nets that could not be joined
};

Result route(const Problem& p);

// Whether two shapes are closer than `spacing` (Euclidean, as the kit's space checks measure).
bool tooClose(const Rect& a, const Rect& b, int64_t spacing);

// Rectangle of a grid node, and of a wire between two neighbouring nodes (on the nodes' layer).
Rect nodeRect(const Problem& p, Node n);
Rect wireRect(const Problem& p, Node a, Node b);

// The shapes of a step between neighbouring nodes: a wire, or a via with its two pads.
std::vector<Piece> stepPieces(const Problem& p, Node a, Node b);

}  // namespace fsg::route
