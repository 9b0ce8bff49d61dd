#include "logic/network.hpp"

#include <algorithm>
#include <map>
#include <numeric>

namespace fsg::logic {
namespace {

SwitchNet fromNnf(const Expr& e, const SourcePos& where) {
  switch (e.kind) {
    case Expr::Kind::Var:
      return SwitchNet{SwitchNet::Kind::Device, e.name, 0, 1, {}};
    case Expr::Kind::Not:
      throw Error("LOG-0011", where,
                  "input " + e.kids[0].name +
                      " is written in a polarity one stage cannot give; write the function with every input "
                      "under one inversion, as !(A & B)");
    case Expr::Kind::And:
    case Expr::Kind::Or: {
      SwitchNet n{e.kind == Expr::Kind::And ? SwitchNet::Kind::Series : SwitchNet::Kind::Parallel, "", 0, 1, {}};
      for (const Expr& k : e.kids) n.kids.push_back(fromNnf(k, where));
      return n;
    }
  }
  return {};
}

class Flattener {
 public:
  explicit Flattener(Netlist& n) : n_(n) {}

  void emit(const SwitchNet& s, Channel ch, const std::string& top, const std::string& bottom) {
    switch (s.kind) {
      case SwitchNet::Kind::Device: {
        const char prefix = ch == Channel::N ? 'N' : 'P';
        const int index = ch == Channel::N ? nCount_++ : pCount_++;
        // Drain on the output side and source on the rail side, as the kit's CDL writes them.
        const bool n = ch == Channel::N;
        n_.devices.push_back({std::string("M") + prefix + std::to_string(index), ch, n ? top : bottom, s.input,
                              n ? bottom : top, s.width_um, s.fingers});
        return;
      }
      case SwitchNet::Kind::Parallel:
        for (const SwitchNet& k : s.kids) emit(k, ch, top, bottom);
        return;
      case SwitchNet::Kind::Series: {
        std::string upper = top;
        for (size_t i = 0; i < s.kids.size(); ++i) {
          const std::string lower = i + 1 == s.kids.size() ? bottom : "net" + std::to_string(++nodes_);
          emit(s.kids[i], ch, upper, lower);
          upper = lower;
        }
        return;
      }
    }
  }

 private:
  Netlist& n_;
  int nCount_ = 0, pCount_ = 0, nodes_ = 0;
};

}  // namespace

SwitchNet pullDown(const Expr& f, const SourcePos& where) {
  return fromNnf(negationNormalForm(f, /*negate=*/true), where);
}

int seriesDepth(const SwitchNet& n) {
  int depth = 0;
  for (const SwitchNet& k : n.kids)
    depth = n.kind == SwitchNet::Kind::Series ? depth + seriesDepth(k) : std::max(depth, seriesDepth(k));
  return n.kind == SwitchNet::Kind::Device ? 1 : depth;
}

SwitchNet dual(const SwitchNet& n) {
  SwitchNet d = n;
  if (n.kind == SwitchNet::Kind::Device) return d;
  d.kind = n.kind == SwitchNet::Kind::Series ? SwitchNet::Kind::Parallel : SwitchNet::Kind::Series;
  d.kids.clear();
  for (const SwitchNet& k : n.kids) d.kids.push_back(dual(k));
  return d;
}

Netlist flatten(const std::string& cell, const std::vector<std::string>& inputs, const std::string& output,
                const SwitchNet& pdn, const SwitchNet& pun) {
  Netlist n{cell, inputs, output, {}};
  Flattener f(n);
  f.emit(pdn, Channel::N, output, "VSS");
  // The pull-up runs from VDD so that, as in the kit's cells, the device of the last OR term sits at
  // the output.
  f.emit(pun, Channel::P, "VDD", output);
  return n;
}

bool conducts(const Netlist& n, Channel channel, unsigned vector, const std::string& a, const std::string& b) {
  std::map<std::string, std::string> parent;
  auto find = [&](std::string x) {
    while (parent.count(x) && parent[x] != x) x = parent[x];
    return x;
  };
  for (const Device& d : n.devices) {
    if (d.channel != channel) continue;
    const size_t pin = std::find(n.inputs.begin(), n.inputs.end(), d.gate) - n.inputs.begin();
    const bool high = vector >> pin & 1u;
    if (high != (channel == Channel::N)) continue;
    const std::string x = find(d.drain), y = find(d.source);
    if (x != y) parent[x] = y;
  }
  return find(a) == find(b);
}

}  // namespace fsg::logic
