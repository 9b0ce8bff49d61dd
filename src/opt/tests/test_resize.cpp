#include <catch2/catch_test_macros.hpp>
#include <cmath>

#include "opt/resize.hpp"

using namespace fsg;

namespace {
// A smooth bowl: area grows with both factors, delay falls with them; energy grows with P.
opt::Measure bowl(const sizing::Resize& s) {
  opt::Measure m;
  m.areaUm2 = 10 * (0.5 + 0.3 * s.n + 0.2 * s.p);
  m.delayNs = 0.1 * (1 / s.n + 0.5 / s.p);
  m.energyPj = 0.01 * (1 + 0.1 * s.p);
  return m;
}
}  // namespace

TEST_CASE("Resize: the descent ends where no move improves, each candidate measured once") {
  int calls = 0;
  const auto steps = opt::descend([&](const sizing::Resize& s) {
    ++calls;
    return bowl(s);
  });
  CHECK(calls == static_cast<int>(steps.size()));
  const sizing::Resize c = opt::choice(steps);
  const double best = opt::objective(bowl(c));
  for (double fn : {1.25, 0.8})
    for (double fp : {1.25, 0.8}) {
      const sizing::Resize n{c.n * fn, c.p};
      const sizing::Resize p{c.n, c.p * fp};
      const double start = bowl({1, 1}).delayNs;
      CHECK((opt::objective(bowl(n)) >= best || bowl(n).delayNs > start ||
             std::abs(std::log(n.n) / std::log(1.25)) > 3.0001));
      CHECK((opt::objective(bowl(p)) >= best || bowl(p).energyPj > bowl(c).energyPj || bowl(p).delayNs > start ||
             std::abs(std::log(p.p) / std::log(1.25)) > 3.0001));
    }
  CHECK(steps.front().kept);
  CHECK(steps.front().size.n == 1.0);
}

TEST_CASE("Resize: a change that costs energy is not kept, however fast") {
  const auto steps = opt::descend([](const sizing::Resize& s) {
    opt::Measure m;
    m.areaUm2 = 1;
    m.delayNs = 1 / (s.n * s.p);
    m.energyPj = s.n * s.p;  // every speed-up costs energy
    return m;
  });
  CHECK(opt::choice(steps).n == 1.0);
  CHECK(opt::choice(steps).p == 1.0);
}

TEST_CASE("Resize: a change that slows the cell below its drive is not kept, however small") {
  const auto steps = opt::descend([](const sizing::Resize& s) {
    opt::Measure m;
    m.areaUm2 = s.n * s.p;
    m.delayNs = 1 / std::sqrt(s.n * s.p);  // shrinking lowers delay x area, and the energy
    m.energyPj = s.n * s.p;
    return m;
  });
  CHECK(opt::choice(steps).n == 1.0);
  CHECK(opt::choice(steps).p == 1.0);
  CHECK(steps.size() > 1);  // the shrinking moves were measured, and refused
}

TEST_CASE("Resize: the report lists every candidate and the choice") {
  const auto steps = opt::descend(bowl);
  const std::string r = opt::report("fsg_x_1", steps);
  CHECK(r.find("# fsg_x_1: resize loop") == 0);
  size_t rows = 0;
  for (size_t at = r.find("\n| "); at != std::string::npos; at = r.find("\n| ", at + 1)) ++rows;
  CHECK(rows == steps.size() + 1);  // header row too
  CHECK(r.find("Choice: N factor") != std::string::npos);
}
