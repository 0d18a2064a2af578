# baffle-wake: design values, generated cells, tests and runs
PYTHON ?= python3
CONFIG := signoff/baffle_wake.toml
CORNER ?= typical

GENERATED_GM := cells/gm_in.spice cells/gm_half.spice cells/gm_damp1.spice cells/gm_damp2.spice
GENERATED_BANKS := cells/capbank_b1n1.spice cells/capbank_b1n2.spice cells/capbank_b2n1.spice cells/capbank_b2n2.spice

.PHONY: all cells test response signoff sim clean layout layout-png

all: cells test

design/cell_targets.json design/capbank.json &: design/filter_design.py design/node_loads.json design/calibration.json
	$(PYTHON) design/filter_design.py > /dev/null

$(GENERATED_GM) &: cells/gen_gm.py cells/gm_cell.spice design/cell_targets.json
	$(PYTHON) cells/gen_gm.py

$(GENERATED_BANKS) &: cells/gen_capbank.py cells/gen_gm.py design/capbank.json
	$(PYTHON) cells/gen_capbank.py

cells: $(GENERATED_GM) $(GENERATED_BANKS)

test:
	$(PYTHON) -m pytest -q tests/cases

# the filter's response at typical, and its plot
response: cells
	signoff sim $(CONFIG) function --corner $(CORNER)
	$(PYTHON) scripts/plot_response.py build/signoff/baffle_wake.sim.function/spec/function/$(CORNER)/function_ac.txt doc/response_$(CORNER).png

# biquad1 drawn from the kit's PCells, and its picture
PYTHON_EXE ?= python3
layout: cells
	$(PYTHON_EXE) layout/biquad1.py build/gds/biquad1.gds

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/gds/biquad1.gds doc/biquad1_layout.png

sim: cells
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cells
	signoff run $(CONFIG)

clean:
	rm -rf build
