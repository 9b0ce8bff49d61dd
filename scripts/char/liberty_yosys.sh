#!/usr/bin/env bash
# Yosys reads a Liberty file (read_liberty -lib) and ABC maps a small design with it beside the kit's
# Liberty of the same corner (abc -liberty KIT -liberty LIB) without a warning, and the mapped design uses
# a cell of LIB. Yosys keeps ABC's merged libraries in a cache under TMPDIR, which would hide the
# messages of reading them again: each run gets a fresh TMPDIR.
# usage: liberty_yosys.sh LIB.lib KIT.lib DESIGN.v WORKDIR
# A run that could not check fails with its own ID: LIB-0016 (LIB missing or empty), LIB-0022 (the kit's
# file or the design missing), LIB-0021 (no Yosys), LIB-0020 (Yosys's Liberty reader refuses LIB).
set -u
lib=$1 kit=$2 design=$3 work=$4
[ -s "$lib" ] || { echo "LIB-0016: no Liberty file $lib (missing or empty)"; exit 1; }
for f in "$kit" "$design"; do
  [ -s "$f" ] || { echo "LIB-0022: no $f (missing or empty)"; exit 1; }
done
command -v yosys > /dev/null || { echo "LIB-0021: Yosys (yosys) is not on PATH"; exit 1; }
rm -rf "$work" && mkdir -p "$work/tmp"
# Read alone first: a file Yosys cannot parse is not a mapping problem.
if ! yosys -p "read_liberty -lib $lib" > "$work/read.log" 2>&1; then
  grep -A1 '^ERROR' "$work/read.log"
  echo "LIB-0020: Yosys cannot read $lib; see $work/read.log"; exit 1
fi
top=$(sed -n 's/^module \([A-Za-z0-9_]*\).*/\1/p' "$design" | head -1)
TMPDIR=$(realpath "$work/tmp") yosys -p "read_liberty -lib $lib; read_verilog $design; synth -top $top; \
  abc -liberty $kit -liberty $lib; stat" > "$work/yosys.log" 2>&1
rc=$?
# ABC's own remark on the combinational netlist it is given concerns the design, not the libraries.
warnings=$(grep -i 'warning' "$work/yosys.log" | grep -v 'The network is combinational')
if [ $rc != 0 ] || [ -n "$warnings" ]; then
  echo "$warnings"; tail -n 5 "$work/yosys.log"
  echo "LIB-0012: Yosys or ABC reports problems with $lib (exit $rc); see $work/yosys.log"; exit 1
fi
used=$(sed -n 's/^ *[0-9]\+ *\(fsg_[A-Za-z0-9_]*\)$/\1/p' "$work/yosys.log" | sort -u)
if [ -z "$used" ]; then
  echo "LIB-0013: ABC mapped $design without a cell of $lib; see $work/yosys.log"; exit 1
fi
echo "$lib: read by Yosys and mapped by ABC beside $(basename "$kit") without warnings; the design uses $used"
