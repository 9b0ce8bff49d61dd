#!/usr/bin/env bash
# Runs one check and records its verdict and time for summary.sh.
# usage: run_check.sh [--expect-fail ID] STAGE ITEM -- COMMAND...
# With --expect-fail (damage tests) the check passes only if COMMAND fails with message ID in its
# output, so that a crash or a missing file does not count as the damage being caught.
set -u
expect_fail=0 expect_id=""
[ "$1" = --expect-fail ] && { expect_fail=1; expect_id=$2; shift 2; }
stage=$1 item=$2; shift 3
results=${RESULTS:-build/test/results}
mkdir -p "$results/$stage"
log="$results/$stage/$item.log"
start=$(date +%s.%N)
"$@" > "$log" 2>&1
rc=$?
secs=$(echo "$(date +%s.%N) - $start" | bc)
if { [ $expect_fail = 0 ] && [ $rc = 0 ]; } ||
   { [ $expect_fail = 1 ] && [ $rc != 0 ] && grep -q -- "$expect_id" "$log"; }; then
  verdict=PASS
else
  verdict=FAIL
fi
printf '%s %s %s %.2f\n' "$verdict" "$stage" "$item" "$secs" > "$results/$stage/$item.result"
printf '%-4s %-18s %-28s %6.2f s\n' "$verdict" "$stage" "$item" "$secs"
if [ $verdict = FAIL ]; then
  [ $expect_fail = 1 ] && echo "     damage was not caught with $expect_id (exit $rc)" || tail -n 15 "$log" | sed 's/^/     /'
fi
exit 0
