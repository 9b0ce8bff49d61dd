#!/usr/bin/env bash
# The same sources must give byte-identical views: generate the library twice in one run each, and
# compare both with the per-cell build of `make` (one tool run per cell).
set -eu
tool=$1 kit=$2 work=$3 per_cell=$4; shift 4
rm -rf "$work"
for run in a b; do
  "$tool" generate $(printf -- '--spec %s ' "$@") --kit-functions "$kit" --out "$work/$run"
done
diff -r "$work/a" "$work/b"
diff -r "$work/a" "$per_cell"
echo "$(find "$work/a" -type f | wc -l) files identical over two runs"
