#!/bin/bash
# trim_sar through the kit's stock OpenROAD flow, then each corner timed alone; prints
# route_violations, setup_slack_ns and hold_slack_ns, and exits non-zero when a step fails
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${SIGNOFF_DIR:-$ROOT/build/flow}
WORK=$OUT/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
RESULTS=$WORK/results/ihp-sg13g2/trim_sar/base
LOGS=$WORK/logs/ihp-sg13g2/trim_sar/base

fail() { echo "flow: $*" >&2; exit 1; }

rm -rf "$WORK" "$OUT/sta"
mkdir -p "$WORK" "$OUT/sta"

# the stock flow, on two cores; a calling make's flags (make test runs signoff beside the unit
# tests, -j2) are dropped: the flow's own make breaks under an inherited -j
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
  FLOW_VARIANT=base NUM_CORES=2 finish > "$OUT/flow.log" 2>&1 \
  || { tail -40 "$OUT/flow.log" >&2; fail "the stock flow stopped, see $OUT/flow.log"; }
for f in 6_final.odb 6_final.v 6_final.gds; do
  [ -s "$RESULTS/$f" ] || fail "$RESULTS/$f is missing"
done

# each corner alone: its extraction, then its liberty in a fresh session
for corner in slow fast; do
  case $corner in
    slow) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  spef=$OUT/sta/trim_sar_$corner.spef
  TRIM_CORNER=$corner TRIM_ODB=$RESULTS/6_final.odb TRIM_RCX=$PLATFORM_DIR/rcx_patterns.rules \
  TRIM_SPEF=$spef openroad -no_init -no_splash -exit "$ROOT/flow/rc.tcl" > "$OUT/sta/rc_$corner.log" 2>&1 \
    || { tail -20 "$OUT/sta/rc_$corner.log" >&2; fail "extraction stopped at $corner"; }
  [ -s "$spef" ] || fail "no parasitics at $corner"
  limits=$OUT/sta/limits_$corner.rpt
  TRIM_LIB=$lib TRIM_NETLIST=$RESULTS/6_final.v TRIM_SDC=$ROOT/flow/constraint.sdc \
  TRIM_SPEF=$spef TRIM_LIMITS=$limits sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$OUT/sta/sta_$corner.log" 2>&1 \
    || { tail -20 "$OUT/sta/sta_$corner.log" >&2; fail "timing stopped at $corner"; }
  [ -e "$limits" ] || fail "no slew, load and fanout report at $corner"
  [ ! -s "$limits" ] || { cat "$limits" >&2; fail "slew, load or fanout over its limit at $corner"; }
  grep -E '^corner_(setup|hold)_ns' "$OUT/sta/sta_$corner.log" | sed "s/^/$corner: /" >&2 || true
done

cd "$ROOT"
python3 -m analysis.flow_figures "$LOGS/5_2_route.json" "$OUT/sta/sta_slow.log" "$OUT/sta/sta_fast.log"
