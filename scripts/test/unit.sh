#!/usr/bin/env bash
# The unit tests of one CMake build folder under ctest, its verdict given with an ID: a run that found
# no test proves nothing and fails as such, apart from a test that failed.
# usage: unit.sh BUILD_DIR [CTEST_ARGS...]
# TST-0084: ctest found no test; TST-0085: a unit test failed; TST-0086: BUILD_DIR holds no ctest project;
# TST-0087: ctest could not read the project's test list.
set -u
dir=$1; shift
[ -f "$dir/CTestTestfile.cmake" ] || { echo "TST-0086: $dir holds no ctest project (CTestTestfile.cmake): build the tool first"; exit 1; }
log=$(mktemp)
trap 'rm -f "$log"' EXIT
(cd "$dir" && ctest --output-on-failure --no-tests=error "$@") 2>&1 | tee "$log"
rc=${PIPESTATUS[0]}
if grep -q '^CMake Error' "$log"; then
  echo "TST-0087: ctest could not read the test list in $dir: $(grep -A1 '^CMake Error' "$log" | tail -n 1 | xargs)"; exit 1
fi
if grep -q '^No tests were found' "$log"; then
  echo "TST-0084: ctest found no test in $dir${*:+ (with $*)}"; exit 1
fi
if [ "$rc" != 0 ] || ! grep -qE '^100% tests passed, 0 tests failed out of [1-9]' "$log"; then
  echo "TST-0085: ctest failed (exit $rc): $(grep -E 'tests passed|tests failed' "$log" | tail -n 1)"; exit 1
fi
