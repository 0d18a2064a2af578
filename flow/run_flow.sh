#!/usr/bin/env bash
# flow bench: wake_ctrl through the stock ORFS flow on ihp-sg13g2, then slack and violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work="$root/build/flow"
threads=${FLOW_THREADS:-1}

rm -rf "$work"
mkdir -p "$work"
export WAKE_CTRL_ROOT="$root"
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/wake_ctrl.mk" WORK_HOME="$work" NUM_CORES="$threads")

# synthesis to routed GDS, then the kit's DRC deck on it
start=$(date +%s)
for target in finish drc; do
  if ! "${orfs[@]}" "$target" > "$work/$target.log" 2>&1; then
    tail -n 40 "$work/$target.log"
    echo "flow: the ORFS target '$target' failed" >&2
    exit 1
  fi
done
echo "flow run time: $(( $(date +%s) - start )) s on $threads thread(s)"

results="$work/results/ihp-sg13g2/wake_ctrl/base"
reports="$work/reports/ihp-sg13g2/wake_ctrl/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
            "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt"; do
  [[ -f "$file" ]] || { echo "flow: $file is missing" >&2; exit 1; }
done

# slack at both corners and antennas, from the routed database
eval "$("${orfs[@]}" --no-print-directory print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>/dev/null \
        | sed -n -E 's/^(SLOW|FAST)_LIB_FILES: (.*)/export \1_LIB_FILES="\2"/p')"
[[ -n "${SLOW_LIB_FILES:-}" && -n "${FAST_LIB_FILES:-}" ]] || { echo "flow: no corner Liberty" >&2; exit 1; }
export WAKE_CTRL_RESULTS="$results" WAKE_CTRL_SDC="$root/flow/wake_ctrl.sdc"
openroad -no_init -no_splash -exit -threads "$threads" "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -n 40 "$work/report.log"; echo "flow: the slack report failed" >&2; exit 1; }
grep -E "^corner " "$work/report.log"

setup=$(sed -n -E 's/^setup_slack_ns = (-?[0-9.]+)$/\1/p' "$work/report.log")
hold=$(sed -n -E 's/^hold_slack_ns = (-?[0-9.]+)$/\1/p' "$work/report.log")
antennas=$(sed -n -E 's/^antenna_violations = ([0-9]+)$/\1/p' "$work/report.log")
[[ -n "$setup" && -n "$hold" && -n "$antennas" ]] || { echo "flow: a figure is missing from the slack report" >&2; exit 1; }

# routing DRC from the detailed router, and the kit's deck on the final GDS
# The deck's global density rules (Activ, GatPoly, Metal1 to TopMetal2) hold over the whole die,
# whose fill decides them, so the deck runs again without them for the figure. The stock run's
# count, with them, is printed beside it.
route_drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
with_density=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
deck=$("${orfs[@]}" --no-print-directory print-KLAYOUT_DRC_FILE 2>/dev/null | sed -n -E 's/^KLAYOUT_DRC_FILE: (.*[^ ]) *$/\1/p')
[[ -f "$deck" ]] || { echo "flow: no DRC deck" >&2; exit 1; }
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc_no_density.lyrdb" \
  -rd densityRules=false -r "$deck" > "$work/drc_no_density.log" 2>&1 \
  || { tail -n 20 "$work/drc_no_density.log"; echo "flow: the DRC deck failed" >&2; exit 1; }
[[ -f "$work/drc_no_density.lyrdb" ]] || { echo "flow: no DRC report" >&2; exit 1; }
kit_drc=$(grep -c "<item>" "$work/drc_no_density.lyrdb" || true)
[[ "$with_density" =~ ^[0-9]+$ ]] || { echo "flow: unreadable DRC count '$with_density'" >&2; exit 1; }
echo "routing DRC $route_drc, kit deck $kit_drc without and $with_density with the global density rules, antennas $antennas"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "density_rules_missed = $(( with_density - kit_drc ))"
echo "violations = $(( route_drc + kit_drc + antennas ))"
