#!/usr/bin/env bash
# the sar bench: trim_sar around the model on two parameter sets (tb/sar_tb.sv), then the reset
# test (tb/sar_reset_tb.sv); prints failures and unknown_outputs. Works in $SIGNOFF_DIR, else
# build/sar. A compile or run failure, or a bench without its result line, exits non-zero.
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/sar}"
mkdir -p "$out"
sets=(tests/cases/model_high.params tests/cases/model_low.params)

iverilog -g2012 -o "$out/sar_tb.vvp" rtl/trim_sar.sv model/jamix_rx.sv tb/rf_tone.sv \
  tb/gain_meter.sv tb/sar_tb.sv
iverilog -g2012 -o "$out/sar_reset_tb.vvp" rtl/trim_sar.sv tb/sar_reset_tb.sv

# the two parameter sets side by side, then the reset test
pids=()
for p in "${sets[@]}"; do
  vvp -n "$out/sar_tb.vvp" "+jamix_params=$p" > "$out/sar_tb_$(basename "$p" .params).log" 2>&1 &
  pids+=($!)
done
rc=0
for pid in "${pids[@]}"; do wait "$pid" || rc=1; done
vvp -n "$out/sar_reset_tb.vvp" > "$out/sar_reset_tb.log" 2>&1 || rc=1

# one result line a log, or the bench did not run
result() {
  local n
  n=$(grep -c "^$2 = [0-9][0-9]*$" "$1" || true)
  if [ "$n" != 1 ]; then
    echo "sar: $1 has $n lines '$2 = N', not one" >&2
    return 1
  fi
  sed -n "s/^$2 = \([0-9][0-9]*\)$/\1/p" "$1"
}

failures=0
codes=()
for p in "${sets[@]}"; do
  log="$out/sar_tb_$(basename "$p" .params).log"
  grep -E '^(FAIL|sar_tb:)' "$log" || true
  n=$(result "$log" failures) || rc=1
  failures=$((failures + ${n:-0}))
  codes+=("$(sed -n 's/^right_code \([0-9][0-9]*\)$/\1/p' "$log")")
done
grep '^unknown:' "$out/sar_reset_tb.log" || true
unknown=$(result "$out/sar_reset_tb.log" unknown_outputs) || rc=1

# the cases must see two different right codes
if [ -z "${codes[0]}" ] || [ "${codes[0]}" = "${codes[1]}" ]; then
  echo "sar: the parameter sets give right codes '${codes[0]}' and '${codes[1]}', not two different codes" >&2
  rc=1
fi

if [ "$rc" != 0 ]; then
  echo "sar: a bench failed to compile, run or report (logs in $out)" >&2
  exit 1
fi
echo "failures = $failures"
echo "unknown_outputs = $unknown"
