#!/usr/bin/env bash
# Sequencer smoke tests, RTL and gate level
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"

: "${PDK_ROOT:?PDK_ROOT must point at the process kit}"
export PDK_ROOT
export TMPDIR=/tmp

cell_models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
work="$(mktemp -d /tmp/sequencer_smoke.XXXXXX)"
trap 'rm -rf "$work"' EXIT

for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "run_sequencer_smoke: $tool not found" >&2; exit 1; }
done
for model in primitives.v sky130_fd_sc_hd.v; do
  [[ -r "$cell_models/$model" ]] || { echo "run_sequencer_smoke: missing $cell_models/$model" >&2; exit 1; }
done

failures=0
passed_total=0
failed_total=0

# Run one compiled testbench and keep its log
run_bench() {
  local name="$1"
  shift
  echo "== $name"
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "$@"; then
    echo "run_sequencer_smoke: $name did not compile" >&2
    failures=$((failures + 1))
    failed_total=$((failed_total + 1))
    return
  fi
  local status=0
  vvp -n "$work/$name.vvp" | tee "$work/$name.log" || status=$?

  # A run that never reached its summary line counts as a failure
  local summary
  summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$name.log" || true)"
  if [[ -z "$summary" ]]; then
    echo "run_sequencer_smoke: $name ended without a summary" >&2
    failures=$((failures + 1))
    failed_total=$((failed_total + 1))
    return
  fi
  passed_total=$((passed_total + ${summary%% passed*}))
  failed_total=$((failed_total + $(sed -E 's/.*, ([0-9]+) failed/\1/' <<<"$summary")))
  if ((status != 0)) || [[ "$summary" != *", 0 failed" ]]; then
    failures=$((failures + 1))
  fi
}

# RTL at the default parameters and at short counts
run_bench rtl_default tests/sequencer_smoke.sv rtl/sequencer.sv
run_bench rtl_short \
  -P sequencer_smoke.SETTLE_CYCLES=1 -P sequencer_smoke.READY_CYCLES=1 \
  tests/sequencer_smoke.sv rtl/sequencer.sv

# Gate level on a fresh netlist
echo "== synthesis"
if yosys -q -c scripts/synth_sequencer.tcl >"$work/synth.log" 2>&1; then
  run_bench gate_level -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 \
    "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" \
    tests/sequencer_smoke.sv build/sequencer/sequencer.v
else
  cat "$work/synth.log" >&2
  echo "run_sequencer_smoke: synthesis failed" >&2
  failures=$((failures + 1))
  failed_total=$((failed_total + 1))
fi

echo "run_sequencer_smoke: $failures run(s) failed"
echo "sequencer: $passed_total passed, $failed_total failed"
((failures == 0))
