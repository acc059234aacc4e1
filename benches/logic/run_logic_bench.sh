#!/usr/bin/env bash
# ============================================================================
# run_logic_bench.sh    compiles and runs the Icarus bench of dhp_logic
# ============================================================================
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic_bench}"
mkdir -p "$work"

model="$root/rtl/dhp_channel_model.sv"

iverilog -g2012 -Wall -o "$work/dhp_logic_tb.vvp" -s dhp_logic_tb \
  "$root/rtl/dhp_settle_pkg.sv" "$root/rtl/dhp_seq.sv" "$root/rtl/dhp_decision.sv" "$root/rtl/dhp_logic.sv" \
  "$model" "$root/benches/logic/dhp_logic_tb.sv" > "$work/compile.log" 2>&1 || {
  cat "$work/compile.log"
  echo "run_logic_bench: compilation failed" >&2
  exit 1
}

vvp -n "$work/dhp_logic_tb.vvp" > "$work/bench.log" 2>&1 || {
  cat "$work/bench.log"
  echo "run_logic_bench: the bench did not run to its end" >&2
  exit 1
}
cat "$work/bench.log"

# A bench that stopped early prints no failure count
grep -q '^failures = [0-9]\+$' "$work/bench.log" || {
  echo "run_logic_bench: the bench printed no failure count" >&2
  exit 1
}
