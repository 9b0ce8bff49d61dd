#!/usr/bin/env bash
# Installs what the build needs from Debian's packages, only where missing, and checks that the EDA
# tools the machine ships are on PATH. Idempotent: a second run installs nothing.
set -euo pipefail
packages=(cmake g++ make python3 libboost-program-options-dev libboost-graph-dev nlohmann-json3-dev
          libeigen3-dev catch2)
missing=()
for p in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || missing+=("$p")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "deps: installing ${missing[*]}"
  SUDO=""; [ "$(id -u)" -eq 0 ] || SUDO=sudo
  $SUDO apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq "${missing[@]}"
fi
for tool in ngspice iverilog vvp sta; do
  command -v "$tool" >/dev/null || { echo "deps: DEP-0001: required tool '$tool' is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] ||
  { echo "deps: DEP-0002: the IHP SG13G2 kit is not at \$PDK_ROOT/ihp-sg13g2 (PDK_ROOT='${PDK_ROOT:-}')" >&2; exit 1; }
