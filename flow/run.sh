#!/usr/bin/env bash
# run.sh: zt_ctrl from RTL to GDS on sky130hd (OpenROAD-flow-scripts), then its own checks.
#
#   flow/run.sh [WORK [SPICE]]
#
# WORK: the work folder, outside the sources (build/flow from make; default $SIGNOFF_DIR, as
# signoff runs it). The flow runs in WORK/orfs and the checks in WORK/checks, both emptied
# first so that nothing of an earlier run is read. The flow's netlist as SPICE of kit cells goes
# to WORK/zt_ctrl.spice and, when SPICE is given (make: spice/zt_ctrl.spice), is copied there.
#
# Steps, each stopping the script when it fails:
#   1. the flow, make finish: synthesis, floorplan, placement, CTS, routing, GDS. The design has
#      no clock (flow/constraint.sdc times it against a virtual clock): CTS finds no clock net,
#      warns (CTS-0083) and passes the design on, so no step is skipped.
#   2. flow/v2spice.tcl: 6_final.v to SPICE of kit cells.
#   3. flow/sta.tcl: worst setup and hold slack at the slow and the fast corner, one at a time.
#   4. the detailed router's DRC count (its metrics, checked against its report).
#   5. flow/magic.tcl: Magic extracts 6_final.gds for LVS and counts DRC errors with its full
#      rules. The flow's own `make lvs` fails as installed, so LVS is run here:
#   6. flow/lvs.tcl: netgen matches that extraction against the SPICE of step 2.
#   7. flow/logic_bench.sh: the exhaustive bench on the gate netlist and the kit's Verilog.
# Then prints the figures as "name = value"; a figure that was not read stops the script before
# any is printed.
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"

fail() { echo "run.sh: $*" >&2; exit 1; }

work="${1:-${SIGNOFF_DIR:-}}"
copy="${2:-}"
[[ -n "$work" ]] || { echo "run.sh: no work folder given and SIGNOFF_DIR is unset" >&2; exit 2; }
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the flow's Makefile"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad magic netgen iverilog vvp tclsh; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done
echo 'package require json' | tclsh >/dev/null 2>&1 || fail "Tcl's json package (tcllib) is missing"

mkdir -p "$work"
work="$(cd "$work" && pwd)"
orfs="$work/orfs"
checks="$work/checks"
rm -rf "$orfs" "$checks" "$work/zt_ctrl.spice"
mkdir -p "$orfs" "$checks/magic" "$checks/lvs" "$checks/gl"

lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export SLOW_LIB_FILES="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
export FAST_LIB_FILES="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
kit_spice="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
results="$orfs/results/sky130hd/zt_ctrl/base"
logs="$orfs/logs/sky130hd/zt_ctrl/base"
reports="$orfs/reports/sky130hd/zt_ctrl/base"

# ---- 1. the flow: its run time and the peak memory of its largest process
echo "run.sh: flow in $orfs (log: flow.log)"
start=$SECONDS
timer=()
[[ -x /usr/bin/time ]] && timer=(/usr/bin/time -f '%M' -o "$work/flow.mem")
if ! (cd "$orfs" && "${timer[@]}" make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" finish) >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed (see $work/flow.log)"
fi
flow_s=$((SECONDS - start))
for f in 6_final.v 6_final.gds 6_final.odb 6_final.sdc 6_final.spef; do
  [[ -s "$results/$f" ]] || fail "the flow wrote no $f"
done

# ---- 2. the gate netlist as SPICE of kit cells
tclsh "$here/v2spice.tcl" "$results/6_final.v" "$kit_spice" "$work/zt_ctrl.spice" \
  || fail "v2spice failed"
cells=$(grep -c '^X' "$work/zt_ctrl.spice") || fail "no cell in $work/zt_ctrl.spice"

# ---- 3. timing at each corner
RESULTS="$results" openroad -no_init -exit "$here/sta.tcl" >"$checks/sta.log" 2>&1 \
  || { cat "$checks/sta.log" >&2; fail "timing failed (see $checks/sta.log)"; }

# ---- 4. the detailed router's DRC count
route_drc=$(tclsh "$here/metric.tcl" "$logs/5_2_route.json" detailedroute__route__drc_errors) \
  || fail "the router's DRC count was not read"
[[ -f "$reports/5_route_drc.rpt" ]] || fail "the router's DRC report is missing"
rpt_drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[[ "$rpt_drc" -eq "${route_drc%.*}" ]] \
  || fail "the router's metrics say $route_drc DRC errors and its report lists $rpt_drc"

# ---- 5. Magic: extraction and DRC of the GDS
(cd "$checks/magic" && GDS="$results/6_final.gds" magic -dnull -noconsole \
   -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$here/magic.tcl" \
   </dev/null >magic.log 2>&1) || fail "Magic failed (see $checks/magic/magic.log)"
grep -q '^zt_ctrl: magic done$' "$checks/magic/magic.log" \
  || { tail -n 20 "$checks/magic/magic.log" >&2; fail "Magic stopped early (see $checks/magic/magic.log)"; }
[[ -s "$checks/magic/zt_ctrl.layout.spice" ]] || fail "Magic wrote no extraction"

# ---- 6. LVS: the extraction against the SPICE of step 2
(cd "$checks/lvs" && LAYOUT="$checks/magic/zt_ctrl.layout.spice" SCHEMATIC="$work/zt_ctrl.spice" \
   netgen -batch source "$here/lvs.tcl" </dev/null >netgen.log 2>&1) \
  || fail "netgen failed (see $checks/lvs/netgen.log)"
tclsh "$here/lvs_count.tcl" "$checks/lvs/lvs.json" "$checks/lvs/lvs.out" >"$checks/lvs/count.log" \
  || fail "the LVS result was not read (see $checks/lvs/lvs.out)"

# ---- 7. the exhaustive bench on the gate netlist
"$here/logic_bench.sh" "$checks/gl" "$results/6_final.v" >"$checks/gl/bench.log" 2>&1 \
  || { cat "$checks/gl/bench.log" >&2; fail "the gate-level bench failed"; }

# ---- figures: every one read, or none printed
declare -A fig
read_figures() {  # FILE: its "FIGURE name = value" lines
  local name value
  while read -r _ name _ value; do fig[$name]=$value; done < <(grep -E '^FIGURE [a-z_]+ = ' "$1")
}
read_figures "$checks/sta.log"
read_figures "$checks/magic/magic.log"
read_figures "$checks/lvs/count.log"
fig[gl_vectors]=$(sed -n 's/^vectors = //p' "$checks/gl/bench.log")
fig[gl_failures]=$(sed -n 's/^failures = //p' "$checks/gl/bench.log")
fig[route_drc]=${route_drc%.*}
fig[cells]=$cells
worst() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", (a < b ? a : b) }'; }
for n in setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns; do
  [[ -n "${fig[$n]:-}" ]] || fail "no figure $n (see $checks/sta.log)"
done
fig[setup_slack_ns]=$(worst "${fig[setup_slack_slow_ns]}" "${fig[setup_slack_fast_ns]}")
fig[hold_slack_ns]=$(worst "${fig[hold_slack_slow_ns]}" "${fig[hold_slack_fast_ns]}")

order=(setup_slack_ns hold_slack_ns setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns
       hold_slack_fast_ns unconstrained route_drc magic_drc lvs_mismatches cells gl_vectors gl_failures)
for n in "${order[@]}"; do
  v="${fig[$n]:-}"
  [[ "$v" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "figure $n was not read (got '$v')"
done

if [[ -n "$copy" ]]; then
  cp "$work/zt_ctrl.spice" "$copy" || fail "cannot write $copy"
  echo "run.sh: wrote $copy"
fi
grep '^MAGIC-DRC' "$checks/magic/magic.log" || true
for n in "${order[@]}"; do echo "$n = ${fig[$n]}"; done
echo "flow_s = $flow_s"
if [[ -s "$work/flow.mem" ]]; then
  echo "flow_peak_mb = $(awk '{ printf "%.0f", $1 / 1024 }' "$work/flow.mem")"
else
  echo "run.sh: /usr/bin/time is missing, so the flow's peak memory was not measured" >&2
fi
