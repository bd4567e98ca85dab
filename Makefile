# rasqfe: build, run and test. `make test` is what CI runs.
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
# every configuration in signoff/ (the included limits files are not configurations)
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

.PHONY: all deps logic gds flow run test sizing enc-parts pytest signoff pending review crossings stream model-sweep clean

all: logic

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# the sequencer and the bench's ADC model, compiled for ngspice's d_cosim (Icarus)
logic: $(BUILD)/rasqfe_cosim.vvp

$(BUILD)/rasqfe_cosim.vvp: rtl/rasqfe_seq.sv benches/lib/rasqfe_adc.v benches/lib/rasqfe_cosim.v
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# the sequencer through the kit's stock OpenROAD flow (sky130hd), timed at its slow and fast Liberty
# corners; run folder build/flow (phony: flow/ is also the folder of its sources)
flow:
	bash flow/run.sh

# the drawn core's layout, from its klayout.db script (GDS is never committed)
PYTHON_EXE ?= python3
gds: $(BUILD)/gds/rasqfe_csa.gds

$(BUILD)/gds/rasqfe_csa.gds: layout/rasqfe_csa.py
	@mkdir -p $(BUILD)/gds
	$(PYTHON_EXE) layout/rasqfe_csa.py $@

# the whole channel at tt: the frame bench's charges, a table of held amplitudes, one PNG
run: deps logic gds
	signoff sim signoff/rasqfe.toml frame --corner tt
	$(PYTHON) tools/frame_plot.py $(BUILD)/signoff/rasqfe.sim.frame/spec/frame/tt $(BUILD)/frame_tt.png

# the input device's sizing record (design/sizing.md, generated); it reads design/enc_parts_tt.csv
sizing: deps
	$(PYTHON) design/sizing.py --out design/sizing.md

# the measured ENC parts the sizing takes as given (design/enc_parts_tt.csv, generated): the model's
# parts from its block simulations at tt (the model bench writes them as model_parts.csv);
# design/enc_parts.py makes the same table from a whole-chain noise run, for comparison
enc-parts: deps logic gds
	signoff sim signoff/rasqfe.toml model --corner tt -j 1
	cp $(BUILD)/signoff/rasqfe.sim.model/spec/model/tt/model_parts.csv design/enc_parts_tt.csv

pytest: deps
	$(PYTHON) -m pytest -q tests

# signoff run on each configuration; FAIL (exit 1) or ERROR (exit 2) stops here
signoff: deps logic gds
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit $$?; done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test: deps logic gds pytest
	@st=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || st=$$?; done; \
	  echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending; exit $$st

# the model's records too long for CI (model/sweep.py): ENC against detector capacitance 2..20 pF
# with the transistors at 2, 10 and 20 pF, gain and residual over 100 charges, noise frames against
# threshold, at the four corners; doc/model_sweep.md and doc/enc_cdet.png (generated)
model-sweep: deps logic gds
	$(PYTHON) model/sweep.py doc

# the design review's runs outside CI (the design review record keeps what they printed)
REVIEW := $(BUILD)/review.txt
review: deps logic gds
	@mkdir -p $(BUILD); : > $(REVIEW)
	@for c in tt ss_cold; do for i in 0.1n 1n 2n; do \
	  signoff sim signoff/rasqfe.toml pulse --corner $$c --at ileak=$$i | head -1 | tee -a $(REVIEW); done; done
	signoff sim signoff/rasqfe.toml pileup --corner ss_cold | head -1 | tee -a $(REVIEW)
	@for c in tt ss_cold ss_hot ff_hot; do signoff sim signoff/rasqfe.toml supply --corner $$c | head -1 | tee -a $(REVIEW); done
	@for c in ss_cold ff_hot; do signoff sim signoff/rasqfe.toml readers --corner $$c | head -1 | tee -a $(REVIEW); done
	signoff sim signoff/rasqfe.toml pulse --corner ff_hot --at temp=-40 | head -1 | tee -a $(REVIEW)
	signoff sim signoff/rasqfe.toml pulse --corner ff_hot --at vdd=1.62 | head -1 | tee -a $(REVIEW)
	signoff sim signoff/rasqfe.toml frame --corner ff_hot --at vdd=1.62 | head -1 | tee -a $(REVIEW)
	@echo "review runs: $(REVIEW)"

# the crossings of the specification's ranges (review/crossings.toml), outside CI: each block's
# shortest bench once at each crossing, benches in parallel (XJOBS simulations at a time: each
# signoff sim on one core, and no mismatch samples, which the tail bench's rows would otherwise
# run 30 at a time), corners in turn, the longest bench first; lines in build/crossings.txt
XCORNERS := x_ss_cold_hv x_ff_hot_lv x_ss_lowrc_cold x_ss_lowrc_hot x_ff_highrc_cold x_ff_highrc_hot
XJOBS ?= 2
XBENCHES ?= frame tail noise late recovery pulse loop_shaper loop_pkd loop_csa loop_servo loop_refs startup
crossings: deps logic gds
	@mkdir -p $(BUILD)/crossings
	@printf '%s\n' $(XBENCHES) | xargs -P $(XJOBS) -I{} sh -c 'for c in $(XCORNERS); do \
	  signoff sim review/crossings.toml {} --corner $$c -j 1 --samples 0 > $(BUILD)/crossings/{}.$$c.txt 2>&1; done'
	@cat $(BUILD)/crossings/*.txt | grep -E '^[a-z_0-9]+ x_|^row ' | tee $(BUILD)/crossings.txt

# the channel in a dosimeter's stream, outside CI (the datasheet's use limits): the burst bench's ten
# charges 10 us apart at 30 and 40 fC (3 and 4 nA of signal; 20 fC, 2 nA, is the rows' case) at 1 and
# 0.1 nA of leakage, and a 0.5 nA rise of the leakage along ramps of 0.1, 1, 3 and 10 ms; lines in
# build/stream.txt
SCORNERS := tt,ss_cold,ss_hot,ff_hot
stream: deps logic gds
	@mkdir -p $(BUILD); : > $(BUILD)/stream.txt
	@for i in 1n 0.1n; do signoff sim signoff/rasqfe.toml burst --corner $(SCORNERS) --at iqb=0.75u,1u --at ileak=$$i -j $(XJOBS) \
	  --out $(BUILD)/stream/burst_$$i | grep -E '^burst ' | tee -a $(BUILD)/stream.txt; done
	signoff sim signoff/rasqfe.toml leak_step --corner $(SCORNERS) --at tramp=100u,1m,3m,10m -j $(XJOBS) \
	  --out $(BUILD)/stream/leak | grep -E '^leak_step ' | tee -a $(BUILD)/stream.txt

clean:
	rm -rf $(BUILD)
