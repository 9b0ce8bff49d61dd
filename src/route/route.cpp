#include "route/route.hpp"

#include <algorithm>
#include <queue>

namespace fsg::route {
namespace {

constexpr int kRipUpPenalty = 40;  // steps a path may detour to avoid ripping up another net
constexpr int kMaxRipUps = 60;
constexpr int kViaCost = 6;        // Metal2 is a last resort: it blocks the block router's tracks
constexpr int kMetal2StepCost = 2;
const std::string kNoNet;          // owner of the via windows: a net of no wire, so they block all

int64_t spacingOf(const Problem& p, Layer l) {
  return l == kMetal1 ? p.spacing : l == kMetal2 ? p.m2.spacing : p.m2.viaSpacing;
}

// Shapes bucketed by column pitch, each in every bucket its x extent reaches grown by the largest
// spacing: a shape within spacing of a rectangle then shares a bucket with one of the rectangle's own.
class ColumnIndex {
 public:
  ColumnIndex(const std::vector<int64_t>& xs, int64_t reach)
      : x0_(xs.front()), pitch_(xs.size() > 1 ? xs[1] - xs[0] : 1), reach_(reach), buckets_(xs.size()) {}
  void insert(const std::string& net, const Piece& q) {
    for (size_t b = bucket(q.r.x1 - reach_); b <= bucket(q.r.x2 + reach_); ++b) buckets_[b].push_back({net, q});
  }
  void erase(const std::string& net) {
    for (auto& b : buckets_)
      b.erase(std::remove_if(b.begin(), b.end(), [&](const auto& e) { return e.first == net; }), b.end());
  }
  template <typename Visit>
  void near(const Rect& r, Visit visit) const {
    for (size_t b = bucket(r.x1); b <= bucket(r.x2); ++b)
      for (const auto& [net, q] : buckets_[b]) visit(net, q);
  }

 private:
  size_t bucket(int64_t x) const {
    return static_cast<size_t>(std::clamp<int64_t>((x - x0_) / pitch_, 0, static_cast<int64_t>(buckets_.size()) - 1));
  }
  int64_t x0_, pitch_, reach_;
  std::vector<std::vector<std::pair<std::string, Piece>>> buckets_;
};

class Router {
 public:
  explicit Router(const Problem& p)
      : p_(p), fixed_(p.xs, reach(p)), routed_(p.xs, reach(p)) {
    for (const auto& [net, shapes] : p.fixed)
      for (const Rect& r : shapes) fixed_.insert(net, {kMetal1, r});
    for (const Rect& r : p.metal2Windows) fixed_.insert(kNoNet, {kMetal2, r});
    for (const Rect& r : p.metal1Keepouts) fixed_.insert(kNoNet, {kMetal1, r});
  }

  Result run() {
    std::vector<std::string> queue;
    for (const auto& [net, groups] : p_.groups)
      if (groups.size() > 1) queue.push_back(net);
    std::stable_sort(queue.begin(), queue.end(), [&](const std::string& a, const std::string& b) { return span(a) < span(b); });
    Result r;
    int ripUps = 0;
    while (!queue.empty()) {
      const std::string net = queue.front();
      queue.erase(queue.begin());
      std::set<std::string> victims;
      if (!routeNet(net, victims) || (!victims.empty() && ++ripUps > kMaxRipUps)) {
        r.failed.push_back(net);
        continue;
      }
      for (const std::string& v : victims) {
        wires_.erase(v);
        routed_.erase(v);
        chosen_.erase(v);
        queue.push_back(v);
      }
    }
    r.wires = wires_;
    r.chosen = chosen_;
    return r;
  }

 private:
  int span(const std::string& net) const {
    int lo = 1 << 20, hi = -1;
    for (const Group& g : p_.groups.at(net))
      for (const Node& n : g.nodes) lo = std::min(lo, n.k), hi = std::max(hi, n.k);
    return hi - lo;
  }

  // Nets whose shapes `pieces` would come too close to; `fixedHit` when one of them cannot be moved.
  // Vias keep their spacing from every other via, of this net too, unless they coincide.
  std::set<std::string> conflicts(const std::string& net, const std::vector<Piece>& pieces, bool& fixedHit) const {
    std::set<std::string> hit;
    for (const Piece& q : pieces) {
      const int64_t space = spacingOf(p_, q.layer);
      fixed_.near(q.r, [&](const std::string& other, const Piece& s) {
        if (other != net && s.layer == q.layer && tooClose(q.r, s.r, space)) fixedHit = true;
      });
      routed_.near(q.r, [&](const std::string& other, const Piece& s) {
        if (s.layer != q.layer || !tooClose(q.r, s.r, space)) return;
        if (other != net) hit.insert(other);
        else if (q.layer == kVia1 && !(s.r.x1 == q.r.x1 && s.r.y1 == q.r.y1)) fixedHit = true;
      });
    }
    return hit;
  }

  bool routeNet(const std::string& net, std::set<std::string>& victims) {
    const std::vector<Group>& groups = p_.groups.at(net);
    std::set<Node> tree(groups[0].nodes.begin(), groups[0].nodes.end());
    std::vector<bool> joined(groups.size(), false);
    std::vector<Node> chosen(groups.size(), Node{-1, -1});
    joined[0] = true;
    for (size_t done = 1; done < groups.size(); ++done) {
      std::set<Node> targets;
      for (size_t g = 0; g < groups.size(); ++g)
        if (!joined[g]) targets.insert(groups[g].nodes.begin(), groups[g].nodes.end());
      std::vector<Node> path;
      if (!search(net, tree, targets, false, path, victims) && !search(net, tree, targets, true, path, victims))
        return false;
      for (size_t i = 0; i + 1 < path.size(); ++i)
        for (const Piece& q : stepPieces(p_, path[i], path[i + 1])) wires_[net].push_back(q), routed_.insert(net, q);
      if (done == 1 && groups[0].chooseOne) {  // the first wire decides where the first contact goes
        chosen[0] = path.front();
        tree.clear();
      }
      tree.insert(path.begin(), path.end());
      const Node end = path.back();
      for (size_t g = 0; g < groups.size(); ++g) {
        const auto& nodes = groups[g].nodes;
        if (joined[g] || std::find(nodes.begin(), nodes.end(), end) == nodes.end()) continue;
        joined[g] = true;
        if (groups[g].chooseOne) chosen[g] = end;
        else tree.insert(nodes.begin(), nodes.end());
        break;
      }
    }
    chosen_[net] = chosen;
    return true;
  }

  // A* from every node of `from` to the nearest node of `to`. With `ripUp`, steps through routed
  // wires of other nets cost a penalty and those nets become victims. Metal2 runs horizontally only,
  // so that every piece of it spans at least one column pitch (its minimum area).
  bool search(const std::string& net, const std::set<Node>& from, const std::set<Node>& to, bool ripUp,
              std::vector<Node>& path, std::set<std::string>& victims) {
    const int nk = static_cast<int>(p_.xs.size()), nj = static_cast<int>(p_.ys.size());
    const int layers = p_.metal2 ? 2 : 1;
    auto index = [&](Node n) { return (n.l * nk + n.k) * nj + n.j; };
    auto node = [&](int i) { return Node{i / nj % nk, i % nj, i / (nk * nj)}; };
    auto h = [&](Node n) {
      int best = 1 << 20;
      for (const Node& t : to) best = std::min(best, std::abs(t.k - n.k) + std::abs(t.j - n.j) + (n.l - t.l) * kViaCost);
      return best;
    };
    std::vector<int> cost(layers * nk * nj, 1 << 29), parent(layers * nk * nj, -1);
    std::vector<std::set<std::string>> hits(layers * nk * nj);
    using Item = std::pair<int, int>;  // f, node index
    std::priority_queue<Item, std::vector<Item>, std::greater<>> open;
    for (const Node& s : from) {
      cost[index(s)] = 0;
      open.push({h(s), index(s)});
    }
    while (!open.empty()) {
      const auto [f, ci] = open.top();
      open.pop();
      const Node c = node(ci);
      if (f - h(c) > cost[ci]) continue;
      if (to.count(c)) {
        path.clear();
        for (int i = ci; i != -1; i = parent[i]) path.push_back(node(i));
        std::reverse(path.begin(), path.end());
        for (int i = ci; i != -1; i = parent[i]) victims.insert(hits[i].begin(), hits[i].end());
        return true;
      }
      std::vector<std::pair<Node, int>> moves;  // neighbour, cost
      if (c.l == kMetal1) {
        for (const auto& [dk, dj] : {std::pair{1, 0}, {-1, 0}, {0, 1}, {0, -1}}) moves.push_back({{c.k + dk, c.j + dj, kMetal1}, 1});
        if (layers == 2) moves.push_back({{c.k, c.j, kMetal2}, kViaCost});
      } else {
        for (const int dk : {1, -1}) moves.push_back({{c.k + dk, c.j, kMetal2}, kMetal2StepCost});
        if (parent[ci] >= 0 && node(parent[ci]).l == kMetal2) moves.push_back({{c.k, c.j, kMetal1}, kViaCost});
      }
      for (const auto& [n, base] : moves) {
        if (n.k < 0 || n.k >= nk || n.j < 0 || n.j >= nj) continue;
        bool fixedHit = false;
        const std::set<std::string> hit = conflicts(net, stepPieces(p_, c, n), fixedHit);
        if (fixedHit || (!hit.empty() && !ripUp)) continue;
        const int step = base + (hit.empty() ? 0 : kRipUpPenalty);
        const int ni = index(n);
        if (cost[ci] + step < cost[ni]) {
          cost[ni] = cost[ci] + step;
          parent[ni] = ci;
          hits[ni] = hit;
          open.push({cost[ni] + h(n), ni});
        }
      }
    }
    return false;
  }

  static int64_t reach(const Problem& p) { return std::max({p.spacing, p.m2.spacing, p.m2.viaSpacing}); }

  const Problem& p_;
  ColumnIndex fixed_, routed_;  // fixed shapes; routed pieces, as in wires_
  std::map<std::string, std::vector<Piece>> wires_;
  std::map<std::string, std::vector<Node>> chosen_;
};

Rect around(int64_t x, int64_t y, const int64_t (&half)[2]) { return {x - half[0], y - half[1], x + half[0], y + half[1]}; }

}  // namespace

bool tooClose(const Rect& a, const Rect& b, int64_t spacing) {
  const int64_t dx = std::max<int64_t>({0, b.x1 - a.x2, a.x1 - b.x2});
  const int64_t dy = std::max<int64_t>({0, b.y1 - a.y2, a.y1 - b.y2});
  return dx * dx + dy * dy < spacing * spacing;
}

Rect nodeRect(const Problem& p, Node n) {
  const int64_t w = n.l == kMetal2 ? p.m2.halfWidth : p.halfWidth;
  return {p.xs[n.k] - w, p.ys[n.j] - w, p.xs[n.k] + w, p.ys[n.j] + w};
}

Rect wireRect(const Problem& p, Node a, Node b) {
  const Rect ra = nodeRect(p, a), rb = nodeRect(p, b);
  return {std::min(ra.x1, rb.x1), std::min(ra.y1, rb.y1), std::max(ra.x2, rb.x2), std::max(ra.y2, rb.y2)};
}

std::vector<Piece> stepPieces(const Problem& p, Node a, Node b) {
  if (a.l == b.l) return {{static_cast<Layer>(a.l), wireRect(p, a, b)}};
  const int64_t x = p.xs[a.k], y = p.ys[a.j], v = p.m2.viaHalf;
  return {{kVia1, {x - v, y - v, x + v, y + v}}, {kMetal1, around(x, y, p.m2.m1Pad)}, {kMetal2, around(x, y, p.m2.m2Pad)}};
}

Result route(const Problem& p) { return Router(p).run(); }

}  // namespace fsg::route
