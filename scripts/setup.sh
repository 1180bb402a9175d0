#!/usr/bin/env bash
# zinc-trip: set-up on a fresh machine of this kind. Installs the Debian packages the project
# uses directly (Tcl, make, patch), checks the machine's EDA tools and the sign-off command
# (xschem, ngspice, Magic for the drawn core; not packages: a missing one stops here), and makes
# the folder xschem needs in HOME.
set -euo pipefail
if command -v apt-get >/dev/null 2>&1; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get install -y --no-install-recommends tcl8.6 make patch >/dev/null \
    || { apt-get update >/dev/null && apt-get install -y --no-install-recommends tcl8.6 make patch >/dev/null; }
fi
for tool in tclsh make patch xschem ngspice magic signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: required tool '$tool' is not on PATH"; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A"; exit 1; }
mkdir -p "${HOME:?HOME is not set}/.xschem"
echo "setup: ready"
