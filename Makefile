# turnstile-sca build and benches
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := sca_buffer sca_readout sca_bias sca_skew sca_cellctl
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists
all: venv netlists layout cosim stimuli build/tb/turnstile_model_replay.vvp

# The measurements, plots and tests run in a Python environment of the project's own (.venv,
# which make clean keeps), made on first use from requirements.txt; everything started from this
# Makefile, signoff's bench scripts too, finds that environment's python3 first
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
.PHONY: venv
venv: $(VENV)/ready
$(VENV)/ready: requirements.txt
	/usr/bin/env python3 -m venv --system-site-packages $(VENV) || \
	  { echo "python3 -m venv failed: install Python's venv module (Debian: apt-get install python3-venv)"; exit 1; }
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem needs a HOME with a .xschem folder (one under build/ when HOME is unset or empty);
# several netlisters started in one second can fail, so the undo buffer is kept in memory
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# the drawn array: Magic draws it from its Tcl script and writes the GDS that signoff judges
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/sca_array.gds
build/layout/sca_array.gds: layout/sca_array.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/sca_array.log 2>&1 < /dev/null
	@grep -q 'Magic DRC count 0$$' build/layout/sca_array.log || { tail -5 build/layout/sca_array.log; rm -f $@; exit 1; }

# the logic as a d_cosim library: the shipped wake-up count, the least one (wake deck) and a
# shorter one for the channel, pedestal and model decks (measure/stimulus.py, N_READY_BENCH)
COSIM_SOURCES := rtl/sca_ctrl.sv rtl/cosim/sca_ctrl_cosim.v
.PHONY: cosim
cosim: build/cosim/sca_ctrl_cosim.so build/cosim/sca_ctrl_cosim_least.so build/cosim/sca_ctrl_cosim_bench.so

build/cosim/sca_ctrl_cosim.so: N_READY := $(shell sed -n 's/.*parameter int N_READY = \([0-9]*\).*/\1/p' rtl/sca_ctrl.sv)
build/cosim/sca_ctrl_cosim_least.so: N_READY := 4
build/cosim/sca_ctrl_cosim_bench.so: N_READY := $(shell sed -n 's/^N_READY_BENCH = \([0-9]*\).*/\1/p' measure/stimulus.py)
# the bench's wake-up count lives in measure/stimulus.py
build/cosim/sca_ctrl_cosim_bench.so: measure/stimulus.py
build/cosim/%.so: $(COSIM_SOURCES)
	@rm -rf build/cosim/$*.work && mkdir -p build/cosim/$*.work
	cd build/cosim/$*.work && cp ../../../rtl/cosim/sca_ctrl_cosim.v $*.v && \
	  ngspice vlnggen -- -DN_READY=$(N_READY) --top-module sca_ctrl_cosim \
	  $*.v ../../../rtl/sca_ctrl.sv > vlnggen.log 2>&1
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(16,out_status,11,0)' \
	  'VL_DATA(,out_select,31,0)' | diff - build/cosim/$*.work/$*_obj_dir/outputs.h
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(16,in_vec,8,0)' \
	  | diff - build/cosim/$*.work/$*_obj_dir/inputs.h
	cp build/cosim/$*.work/$*.so $@

# logic unit testbench (Icarus)
.PHONY: ctrl-unit
ctrl-unit: build/tb/sca_ctrl_tb.vvp
	vvp -n $< | grep -E '^(FAIL|checks|failures|reads)'

# each testbench in tb/ around the logic
build/tb/%.vvp: rtl/sca_ctrl.sv tb/%.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the channel's real-number model (Icarus): the logic's self-checking bench around it, the replay
# of a channel deck's stimulus (at the decks' wake-up count) and the records too long for CI
MODEL_SOURCES := rtl/sca_ctrl.sv model/turnstile_model.sv
PARAMS ?= tests/cases/model_params_tt.txt
N_READY_BENCH := $(shell sed -n 's/^N_READY_BENCH = \([0-9]*\).*/\1/p' measure/stimulus.py)

build/tb/turnstile_model_tb.vvp: $(MODEL_SOURCES) tb/turnstile_model_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/tb/turnstile_model_replay.vvp: $(MODEL_SOURCES) tb/turnstile_model_replay.sv measure/stimulus.py
	@mkdir -p $(@D)
	iverilog -g2012 -P turnstile_model_replay.N_READY=$(N_READY_BENCH) -o $@ $(filter %.sv,$^)

.PHONY: logic-bench model-records
logic-bench: build/tb/turnstile_model_tb.vvp
	vvp -n $< +params=$(PARAMS) | grep -E '^(FAIL|checks|failures)'

# the records run on the released parameters of the typical corner
RECORD_PARAMS ?= model/params/tt.txt
model-records: build/tb/turnstile_model_replay.vvp | venv
	python3 -m measure.model_records $< $(RECORD_PARAMS) build/records

# stimuli of the channel decks
.PHONY: stimuli
stimuli: build/stim/channel.json
build/stim/channel.json: measure/stimulus.py rtl/sca_ctrl.sv build/tb/turnstile_model_replay.vvp | venv
	python3 -m measure.stimulus build/stim build/tb/turnstile_model_replay.vvp

# the main job: the channel at typical, and its plot
CHANNEL_RUN := build/signoff/turnstile.sim.channel/spec/channel/tt
.PHONY: channel
channel: all
	signoff sim signoff/turnstile.toml channel --corner tt
	python3 -m measure.plot_channel $(CHANNEL_RUN) build/channel_tt.png
	@echo "plot: build/channel_tt.png"

# the aperture delay against slope at the five corners (benches/aperture.sp), and its curve for
# the datasheet, one CSV and its plot: build/aperture_curve.csv, build/aperture_slope.png
APERTURE_RUN := build/signoff/records.sim.aperture
.PHONY: aperture
aperture: all
	signoff sim signoff/records/records.toml aperture --corner tt,ss,ff,sf,fs -j 2
	python3 -m measure.aperture curve $(APERTURE_RUN) build/aperture_curve.csv
	python3 -m measure.aperture plot build/aperture_curve.csv build/aperture_slope.png \
	  "make aperture at $$(git rev-parse --short HEAD 2>/dev/null || echo 'an unversioned tree')"

# one bench at typical while designing: make sim BENCH=pedestal
.PHONY: sim
sim: all
	signoff sim signoff/turnstile.toml $(BENCH) --corner tt

.PHONY: test
test: all
	python3 -m pytest -q tests
	@mkdir -p build/tb
	$(MAKE) -s ctrl-unit | tee build/tb/ctrl-unit.txt
	grep -qx 'failures = 0' build/tb/ctrl-unit.txt
	$(MAKE) -s ctrl-reset | tee build/tb/ctrl-reset.txt
	grep -qx 'x_outputs = 0' build/tb/ctrl-reset.txt
	$(MAKE) -s logic-bench | tee build/tb/logic-bench.txt
	grep -qx 'failures = 0' build/tb/logic-bench.txt

.PHONY: clean
clean:
	rm -rf build

# reset test (Icarus): every output defined by rst_n alone
.PHONY: ctrl-reset
ctrl-reset: build/tb/sca_ctrl_reset_tb.vvp
	vvp -n $< | grep -E '^(unknown|x_outputs)'

# the logic through the kit's stock OpenROAD flow (ORFS under FLOW_HOME), synthesis to routing in
# build/flow/, and the picture of the routed block (docs/sca_ctrl_routed.png)
.PHONY: flow flow-plot
flow:
	flow/run.sh
flow-plot:
	$(PYTHON_EXE) -m measure.plot_routed
