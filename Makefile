# SUMAC-STROBE
SIGNOFF ?= signoff
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python

# signoff's post scripts call python3, so the project's environment comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/sumac_strobe.toml
RECORD_RUN := build/signoff/sumac_strobe.sim.record/spec/record/tt
# output of `signoff run` that the datasheet is made from, and an optional name for it
SIGNOFF_OUT ?= build/signoff
RUN_NAME ?=
CONTROLLER_RUN := build/signoff/sumac_strobe.sim.controller_flow

.PHONY: all cosim python layout extracted layout-image controller-image record duty crossings datasheet test pytest signoff clean

all: cosim

.PHONY: help
help:
	@echo "make record            main job: the whole-channel record at typical, plot in build/record_typical.png"
	@echo "make test              the tests: make pytest, then make signoff"
	@echo "make pytest            tests of the scripts (tests/)"
	@echo "make signoff           signoff run of every configuration in signoff/"
	@echo "make cosim             the controller compiled for the co-simulation in the whole-channel benches"
	@echo "make python            the Python environment of the scripts in build/venv"
	@echo "make layout            draw the sample array, strobe generator and clock receiver (build/layout/)"
	@echo "make extracted         the receiver's extracted netlist with merged fingers (build/extracted/)"
	@echo "make layout-image      redraw the layout pictures in doc/"
	@echo "make controller-image  run the controller flow and redraw doc/controller_routed.png"
	@echo "make datasheet         datasheet tables and plots in doc/ from SIGNOFF_OUT (build/signoff)"
	@echo "make duty              the duty-cycle cases, 30 samples at ss_cold at +1% and -1%, into build/duty/"
	@echo "make crossings         crossed corners outside CI, about an hour on eight cores, into doc/crossings.md"
	@echo "make clean             remove build/"

cosim: build/cosim/acq_controller.vvp

build/cosim/acq_controller.vvp: rtl/acq_controller.sv benches/cosim/acq_controller_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Python environment of the scripts and their tests
python: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -c 'import ensurepip' 2>/dev/null || { \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv; }
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# the drawn sample array, strobe generator and clock receiver (build/layout/*.gds), redrawn every time
layout: python
	$(PYTHON) layout/sample_array.py
	$(PYTHON) layout/strobe_generator.py
	$(PYTHON) layout/clock_receiver.py

# the receiver's extracted netlist with its parallel fingers merged, which the channel's benches
# simulate (build/extracted/clock_receiver_merged.spice); apart from layout, because a fault's
# build runs make layout and a faulty receiver does not extract
extracted: layout
	$(SIGNOFF) extract signoff/clock_receiver.toml clock_receiver
	$(PYTHON) scripts/merge_parallel.py build/extracted/clock_receiver.spice build/extracted/clock_receiver_merged.spice

# the layout pictures of the design notes (doc/sample_array.png, doc/strobe_generator.png, doc/clock_receiver.png)
layout-image: layout
	$(PYTHON) layout/plot.py build/layout/sample_array.gds doc/sample_array.png
	$(PYTHON) layout/plot.py build/layout/strobe_generator.gds doc/strobe_generator.png
	$(PYTHON) layout/plot.py build/layout/clock_receiver.gds doc/clock_receiver.png

# the routed controller of the design notes (doc/controller_routed.png), from the flow bench
controller-image: python
	$(SIGNOFF) sim $(MAIN) controller_flow --corner tt
	$(PYTHON) scripts/plot_routed.py $(CONTROLLER_RUN) doc/controller_routed.png

# main job: the whole-channel record at typical, with its plot
record: cosim python extracted
	$(SIGNOFF) sim $(MAIN) record --corner tt
	cd scripts && $(PYTHON) plot_record.py ../$(RECORD_RUN)/record_sine.txt ../$(RECORD_RUN)/record_pulse.txt \
	    "signoff sim record, tt" ../build/record_typical.png
	@echo "plot: build/record_typical.png"

# datasheet tables and plots in doc/ from the output of `signoff run`
datasheet: python layout
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_OUT) $(if $(RUN_NAME),--run "$(RUN_NAME)")

# Duty-cycle cases of the datasheet, outside CI: 30 samples at ss_cold with CKP high
# 20 ps longer and 20 ps shorter than half the period, about 70 CPU minutes each
DUTY_CASES ?= 20p -20p
DUTY_JOBS ?= $(shell nproc)
duty: cosim python extracted
	@status=0; for high in $(DUTY_CASES); do \
	    $(SIGNOFF) sim $(MAIN) duty --corner ss_cold --samples 30 --at host_high=$$high \
	        -j $(DUTY_JOBS) --out build/duty/$$high || status=1; \
	done; exit $$status

# Crossed corners, outside CI: about an hour on 8 cores, result in doc/crossings.md
CROSSINGS_JOBS ?= $(shell nproc)
crossings: cosim python extracted
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS)

# the project's tests: measurement scripts, then sign-off of every configuration
test: pytest signoff

pytest: python
	$(PYTHON) -m pytest -q tests

signoff: cosim python extracted
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
