#!/usr/bin/env bash
# logic bench: wake_ctrl in Icarus, its reset test, and in d_cosim with the transistor drivers and
# with the Verilog-A filter model
set -euo pipefail

: "${SIGNOFF_DIR:?run this through signoff, which sets SIGNOFF_DIR}"
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
work="$SIGNOFF_DIR"

# The controller places the kit's clock gate, so every run takes the kit's cell models.
kit_verilog="${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
# The kit's files are read as libraries, so that only the cells in use are elaborated and the
# bench stays the one top module that d_cosim needs.
models=(-l "$kit_verilog/sg13g2_stdcell.v" -l "$kit_verilog/sg13g2_udp.v")
compile() {
  local output=$1 top=$2
  shift 2
  # Icarus prints a 'sorry' for each specify path of the kit models that it skips.
  iverilog -g2012 -s "$top" -o "$output" "$@" rtl/wake_ctrl.sv "${models[@]}" > "$output.log" 2>&1 \
    || { cat "$output.log" >&2; exit 1; }
}

# The figure lines must be there, so a bench that stopped early fails here and never reads as zero.
require() {
  grep -E "^$1 = [0-9]+$" "$2" || { echo "logic: no '$1' line in $2" >&2; exit 1; }
}

# self-checking bench
compile "$work/wake_ctrl_tb.vvp" wake_ctrl_tb benches/logic/wake_ctrl_tb.sv
vvp -n "$work/wake_ctrl_tb.vvp" > "$work/wake_ctrl_tb.log"
grep -E "^FAIL|^short en" "$work/wake_ctrl_tb.log" || true
require failures "$work/wake_ctrl_tb.log"

# reset test
compile "$work/wake_ctrl_reset_tb.vvp" wake_ctrl_reset_tb benches/logic/wake_ctrl_reset_tb.sv
vvp -n "$work/wake_ctrl_reset_tb.vvp" > "$work/wake_ctrl_reset_tb.log"
require unknown_outputs "$work/wake_ctrl_reset_tb.log"

# controller in d_cosim driving the drivers cell
compile "$work/wake_ctrl_cosim.vvp" wake_ctrl_cosim benches/logic/wake_ctrl_cosim.sv
sed -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" -e "s#@VVP@#wake_ctrl_cosim.vvp#" \
  "$root/benches/logic/cosim.sp" > "$work/cosim.sp"
(cd "$work" && ngspice -b cosim.sp > cosim.log 2>&1)
if grep -E "^Error|error:|mismatched|Transient op" "$work/cosim.log"; then
  echo "logic: ngspice reported an error in the d_cosim run" >&2
  exit 1
fi
grep -E "^FAIL|latency|^hold_after_run_ns = " "$work/cosim.log" || true
require failures "$work/cosim.log"

# controller in d_cosim driving the Verilog-A filter model, fitted afresh at this corner
python3 -m benches.model_bench --cards > "$work/model_fit.log" 2>&1 \
  || { cat "$work/model_fit.log" >&2; echo "logic: the model fit failed" >&2; exit 1; }
test -s "$work/model_cards.spice" || { echo "logic: the model fit wrote no cards" >&2; exit 1; }
sed -e "s#@CORNER@#$SIGNOFF_HEADER#" -e "s#@CARDS@#model_cards.spice#" \
  -e "s#@MODEL@#$root/model/bpf_model.spice#" -e "s#@VVP@#wake_ctrl_cosim.vvp#" \
  "$root/benches/logic/cosim_model.sp" > "$work/cosim_model.sp"
(cd "$work" && ngspice -b cosim_model.sp > cosim_model.log 2>&1)
if grep -E "^Error|error:|mismatched|Transient op" "$work/cosim_model.log"; then
  echo "logic: ngspice reported an error in the d_cosim run with the model" >&2
  exit 1
fi
grep -E "^FAIL|^wake [0-9]" "$work/cosim_model.log" || true
require failures "$work/cosim_model.log"
