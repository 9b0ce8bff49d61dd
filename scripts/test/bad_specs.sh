#!/usr/bin/env bash
# Every spec under CASES_DIR must be refused: non-zero exit, exactly one error line that names the file
# and the line of its '# expect: ID LINE' header and the ID, and no output written at all. The same file
# without that line must then be accepted, so that a case with several families proves that the one
# named, and only it, is refused.
# usage: bad_specs.sh TOOL KIT_FUNCTIONS CASES_DIR WORK
# TST-0070: no spec in CASES_DIR; TST-0071: a spec without a well-formed '# expect: ID LINE' header;
# TST-0072: a bad spec accepted; TST-0073: refused, but not with one error line naming FILE:LINE and ID;
# TST-0074: output written although refused; TST-0075: the spec without its bad line refused as well.
set -u
tool=$1 kit=$2 cases=$3 work=$4
rm -rf "$work"; mkdir -p "$work"
failed=0 count=0
for spec in "$cases"/*.cells; do
  [ -e "$spec" ] || continue
  count=$((count + 1))
  name=$(basename "$spec" .cells)
  header=$(grep -m1 '^# expect:' "$spec")
  if ! [[ "$header" =~ ^#\ expect:\ ([A-Z]{3}-[0-9]{4})\ ([1-9][0-9]*)$ ]]; then
    echo "TST-0071: $spec: no '# expect: ID LINE' header (got '$header')"; failed=$((failed + 1)); continue
  fi
  id=${BASH_REMATCH[1]} line=${BASH_REMATCH[2]}
  out="$work/$name"
  "$tool" generate --spec "$spec" --kit-functions "$kit" --out "$out" > "$out.stdout" 2> "$out.stderr"
  rc=$?
  msg=$(cat "$out.stderr")
  problems=()
  [ $rc != 0 ] || problems+=("TST-0072: $spec: accepted (exit code 0)")
  [ $rc = 0 ] || { [ "$(wc -l < "$out.stderr")" = 1 ] && [[ "$msg" == *"$spec:$line:"*"$id:"* ]]; } ||
    problems+=("TST-0073: $spec: refused, but not with one error line naming $spec:$line and $id")
  [ ! -e "$out" ] || problems+=("TST-0074: $spec: output written to $out")
  # The rest of the file: every other family must pass, or the case does not isolate the one named.
  sed "${line}d" "$spec" > "$out.rest.cells"
  "$tool" generate --spec "$out.rest.cells" --kit-functions "$kit" --out "$out.rest" > "$out.rest.log" 2>&1 ||
    problems+=("TST-0075: $spec without line $line is refused as well: $(tail -n 1 "$out.rest.log")")
  if [ ${#problems[@]} -gt 0 ]; then
    printf '%s\n' "${problems[@]}"; echo "     the tool said: $msg"; failed=$((failed + 1))
  else
    echo "ok   $spec: $msg"
  fi
done
[ $count -gt 0 ] || { echo "TST-0070: no spec (*.cells) in $cases: nothing was checked"; exit 1; }
[ $failed = 0 ] || { echo "$failed of $count bad specs not refused as their headers expect"; exit 1; }
echo "$count bad specs refused, each at its line with its ID; each accepted without that line"
