#!/usr/bin/env bash
# The same sources must give byte-identical views: generate the library again in one run (and the
# laid-out cells' geometry again), and compare it with the per-cell build of `make`.
# usage: [RESIZE=cells/resize.json] determinism.sh TOOL KIT_FUNCTIONS WORK PER_CELL_DIR "LAYOUT CELLS" SPEC...
set -eu
tool=$1 kit=$2 work=$3 per_cell=$4 layout_cells=$5; shift 5
specs="$(printf -- '--spec %s ' "$@")${RESIZE:+ --resize $RESIZE}"
rm -rf "$work"
"$tool" generate $specs --kit-functions "$kit" --out "$work/a"
# Cells in parallel, as `make` builds them.
printf '%s\n' $layout_cells | xargs -r -P "$(nproc)" -I{} \
  "$tool" generate $specs --kit-functions "$kit" --cell {} --layout --out "$work/a"
count=0
for f in $(cd "$work/a" && find . -type f | sort); do
  cmp "$work/a/$f" "$per_cell/$f"
  count=$((count + 1))
done
echo "$count files identical in a whole-library run and the per-cell build"
