#!/usr/bin/env bash
# A committed file must equal its regenerated copy byte for byte.
# usage: same.sh COMMITTED REGENERATED
# TST-0011 when either is missing or empty (nothing compared is no proof), TST-0010 when they differ
# (the differences follow).
set -u
for f in "$1" "$2"; do
  [ -s "$f" ] || { echo "TST-0011: $f is missing or empty"; exit 1; }
done
if ! diff -u "$1" "$2"; then
  echo "TST-0010: $2 differs from the committed $1"; exit 1
fi
echo "$1: equal to the regenerated copy ($(wc -l < "$1") lines)"
