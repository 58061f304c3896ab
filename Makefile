# SUMAC-STROBE
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/sumac_strobe.toml
RECORD_RUN := build/signoff/sumac_strobe.sim.record/spec/record/tt

.PHONY: all cosim record test pytest signoff clean

all: cosim

cosim: build/cosim/acq_controller.vvp

build/cosim/acq_controller.vvp: rtl/acq_controller.sv benches/cosim/acq_controller_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# main job: the whole-channel record at typical, with its plot
record: cosim
	$(SIGNOFF) sim $(MAIN) record --corner tt
	cd scripts && $(PYTHON) plot_record.py ../$(RECORD_RUN)/record_wave.txt "signoff sim record, tt" ../build/record_typical.png
	@echo "plot: build/record_typical.png"

# the project's tests: measurement scripts, then sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
