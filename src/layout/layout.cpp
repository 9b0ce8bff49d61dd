#include "layout/layout.hpp"

#include <algorithm>
#include <array>
#include <limits>
#include <boost/polygon/polygon.hpp>
#include <cmath>
#include <fstream>
#include <numeric>
#include <optional>
#include <map>
#include <nlohmann/json.hpp>
#include <set>

#include "common/error.hpp"
#include "route/route.hpp"

namespace fsg::layout {
namespace {

using place::kN;
using place::kP;
using route::Node;
using route::Rect;

constexpr size_t kMaxPlacements = 8;  // candidates of each placer tried, the narrowest of all first
constexpr size_t kMaxPinChoices = 96;  // pin-slot combinations tried per placement ...
constexpr size_t kMaxMetal1PinChoices = 32;  // ... and in Metal1 alone, before Metal2 is allowed
constexpr size_t kMaxWiderPlacements = 3;   // placements retried a pitch wider ...
constexpr size_t kMaxWiderPinChoices = 24;  // ... with this many pin-slot combinations per empty column

int64_t nm(double um) { return std::llround(um * 1000); }

namespace gtl = boost::polygon;
using Region = gtl::polygon_90_set_data<int64_t>;
using namespace gtl::operators;

gtl::rectangle_data<int64_t> box(const Shape& s) { return {s.x1, s.y1, s.x2, s.y2}; }

Region regionOf(const std::vector<Shape>& shapes, const std::string& layer) {
  Region r;
  for (const Shape& s : shapes)
    if (s.layer == layer) r.insert(box(s));
  return r;
}

// Each net's metal closed (grown and shrunk by half the layer's spacing): pieces of one net closer than
// the spacing rule merge instead of leaving a notch. The GDS and the LEF are written from these shapes.
void closeMetal(std::vector<Shape>& shapes, const std::map<std::string, int64_t>& spaceByLayer) {
  std::map<std::pair<std::string, std::string>, Region> byNet;
  std::vector<Shape> others;
  for (const Shape& s : shapes) {
    if (spaceByLayer.count(s.layer)) byNet[{s.layer, s.net}].insert(box(s));
    else others.push_back(s);
  }
  for (auto& [key, region] : byNet) {
    const int64_t half = spaceByLayer.at(key.first) / 2;
    gtl::bloat(region, half);
    gtl::shrink(region, half);
    std::vector<gtl::rectangle_data<int64_t>> rects;
    region.get_rectangles(rects);
    for (const auto& r : rects)
      others.push_back({key.first, key.second, gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)});
  }
  shapes = std::move(others);
}

// The row template in nm, with the rule values that shape a cell.
struct Template {
  int64_t site, height, vssRail[2], vddRail[2], ptapActiv[2], ptapPsd[2], ptapContY, ntapActiv[2], ntapContY,
      tapContX0, tapContPitch, implantOverhang, nwell[2], nwellOverhang, pmosPsd[2], nBottom, pTop, maxFinger[2],
      activMargin, routeYFirst, routeYLast;
  int64_t gateL, endcap, cont, contEncActiv, contEncPoly, contToGate, contToActiv, m1Width, m1Space, m1Endcap,
      m1WideSpace, m1MinArea, sdExtension, polyToActiv;
  route::Metal2Rules m2;
  // Gate pins: wide enough for a Via1 between side enclosures, long enough for two of them with
  // endcaps (the flow reaches pins from Metal2), and at least the minimum Metal1 area.
  int64_t pinHalfWidth, pinLength;
  // A Via1 centre on a pin stays this far inside its ends (V1.c1: the pin is only as wide as the side
  // enclosure), and its Metal2 pad reaches this far from the centre whichever way it turns.
  int64_t viaInsidePin, m2PadReach;
  // Derived: contacted gate pitch, Metal1 row pitch, first slot's x, Activ beyond a slot's centre,
  // half a poly contact pad, a wider finger's Activ beyond a slot shared with a narrower one.
  int64_t slotPitch, rowPitch, x0, activExt, padHalf, stepPastSlot;

  explicit Template(const Tech& t) {
    std::ifstream in(t.rowPath);
    const nlohmann::json r = nlohmann::json::parse(in);
    auto pair = [&](const nlohmann::json& v, int64_t (&out)[2]) { out[0] = nm(v[0]), out[1] = nm(v[1]); };
    site = nm(r.at("site"));
    height = nm(r.at("height"));
    pair(r.at("rail").at("VSS"), vssRail);
    pair(r.at("rail").at("VDD"), vddRail);
    pair(r.at("ptap").at("activ"), ptapActiv);
    pair(r.at("ptap").at("psd"), ptapPsd);
    ptapContY = nm(r.at("ptap").at("cont_y"));
    pair(r.at("ntap").at("activ"), ntapActiv);
    ntapContY = nm(r.at("ntap").at("cont_y"));
    tapContX0 = nm(r.at("ptap").at("cont_x0"));
    tapContPitch = nm(r.at("ptap").at("cont_pitch"));
    implantOverhang = nm(r.at("implant_overhang_x"));
    pair(r.at("nwell").at("y"), nwell);
    nwellOverhang = nm(r.at("nwell").at("overhang_x"));
    pair(r.at("pmos_psd_y"), pmosPsd);
    nBottom = nm(r.at("nmos_activ_bottom"));
    pTop = nm(r.at("pmos_activ_top"));
    maxFinger[kN] = nm(r.at("nmos_max_finger"));
    maxFinger[kP] = nm(r.at("pmos_max_finger"));
    routeYFirst = nm(r.at("route_y").at("first"));
    routeYLast = nm(r.at("route_y").at("last"));
    gateL = nm(t.rule("Gat_a"));
    endcap = nm(t.rule("Gat_c"));
    cont = nm(t.rule("Cnt_a"));
    contEncActiv = nm(t.rule("Cnt_c"));
    contEncPoly = nm(t.rule("Cnt_d"));
    contToGate = nm(t.rule("Cnt_f"));
    contToActiv = nm(t.rule("Cnt_e"));
    m1Width = nm(t.rule("M1_a"));
    m1Space = nm(t.rule("M1_b"));
    m1Endcap = nm(t.rule("M1_c1"));
    m1WideSpace = nm(t.rule("M1_e"));
    sdExtension = nm(t.rule("Act_c"));
    polyToActiv = nm(t.rule("Gat_d"));
    m1MinArea = std::llround(t.rule("M1_d") * 1e6);  // um2 -> nm2
    m2.halfWidth = nm(t.rule("Mn_a")) / 2;
    m2.spacing = nm(t.rule("Mn_b"));
    m2.viaHalf = nm(t.rule("V1_a")) / 2;
    m2.viaSpacing = nm(t.rule("V1_b"));
    // Pads with endcaps left and right (V1.c1, M2.c1) and the side enclosures above and below (V1.c,
    // M2.c); the Metal1 pad is as tall as its minimum area (M1.d) needs, as a via may land on a
    // contact's own small piece of Metal1.
    m2.m1Pad[0] = m2.viaHalf + nm(t.rule("V1_c1"));
    const int64_t padHeight = ((m1MinArea + 2 * m2.m1Pad[0] - 1) / (2 * m2.m1Pad[0]) + 9) / 10 * 10;
    m2.m1Pad[1] = std::max(m2.viaHalf + nm(t.rule("V1_c")), padHeight / 2);
    m2.m2Pad[0] = m2.viaHalf + nm(t.rule("M2_c1"));
    m2.m2Pad[1] = std::max(m2.viaHalf + nm(t.rule("Mn_c")), m2.halfWidth);
    viaInsidePin = m2.viaHalf + nm(t.rule("V1_c1"));
    m2PadReach = std::max(m2.m2Pad[0], m2.m2Pad[1]);
    pinHalfWidth = std::max(m1Width / 2, m2.viaHalf + nm(t.rule("V1_c")));
    pinLength = std::max(4 * m2.viaHalf + m2.viaSpacing + 2 * nm(t.rule("V1_c1")),
                         (m1MinArea + 2 * pinHalfWidth - 1) / (2 * pinHalfWidth));
    slotPitch = gateL + 2 * contToGate + cont;
    rowPitch = std::max(cont + nm(t.rule("Cnt_b")), m1Width + m1Space) / 2;
    activExt = contEncActiv + cont / 2;
    // Diffusion as near the left and right edges as the checks allow and no nearer: a contact's
    // Metal1 and a pin keep M1.b from the edge (so that any neighbour's Metal1 at its own edge keeps
    // the spacing), and two abutted cells' diffusion keeps Act.b.
    activMargin = std::max({m1Space - (activExt - cont / 2 - m1Endcap), m1Space - (activExt - pinHalfWidth),
                            (nm(t.rule("Act_b")) + 1) / 2});
    x0 = activMargin + activExt;
    padHalf = cont / 2 + contEncPoly;
    const int64_t gateToSlot = (slotPitch - gateL) / 2;
    stepPastSlot = std::max<int64_t>(0, sdExtension - gateToSlot);
    if (stepPastSlot > gateToSlot - polyToActiv)
      throw Error("LAY-0003", "no place for a diffusion width step between two gates (Act.c and Gat.d)");
  }
};

// One attempt: a placement with a pin slot chosen for every gate group.
struct Attempt {
  const place::Placement& pl;
  const Template& t;
  std::vector<int64_t> xs, ys;
  int pinRow = 0;     // pins take rows pinRow and pinRow + 1; the gate contact sits between them
  int64_t padY = 0;   // y of gate contacts
  std::vector<Shape> shapes;
  route::Problem problem;
  std::map<std::string, Node> labelAt;
  std::map<size_t, Node> outputContacts;  // slot -> the output's strap contact there (NMOS row first)

  Attempt(const place::Placement& p, const Template& tt) : pl(p), t(tt) {
    for (size_t k = 0; k <= pl.columns.size(); ++k) xs.push_back(t.x0 + static_cast<int64_t>(k) * t.slotPitch);
    for (int64_t y = t.routeYFirst; y <= t.routeYLast; y += t.rowPitch) ys.push_back(y);
    // Gate contacts must keep Cnt.e from both rows' diffusion; take the rows whose midpoint is
    // nearest the middle of that window.
    const int64_t lo = t.nBottom + t.maxFinger[kN] + t.contToActiv + t.cont / 2;
    const int64_t hi = t.pTop - t.maxFinger[kP] - t.contToActiv - t.cont / 2;
    int64_t best = 1LL << 40;
    for (size_t j = 0; j + 1 < ys.size(); ++j) {
      const int64_t mid = (ys[j] + ys[j + 1]) / 2;
      if (mid >= lo && mid <= hi && std::abs(mid - (lo + hi) / 2) < best)
        best = std::abs(mid - (lo + hi) / 2), pinRow = static_cast<int>(j), padY = mid;
    }
    problem.xs = xs;
    problem.ys = ys;
    problem.halfWidth = t.m1Width / 2;
    problem.spacing = t.m1Space;
    problem.m2 = t.m2;
    // The rails are wide lines (M1.e): grown by the extra spacing that wide metal needs, the router's
    // one spacing rule keeps wires far enough from them.
    const int64_t grow = t.m1WideSpace - t.m1Space, right = xs.back() + t.activExt + t.activMargin;
    problem.fixed["VSS"].push_back({0, t.vssRail[0], right, t.vssRail[1] + grow});
    problem.fixed["VDD"].push_back({0, t.vddRail[0] - grow, right, t.vddRail[1]});
    problem.metal1Keepouts = {{-1, t.vssRail[0], 0, t.vddRail[1]}, {right, t.vssRail[0], right + 1, t.vddRail[1]}};
  }

  int64_t gateX(size_t k) const { return xs[k] + t.slotPitch / 2; }

  void add(const std::string& layer, const std::string& net, Rect r) {
    shapes.push_back({layer, net, r.x1, r.y1, r.x2, r.y2});
    if (layer == "Metal1") problem.fixed[net].push_back(r);
  }

  // A pin's Metal1 bar; the net's first, which takes its label, keeps a window for one Via1 at its
  // upper end: the via's Metal2 pad, whichever way it turns, clear of every Metal2 in the cell. Called
  // before the label is placed.
  void pinBar(const std::string& net, Rect bar) {
    add("Metal1", net, bar);
    if (labelAt.count(net)) return;
    const int64_t x = (bar.x1 + bar.x2) / 2, y = bar.y2 - t.viaInsidePin;
    problem.metal2Windows.push_back({x - t.m2PadReach, y - t.m2PadReach, x + t.m2PadReach, y + t.m2PadReach});
  }

  Rect contact(int64_t x, int64_t y) const { return {x - t.cont / 2, y - t.cont / 2, x + t.cont / 2, y + t.cont / 2}; }

  // A diffusion contact under Metal1 that passes it by M1.c1 on the left and right.
  void diffusionContact(const std::string& net, int64_t x, int64_t y) {
    add("Cont", net, contact(x, y));
    add("Metal1", net, {x - t.cont / 2 - t.m1Endcap, y - t.cont / 2, x + t.cont / 2 + t.m1Endcap, y + t.cont / 2});
  }

  int64_t fingerWidth(int r, size_t k) const {
    if (pl.columns[k].finger[r]) return nm(pl.columns[k].finger[r]->width_um);
    for (size_t q = k; q-- > 0;)  // plain diffusion: as wide as the finger before it
      if (pl.columns[q].finger[r]) return nm(pl.columns[q].finger[r]->width_um);
    return t.maxFinger[r];
  }

  void diffusionAndGates() {
    for (int r : {kN, kP})
      for (size_t k = 0; k < pl.columns.size(); ++k) {
        if (!pl.diffusion[r][k]) continue;
        const int64_t w = fingerWidth(r, k);
        const int64_t y1 = r == kN ? t.nBottom : t.pTop - w, y2 = r == kN ? t.nBottom + w : t.pTop;
        // Where a wider finger shares a slot with a narrower one, the width step goes where it keeps
        // the wider finger's drain/source extension (Act.c) and its distance to the narrower finger's
        // gate (Gat.d); the narrower finger's Activ encloses the slot's contact.
        auto ext = [&](size_t nb) {
          return pl.diffusion[r][nb] && fingerWidth(r, nb) < w ? t.stepPastSlot : t.activExt;
        };
        const int64_t left = k > 0 ? ext(k - 1) : t.activExt;
        const int64_t right = k + 1 < pl.columns.size() ? ext(k + 1) : t.activExt;
        add("Activ", "", {xs[k] - left, y1, xs[k + 1] + right, y2});
      }
    for (size_t k = 0; k < pl.columns.size(); ++k) {
      const place::Column& c = pl.columns[k];
      if (c.gate.empty()) continue;
      const int64_t y1 = c.finger[kN] ? t.nBottom - t.endcap : padY - t.padHalf;
      const int64_t y2 = c.finger[kP] ? t.pTop + t.endcap : padY + t.padHalf;
      add("GatPoly", c.gate, {gateX(k) - t.gateL / 2, y1, gateX(k) + t.gateL / 2, y2});
      if (k + 1 < pl.columns.size() && pl.columns[k + 1].gate == c.gate)  // fingers of one input share a bar
        add("GatPoly", c.gate, {gateX(k) - t.gateL / 2, padY - t.padHalf, gateX(k + 1) + t.gateL / 2, padY + t.padHalf});
    }
  }

  // Contacts in every slot whose node must be wired (rails, the output, and nodes found in more
  // than one piece of diffusion: slots joined only by plain diffusion are one piece). Rails and the
  // output get theirs now, under a Metal1 strap (a rail's runs on into the rail); an inner node's one
  // contact goes where the router's wire reaches its slot (see contactsWhereRouted).
  void straps(const std::string& output) {
    std::map<std::string, std::set<std::pair<int, size_t>>> pieces;  // node -> (row, first slot of piece)
    for (int r : {kN, kP}) {
      size_t start = 0;
      for (size_t k = 0; k < pl.slot[r].size(); ++k) {
        const bool joined = k > 0 && pl.diffusion[r][k - 1] && !pl.columns[k - 1].finger[r];
        if (!joined) start = k;
        if (!pl.slot[r][k].empty()) pieces[pl.slot[r][k]].insert({r, start});
      }
    }
    for (int r : {kN, kP})
      for (size_t k = 0; k < pl.slot[r].size(); ++k) {
        const std::string& net = pl.slot[r][k];
        const bool rail = net == "VDD" || net == "VSS";
        if (net.empty() || (!rail && net != output && pieces[net].size() < 2)) continue;
        int64_t w = t.maxFinger[r];  // contacts stay inside the narrower diffusion beside the slot
        if (k > 0 && pl.diffusion[r][k - 1]) w = std::min(w, fingerWidth(r, k - 1));
        if (k < pl.columns.size() && pl.diffusion[r][k]) w = std::min(w, fingerWidth(r, k));
        const int64_t lo = (r == kN ? t.nBottom : t.pTop - w) + t.activExt;
        const int64_t hi = (r == kN ? t.nBottom + w : t.pTop) - t.activExt;
        // A rail takes the contact nearest the rail and the output the one nearest the channel, so
        // that wires between other slots can pass above the rail's and below the output's.
        std::vector<int> rows;
        for (int j = 0; j < static_cast<int>(ys.size()); ++j)
          if (ys[j] >= lo && ys[j] <= hi) rows.push_back(j);
        if (r == kP) std::reverse(rows.begin(), rows.end());
        if (rows.empty()) throw Error("LAY-0002", "diffusion too narrow for a contact in slot " + std::to_string(k));
        if (!rail && net != output) {
          route::Group g{{}, true};
          for (int j : rows) g.nodes.push_back({static_cast<int>(k), j});
          problem.groups[net].push_back(g);
          continue;
        }
        const Node at{static_cast<int>(k), net == output ? rows.back() : rows.front()};
        diffusionContact(net, xs[k], ys[at.j]);
        Rect m = route::nodeRect(problem, at);
        if (net == "VSS") m.y1 = t.vssRail[1] - t.m1Width;
        if (net == "VDD") m.y2 = t.vddRail[0] + t.m1Width;
        add("Metal1", net, m);
        if (rail) continue;
        problem.groups[net].push_back({{at}});
        outputContacts.emplace(k, at);
      }
  }

  // A pin for one gate group in slot `s`: on the group's poly bar (inside the group), or on a pad
  // that jogs from the group's outer gate into the outer slot. The contact sits between the pin rows.
  // `lean`: which way the bar grows from its two rows: 0 below and above in turn, 1 above and below in
  // turn, 2 below only, 3 above only (each the other way once it meets the edge of the rows).
  void pin(const std::string& input, size_t first, size_t last, size_t s, int lean) {
    int64_t cx = xs[s];
    if (s == first || s == last + 1) {
      // The contact sits as far towards the pin's slot as keeps its Metal1 spaced from a pin in the
      // slot on the gate's other side; its poly pad runs from there across the gate.
      const bool left = s == first;
      const int64_t g = gateX(left ? first : last);
      const int64_t reach = t.pinHalfWidth + t.m1Space + t.cont / 2;
      cx = left ? xs[s + 1] - reach : xs[s - 1] + reach;
      const int64_t x1 = std::min(cx - t.padHalf, g - t.gateL / 2), x2 = std::max(cx + t.padHalf, g + t.gateL / 2);
      add("GatPoly", input, {x1, padY - t.padHalf, x2, padY + t.padHalf});
    }
    const Rect c = contact(cx, padY);
    add("Cont", input, c);
    const Rect landing{c.x1, c.y1 - t.m1Endcap, c.x2, c.y2 + t.m1Endcap};  // M1.c1 endcaps in y
    // The pin runs over rows pinRow and pinRow + 1, lengthened a row at a time as `lean` says, until
    // it is long enough for its Via1 access points; it is as wide as a via needs.
    int lo = pinRow, hi = pinRow + 1;
    auto bar = [&] {
      const int64_t x = xs[s];
      return Rect{x - t.pinHalfWidth, ys[lo] - t.m1Width / 2, x + t.pinHalfWidth, ys[hi] + t.m1Width / 2};
    };
    const int top = static_cast<int>(ys.size()) - 1;
    for (bool below = lean != 1 && lean != 3; bar().y2 - bar().y1 < t.pinLength && (lo > 0 || hi < top);) {
      if (below && lo == 0) below = false;
      if (!below && hi == top) below = true;
      below ? --lo : ++hi;
      if (lean < 2) below = !below;
    }
    std::vector<Node> nodes;
    for (int j = lo; j <= hi; ++j) nodes.push_back({static_cast<int>(s), j});
    add("Metal1", input, landing);
    pinBar(input, bar());
    problem.groups[input].push_back({nodes});
    if (!labelAt.count(input)) labelAt[input] = nodes[0];
  }

  // The output's pin: a bar on its strap contact in slot `s`, running towards the channel, as wide
  // and as long as an input's pin.
  void outputPin(const std::string& output, size_t s) {
    const Node c = outputContacts.at(s);
    const bool up = ys[c.j] < padY;
    const int64_t from = up ? ys[c.j] - t.m1Width / 2 : ys[c.j] + t.m1Width / 2;
    const int64_t to = up ? from + t.pinLength : from - t.pinLength;
    const Rect bar{xs[s] - t.pinHalfWidth, std::min(from, to), xs[s] + t.pinHalfWidth, std::max(from, to)};
    std::vector<Node> nodes;
    for (int j = 0; j < static_cast<int>(ys.size()); ++j)
      if (ys[j] - t.m1Width / 2 >= bar.y1 && ys[j] + t.m1Width / 2 <= bar.y2) nodes.push_back({static_cast<int>(s), j});
    pinBar(output, bar);
    problem.groups[output].push_back({nodes});
    labelAt[output] = nodes.front();
  }
};

// The inner nodes' contacts, where the router chose them.
void contactsWhereRouted(Attempt& a, const route::Result& r) {
  for (const auto& [net, nodes] : r.chosen)
    for (const Node& n : nodes) {
      if (n.k < 0) continue;
      a.diffusionContact(net, a.xs[n.k], a.ys[n.j]);
    }
}

// Whether the drawn Metal1 of different nets keeps the spacing rule.
bool fixedShapesSpaced(const route::Problem& p) {
  for (auto a = p.fixed.begin(); a != p.fixed.end(); ++a)
    for (auto b = std::next(a); b != p.fixed.end(); ++b)
      for (const Rect& x : a->second)
        for (const Rect& y : b->second)
          if (route::tooClose(x, y, p.spacing)) return false;
  return true;
}

// Where a pin may go: a slot, and how an input's bar grows there (Attempt::pin; 0 for the output's).
struct PinSpot {
  size_t slot;
  int lean;
};

// A pin to place: a gate group's (an input's run of columns), or the output's.
struct GateGroup {
  std::string input;  // the pin's net
  bool output = false;
  size_t first, last;  // columns
  std::vector<PinSpot> slots;  // where its pin may go
};

constexpr int kLeans = 4;

void placePin(Attempt& a, const GateGroup& g, PinSpot at) {
  if (g.output) a.outputPin(g.input, at.slot);
  else a.pin(g.input, g.first, g.last, at.slot, at.lean);
}

// The gate groups of `pl`, each pin at each of its slots with the first `leans` leans.
std::vector<GateGroup> gateGroups(const place::Placement& pl, int leans) {
  std::vector<GateGroup> groups;
  for (size_t k = 0; k < pl.columns.size(); ++k) {
    if (pl.columns[k].gate.empty()) continue;
    if (!groups.empty() && groups.back().last + 1 == k && groups.back().input == pl.columns[k].gate)
      groups.back().last = k;
    else
      groups.push_back({pl.columns[k].gate, false, k, k, {}});
  }
  for (GateGroup& g : groups)
    for (int lean = 0; lean < leans; ++lean) {
      g.slots.push_back({g.first, lean});
      g.slots.push_back({g.last + 1, lean});
      for (size_t s = g.first + 1; s <= g.last; ++s) g.slots.push_back({s, lean});
    }
  return groups;
}

void rowTemplate(CellLayout& l, const Template& t) {
  const int64_t w = l.width;
  auto add = [&](const char* layer, const std::string& net, int64_t x1, int64_t y1, int64_t x2, int64_t y2) {
    l.shapes.push_back({layer, net, x1, y1, x2, y2});
  };
  add("prBoundary", "", 0, 0, w, t.height);
  add("Metal1", "VSS", 0, t.vssRail[0], w, t.vssRail[1]);
  add("Metal1", "VDD", 0, t.vddRail[0], w, t.vddRail[1]);
  add("Activ", "VSS", 0, t.ptapActiv[0], w, t.ptapActiv[1]);
  add("pSD", "", -t.implantOverhang, t.ptapPsd[0], w + t.implantOverhang, t.ptapPsd[1]);
  add("Activ", "VDD", 0, t.ntapActiv[0], w, t.ntapActiv[1]);
  add("NWell", "", -t.nwellOverhang, t.nwell[0], w + t.nwellOverhang, t.nwell[1]);
  add("pSD", "", -t.implantOverhang, t.pmosPsd[0], w + t.implantOverhang, t.pmosPsd[1]);
  for (int64_t x = t.tapContX0; x + t.cont + t.tapContX0 <= w; x += t.tapContPitch) {
    add("Cont", "VSS", x, t.ptapContY - t.cont / 2, x + t.cont, t.ptapContY + t.cont / 2);
    add("Cont", "VDD", x, t.ntapContY - t.cont / 2, x + t.cont, t.ntapContY + t.cont / 2);
  }
  l.labels.push_back({"VSS", w / 2, (t.vssRail[0] + t.vssRail[1]) / 2});
  l.labels.push_back({"VDD", w / 2, (t.vddRail[0] + t.vddRail[1]) / 2});
}

CellLayout finish(const logic::Netlist& n, const Template& t, const Attempt& a, const route::Result& r,
                  const std::string& placer) {
  CellLayout l;
  l.cell = n.cell;
  l.placer = placer;
  l.height = t.height;
  const int64_t right = a.xs.back() + t.activExt + t.activMargin;
  l.sites = static_cast<int>((right + t.site - 1) / t.site);
  l.width = l.sites * t.site;
  l.shapes = a.shapes;
  static const char* const layerName[] = {"Metal1", "Metal2", "Via1"};
  for (const auto& [net, pieces] : r.wires)
    for (const route::Piece& p : pieces) {
      l.shapes.push_back({layerName[p.layer], net, p.r.x1, p.r.y1, p.r.x2, p.r.y2});
      if (p.layer == route::kMetal2 && (l.metal2Nets.empty() || l.metal2Nets.back() != net)) l.metal2Nets.push_back(net);
    }
  for (const auto& [net, node] : a.labelAt)  // pins only: inner nets carry no label
    if (net == n.output || std::count(n.inputs.begin(), n.inputs.end(), net))
      l.labels.push_back({net, a.xs[node.k], a.ys[node.j]});
  rowTemplate(l, t);
  closeMetal(l.shapes, {{"Metal1", t.m1Space}, {"Metal2", t.m2.spacing}});
  // Source and drain areas per net: the pieces of device diffusion outside the gates, each named by
  // the node of a slot it holds.
  Region sd = regionOf(a.shapes, "Activ") - regionOf(a.shapes, "GatPoly");
  std::vector<gtl::polygon_90_data<int64_t>> pieces;
  sd.get_polygons(pieces);
  auto nodeOf = [&](const gtl::polygon_90_data<int64_t>& piece) -> std::string {
    for (int r : {kN, kP}) {
      const int64_t y = r == kN ? t.nBottom + t.activExt : t.pTop - t.activExt;
      for (size_t k = 0; k < a.pl.slot[r].size(); ++k)
        if (!a.pl.slot[r][k].empty() && gtl::contains(piece, gtl::point_data<int64_t>(a.xs[k], y))) return a.pl.slot[r][k];
    }
    return "";
  };
  for (const auto& piece : pieces) l.diffusionArea[nodeOf(piece)] += gtl::area(piece);
  return l;
}

// Routes `pl` with each pin-slot combination in turn; the layout of the first that routes.
std::optional<CellLayout> tryPlacement(const logic::Netlist& n, const Template& t, const place::Placement& pl,
                                       const std::string& placer, size_t maxTries, bool metal2, int leans,
                                       std::set<std::string>& unrouted) {
  std::vector<GateGroup> groups = gateGroups(pl, leans);
  // Diffusion, gates and straps do not depend on the pins: built once, copied for each try.
  Attempt base(pl, t);
  base.problem.metal2 = metal2;
  base.diffusionAndGates();
  base.straps(n.output);
  GateGroup output{n.output, true, 0, 0, {}};
  for (const auto& [slot, contact] : base.outputContacts) output.slots.push_back({slot, 0});
  groups.push_back(output);
  // A group's pin may go only where it keeps its spacing from the straps.
  for (GateGroup& g : groups) {
    std::vector<PinSpot> legal;
    for (const PinSpot& s : g.slots) {
      Attempt a = base;
      placePin(a, g, s);
      if (fixedShapesSpaced(a.problem)) legal.push_back(s);
    }
    if (legal.empty()) return std::nullopt;
    g.slots = legal;
  }
  // Pin-slot combinations, numbered in mixed radix; where there are more than we try, a stride
  // coprime to their count spreads the tries over all of them rather than varying the first pins only.
  size_t combinations = 1;
  for (const GateGroup& g : groups) combinations = std::min<size_t>(combinations * g.slots.size(), 1u << 30);
  size_t stride = combinations <= maxTries ? 1 : 7919;
  while (std::gcd(stride, combinations) != 1) ++stride;
  std::vector<size_t> choice(groups.size(), 0);
  for (size_t tries = 0; tries < std::min(maxTries, combinations); ++tries) {
    for (size_t g = 0, index = tries * stride % combinations; g < groups.size(); ++g) {
      choice[g] = index % groups[g].slots.size();
      index /= groups[g].slots.size();
    }
    std::set<size_t> used;
    bool distinct = true;
    for (size_t g = 0; g < groups.size(); ++g) distinct &= used.insert(groups[g].slots[choice[g]].slot).second;
    if (!distinct) continue;
    Attempt a = base;
    for (size_t g = 0; g < groups.size(); ++g) placePin(a, groups[g], groups[g].slots[choice[g]]);
    if (!fixedShapesSpaced(a.problem)) continue;  // two pins (or a pin and a strap) too close
    const route::Result r = route::route(a.problem);
    if (r.failed.empty()) {
      contactsWhereRouted(a, r);
      return finish(n, t, a, r, placer);
    }
    unrouted.insert(r.failed.begin(), r.failed.end());
  }
  return std::nullopt;
}

}  // namespace

std::array<double, 2> narrowestContacted(const Tech& tech) {
  const Template t(tech);
  std::array<double, 2> out{};
  for (int r : {kN, kP}) {
    // The narrowest diffusion whose contact window (activExt inside either edge) holds a Metal1 row.
    int64_t best = std::numeric_limits<int64_t>::max();
    for (int64_t y = t.routeYFirst; y <= t.routeYLast; y += t.rowPitch) {
      const int64_t w = r == kN ? y - t.nBottom + t.activExt : t.pTop - y + t.activExt;
      if (w >= 2 * t.activExt) best = std::min(best, w);
    }
    out[r] = best / 1000.0;
  }
  return out;
}

CellLayout build(const logic::Netlist& n, const Tech& tech, const std::vector<const place::Placer*>& placers) {
  const Template t(tech);
  // The placers' best candidates merged, the narrowest first (on a tie, the earlier placer's).
  std::vector<std::pair<place::Placement, const place::Placer*>> candidates;
  for (const place::Placer* p : placers) {
    std::vector<place::Placement> mine = p->place(n);
    for (size_t c = 0; c < mine.size() && c < kMaxPlacements; ++c) candidates.push_back({std::move(mine[c]), p});
  }
  std::stable_sort(candidates.begin(), candidates.end(),
                   [](const auto& a, const auto& b) { return place::rank(a.first) < place::rank(b.first); });
  std::set<std::string> unrouted;
  // The narrowest placements first: at each number of columns, in Metal1 alone and then with Metal2
  // where Metal1 cannot wire them, each with the input pins' bars grown both ways in turn and then
  // every way; only then one contacted pitch wider, with an empty column at each place in turn.
  for (size_t from = 0; from < candidates.size();) {
    size_t to = from;
    while (to < candidates.size() && candidates[to].first.columns.size() == candidates[from].first.columns.size()) ++to;
    for (const bool metal2 : {false, true})
      for (const int leans : {1, kLeans})
        for (size_t c = from; c < to; ++c)
          if (auto l = tryPlacement(n, t, candidates[c].first, candidates[c].second->name(),
                                    metal2 ? kMaxPinChoices : kMaxMetal1PinChoices, metal2, leans, unrouted))
            return *l;
    from = to;
  }
  for (const bool metal2 : {false, true})
    for (const int leans : {1, kLeans})
      for (size_t c = 0; c < candidates.size() && c < kMaxWiderPlacements; ++c)
        for (size_t at = 1; at < candidates[c].first.columns.size(); ++at)
          if (auto l = tryPlacement(n, t, place::withEmptyColumn(candidates[c].first, at), candidates[c].second->name(),
                                    kMaxWiderPinChoices, metal2, leans, unrouted))
            return *l;
  std::string nets;
  for (const std::string& u : unrouted) nets += (nets.empty() ? "" : ", ") + u;
  throw Error("LAY-0001", n.cell + ": no placement routes, nor one a pitch wider; unrouted nets: " +
                              (nets.empty() ? "none tried" : nets));
}

std::string toJson(const CellLayout& l, const Tech& tech) {
  std::ifstream in(tech.rowPath);
  const nlohmann::json row = nlohmann::json::parse(in);
  nlohmann::ordered_json j;
  j["cell"] = l.cell;
  j["width"] = l.width;
  j["height"] = l.height;
  j["sites"] = l.sites;
  j["placer"] = l.placer;
  j["metal2_nets"] = l.metal2Nets;
  j["layers"] = row.at("layers");
  j["shapes"] = nlohmann::json::array();
  for (const Shape& s : l.shapes) j["shapes"].push_back({s.layer, s.net, s.x1, s.y1, s.x2, s.y2});
  j["labels"] = nlohmann::json::array();
  for (const Label& lb : l.labels) j["labels"].push_back({lb.text, lb.x, lb.y});
  return j.dump(1) + "\n";
}

}  // namespace fsg::layout
