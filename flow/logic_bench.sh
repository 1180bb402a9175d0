#!/usr/bin/env bash
# logic_bench.sh: the exhaustive bench of zt_ctrl (rtl/tb_zt_ctrl.sv), with Icarus.
#
#   flow/logic_bench.sh [DIR [NETLIST.v]]
#
# DIR: where to compile and run; default $SIGNOFF_DIR. With NETLIST.v (the flow's gate netlist,
# as flow/run.sh passes it), the bench runs on that netlist and the kit's Verilog models of
# sky130_fd_sc_hd (functional, unit delay) in place of rtl/zt_ctrl.sv.
#
# signoff runs it as a command bench (no corners: the RTL has no supply or temperature).
# Prints the bench's figures as "name = value":
#   vectors  = distinct input vectors applied (512: all of EN, TM1, TM0, HYS1, HYS0, ENOC, RDY,
#              VOK, OCWOKE)
#   failures = vectors whose outputs differ from the mode table in the bench
# Exits non-zero when the compile or the run fails, or the bench's summary line is missing:
# a bench that can't run never prints a figure.
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
dir="${1:-${SIGNOFF_DIR:-}}"
netlist="${2:-}"
if [[ -z "$dir" ]]; then
  echo "logic_bench: no folder given and SIGNOFF_DIR is unset" >&2
  exit 2
fi
mkdir -p "$dir"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic_bench: $tool is not on PATH" >&2; exit 2; }
done

if [[ -z "$netlist" ]]; then
  design=("$root/rtl/zt_ctrl.sv")
  defines=()
else
  [[ -f "$netlist" ]] || { echo "logic_bench: $netlist is missing" >&2; exit 2; }
  models="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  for f in primitives.v sky130_fd_sc_hd.v; do
    [[ -f "$models/$f" ]] || { echo "logic_bench: the kit's $models/$f is missing" >&2; exit 2; }
  done
  design=("$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v")
  defines=(-DFUNCTIONAL "-DUNIT_DELAY=#1")
fi

log="$dir/tb_zt_ctrl.log"
if ! iverilog -g2012 "${defines[@]}" -s tb_zt_ctrl -o "$dir/tb_zt_ctrl.vvp" \
    "$root/rtl/tb_zt_ctrl.sv" "${design[@]}" >"$dir/iverilog.log" 2>&1; then
  cat "$dir/iverilog.log" >&2
  echo "logic_bench: the bench did not compile (see above)" >&2
  exit 1
fi
if ! vvp -n "$dir/tb_zt_ctrl.vvp" >"$log" 2>&1; then
  cat "$log" >&2
  echo "logic_bench: the bench's run failed" >&2
  exit 1
fi
cat "$log"

summary="$(grep -E '^tb_zt_ctrl: done, [0-9]+ vectors, [0-9]+ failures$' "$log" || true)"
if [[ "$(printf '%s\n' "$summary" | grep -c .)" -ne 1 ]]; then
  echo "logic_bench: the bench printed no single summary line (see $log)" >&2
  exit 1
fi
vectors="$(sed -E 's/^tb_zt_ctrl: done, ([0-9]+) vectors, .*/\1/' <<<"$summary")"
failures="$(sed -E 's/.*, ([0-9]+) failures$/\1/' <<<"$summary")"
echo "vectors = $vectors"
echo "failures = $failures"
