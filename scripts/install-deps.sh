#!/usr/bin/env bash
# Installs what zerooffset-arcdelay builds with, from Debian's packages, where it is missing.
# ngspice 45, Yosys, OpenSTA (sta) and signoff are the machine's own; their absence fails here.
set -euo pipefail
pkgs=(g++ cmake make pkg-config libeigen3-dev libgtest-dev libcli11-dev libfmt-dev
      nlohmann-json3-dev libtomlplusplus-dev tcl-dev coreutils git python3)
missing=()
for p in "${pkgs[@]}"; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || missing+=("$p")
done
if ((${#missing[@]})); then
  echo "install-deps: installing ${missing[*]}"
  SUDO=""
  [ "$(id -u)" -eq 0 ] || SUDO="sudo"
  $SUDO apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq "${missing[@]}"
fi
fail=0
for t in ngspice sta yosys stdbuf; do
  command -v "$t" >/dev/null || { echo "install-deps: $t is not on PATH" >&2; fail=1; }
done
if command -v ngspice >/dev/null && ! ngspice -v 2>/dev/null | grep -q "ngspice-45"; then
  echo "install-deps: ngspice is not ngspice-45: $(ngspice -v 2>/dev/null | grep -m1 ngspice)" >&2
  fail=1
fi
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "install-deps: PDK_ROOT does not hold ihp-sg13g2" >&2; fail=1; }
exit $fail
