# baffle-wake: design values, generated cells, tests and runs
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/baffle_wake.toml
CORNER ?= typical

GENERATED_GM := cells/gm_in.spice cells/gm_half.spice cells/gm_damp1.spice cells/gm_damp2.spice
GENERATED_BANKS := cells/capbank_b1n1.spice cells/capbank_b1n2.spice cells/capbank_b2n1.spice cells/capbank_b2n2.spice

.PHONY: all venv cells test response signoff sim kit-rules clean layout layout-png extracted

all: cells test

# pip refuses a system interpreter on a fresh Debian, so everything runs from a venv
venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

design/cell_targets.json design/capbank.json &: design/filter_design.py design/node_loads.json design/calibration.json | $(PYTHON)
	$(PYTHON) design/filter_design.py > /dev/null

$(GENERATED_GM) &: cells/gen_gm.py cells/gm_cell.spice design/cell_targets.json | $(PYTHON)
	$(PYTHON) cells/gen_gm.py

$(GENERATED_BANKS) &: cells/gen_capbank.py cells/gen_gm.py design/capbank.json | $(PYTHON)
	$(PYTHON) cells/gen_capbank.py

cells: $(GENERATED_GM) $(GENERATED_BANKS)

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests/cases

# the filter's response at typical, and its plot
response: extracted
	signoff sim $(CONFIG) function --corner $(CORNER)
	$(PYTHON) scripts/plot_response.py build/signoff/baffle_wake.sim.function/spec/function/$(CORNER)/function_ac.txt doc/response_$(CORNER).png

# biquad1 drawn from the kit's PCells (from the committed cells), and its picture
layout: cells | $(PYTHON)
	$(PYTHON) layout/biquad1.py build/gds/biquad1.gds

# The filter simulates this netlist. Magic writes every finger as its own device and about 900
# couplings, which made the transient benches several times slower, so the fingers are merged
# again and couplings under 2 fF go to ground on both nets.
extracted: layout
	signoff extract signoff/biquad1.toml biquad1
	$(PYTHON) layout/reduce_extracted.py build/extracted/biquad1.spice build/extracted/biquad1_reduced.spice \
	  --threshold-ff 2 --keep "outp outn x2p x2n inp inn"

layout-png: layout
	$(PYTHON) layout/render.py build/gds/biquad1.gds doc/biquad1_layout.png

sim: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: extracted
	signoff run $(CONFIG)

# own measurement of LU.b and the wide-metal spacing rules on the drawn biquad1
BIQUAD1_GDS := build/gds/biquad1.gds

kit-rules: layout | $(PYTHON)
	@test -s $(BIQUAD1_GDS) || { echo "kit-rules: $(BIQUAD1_GDS) is missing, so no rule was measured" >&2; exit 1; }
	$(PYTHON) layout/kit_rules.py $(BIQUAD1_GDS) --expect LU.b --expect M5.e

clean:
	rm -rf build

# one cell testbench behind the pending list, never in CI: make cell-bench BENCH=gm_cell_ac CORNER=slow AT=temp=125
.PHONY: cell-bench
cell-bench: cells
	signoff sim benches/cells/cells.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT)) -j 1

# wake_ctrl through the stock OpenROAD flow, and its routed netlist as the kit's standard cells
# with the extracted wire load (cells/wake_ctrl.spice is committed from this)
WAKE_CTRL_RESULTS := build/flow/results/ihp-sg13g2/wake_ctrl/base
.PHONY: wake-ctrl-flow wake-ctrl-netlist
wake-ctrl-flow:
	bash flow/run_flow.sh

wake-ctrl-netlist: wake-ctrl-flow | $(PYTHON)
	$(PYTHON) cells/gen_wake_ctrl.py $(WAKE_CTRL_RESULTS)/6_final.v $(WAKE_CTRL_RESULTS)/6_final.spef \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice cells/wake_ctrl.spice
