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

.PHONY: venv build lane model lane-behavioural check test deserialiser-turn channel-plot wires crossed clean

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

# ONE BENCH AT ONE CORNER, FOLLOWED
# signoff sim shows what a bench printed only after the bench has ended, so the bench's own log
# is followed for the line that each ngspice run prints as it starts and ends. The plots are
# copied and the missed rows listed whatever the verdict, and the target keeps the run's exit
# status. $(call follow,BENCH,PLOT:COPY ...) copies each PLOT of the run to doc/COPY.
BENCH_DIR = $(RUNS)/kayem.sim.$(1)/spec/$(1)/$(CORNER)
BENCH_LOG = build/$(1)-$(CORNER).log
define follow
	@rm -f $(BENCH_DIR)/command.log
	@echo "$(SIM) $(1) --corner $(CORNER), into $(BENCH_LOG)"
	@($(SIM) $(1) --corner $(CORNER) > $(BENCH_LOG) 2>&1) & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(BENCH_DIR)/command.log 2>/dev/null | grep --line-buffered '^ngspice '; \
	wait $$sim; status=$$?; \
	cat $(BENCH_LOG); \
	copied=0; \
	for plot in $(2); do cp $(BENCH_DIR)/$${plot%%:*} doc/$${plot#*:} || copied=1; done; \
	missed=$$(sed -n 's/^row \([^,]*\), \(missed\|not measured\).*/\1/p' $(BENCH_LOG)); \
	if [ -n "$$missed" ]; then \
		echo "rows missed by $(1) at $(CORNER):"; \
		for row in $$missed; do \
			if grep -q "^kayem:spec:$$row[[:space:]]" signoff/pending; then where="listed in signoff/pending"; \
			else where="not in signoff/pending"; fi; \
			echo "  $$row, $$where"; \
		done; \
	fi; \
	[ $$status -eq 0 ] || echo "$(1) at $(CORNER): signoff sim exited $$status"; \
	[ $$status -ne 0 ] || status=$$copied; \
	exit $$status
endef

# PRBS7 read and write on transistors at one corner, with eye plots
lane: build
	$(call follow,lane,eye_read.png:eye_read_$(CORNER).png eye_write.png:eye_write_$(CORNER).png \
		training_map.png:training_map_$(CORNER).png)

# the logic trains eight model pins on every training case at one corner, with its trace, map
# and bathtub
model: build
	$(call follow,model,training_trace.png:model_trace_$(CORNER).png training_map.png:model_map_$(CORNER).png \
		bathtub.png:bathtub_$(CORNER).png)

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

# WIRE-LOAD STUDY
# The lane at tt and ss and the mismatch bench at tt with every wire load doubled, set beside
# the figures of a run at the normal load in doc/wire_loads.md. NORMAL defaults to the values
# of a whole signoff run, as CI leaves them. signoff sim exits 1 when any row misses, and rows
# may miss under doubled loads, so its status is not used; the generator fails on any figure
# that a run did not give. Each run's commit is that of the clone holding it; NORMAL_COMMIT
# names the normal run's where that clone is gone.
NORMAL ?= $(RUNS)/kayem/spec/values.csv
NORMAL_RUN ?= signoff run signoff/kayem.toml
NORMAL_COMMIT ?=
DOUBLED_CWIRE = 0.3e-15
WIRES = lane:tt lane:ss mismatch:tt
wires: build
	for run in $(WIRES); do \
		bench=$${run%:*}; corner=$${run#*:}; rm -rf build/wires_$${bench}_$$corner; \
		$(SIM) $$bench --corner $$corner --at cwire=$(DOUBLED_CWIRE) --out build/wires_$${bench}_$$corner \
			| tee build/wires_$${bench}_$$corner.log || true; \
	done
	$(PYTHON) -m kayem.wire_loads --normal $(NORMAL) --normal-run "$(NORMAL_RUN)" --cwire $(DOUBLED_CWIRE) \
		$(if $(NORMAL_COMMIT),--normal-commit $(NORMAL_COMMIT)) \
		$(foreach run,$(WIRES),--doubled $(run)=build/wires_$(subst :,_,$(run))) --out doc/wire_loads.md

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

# CROSSED CORNERS
# The block benches at the corners that the specification's ranges allow beside the locked
# three, outside CI. A failed run does not stop the others, and the target fails at the end.
CROSSED = build/crossed
CROSSED_DECKS = clocks serialiser deserialiser driver frontend sampler
CROSSINGS = ss_cold ff_hot ss_low_rc ff_high_rc
AT_ss_cold = --corner ss --at temp=0
AT_ff_hot = --corner ff --at temp=100 --at vdd=0.665
AT_ss_low_rc = --corner ss --at rfactor=0.85 --at cfactor=0.90
AT_ff_high_rc = --corner ff --at rfactor=1.15 --at cfactor=1.10
# two ngspice runs at a time unless KAYEM_CORES says otherwise, for this target alone
crossed: export KAYEM_CORES ?= 2

# signoff refuses an rfactor sweep on a deck whose own text never names rfactor, although its
# cells do, so the decks take the two passive crossings as corners of corners/crossed.toml
DECKS_AT_ss_cold = $(AT_ss_cold)
DECKS_AT_ff_hot = $(AT_ff_hot)
DECKS_AT_ss_low_rc = --corner ss_low_rc
DECKS_AT_ff_high_rc = --corner ff_high_rc

crossed: build
	mkdir -p $(addprefix $(CROSSED)/,$(CROSSINGS))
	status=0; \
	$(foreach crossing,$(CROSSINGS), \
	signoff sim corners/crossed.toml $(CROSSED_DECKS) -j $(KAYEM_CORES) $(DECKS_AT_$(crossing)) \
		--out $(CROSSED)/$(crossing)/decks | tee $(CROSSED)/$(crossing)/decks.log || status=1;) \
	$(foreach bench,pi dac,$(foreach crossing,$(CROSSINGS), \
	$(SIM) $(bench) -j $(KAYEM_CORES) $(AT_$(crossing)) \
		--out $(CROSSED)/$(crossing)/$(bench) | tee $(CROSSED)/$(crossing)/$(bench).log || status=1;)) \
	exit $$status

clean:
	rm -rf build
