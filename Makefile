PYTHON ?= python3
CORNER ?= tt
SIM = signoff sim signoff/kayem.toml
RUNS = build/signoff
VENV = build/venv

# Every recipe finds python3 in the project's own environment first, and so do the python3
# commands that signoff starts for the command benches.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: venv build lane model lane-behavioural check test deserialiser-turn channel-plot clean

# PYTHON ENVIRONMENT
# The old environment is removed first, so that python3 below is the one outside it.
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --upgrade pip
	$(VENV)/bin/python3 -m pip install --quiet -e ".[test]"
	touch $@

build: build/channel/ladder.sp

build/channel/ladder.sp: channel/params.toml kayem/channel.py | $(VENV)/installed
	$(PYTHON) -m kayem.channel

# PRBS7 read and write on transistors at one corner, with eye plots
lane: build
	$(SIM) lane --corner $(CORNER) | tee build/lane-$(CORNER).log
	cp $(RUNS)/kayem.sim.lane/spec/lane/$(CORNER)/eye_read.png doc/eye_read_$(CORNER).png
	cp $(RUNS)/kayem.sim.lane/spec/lane/$(CORNER)/eye_write.png doc/eye_write_$(CORNER).png
	cp $(RUNS)/kayem.sim.lane/spec/lane/$(CORNER)/training_map.png doc/training_map_$(CORNER).png

# the logic trains eight model pins on every training case at one corner, with its trace, map
# and bathtub
model: build
	$(SIM) model --corner $(CORNER) | tee build/model-$(CORNER).log
	cp $(RUNS)/kayem.sim.model/spec/model/$(CORNER)/training_trace.png doc/model_trace_$(CORNER).png
	cp $(RUNS)/kayem.sim.model/spec/model/$(CORNER)/training_map.png doc/model_map_$(CORNER).png
	cp $(RUNS)/kayem.sim.model/spec/model/$(CORNER)/bathtub.png doc/bathtub_$(CORNER).png

# the same lane on the behavioural cells, with ideal block figures; TRANSISTORS names the
# cells swapped back to transistors, to bring the lane up one block at a time
CELLS = $(basename $(notdir $(wildcard circuits/behavioural/*.sp)))
TRANSISTORS ?=
lane-behavioural: build
	rm -rf build/view && mkdir -p build/view
	for cell in $(CELLS); do ln -s ../../circuits/behavioural/$$cell.sp build/view/$$cell.sp; done
	for cell in $(TRANSISTORS); do ln -sf ../../circuits/$$cell.sp build/view/$$cell.sp; done
	KAYEM_BEHAVIOURAL=1 $(SIM) -D view=build/view --out build/behavioural lane --corner tt \
		| tee build/lane-behavioural.log

check: build test lint synth

test: venv
	$(PYTHON) -m pytest -q tests

# all 128 codes, recorded in doc/deserialiser_turn.md
deserialiser-turn: build
	KAYEM_CODES=all $(SIM) deserialiser_turn --corner $(CORNER) | tee build/deserialiser_turn_all.log

channel-plot: build
	$(PYTHON) -m kayem.channel_bench --plot

# LOGIC
.PHONY: lint synth logic
RTL_PACKAGES = $(wildcard rtl/*_pkg.sv)
RTL = $(RTL_PACKAGES) $(filter-out $(RTL_PACKAGES),$(wildcard rtl/*.sv))

# any waiver sits in its file with its reason
lint:
	verilator --lint-only -Wall --top-module kayem_logic $(RTL)

synth:
	mkdir -p build
	yosys -q -l build/synth.log -s rtl/synth.ys

# every cocotb case on Icarus, with the reset test
logic: venv
	$(PYTHON) -m kayem.logic_bench

clean:
	rm -rf build
