# rasqfe: build, run and test. `make test` is what CI runs.
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic run test sizing pytest signoff pending clean deps

all: logic

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib

# the sequencer and the bench's ADC model, compiled for ngspice's d_cosim (Icarus)
logic: $(BUILD)/rasqfe_cosim.vvp

$(BUILD)/rasqfe_cosim.vvp: rtl/rasqfe_seq.sv benches/lib/rasqfe_adc.v benches/lib/rasqfe_cosim.v
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

sizing: deps
	$(PYTHON) design/sizing.py --out design/sizing.md

clean:
	rm -rf $(BUILD)
