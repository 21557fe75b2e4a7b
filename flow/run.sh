#!/usr/bin/env bash
# wake_seq through the stock ORFS flow on ihp-sg13g2, then timed at the slow and the fast corner
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
threads=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold ORFS"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# ORFS follows no change of the configuration, so every run starts empty.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs=(make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
  NUM_CORES=$threads OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")

# Synthesis to the final database and its extracted parasitics
start=$(date +%s)
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the ORFS flow failed (build/flow/flow.log)"
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2

results=$work/results/ihp-sg13g2/wake_seq/base
reports=$work/reports/ihp-sg13g2/wake_seq/base
logs=$work/logs/ihp-sg13g2/wake_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [[ -s "$file" ]] || fail "$file is missing"
done

# One corner loaded at a time
timing=()
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  libs=$("${orfs[@]}" "print-$variable" | sed -n "s/^$variable: //p") || fail "ORFS gives no $variable"
  [[ -n "$libs" ]] || fail "ORFS gives no $variable"
  for lib in $libs; do
    [[ -f "$lib" ]] || fail "$lib is missing"
  done
  log=$work/timing_$corner.log
  if ! FLOW_CORNER=$corner FLOW_LIB=$libs FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
    FLOW_SDC=$root/flow/wake_seq.sdc openroad -exit -no_init -threads $threads "$root/flow/timing.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at corner $corner failed (build/flow/timing_$corner.log)"
  fi
  timing+=("$corner=$log")
done

python3 "$root/tools/flow_figures.py" --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --antenna "$reports/drt_antennas.log" "${timing[@]}"
