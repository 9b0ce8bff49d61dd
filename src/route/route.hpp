// Our own grid router: Metal1 wires on a grid of columns (the diffusion slots) and rows, each net's
// groups of fixed shapes (contact straps, pins) joined by A* searches. Legality is geometric: a wire
// piece is allowed only where it keeps the spacing rule from every shape of every other net. A net
// that finds no legal path rips up the routed nets in its way and they are routed again.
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

struct Node {
  int k, j;  // column, row
  bool operator<(const Node& o) const { return k != o.k ? k < o.k : j < o.j; }
  bool operator==(const Node& o) const { return k == o.k && j == o.j; }
};

// A terminal of a net: nodes already drawn (a strap, a pin), or with `chooseOne` the places where a
// contact may go, of which the router picks the one its wire reaches.
struct Group {
  std::vector<Node> nodes;
  bool chooseOne = false;
};

struct Problem {
  std::vector<int64_t> xs, ys;  // column and row coordinates
  int64_t halfWidth = 0;        // wires are 2 * halfWidth wide
  int64_t spacing = 0;          // to shapes of other nets
  std::map<std::string, std::vector<Group>> groups;  // per net: terminals to join
  std::map<std::string, std::vector<Rect>> fixed;    // per net: shapes already drawn
};

struct Result {
  std::map<std::string, std::vector<Rect>> wires;  // routed shapes per net
  std::map<std::string, std::vector<Node>> chosen;  // per net: the node picked in each chooseOne group
  std::vector<std::string> failed;                 // nets that could not be joined
};

Result route(const Problem& p);

// Whether two shapes are closer than `spacing` (Euclidean, as the kit's space checks measure).
bool tooClose(const Rect& a, const Rect& b, int64_t spacing);

// Rectangle of a grid node, and of a wire between two neighbouring nodes.
Rect nodeRect(const Problem& p, Node n);
Rect wireRect(const Problem& p, Node a, Node b);

}  // namespace fsg::route
