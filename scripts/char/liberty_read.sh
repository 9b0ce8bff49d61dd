#!/usr/bin/env bash
# OpenSTA reads a Liberty file without a warning or an error, and finds exactly the library's cells.
# usage: liberty_read.sh LIB.lib "CELL..."
# LIB-0016 when the file is missing or empty, LIB-0017 when no cell is given to look for, LIB-0021 when
# OpenSTA is not there (each a check that could not run); LIB-0010 when OpenSTA does not read the file
# cleanly, LIB-0011 when its cells are not the library's.
set -u
lib=$1 cells=$2
[ -s "$lib" ] || { echo "LIB-0016: no Liberty file $lib (missing or empty)"; exit 1; }
want=$(tr ' ' '\n' <<< "$cells" | sed '/^$/d' | sort)
[ -n "$want" ] || { echo "LIB-0017: no cells given to find in $lib"; exit 1; }
command -v sta > /dev/null || { echo "LIB-0021: OpenSTA (sta) is not on PATH"; exit 1; }
out=$(LIB=$lib sta -no_init -no_splash -exit "$(dirname "$0")/../sta/read_liberty.tcl" 2>&1 < /dev/null)
rc=$?
echo "$out" | grep -v '^CELL '
if [ $rc != 0 ] || echo "$out" | grep -qiE 'warning|error'; then
  echo "LIB-0010: OpenSTA reports problems reading $lib (exit $rc)"; exit 1
fi
have=$(echo "$out" | sed -n 's/^CELL //p' | sort)
if [ "$have" != "$want" ]; then
  echo "LIB-0011: the cells of $lib differ from the library's:"; diff <(echo "$want") <(echo "$have"); exit 1
fi
echo "$lib: read by OpenSTA without warnings; $(echo "$have" | wc -l) cells, the library's"
