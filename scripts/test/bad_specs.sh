#!/usr/bin/env bash
# Every spec under tests/cases/bad/ must be refused: non-zero exit, exactly one error line that names
# the file and the line of its '# expect: ID LINE' header and the ID, and no output written at all.
set -u
tool=$1 kit=$2 work=$3
rm -rf "$work"; mkdir -p "$work"
failed=0 count=0
for spec in tests/cases/bad/*.cells; do
  count=$((count + 1))
  read -r _ _ id line < <(grep -m1 '^# expect:' "$spec")
  out="$work/$(basename "$spec" .cells)"
  "$tool" generate --spec "$spec" --kit-functions "$kit" --out "$out" > "$out.stdout" 2> "$out.stderr"
  rc=$?
  msg=$(cat "$out.stderr")
  problem=""
  [ $rc != 0 ] || problem="exit code 0"
  [ "$(wc -l < "$out.stderr")" = 1 ] || problem="$problem; not exactly one error line"
  [[ "$msg" == *"$spec:$line:"*"$id:"* ]] || problem="$problem; error does not name $spec:$line and $id"
  [ ! -e "$out" ] || problem="$problem; output written to $out"
  if [ -n "$problem" ]; then
    echo "FAIL $spec:${problem#; }"; echo "     $msg"; failed=$((failed + 1))
  else
    echo "ok   $spec: $msg"
  fi
done
[ $count -ge 9 ] || { echo "only $count bad specs found"; exit 1; }
exit $failed
