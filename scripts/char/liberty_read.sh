#!/usr/bin/env bash
# OpenSTA reads a Liberty file without a warning or an error, and finds exactly the library's cells.
# usage: liberty_read.sh LIB.lib "CELL..."
set -u
lib=$1 cells=$2
out=$(LIB=$lib sta -no_init -no_splash -exit "$(dirname "$0")/../sta/read_liberty.tcl" 2>&1)
echo "$out" | grep -v '^CELL '
if echo "$out" | grep -qiE 'warning|error'; then
  echo "LIB-0010: OpenSTA reports problems reading $lib"; exit 1
fi
have=$(echo "$out" | sed -n 's/^CELL //p' | sort)
want=$(tr ' ' '\n' <<< "$cells" | sed '/^$/d' | sort)
if [ "$have" != "$want" ]; then
  echo "LIB-0011: the cells of $lib differ from the library's:"; diff <(echo "$want") <(echo "$have"); exit 1
fi
echo "$lib: read by OpenSTA without warnings; $(echo "$have" | wc -l) cells, the library's"
