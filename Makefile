# baffle-wake: design values, generated cells, tests and runs
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/baffle_wake.toml
CORNER ?= typical

GENERATED_GM := cells/gm_in.spice cells/gm_half.spice cells/gm_damp1.spice cells/gm_damp2.spice
GENERATED_BANKS := cells/capbank_b1n1.spice cells/capbank_b1n2.spice cells/capbank_b2n1.spice cells/capbank_b2n2.spice

.PHONY: all venv cells test response signoff sim kit-rules clean layout layout-png extracted cosim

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

# The filter simulates this netlist. Magic writes every finger as its own device, which made the
# transient benches several times slower, so equal fingers are merged into copies (m) of one
# device. Every parameter and every coupling stays as extracted.
extracted: layout
	signoff extract signoff/biquad1.toml biquad1
	$(PYTHON) layout/reduce_extracted.py build/extracted/biquad1.spice build/extracted/biquad1_reduced.spice

layout-png: layout
	$(PYTHON) layout/render.py build/gds/biquad1.gds doc/biquad1_layout.png

sim: extracted cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: extracted cosim
	signoff run $(CONFIG)

# wake_ctrl compiled for the d_cosim of the wake, powerdown and startup benches
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM_VVP := build/logic/wake_ctrl_cosim.vvp

cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/wake_ctrl.sv benches/logic/wake_ctrl_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s wake_ctrl_cosim -o $@ benches/logic/wake_ctrl_cosim.sv rtl/wake_ctrl.sv \
	  -l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v > build/logic/cosim.log 2>&1 \
	  || { cat build/logic/cosim.log; exit 1; }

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

# Datasheet curves from their own runs, one corner and one thread at a time; biquad1 is extracted
# as in signoff/baffle_wake.toml. Each run keeps its folder under build/datasheet.
DATASHEET := benches/datasheet/datasheet.toml
SHEET := build/datasheet
EXTRACTED := build/extracted/biquad1_reduced.spice
SHEET_INPUTS := $(EXTRACTED) $(DATASHEET) $(COSIM_VVP) $(wildcard benches/*.inc) $(wildcard cells/*.spice)
PLOT := $(PYTHON) -m scripts.plot_datasheet

.PHONY: plots conventional-wake

$(EXTRACTED):
	$(MAKE) extracted

$(SHEET)/response_corners.log: benches/datasheet/response.sp $(SHEET_INPUTS)
	@mkdir -p $(SHEET)
	signoff sim $(DATASHEET) response --corner typical,slow,fast -j 1 --out $(SHEET)/response_corners > $@.part
	mv $@.part $@

$(SHEET)/response_codes.log: benches/datasheet/response.sp $(SHEET_INPUTS)
	@mkdir -p $(SHEET)
	signoff sim $(DATASHEET) response --corner typical --at code=0,7,15 -j 1 --out $(SHEET)/response_codes > $@.part
	mv $@.part $@

$(SHEET)/thd_level.log: benches/thd.sp benches/thd_post.py benches/code_search.inc $(SHEET_INPUTS)
	@mkdir -p $(SHEET)
	signoff sim $(DATASHEET) thd --corner typical --at level=0.05,0.1,0.2,0.3,0.4 -j 1 --out $(SHEET)/thd_level > $@.part
	mv $@.part $@

WAKE_BENCH := benches/wake.sp benches/wake_code.sp benches/wake_bench.py benches/wake_post.py

$(SHEET)/wake_%.log: $(WAKE_BENCH) $(SHEET_INPUTS)
	@mkdir -p $(SHEET)
	signoff sim $(DATASHEET) wake --corner $* -j 1 --out $(SHEET)/wake_$* > $@.part
	mv $@.part $@

# the slowest wake-up crossing that CI runs, ss, 1.08 V, 125 C
$(SHEET)/wake_slow_hot.log: $(WAKE_BENCH) $(SHEET_INPUTS)
	@mkdir -p $(SHEET)
	signoff sim $(DATASHEET) wake --corner slow --at temp=125 -j 1 --out $(SHEET)/wake_slow_hot > $@.part
	mv $@.part $@

$(SHEET)/powerdown_%.log: benches/powerdown.sp $(SHEET_INPUTS)
	@mkdir -p $(SHEET)
	signoff sim $(DATASHEET) powerdown --corner $* -j 1 --out $(SHEET)/powerdown_$* > $@.part
	mv $@.part $@

# two-tone IM3 of the transistors at typical, code 7, at two levels whose IM3 is third order
$(SHEET)/im3.log: benches/datasheet/im3.sp benches/im3_post.py benches/thd_post.py $(SHEET_INPUTS)
	@mkdir -p $(SHEET)
	signoff sim $(DATASHEET) im3 --corner typical --at level=-28,-22 -j 1 --out $(SHEET)/im3 > $@.part
	mv $@.part $@

$(SHEET)/noise_%.log: benches/noise.sp benches/code_search.inc $(SHEET_INPUTS)
	@mkdir -p $(SHEET)
	signoff sim $(DATASHEET) noise --corner $* -j 1 --out $(SHEET)/noise_$* > $@.part
	mv $@.part $@

doc/response_corners.png: $(SHEET)/response_corners.log scripts/plot_datasheet.py
	$(PLOT) response $@ --title "Response at code 7" \
	  $(foreach c,typical slow fast,$(c)=$(SHEET)/response_corners/spec/response/$(c)/response_ac.txt)

doc/response_codes.png: $(SHEET)/response_codes.log scripts/plot_datasheet.py
	$(PLOT) response $@ --title "Response at typical" \
	  $(foreach c,0 7 15,code_$(c)=$(SHEET)/response_codes/spec/response/typical_code_$(c).0/response_ac.txt)

doc/thd_level.png: $(SHEET)/thd_level.log scripts/plot_datasheet.py
	$(PLOT) thd $@ --title "THD at 30 MHz, typical" \
	  $(foreach l,0.05 0.1 0.2 0.3 0.4,$(SHEET)/thd_level/spec/thd/typical_level_$(l)/post.log)

doc/wake_envelope.png: $(foreach c,typical slow fast slow_hot,$(SHEET)/wake_$(c).log) scripts/plot_datasheet.py
	$(PLOT) wake $@ --title "Wake from the power-down state" \
	  $(foreach c,typical slow fast,$(c)=$(SHEET)/wake_$(c)/spec/wake/$(c)/wake_out.txt) \
	  ss_1.08V_125C=$(SHEET)/wake_slow_hot/spec/wake/slow_temp_125.0/wake_out.txt

doc/held_level.png: $(SHEET)/powerdown_fast.log scripts/plot_datasheet.py
	$(PLOT) held $@ --title "Held levels over a 40 us sleep, fast" \
	  fast=$(SHEET)/powerdown_fast/spec/powerdown/fast/held_out.txt

doc/held_edge.png: $(SHEET)/powerdown_fast.log scripts/plot_datasheet.py
	$(PLOT) held_edge $@ --title "Held levels at the sleep edge, fast" \
	  fast=$(SHEET)/powerdown_fast/spec/powerdown/fast/held_out.txt

doc/noise_density.png: $(foreach c,typical slow fast,$(SHEET)/noise_$(c).log) scripts/plot_datasheet.py
	$(PLOT) noise $@ --title "Output noise, trimmed code" \
	  $(foreach c,typical slow fast,$(c)=$(SHEET)/noise_$(c)/spec/noise/$(c)/noise_out.txt)

plots: doc/response_corners.png doc/response_codes.png doc/thd_level.png doc/wake_envelope.png \
  doc/held_level.png doc/held_edge.png doc/noise_density.png

# The same filter woken as a conventional one, on a patched copy of the project (the patch says
# what it changes), against the product's wake runs above.
CONVENTIONAL := build/conventional

$(CONVENTIONAL)/tree/.patched: benches/conventional/conventional_wake.patch $(SHEET_INPUTS) benches/wake.sp $(COSIM_VVP) $(MODEL_OSDI)
	rm -rf $(CONVENTIONAL)/tree
	mkdir -p $(CONVENTIONAL)/tree/build
	git ls-files | tar -cf - -T - | tar -xf - -C $(CONVENTIONAL)/tree
	cp -r build/gds build/extracted build/logic build/model $(CONVENTIONAL)/tree/build/
	cd $(CONVENTIONAL)/tree && patch -p1 --quiet < ../../../benches/conventional/conventional_wake.patch
	touch $@

$(CONVENTIONAL)/wake_slow_hot.log: $(CONVENTIONAL)/tree/.patched
	cd $(CONVENTIONAL)/tree && signoff sim $(DATASHEET) wake --corner slow --at temp=125 -j 1 --out ../wake_slow_hot > ../wake_slow_hot.log.part
	mv $@.part $@

$(CONVENTIONAL)/wake_%.log: $(CONVENTIONAL)/tree/.patched
	cd $(CONVENTIONAL)/tree && signoff sim $(DATASHEET) wake --corner $* -j 1 --out ../wake_$* > ../wake_$*.log.part
	mv $@.part $@

conventional-wake: $(foreach c,typical slow fast slow_hot,$(SHEET)/wake_$(c).log $(CONVENTIONAL)/wake_$(c).log)
	$(PYTHON) -m benches.wake_compare \
	  $(foreach c,typical slow fast,$(c):$(SHEET)/wake_$(c)/spec/wake/$(c):$(CONVENTIONAL)/wake_$(c)/spec/wake/$(c)) \
	  slow_hot:$(SHEET)/wake_slow_hot/spec/wake/slow_temp_125.0:$(CONVENTIONAL)/wake_slow_hot/spec/wake/slow_temp_125.0 \
	  > $(CONVENTIONAL)/comparison.txt
	cat $(CONVENTIONAL)/comparison.txt
	$(PLOT) wake doc/wake_conventional.png --title "Held against conventional wake" \
	  $(foreach c,typical slow fast,$(c)=$(SHEET)/wake_$(c)/spec/wake/$(c)/wake_out.txt \
	  $(c)_conventional=$(CONVENTIONAL)/wake_$(c)/spec/wake/$(c)/wake_out.txt)

# Verilog-A model, compiled by OpenVAF for ngspice
MODEL_SOURCES := $(wildcard model/*.va)
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(MODEL_SOURCES))

.PHONY: model
model: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# Records on the model, too long for CI. Each corner's cards come from the model bench, which
# fits them afresh; the records then run the model alone. doc/model_records.md keeps the results.
RECORDS := build/records
CARDS = $(RECORDS)/$(1)/model_cards.spice

.PHONY: model-im3 model-spectrum model-wake
$(RECORDS)/%/model_cards.spice: model extracted
	signoff sim $(CONFIG) model --corner $* --samples 0 -j 1 --out $(RECORDS)/bench_$*
	mkdir -p $(RECORDS)/$*
	cp $(RECORDS)/bench_$*/spec/model/$*/model_cards.spice $(RECORDS)/bench_$*/spec/model/$*/header.spice \
	  $(RECORDS)/$*/

model-im3: $(call CARDS,typical)
	$(PYTHON) scripts/model_records.py im3 $< $(RECORDS)/im3 --png doc/model_im3.png
	$(PYTHON) scripts/model_records.py im3-spacing $< $(RECORDS)/im3_spacing

# The transistors' two-tone IM3 at the spacings of the model's record, typical (about 8 minutes
# of one core)
.PHONY: model-im3-transistors
model-im3-transistors: extracted
	signoff sim $(DATASHEET) im3 --corner typical --at level=-22 --at ftone=29.5meg \
	  --at spacing=0.5meg --at settle=1u --at window=2u -j 1 --out $(RECORDS)/im3_spacing_0.5
	signoff sim $(DATASHEET) im3 --corner typical --at level=-22 --at settle=1u --at window=1u \
	  -j 1 --out $(RECORDS)/im3_spacing_2
	signoff sim $(DATASHEET) im3 --corner typical --at level=-22 --at ftone=26meg \
	  --at spacing=8meg --at settle=1u --at window=1u -j 1 --out $(RECORDS)/im3_spacing_8

# The model's input noise is sized from the transistors' output noise at 30 MHz (noise bench).
model-spectrum: $(call CARDS,typical)
	signoff sim $(CONFIG) noise --corner typical --samples 0 -j 1 --out $(RECORDS)/noise_typical \
	  > $(RECORDS)/noise_typical.txt
	$(PYTHON) scripts/model_records.py spectrum $< $(RECORDS)/spectrum --noise-nv \
	  $$(sed -n 's/.*noise_nv_30mhz=\([-0-9.e+]*\).*/\1/p' $(RECORDS)/noise_typical.txt)

model-wake: cosim $(call CARDS,typical) $(call CARDS,slow) $(call CARDS,fast)
	for corner in typical slow fast; do \
	  $(PYTHON) scripts/model_records.py wake $(RECORDS)/$$corner/model_cards.spice \
	    $(RECORDS)/wake_$$corner || exit 1; \
	done

# wake_ctrl through the stock OpenROAD flow, and its routed netlist as the kit's standard cells
# with the extracted wire load (cells/wake_ctrl.spice is committed from this)
WAKE_CTRL_RESULTS := build/flow/results/ihp-sg13g2/wake_ctrl/base
.PHONY: wake-ctrl-flow wake-ctrl-netlist
wake-ctrl-flow:
	bash flow/run_flow.sh

wake-ctrl-netlist: wake-ctrl-flow | $(PYTHON)
	$(PYTHON) cells/gen_wake_ctrl.py $(WAKE_CTRL_RESULTS)/6_final.v $(WAKE_CTRL_RESULTS)/6_final.spef \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice cells/wake_ctrl.spice
