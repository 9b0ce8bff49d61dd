#!/usr/bin/env bash
# Runs one check and records its verdict and time for summary.sh.
# usage: run_check.sh [--expect-fail 'ID[: TEXT]'] STAGE ITEM -- COMMAND...
# With --expect-fail (damage tests) the check passes only if COMMAND fails and its output holds a line
# with the verdict ID itself (a whole ID, XXX-NNNN, followed by ':' and, where given, TEXT): the ID of
# the fault the case plants, so that a crash, a missing file or another guard's ID does not count as
# the damage being caught. A command killed by a signal never counts.
set -u
expect_fail=0 expect=""
[ "$1" = --expect-fail ] && { expect_fail=1; expect=$2; shift 2; }
if [ $expect_fail = 1 ] && ! [[ "$expect" =~ ^[A-Z]{3}-[0-9]{4}(:|$) ]]; then
  echo "TST-0020: --expect-fail needs a message ID (XXX-NNNN), got '$expect'"; exit 2
fi
id=${expect%%:*}
text=""; [[ "$expect" == *:* ]] && text=${expect#*:}
stage=$1 item=$2; shift 3
results=${RESULTS:-build/test/results}
mkdir -p "$results/$stage"
log="$results/$stage/$item.log"
start=$(date +%s.%N)
"$@" > "$log" 2>&1
rc=$?
secs=$(echo "$(date +%s.%N) - $start" | bc)
caught() {  # the ID, not a longer one it begins (LVS-0001 is not LVS-000), then ':' and the text
  grep -E -- "(^|[^A-Za-z0-9-])$id:" "$log" | grep -qF -- "$id:$text"
}
if { [ $expect_fail = 0 ] && [ $rc = 0 ]; } ||
   { [ $expect_fail = 1 ] && [ $rc != 0 ] && [ $rc -lt 128 ] && caught; }; then
  verdict=PASS
else
  verdict=FAIL
fi
printf '%s %s %s %.2f\n' "$verdict" "$stage" "$item" "$secs" > "$results/$stage/$item.result"
printf '%-4s %-18s %-28s %6.2f s\n' "$verdict" "$stage" "$item" "$secs"
if [ $verdict = FAIL ]; then
  [ $expect_fail = 1 ] && echo "     damage was not caught with $expect (exit $rc)"
  tail -n 15 "$log" | sed 's/^/     /'
fi
exit 0
