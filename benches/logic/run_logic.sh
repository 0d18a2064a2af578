#!/usr/bin/env bash
# logic bench: wake_ctrl in Icarus, its reset test, and in d_cosim with the transistor drivers
set -euo pipefail

: "${SIGNOFF_DIR:?run this through signoff, which sets SIGNOFF_DIR}"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
work="$SIGNOFF_DIR"

# The figure lines must be there, so a bench that stopped early fails here and never reads as zero.
require() {
  grep -E "^$1 = [0-9]+$" "$2" || { echo "logic: no '$1' line in $2" >&2; exit 1; }
}

# self-checking bench
iverilog -g2012 -o "$work/wake_ctrl_tb.vvp" rtl/wake_ctrl.sv benches/logic/wake_ctrl_tb.sv
vvp -n "$work/wake_ctrl_tb.vvp" > "$work/wake_ctrl_tb.log"
grep -E "^FAIL|^short en" "$work/wake_ctrl_tb.log" || true
require failures "$work/wake_ctrl_tb.log"

# reset test
iverilog -g2012 -o "$work/wake_ctrl_reset_tb.vvp" rtl/wake_ctrl.sv benches/logic/wake_ctrl_reset_tb.sv
vvp -n "$work/wake_ctrl_reset_tb.vvp" > "$work/wake_ctrl_reset_tb.log"
require unknown_outputs "$work/wake_ctrl_reset_tb.log"

# controller in d_cosim driving the drivers cell
iverilog -g2012 -o "$work/wake_ctrl_cosim.vvp" rtl/wake_ctrl.sv benches/logic/wake_ctrl_cosim.sv
sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" -e "s#@VVP@#wake_ctrl_cosim.vvp#" \
  "$root/benches/logic/cosim.sp" > "$work/cosim.sp"
(cd "$work" && ngspice -b cosim.sp > cosim.log 2>&1)
if grep -E "^Error|error:|Transient op" "$work/cosim.log"; then
  echo "logic: ngspice reported an error in the d_cosim run" >&2
  exit 1
fi
grep -E "^FAIL|latency|^hold_after_run_ns = " "$work/cosim.log" || true
require failures "$work/cosim.log"
