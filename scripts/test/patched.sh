#!/usr/bin/env bash
# A copy of the tree's scripts with one deliberate test bug (tests/patches/NAME.patch) applied, for a
# damage case that plants a fault in a program rather than in its input. The product is never patched.
# usage: patched.sh PATCH DEST   (DEST/scripts is the patched copy)
# TST-0040 when the patch does not apply cleanly: a damage case whose fault was not planted proves nothing.
set -u
patch=$1 dest=$2
head -n 3 "$patch" | grep -qi 'deliberate test bug' ||
  { echo "TST-0041: $patch does not say in its first lines that it is a deliberate test bug"; exit 1; }
rm -rf "$dest" && mkdir -p "$dest" && cp -r scripts "$dest/"
# patch(1), not git apply: DEST lies inside this repository, where git apply would resolve the paths
# against the repository's top.
(cd "$dest" && patch -p1 --batch --forward --dry-run -r - < "$OLDPWD/$patch" > /dev/null &&
  patch -p1 --batch --forward --quiet -r - < "$OLDPWD/$patch") ||
  { echo "TST-0040: $patch does not apply to scripts/"; exit 1; }
