#!/usr/bin/env bash
# zinc-trip: set-up on a fresh machine of this kind. Installs the Debian packages the project
# uses directly (Tcl with tcllib, make, patch, time for the flow's peak memory, and gnuplot without
# X for the datasheet's plots), checks the machine's EDA tools and the sign-off command (xschem,
# ngspice, Magic, Icarus Verilog, Yosys, OpenROAD with its flow scripts, netgen; not packages: a
# missing one stops here), and makes the folder xschem needs in HOME.
set -euo pipefail
packages="tcl8.6 tcllib make patch time gnuplot-nox"
if command -v apt-get >/dev/null 2>&1; then
  export DEBIAN_FRONTEND=noninteractive
  # shellcheck disable=SC2086
  apt-get install -y --no-install-recommends $packages >/dev/null \
    || { apt-get update >/dev/null && apt-get install -y --no-install-recommends $packages >/dev/null; }
fi
for tool in tclsh make patch gnuplot xschem ngspice magic iverilog vvp yosys openroad netgen signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: required tool '$tool' is not on PATH"; exit 1; }
done
[ -x /usr/bin/time ] || { echo "setup: /usr/bin/time is missing"; exit 1; }
echo 'package require json' | tclsh >/dev/null 2>&1 || { echo "setup: tclsh has no json package (tcllib)"; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A"; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
mkdir -p "${HOME:?HOME is not set}/.xschem"
echo "setup: ready"
