#include <algorithm>
#include <array>
#include <map>

#include "place/place.hpp"

namespace fsg::place {
namespace {

// One input's fingers in one row, alternating so that neighbours share a node; `flip` starts the
// run from the device's other node.
std::vector<Finger> run(std::vector<Finger> fs, bool flip) {
  for (size_t i = 0; i < fs.size(); ++i)
    if ((i % 2 == 1) != flip) std::swap(fs[i].left, fs[i].right);
  return fs;
}

struct Block {
  size_t width;
  std::array<std::vector<Finger>, 2> fingers;  // per row
};

// Columns for blocks in `order` with each block's rows turned as `flips` says: a break where a row's
// nodes differ across a block boundary, in the row's spare column if the earlier block has one, else
// in a column added for it.
std::vector<Column> columnsOf(const std::vector<const Block*>& order, const std::vector<std::array<bool, 2>>& flips) {
  std::vector<Column> columns;
  for (size_t b = 0; b < order.size(); ++b) {
    const std::array<std::vector<Finger>, 2> rows = {run(order[b]->fingers[kN], flips[b][kN]),
                                                     run(order[b]->fingers[kP], flips[b][kP])};
    if (b > 0) {
      bool added = false;
      for (int r : {kN, kP}) {
        const size_t k = columns.size();
        size_t last = k;  // column of this row's last finger
        while (last-- > 0 && !columns[last].finger[r]) {}
        if (columns[last].finger[r]->right == rows[r].front().left) continue;
        if (last + 1 < k) {
          columns[last + 1].breaks[r] = true;
        } else {
          if (!added) columns.push_back(Column{}), added = true;
          columns.back().breaks[r] = true;
        }
      }
    }
    for (size_t k = 0; k < order[b]->width; ++k) {
      Column c;
      c.gate = (rows[kN].empty() ? rows[kP] : rows[kN]).front().gate;
      for (int r : {kN, kP})
        if (k < rows[r].size()) c.finger[r] = rows[r][k];
      columns.push_back(std::move(c));
    }
  }
  return columns;
}

// Columns a boundary adds between a block turned `a` and the next turned `b`.
int boundaryCost(const Block& x, std::array<bool, 2> a, const Block& y, std::array<bool, 2> b) {
  for (int r : {kN, kP}) {
    const std::vector<Finger> left = run(x.fingers[r], a[r]), right = run(y.fingers[r], b[r]);
    if (left.back().right != right.front().left && left.size() == x.width) return 1;
  }
  return 0;
}

}  // namespace

std::vector<Placement> InputOrderPlacer::place(const logic::Netlist& n) const {
  std::map<std::string, Block> blocks;
  for (int r : {kN, kP})
    for (const Finger& f : fingers(n, static_cast<Row>(r))) blocks[f.gate].fingers[r].push_back(f);
  std::vector<std::string> inputs;
  for (auto& [input, b] : blocks) {
    b.width = std::max(b.fingers[kN].size(), b.fingers[kP].size());
    inputs.push_back(input);
    if (b.fingers[kN].empty() || b.fingers[kP].empty()) return {};  // not a complementary stage
  }
  const std::array<std::array<bool, 2>, 4> turns = {{{false, false}, {false, true}, {true, false}, {true, true}}};
  std::vector<Placement> all;
  size_t orders = 0;
  do {
    std::vector<const Block*> order;
    for (const std::string& i : inputs) order.push_back(&blocks.at(i));
    // Fewest added columns over the rows' turns, by dynamic programming along the order.
    const size_t m = order.size();
    std::vector<std::array<int, 4>> cost(m), from(m);
    cost[0].fill(0);
    for (size_t b = 1; b < m; ++b)
      for (int t = 0; t < 4; ++t) {
        cost[b][t] = 1 << 20;
        for (int s = 0; s < 4; ++s) {
          const int c = cost[b - 1][s] + boundaryCost(*order[b - 1], turns[s], *order[b], turns[t]);
          if (c < cost[b][t]) cost[b][t] = c, from[b][t] = s;
        }
      }
    int t = static_cast<int>(std::min_element(cost[m - 1].begin(), cost[m - 1].end()) - cost[m - 1].begin());
    std::vector<std::array<bool, 2>> flips(m);
    for (size_t b = m; b-- > 0;) {
      flips[b] = turns[t];
      if (b > 0) t = from[b][t];
    }
    all.push_back(fromColumns(columnsOf(order, flips)));
  } while (++orders < kMaxOrders && std::next_permutation(inputs.begin(), inputs.end()));
  return ranked(std::move(all));
}

}  // namespace fsg::place
