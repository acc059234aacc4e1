#!/usr/bin/env bash
# ============================================================================
# run_flow.sh           dhp_logic through Yosys and OpenROAD on sky130hd
# ============================================================================
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}"
work="${work:-$root/build/flow}"

for variable in FLOW_HOME PDK_ROOT; do
  [ -n "${!variable:-}" ] || { echo "run_flow: $variable is not set" >&2; exit 1; }
done

# Fresh run folder
rm -rf "$work"
mkdir -p "$work"

# The flow runs on one thread, because the benches share the machine.
export DHP_ROOT="$root"
export NUM_CORES=1
flow_make=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

started=$(date +%s)
if ! "${flow_make[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "run_flow: the OpenROAD flow failed, log in $work/flow.log" >&2
  exit 1
fi

# Routed slack at each corner, with the Liberty files that config.mk names
config_value() {
  make -s --no-print-directory -f "$root/flow/config.mk" \
       -f <(printf 'show:\n\t@echo $(%s)\n' "$1") show
}
results="$work/results/sky130hd/dhp_logic/base"
for corner in slow fast; do
  libraries="$(config_value "${corner^^}_LIB_FILES")"
  if ! RESULTS_DIR="$results" SDC_FILE="$root/flow/dhp_logic.sdc" \
       TIMING_CORNER="$corner" TIMING_LIB_FILES="$libraries" \
       openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log"
    echo "run_flow: the timing script failed at $corner, log in $work/timing_$corner.log" >&2
    exit 1
  fi
done
echo "flow wall time: $(( $(date +%s) - started )) s"

python3 "$root/flow/flow_figures.py" "$work"
