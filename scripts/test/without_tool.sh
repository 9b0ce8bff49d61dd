#!/usr/bin/env bash
# Runs COMMAND with TOOL taken off PATH and nothing else changed: the directory that holds TOOL is
# replaced on PATH by a copy of its links without TOOL. For the cases in which a tool is missing.
# usage: without_tool.sh TOOL WORK -- COMMAND...
set -eu
tool=$1 work=$(realpath -m "$2"); shift 3  # absolute: a command may change its directory
path=$(command -v "$tool") || { echo "TST-0042: $tool is not on PATH to begin with: nothing would be taken away"; exit 3; }
dir=$(dirname "$path")
rm -rf "$work" && mkdir -p "$work/bin"
for f in "$dir"/*; do
  [ "$(basename "$f")" = "$tool" ] || ln -s "$f" "$work/bin/"
done
new=""
IFS=: read -ra parts <<< "$PATH"
for p in "${parts[@]}"; do
  [ "$p" = "$dir" ] && p=$work/bin
  new=${new:+$new:}$p
done
PATH=$new command -v "$tool" > /dev/null && { echo "TST-0042: $tool is still on PATH"; exit 3; }
PATH=$new exec "$@"
