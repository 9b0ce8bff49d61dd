#!/usr/bin/env bash
# Prints the per-stage timing table and the final 'N passed, N failed' line; fails if any check failed,
# if make could not run every check, or if no check ran at all.
set -u
results=$1
cat "$results"/*/*.result 2>/dev/null | sort -k2,2 -k3,3 > "$results/all.txt"
echo
echo "stage               checks  failed  total s   max s"
awk '{n[$2]++; t[$2]+=$4; if ($1=="FAIL") f[$2]++; if ($4>m[$2]) m[$2]=$4}
     END {for (s in n) printf "%-18s %7d %7d %8.1f %7.2f\n", s, n[s], f[s], t[s], m[s]}' "$results/all.txt" | sort
grep '^FAIL' "$results/all.txt" | sed 's/^/failed: /'
passed=$(grep -c '^PASS' "$results/all.txt")
failed=$(grep -c '^FAIL' "$results/all.txt")
# A check whose recipe could not run leaves no result: make's own failure counts as one.
if [ -e "$results/make-failed" ]; then
  echo "failed: make: a check or what it needs could not be built (see the log above)"
  failed=$((failed + 1))
fi
# The one list of figures not yet met, at the end of every run.
echo
echo "figures not yet met (NOT_YET_MET.md):"
grep '^|' NOT_YET_MET.md | grep -vE '^\| *figure *\||^\|[-|]+\|$' | sed 's/^/  /'
echo "$passed passed, $failed failed"
[ "$failed" = 0 ] && [ "$passed" -gt 0 ]
