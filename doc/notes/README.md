# Design notes

One note a design failure met on the way, with its cause and fix.

| Note | Block |
|---|---|
| drivers-thick-oxide-logic.md | drivers |
| buffer-follower-length.md | buffer |
| slow-operating-point.md | testbench fixture, whole filter |
| thd-unsettled-fallback.md | thd testbench |
| hold-kick-on-sleep.md | drivers, hold |
| gain-spread-over-corners.md | gm_in, buffer, design code |
| dc-operating-point-vcm.md | hold, cmfb, testbench fixture |
| layout-finger-off-grid.md | biquad1 layout |
| layout-mim-top-plate.md | biquad1 layout |
| capbank-units-operating-point.md | capacitor banks |
| biquad1-bench-enable.md | biquad1 testbench |
| layout-node-wiring.md | biquad1 layout, node loads |
| extracted-netlist-runtime.md | biquad1 extraction, testbenches |
| crossing-operating-points.md | cmfb, powerdown and trim testbenches |
| layout-pycell-temp-file.md | biquad1 layout script, planted faults |
| wake-ctrl-leakage.md | wake_ctrl, flow |
| controller-in-long-benches.md | wake, powerdown and startup testbenches |
| wake-ctrl-reset-clock.md | wake_ctrl |
| power-on-ready.md | wake_ctrl, startup testbench |
| model-distortion-dc-fit.md | Verilog-A model, model bench, model records |
| cmfb-range-slow-hot.md | cmfb, drivers |
| hold-sleep-edge-dip.md | gm cells, drivers, held-level window |
| model-im3-output-swing.md | Verilog-A model, model bench, gm cells |
| model-im3-node-common-mode.md | Verilog-A model, model bench, model records |
| conventional-wake-patch.md | conventional wake comparison |
