# askrx build and checks
export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/askrx.toml
CORNER ?= tt

.PHONY: all seq test pytest signoff decode sim long-run crossings hold-time wake-codes held-current datasheet model-long clean code-units modes

all: seq layout-gds reduced-core

seq: seq-cosim seq-spice

test: all pytest layout-rules coupling signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed whole when it ends,
# and each leaves its wall time in seconds beside its log.
signoff: all
	@mkdir -p build/logs; status=0; runs=""; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    name=$$(basename $$config .toml); rm -f build/logs/signoff-$$name.seconds; \
	    ( started=$$(date +%s); signoff run $$config > build/logs/signoff-$$name.log 2>&1; code=$$?; \
	      echo $$(( $$(date +%s) - started )) > build/logs/signoff-$$name.seconds; exit $$code ) & \
	    runs="$$runs $$!:$$name"; done; \
	for run in $$runs; do \
	    wait $${run%%:*} || status=1; cat build/logs/signoff-$${run#*:}.log; done; exit $$status

# one nominal decode run, without the mismatch samples, the 3% run, the supply step or the code rows
DECODE_NOMINAL := --samples 0 --at mod_index=0.05 --at vdd_step=0 --at index_code=0 --at word_bits=16

decode: all
	signoff sim $(CONFIG) decode --corner $(CORNER) $(DECODE_NOMINAL)

# the word sent WORDS times on one carrier run, outside CI: make long-run CORNER=slow
WORDS ?= 4
LONG_RUN := build/long_run/$(CORNER)_words$(WORDS)

long-run: all
	@mkdir -p $(LONG_RUN)
	signoff sim $(CONFIG) decode --corner $(CORNER) $(DECODE_NOMINAL) --at words=$(WORDS) \
		--out $(LONG_RUN)/signoff > $(LONG_RUN)/figures.txt 2>&1; \
		status=$$?; cat $(LONG_RUN)/figures.txt; exit $$status

# one bench at one corner: make sim BENCH=noise CORNER=slow
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI: writes doc/crossings.md
crossings: all
	$(PYTHON) scripts/crossings.py

# wake at both ends of the legal settle_cycles range, outside CI: writes doc/wake_codes.md
wake-codes: all
	$(PYTHON) scripts/wake_codes.py

# CW wait after ready stepped on the core bench at every corner, and bench held, outside CI: writes doc/hold_time.md
hold-time: all
	$(PYTHON) scripts/hold_time.py

# current into each held node at tt, slow and fast, outside CI: writes doc/held_current.md
held-current: reduced-core
	$(PYTHON) scripts/held_current.py

# C_k unit counts of the threshold codes from the detector's CW rise and step at tt, outside CI:
# writes doc/code_units.md. k and the injection are the model bench's at tt in the CI run of 384f760.
UNIT_K ?= 0.0374
INJECTION_MV ?= -1.53
UNIT_SOURCE ?= the model bench at tt in the CI run of commit 384f760

code-units: all
	$(PYTHON) scripts/code_units.py --unit-k $(UNIT_K) --injection-mv $(INJECTION_MV) --source "$(UNIT_SOURCE)"

# both ends of every threshold code at tt, slow and fast on the decode deck, beside the model,
# outside CI: writes doc/modes.md
modes: all
	$(PYTHON) scripts/modes.py

# datasheet figures and tables from a signoff build folder: writes doc/datasheet.md and doc/datasheet_*.png
# make datasheet SIGNOFF_RUN=path RUN_NAME="the CI run of commit 1234567"
SIGNOFF_RUN ?= build/signoff
RUN_NAME ?= the signoff run in $(SIGNOFF_RUN)
DECODE_WAVE ?=
DECODE_WAVE_NAME ?=

datasheet:
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN) --run-name "$(RUN_NAME)" \
		$(if $(DECODE_WAVE),--decode-wave $(DECODE_WAVE) --decode-wave-name "$(DECODE_WAVE_NAME)")

# the model against a transistor run of a whole PRBS5 word at tt, outside CI: writes doc/model_long.md
model-long: all
	$(PYTHON) scripts/model_long.py

clean:
	rm -rf build

# sequencer: synthesis, cosimulation model, transistor netlist and testbench
SEQ_BUILD := build/seq
SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_CELL_MODELS := $(SEQ_CELLS)/verilog/sg13g2_udp.v $(SEQ_CELLS)/verilog/sg13g2_stdcell.v
SEQ_CELL_SPICE := $(SEQ_CELLS)/spice/sg13g2_stdcell.spice

# Icarus prints a "sorry" for every ifnone path in the kit models; they go to the log
SEQ_IVERILOG = iverilog -g2012 -Wno-timescale

.PHONY: seq-synth seq-cosim seq-spice seq-bench seq-clean

seq-synth: $(SEQ_BUILD)/askrx_seq_syn.v
seq-cosim: $(SEQ_BUILD)/askrx_seq.vvp
seq-spice: $(SEQ_BUILD)/askrx_seq.spice

$(SEQ_BUILD)/askrx_seq_syn.v $(SEQ_BUILD)/askrx_seq_syn.json &: logic/askrx_seq.sv scripts/seq_synth.tcl
	@mkdir -p $(SEQ_BUILD)
	SEQ_BUILD=$(SEQ_BUILD) yosys -q -c scripts/seq_synth.tcl -l $(SEQ_BUILD)/synth.log
	@grep -A30 'Number of cells\|cells$$' $(SEQ_BUILD)/askrx_seq_stat.txt | grep 'cells\|sg13g2' || true

# Yosys drops the timescale, and d_cosim needs one
$(SEQ_BUILD)/askrx_seq_syn_ts.v: $(SEQ_BUILD)/askrx_seq_syn.v
	{ echo '`timescale 1ns / 10ps'; cat $<; } > $@

$(SEQ_BUILD)/askrx_seq.vvp: $(SEQ_BUILD)/askrx_seq_syn_ts.v
	$(SEQ_IVERILOG) -s askrx_seq -o $@ $< $(SEQ_CELL_MODELS) 2> $(SEQ_BUILD)/cosim_iverilog.log \
		|| { cat $(SEQ_BUILD)/cosim_iverilog.log; exit 1; }

$(SEQ_BUILD)/askrx_seq.spice: $(SEQ_BUILD)/askrx_seq_syn.json scripts/seq_spice.py
	python3 scripts/seq_spice.py $< $(SEQ_CELL_SPICE) $@

# Testbench on the RTL and on the netlist, both with the kit cell models
$(SEQ_BUILD)/seq_tb_rtl.vvp: benches/seq_tb.sv logic/askrx_seq.sv
	@mkdir -p $(SEQ_BUILD)
	$(SEQ_IVERILOG) -s seq_tb -o $@ $^ $(SEQ_CELL_MODELS) 2> $(SEQ_BUILD)/tb_rtl_iverilog.log \
		|| { cat $(SEQ_BUILD)/tb_rtl_iverilog.log; exit 1; }

$(SEQ_BUILD)/seq_tb_netlist.vvp: benches/seq_tb.sv $(SEQ_BUILD)/askrx_seq_syn_ts.v
	$(SEQ_IVERILOG) -s seq_tb -o $@ $^ $(SEQ_CELL_MODELS) 2> $(SEQ_BUILD)/tb_netlist_iverilog.log \
		|| { cat $(SEQ_BUILD)/tb_netlist_iverilog.log; exit 1; }

seq-bench: $(SEQ_BUILD)/seq_tb_rtl.vvp $(SEQ_BUILD)/seq_tb_netlist.vvp
	@sh scripts/seq_bench.sh $^

seq-clean:
	rm -rf $(SEQ_BUILD)

# Sequencer through the stock ORFS flow into build/seq_flow, with its routed violations and slacks
.PHONY: seq-flow

seq-flow:
	$(PYTHON) scripts/seq_flow.py

# Short en low pulses after ready on the macro at slow and fast, outside CI: writes doc/seq_pulse.md
.PHONY: seq-pulse

seq-pulse: seq-spice reduced-core
	$(PYTHON) scripts/seq_pulse.py

# Drawn core cells: GDS under build/layout, a picture for the docs, and our own rule check
LAYOUT_BUILD := build/layout
LAYOUT_CELLS := askrx_core askrx_mim
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: layout layout-gds layout-rules coupling reduced-core reduced-check threshold-coupling

layout: $(LAYOUT_GDS) doc/askrx_core_layout.png

layout-gds: $(LAYOUT_GDS)

LAYOUT_NETLISTS := $(addprefix spice/,askrx_core.spice askrx_amp.spice askrx_hbias.spice askrx_splitter.spice askrx_units.spice)

$(LAYOUT_GDS) &: layout/core.py $(LAYOUT_NETLISTS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/core.py $(LAYOUT_BUILD)

doc/askrx_core_layout.png: $(LAYOUT_BUILD)/askrx_core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# The macro's benches simulate the drawn core from its extraction, reduced as LVS reduces it
reduced-core: build/reduced/askrx_core.spice

build/reduced/askrx_core.spice: $(LAYOUT_BUILD)/askrx_core.gds scripts/reduce_extraction.py
	@mkdir -p $(@D)
	signoff extract signoff/askrx_core.toml askrx_core
	$(PYTHON) scripts/reduce_extraction.py build/extracted/askrx_core.spice $@

# the core bench on Magic's netlist and on the reduction, outside CI: writes doc/reduced_core.md
reduced-check: reduced-core
	$(PYTHON) scripts/reduced_check.py

# the core bench with groups of wiring capacitance left out, outside CI: writes doc/threshold_coupling.md
threshold-coupling: reduced-core
	$(PYTHON) scripts/threshold_coupling.py

layout-rules: $(LAYOUT_GDS)
	@status=0; for gds in $(LAYOUT_GDS); do \
	    $(PYTHON) scripts/layout_rules.py $$gds || status=1; done; exit $$status

# Wiring capacitance into the stage 1 input from stage 2 and the splitter, on the extracted core.
# 1 fF from a full swing moves in1 by about 4 mV against its 5 mV margin, so we allow 0.5 fF in all.
COUPLING_AGGRESSORS := in2 out2 'xamp2_*' 'xsplit_*' data data_b ready rst2 pbias_2

coupling: $(LAYOUT_GDS)
	signoff extract signoff/askrx_core.toml askrx_core
	$(PYTHON) scripts/coupling.py build/extracted/askrx_core.spice --victim in1 --aggressors $(COUPLING_AGGRESSORS) --max 0.5
