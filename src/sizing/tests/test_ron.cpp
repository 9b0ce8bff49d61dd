#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <sstream>

#include "sizing/ron.hpp"

using namespace fsg::sizing;
using Catch::Approx;

TEST_CASE("eq. 4.3 reproduces the textbook's Example 4.2") {
  // Static CMOS Design, section 4.2.1, Example 4.2: R_n(W/L = 2) = (5 V / 0.46 mA + 2.5 V / 0.29 mA) / 2 = 9.7 kOhm
  CHECK(ronEq43({5.0, 0.46e-3}, {2.5, 0.29e-3}) == Approx(9.7e3).epsilon(0.01));
  // the same example's PMOS: R_p(W/L = 6) = (5 V / 0.57 mA + 2.5 V / 0.24 mA) / 2 = 9.6 kOhm
  CHECK(ronEq43({5.0, 0.57e-3}, {2.5, 0.24e-3}) == Approx(9.6e3).epsilon(0.01));
}

TEST_CASE("the bench's points give R_on per device") {
  std::istringstream out("noise\nPOINT nm 1.2 0.0004\nPOINT pm 1.2 0.0002\nPOINT nm 0.6 0.0003\nPOINT pm 0.6 0.00015\n");
  const RonFit f = fitFromBench(out, "nm", "pm");
  CHECK(f.vdd == 1.2);
  CHECK(f.nmosOhmUm == Approx(0.5 * (3000 + 2000)));
  CHECK(f.pmosOhmUm == Approx(0.5 * (6000 + 4000)));
}

TEST_CASE("a bench without both points is an error") {
  std::istringstream out("POINT nm 1.2 0.0004\nPOINT pm 1.2 0.0002\n");
  CHECK_THROWS(fitFromBench(out, "nm", "pm"));
}
