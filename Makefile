SHELL := bash

# Python with numpy first on PATH, so that signoff's post scripts find it
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG ?= signoff/malup.toml
BENCH ?= convert
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/gds/malup_core.gds
EXTRACTED := build/magic/malup_core.spice
JOINED := build/extracted/malup_core_joined.spice
# The kit's PCell library writes each preprocessed module to the temporary folder under a fixed
# name (via_stack_code_pre.py) and deletes it after loading, so two drawings at once (signoff
# builds its faults side by side) take each other's file; each drawing gets a folder of its own.
DRAW = mkdir -p build/tmp && tmp=$$(mktemp -d $(CURDIR)/build/tmp/draw.XXXXXX) && \
  TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/malup_core.py && \
  rm -rf $$tmp

MODEL := build/model/malup_run
MODEL_BENCH := build/model/malup_bench
MODEL_SOURCES := model/malup_pkg.sv model/malup.sv
VERILATE := verilator --binary --timing -j 1 -Wall -Wno-DECLFILENAME

.PHONY: all demo sim test unit signoff layout joined core-picture phase-gap bench-times well-bias crossings settle reverse
.PHONY: model model-check charge-time load-curve

all: test

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# MAIN JOB
demo: $(VENV)/bin/python $(JOINED)
	signoff sim signoff/malup.toml convert --corner tt

sim: $(VENV)/bin/python $(JOINED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# WHAT CI RUNS
test: unit signoff

unit: $(VENV)/bin/python model-check
	python -m pytest -q tests

# only PASS and OPEN go on; OPEN means every failure is on signoff/pending
# SIGNOFF_JOBS caps signoff's cores on a shared machine; unset, it takes them all
SIGNOFF_JOBS ?=

signoff: $(VENV)/bin/python layout $(JOINED) $(MODEL)
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS)) $$config 2>&1 | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  verdict=$$(tail -n 1 build/signoff.log); \
	  case "$$status $$verdict" in \
	    "0 SIGNOFF PASS"*|"0 SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict (exit $$status)"; exit 1 ;; \
	  esac; \
	done

# REAL-NUMBER MODEL
model: $(MODEL) $(MODEL_BENCH)

$(MODEL): $(MODEL_SOURCES) model/malup_run.sv
	@mkdir -p $(@D)
	$(VERILATE) --Mdir build/model/run $^ --top-module malup_run -o ../malup_run

$(MODEL_BENCH): $(MODEL_SOURCES) model/malup_bench.sv
	@mkdir -p $(@D)
	$(VERILATE) --Mdir build/model/bench $^ --top-module malup_bench -o ../malup_bench

model-check: $(MODEL_BENCH)
	$(MODEL_BENCH)

# the model's parameters at every corner, from the model bench through signoff
build/model/parameters.stamp: $(MODEL) $(JOINED) model/characterise.py cells/*.spice benches/convert.sp benches/limit.sp
	python model/records.py parameters
	touch $@

charge-time: $(VENV)/bin/python build/model/parameters.stamp
	python model/records.py charge-time

load-curve: $(VENV)/bin/python build/model/parameters.stamp
	python model/records.py load-curve

# RUNS OWED TO THE DESIGN REVIEW
phase-gap: $(VENV)/bin/python
	python benches/phase_gap.py

bench-times: $(VENV)/bin/python
	python benches/bench_times.py

well-bias: $(VENV)/bin/python
	python benches/well_bias.py

# DRAWN CORE
layout:
	$(DRAW)

$(GDS): layout/malup_core.py
	$(DRAW)

# Magic's netlist comes from the core's own configuration and is copied aside, because signoff
# writes build/extracted/malup_core.spice from whichever configuration ran last, and for
# signoff/malup.toml that is the joined netlist itself.
$(EXTRACTED): $(GDS) cells/malup_core.spice signoff/malup_core.toml
	signoff extract signoff/malup_core.toml malup_core
	@mkdir -p $(@D)
	cp build/extracted/malup_core.spice $@

# the netlist that signoff/malup.toml simulates for the core
joined: $(JOINED)

$(JOINED): $(EXTRACTED) layout/join_fingers.py $(VENV)/bin/python
	python layout/join_fingers.py $(EXTRACTED) $@

# PYTHON_EXE is a Python with the klayout module
core-picture: layout
	$${PYTHON_EXE:-python3} benches/core_picture.py

# OUTSIDE CI
crossings: $(VENV)/bin/python
	python benches/crossings.py

# long runs that rewrite the settled-start table benches/steady_state_table.inc
settle: $(VENV)/bin/python layout
	python benches/settle.py

# a charged store with the harvester lost, 1 ms a case and 10 ms where the clock stops, about two
# hours of CPU time; rewrites doc/reverse_mode.md
reverse: $(VENV)/bin/python $(JOINED)
	python benches/reverse.py
