#!/usr/bin/env bash
# The same sources must give byte-identical views: generate the library again in one run (and the
# laid-out cells' geometry again), and compare it with the per-cell build of `make`, file by file in
# both directions.
# usage: [RESIZE=cells/resize.json] determinism.sh TOOL KIT_FUNCTIONS WORK PER_CELL_DIR "LAYOUT CELLS" SPEC...
# TST-0030: a file differs; TST-0031: a file on one side only; TST-0032: nothing to compare.
set -u
tool=$1 kit=$2 work=$3 per_cell=$4 layout_cells=$5; shift 5
specs="$(printf -- '--spec %s ' "$@")${RESIZE:+ --resize $RESIZE}"
rm -rf "$work"
"$tool" generate $specs --kit-functions "$kit" --out "$work/a" || { echo "TST-0033: the whole-library run failed"; exit 1; }
# Cells in parallel, as `make` builds them.
printf '%s\n' $layout_cells | xargs -r -P "$(nproc)" -I{} \
  "$tool" generate $specs --kit-functions "$kit" --cell {} --layout --out "$work/a" ||
  { echo "TST-0033: a per-cell layout run failed"; exit 1; }
count=0 bad=0
for f in $(cd "$work/a" && find . -type f | sort); do
  if [ ! -e "$per_cell/$f" ]; then
    echo "TST-0031: $f is in the whole-library run only"; bad=1
  elif ! cmp -s "$work/a/$f" "$per_cell/$f"; then
    echo "TST-0030: $f differs between the whole-library run and the per-cell build"; bad=1
  fi
  count=$((count + 1))
done
# The per-cell build's views (not its logs, extractions or timings) must all have been made again: every
# cell's netlists and models, and the laid-out cells' geometry and LEF macro.
for f in $(cd "$per_cell" && find . -type f \( -name '*.cdl' -o -name '*.v' -o -name '*.truth' -o -name '*.sizing' \) | sort) \
         $(for c in $layout_cells; do echo "./$c/$c.geom.json ./$c/$c.lef"; done); do
  [ -e "$work/a/$f" ] || { echo "TST-0031: $f is in the per-cell build only"; bad=1; }
done
[ $count -gt 0 ] || { echo "TST-0032: the whole-library run wrote nothing to compare"; exit 1; }
[ $bad = 0 ] || exit 1
echo "$count files identical in a whole-library run and the per-cell build"
