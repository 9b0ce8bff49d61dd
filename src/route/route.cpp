#include "route/route.hpp"

#include <algorithm>
#include <queue>

namespace fsg::route {
namespace {

constexpr int kRipUpPenalty = 40;  // steps a path may detour to avoid ripping up another net
constexpr int kMaxRipUps = 60;

class Router {
 public:
  explicit Router(const Problem& p) : p_(p) {}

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

  // Nets whose shapes `r` would come too close to; `fixedHit` when one of them cannot be moved.
  std::set<std::string> conflicts(const std::string& net, const Rect& r, bool& fixedHit) const {
    std::set<std::string> hit;
    for (const auto& [other, shapes] : p_.fixed)
      if (other != net)
        for (const Rect& s : shapes)
          if (tooClose(r, s, p_.spacing)) fixedHit = true;
    for (const auto& [other, shapes] : wires_)
      if (other != net)
        for (const Rect& s : shapes)
          if (tooClose(r, s, p_.spacing)) hit.insert(other);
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
      for (size_t i = 0; i + 1 < path.size(); ++i) wires_[net].push_back(wireRect(p_, path[i], path[i + 1]));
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
  // wires of other nets cost a penalty and those nets become victims.
  bool search(const std::string& net, const std::set<Node>& from, const std::set<Node>& to, bool ripUp,
              std::vector<Node>& path, std::set<std::string>& victims) {
    const int nk = static_cast<int>(p_.xs.size()), nj = static_cast<int>(p_.ys.size());
    auto index = [&](Node n) { return n.k * nj + n.j; };
    auto h = [&](Node n) {
      int best = 1 << 20;
      for (const Node& t : to) best = std::min(best, std::abs(t.k - n.k) + std::abs(t.j - n.j));
      return best;
    };
    std::vector<int> cost(nk * nj, 1 << 29), parent(nk * nj, -1);
    std::vector<std::set<std::string>> hits(nk * nj);
    using Item = std::pair<int, int>;  // f, node index
    std::priority_queue<Item, std::vector<Item>, std::greater<>> open;
    for (const Node& s : from) {
      cost[index(s)] = 0;
      open.push({h(s), index(s)});
    }
    while (!open.empty()) {
      const auto [f, ci] = open.top();
      open.pop();
      const Node c{ci / nj, ci % nj};
      if (f - h(c) > cost[ci]) continue;
      if (to.count(c)) {
        path.clear();
        for (int i = ci; i != -1; i = parent[i]) path.push_back({i / nj, i % nj});
        std::reverse(path.begin(), path.end());
        for (int i = ci; i != -1; i = parent[i]) victims.insert(hits[i].begin(), hits[i].end());
        return true;
      }
      for (const auto [dk, dj] : {std::pair{1, 0}, {-1, 0}, {0, 1}, {0, -1}}) {
        const Node n{c.k + dk, c.j + dj};
        if (n.k < 0 || n.k >= nk || n.j < 0 || n.j >= nj) continue;
        bool fixedHit = false;
        const std::set<std::string> hit = conflicts(net, wireRect(p_, c, n), fixedHit);
        if (fixedHit || (!hit.empty() && !ripUp)) continue;
        const int step = 1 + (hit.empty() ? 0 : kRipUpPenalty);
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

  const Problem& p_;
  std::map<std::string, std::vector<Rect>> wires_;
  std::map<std::string, std::vector<Node>> chosen_;
};

}  // namespace

bool tooClose(const Rect& a, const Rect& b, int64_t spacing) {
  const int64_t dx = std::max<int64_t>({0, b.x1 - a.x2, a.x1 - b.x2});
  const int64_t dy = std::max<int64_t>({0, b.y1 - a.y2, a.y1 - b.y2});
  return dx * dx + dy * dy < spacing * spacing;
}

Rect nodeRect(const Problem& p, Node n) {
  return {p.xs[n.k] - p.halfWidth, p.ys[n.j] - p.halfWidth, p.xs[n.k] + p.halfWidth, p.ys[n.j] + p.halfWidth};
}

Rect wireRect(const Problem& p, Node a, Node b) {
  const Rect ra = nodeRect(p, a), rb = nodeRect(p, b);
  return {std::min(ra.x1, rb.x1), std::min(ra.y1, rb.y1), std::max(ra.x2, rb.x2), std::max(ra.y2, rb.y2)};
}

Result route(const Problem& p) { return Router(p).run(); }

}  // namespace fsg::route
