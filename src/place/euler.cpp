#include <algorithm>
#include <map>
#include <random>
#include <set>
#include <tuple>

#include "place/place.hpp"

namespace fsg::place {
namespace {

// One row's order: fingers with their orientation, and breaks (nullopt) between Euler trails.
using Sequence = std::vector<std::optional<Finger>>;

constexpr int kOrdersPerRow = 48;     // Hierholzer runs per row, each from another edge order
constexpr size_t kMaxSequences = 96;  // distinct row sequences kept per row

Finger oriented(const Finger& f, const std::string& from) {
  if (f.left == from) return f;
  Finger r = f;
  std::swap(r.left, r.right);
  return r;
}

// Euler trails covering every finger, as few as the odd-degree nodes allow: a virtual node joined to
// every odd node makes all degrees even; the circuit through it splits into trails at its edges.
std::vector<Sequence> trailCover(const std::vector<Finger>& edges, unsigned seed) {
  std::map<std::string, int> degree;
  for (const Finger& f : edges) ++degree[f.left], ++degree[f.right];
  const std::string virt = "\x01virtual";
  std::vector<Finger> all = edges;
  for (const auto& [node, d] : degree)
    if (d % 2) all.push_back({"", "", virt, node, 0});
  std::map<std::string, std::vector<size_t>> incident;
  for (size_t e = 0; e < all.size(); ++e) incident[all[e].left].push_back(e), incident[all[e].right].push_back(e);
  std::mt19937 rng(seed);
  for (auto& [node, list] : incident) std::shuffle(list.begin(), list.end(), rng);

  // Hierholzer: walk until stuck, backtrack, splicing sub-circuits in.
  std::vector<bool> used(all.size(), false);
  std::map<std::string, size_t> next;
  const std::string start = incident.count(virt) ? virt : all.front().left;
  std::vector<std::pair<std::string, long>> stack{{start, -1}};  // node, edge that led to it
  std::vector<std::pair<std::string, long>> circuit;
  while (!stack.empty()) {
    const std::string node = stack.back().first;
    auto& list = incident[node];
    size_t& i = next[node];
    while (i < list.size() && used[list[i]]) ++i;
    if (i == list.size()) {
      circuit.push_back(stack.back());
      stack.pop_back();
      continue;
    }
    const size_t e = list[i];
    used[e] = true;
    const std::string other = all[e].left == node ? all[e].right : all[e].left;
    stack.push_back({other, static_cast<long>(e)});
  }
  // `circuit` is the walk in reverse: edge k joins circuit[k].first to circuit[k + 1].first.
  std::vector<Sequence> trails(1);
  for (size_t k = 0; k + 1 < circuit.size(); ++k) {
    const Finger& f = all[circuit[k].second];
    if (f.device.empty()) {  // a virtual edge ends a trail
      if (!trails.back().empty()) trails.emplace_back();
      continue;
    }
    trails.back().push_back(oriented(f, circuit[k].first));
  }
  if (trails.back().empty()) trails.pop_back();
  return trails;
}

std::string key(const Sequence& s) {
  std::string k;
  for (const auto& f : s) k += f ? f->gate + ":" + f->left + ">" + f->right + " " : "| ";
  return k;
}

std::vector<Sequence> rowSequences(const std::vector<Finger>& edges) {
  std::map<std::string, Sequence> unique;  // ordered by key: deterministic
  for (int seed = 0; seed < kOrdersPerRow && unique.size() < kMaxSequences; ++seed) {
    std::vector<Sequence> trails = trailCover(edges, static_cast<unsigned>(seed));
    // A closed circuit may start at any of its nodes: each rotation puts other nodes at the ends.
    if (trails.size() == 1 && trails[0].front()->left == trails[0].back()->right)
      for (size_t r = 1; r < trails[0].size(); ++r) {
        Sequence rotated(trails[0].begin() + r, trails[0].end());
        rotated.insert(rotated.end(), trails[0].begin(), trails[0].begin() + r);
        unique.emplace(key(rotated), rotated);
      }
    std::sort(trails.begin(), trails.end(), [](const Sequence& a, const Sequence& b) { return key(a) < key(b); });
    do {
      Sequence s;
      for (const Sequence& t : trails) {
        if (!s.empty()) s.push_back(std::nullopt);
        s.insert(s.end(), t.begin(), t.end());
      }
      unique.emplace(key(s), s);
      Sequence reversed(s.rbegin(), s.rend());
      for (auto& f : reversed)
        if (f) std::swap(f->left, f->right);
      unique.emplace(key(reversed), reversed);
    } while (trails.size() <= 3 && std::next_permutation(trails.begin(), trails.end(), [](const Sequence& a, const Sequence& b) {
               return key(a) < key(b);
             }));
  }
  std::vector<Sequence> out;
  for (auto& [k, s] : unique) out.push_back(std::move(s));
  return out;
}

// Trails through `edges` whose gates follow `order`, breaking only where `order` breaks: the other row of
// a placement with no column spent on aligning the two. Where this row has fewer fingers of an input
// than `order`, some of its columns pass without one (plain diffusion, or the row's break). Depth-first,
// the fingers of one device tried once per node pair; at most kMaxFollowing distinct trails, within
// kFollowSteps steps.
constexpr size_t kMaxFollowing = 8;
constexpr size_t kFollowSteps = 20000;

struct Follow {
  const std::vector<Finger>& edges;
  const Sequence& order;
  std::vector<std::map<std::string, int>> ahead;  // per position: the fingers of each gate from there on
  std::map<std::string, int> left;                // this row's unused fingers per gate
  std::vector<bool> used;
  Sequence trail;
  std::map<std::string, Sequence> out;  // by key: each trail once
  size_t budget = kFollowSteps;

  void step(size_t i, const std::string& at) {
    if (out.size() >= kMaxFollowing || budget == 0) return;
    --budget;
    if (i == order.size()) {
      if (std::all_of(left.begin(), left.end(), [](const auto& g) { return g.second == 0; })) out.emplace(key(trail), trail);
      return;
    }
    if (!order[i]) {
      trail.push_back(std::nullopt);
      step(i + 1, "");
      trail.pop_back();
      return;
    }
    const std::string& gate = order[i]->gate;
    std::set<std::tuple<std::string, std::string, std::string>> tried;
    for (size_t e = 0; e < edges.size(); ++e) {
      const Finger& f = edges[e];
      if (used[e] || f.gate != gate) continue;
      for (const std::string& from : {f.left, f.right}) {
        if (!at.empty() && from != at) continue;
        const Finger o = oriented(f, from);
        if (!tried.insert({o.device, o.left, o.right}).second) continue;
        used[e] = true, --left[gate];
        trail.push_back(o);
        step(i + 1, o.right);
        trail.pop_back();
        used[e] = false, ++left[gate];
      }
    }
    if (left[gate] < ahead[i].at(gate)) step(i + 1, at);  // this column without a finger of this row
  }
};

std::vector<Sequence> following(const std::vector<Finger>& edges, const Sequence& order) {
  Follow f{edges, order, std::vector<std::map<std::string, int>>(order.size() + 1), {},
           std::vector<bool>(edges.size(), false), {}, {}};
  for (size_t i = order.size(); i-- > 0;) {
    f.ahead[i] = f.ahead[i + 1];
    if (order[i]) ++f.ahead[i][order[i]->gate];
  }
  for (const Finger& e : edges) ++f.left[e.gate];
  for (const auto& [gate, n] : f.left)
    if (n > f.ahead[0][gate]) return {};  // more fingers than `order` has columns for: the other way round
  f.step(0, "");
  std::vector<Sequence> out;
  for (auto& [k, s] : f.out) out.push_back(std::move(s));
  return out;
}

// Aligns the rows: a column takes a finger from either row or from both when they share the gate;
// a break must fall in a column where its row has no finger.
std::vector<Column> align(const Sequence& n, const Sequence& p) {
  const size_t a = n.size(), b = p.size();
  const int inf = 1 << 20;
  std::vector<std::vector<int>> cost(a + 1, std::vector<int>(b + 1, inf));
  std::vector<std::vector<int>> move(a + 1, std::vector<int>(b + 1, 0));  // 1: N only, 2: P only, 3: both
  cost[a][b] = 0;
  for (size_t i = a + 1; i-- > 0;)
    for (size_t j = b + 1; j-- > 0;) {
      if (i == a && j == b) continue;
      auto consider = [&](int m, size_t ni, size_t nj) {
        if (cost[ni][nj] + 1 < cost[i][j]) cost[i][j] = cost[ni][nj] + 1, move[i][j] = m;
      };
      const bool nBreak = i < a && !n[i], pBreak = j < b && !p[j];
      if (i < a && j < b && (nBreak || pBreak || n[i]->gate == p[j]->gate)) consider(3, i + 1, j + 1);
      if (i < a && (nBreak || j == b || !pBreak)) consider(1, i + 1, j);
      if (j < b && (pBreak || i == a || !nBreak)) consider(2, i, j + 1);
    }
  std::vector<Column> columns;
  for (size_t i = 0, j = 0; i < a || j < b;) {
    const int m = move[i][j];
    Column c;
    if (m & 1) c.breaks[kN] = !(c.finger[kN] = n[i++]);
    if (m & 2) c.breaks[kP] = !(c.finger[kP] = p[j++]);
    for (const auto& f : c.finger)
      if (f) c.gate = f->gate;
    columns.push_back(std::move(c));
  }
  return columns;
}

}  // namespace

Placement fromColumns(std::vector<Column> columns) {
  Placement pl;
  pl.columns = std::move(columns);
  const size_t cols = pl.columns.size();
  for (int r : {kN, kP}) {
    pl.slot[r].assign(cols + 1, "");
    pl.diffusion[r].assign(cols, false);
    std::string open;  // node of the diffusion that reaches the current slot from the left
    for (size_t k = 0; k < cols; ++k) {
      const Column& c = pl.columns[k];
      if (c.finger[r]) {
        pl.slot[r][k] = c.finger[r]->left;
        pl.diffusion[r][k] = true;
        open = c.finger[r]->right;
        continue;
      }
      pl.slot[r][k] = open;
      // Diffusion runs on, without a gate, only where this row's next event is a finger of its trail.
      size_t q = k + 1;
      while (q < cols && !pl.columns[q].finger[r] && !pl.columns[q].breaks[r]) ++q;
      if (c.breaks[r] || q == cols || pl.columns[q].breaks[r]) open.clear();
      pl.diffusion[r][k] = !open.empty();
    }
    pl.slot[r][cols] = open;
  }
  return pl;
}

Placement withEmptyColumn(const Placement& pl, size_t at) {
  std::vector<Column> columns = pl.columns;
  columns.insert(columns.begin() + static_cast<long>(at), Column{});
  return fromColumns(std::move(columns));
}

namespace {

// Runs of neighbouring columns with one input: each run needs a gate pin, and runs of one input
// must be joined by Metal1.
int gateRuns(const Placement& pl) {
  int runs = 0;
  for (size_t k = 0; k < pl.columns.size(); ++k)
    runs += !pl.columns[k].gate.empty() && (k == 0 || pl.columns[k - 1].gate != pl.columns[k].gate);
  return runs;
}

// Half-perimeter of every net's slot and column span: the wiring the router will need.
int wiringEstimate(const Placement& pl) {
  std::map<std::string, std::pair<int, int>> span;
  auto touch = [&](const std::string& net, int x) {
    auto it = span.emplace(net, std::make_pair(x, x)).first;
    it->second.first = std::min(it->second.first, x), it->second.second = std::max(it->second.second, x);
  };
  for (int r : {kN, kP})
    for (size_t k = 0; k < pl.slot[r].size(); ++k)
      if (!pl.slot[r][k].empty() && pl.slot[r][k] != "VDD" && pl.slot[r][k] != "VSS") touch(pl.slot[r][k], 2 * k);
  for (size_t k = 0; k < pl.columns.size(); ++k)
    if (!pl.columns[k].gate.empty()) touch(pl.columns[k].gate, 2 * k + 1);
  int total = 0;
  for (const auto& [net, s] : span) total += s.second - s.first;
  return total;
}

}  // namespace

std::vector<Finger> fingers(const logic::Netlist& n, Row row) {
  std::vector<Finger> out;
  for (const logic::Device& d : n.devices)
    if ((d.channel == logic::Channel::N) == (row == kN))
      for (int f = 0; f < d.fingers; ++f) out.push_back({d.name, d.gate, d.drain, d.source, d.width_um / d.fingers});
  return out;
}

std::tuple<size_t, int, int> rank(const Placement& pl) { return {pl.columns.size(), gateRuns(pl), wiringEstimate(pl)}; }

std::vector<Placement> ranked(std::vector<Placement> all) {
  std::vector<std::pair<std::tuple<size_t, int, int>, Placement>> keyed;
  std::set<std::string> seen;
  for (Placement& pl : all) {
    std::string k;
    for (const Column& c : pl.columns) k += c.gate + (c.finger[kN] ? "n" : "") + (c.finger[kP] ? "p" : "") + " ";
    for (int r : {kN, kP})
      for (const auto& s : pl.slot[r]) k += s + ",";
    if (!seen.insert(k).second) continue;
    keyed.push_back({rank(pl), std::move(pl)});
  }
  std::stable_sort(keyed.begin(), keyed.end(), [](const auto& x, const auto& y) { return x.first < y.first; });
  std::vector<Placement> out;
  for (auto& r : keyed) out.push_back(std::move(r.second));
  return out;
}

std::vector<Placement> EulerPlacer::place(const logic::Netlist& n) const {
  const auto nSeqs = rowSequences(fingers(n, kN));
  const auto pSeqs = rowSequences(fingers(n, kP));
  std::vector<Placement> all;
  for (const Sequence& ns : nSeqs)
    for (const Sequence& ps : pSeqs) all.push_back(fromColumns(align(ns, ps)));
  return ranked(std::move(all));
}

std::vector<Placement> FollowPlacer::place(const logic::Netlist& n) const {
  const auto nFingers = fingers(n, kN), pFingers = fingers(n, kP);
  std::vector<Placement> all;
  for (const Sequence& ns : rowSequences(nFingers))
    for (const Sequence& ps : following(pFingers, ns)) all.push_back(fromColumns(align(ns, ps)));
  for (const Sequence& ps : rowSequences(pFingers))
    for (const Sequence& ns : following(nFingers, ps)) all.push_back(fromColumns(align(ns, ps)));
  return ranked(std::move(all));
}

}  // namespace fsg::place
