# gorcdc build and checks
SHELL := /bin/bash
BUILD := build
PYTHON ?= python3
CONFIG := signoff/gorcdc.toml

.PHONY: all convert step python-packages rtl decimator flow plots test test-python signoff cases ring-parts crossings mismatch clean

# main job: at typical, the model takes its parameters from the transistor blocks, is trimmed
# as production does and converts a 490 Hz tone through the decimator RTL (about 5 minutes)
all: convert

# after all, so that its layout target does not become the default goal
include layout/Makefile.inc

convert: python-packages layout
	signoff sim $(CONFIG) spectrum --corner tt

# the whole transistor channel trims and decodes a 0 to 200 nA step at typical (about 20 minutes)
step: python-packages rtl layout
	signoff sim $(CONFIG) channel --corner tt

rtl: $(BUILD)/decimator_tb.vvp $(BUILD)/decimator_reset_tb.vvp $(BUILD)/decimator_cosim.vvp

$(BUILD)/decimator_tb.vvp: rtl/decimator.sv model/gorcdc_model.sv tests/rtl/decimator_tb.sv | $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/decimator_reset_tb.vvp: rtl/decimator.sv tests/rtl/decimator_reset_tb.sv | $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/decimator_cosim.vvp: rtl/decimator_cosim.sv rtl/decimator.sv | $(BUILD)
	iverilog -g2012 -Wall -s decimator_cosim -o $@ $^

$(BUILD):
	mkdir -p $@

# Python packages that the benches, measurements and tests import
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest

# the decimator's testbench around the model and its reset test, as signoff runs them (seconds)
decimator: python-packages
	signoff sim $(CONFIG) decimator --corner tt

# the decimator through the stock OpenROAD flow, then its routed timing at the slow and fast
# corners (about 2.5 CPU-minutes); flow/run.sh build/flow runs the flow alone
flow:
	signoff sim $(CONFIG) flow --corner tt

# what CI runs
test: test-python signoff

test-python: python-packages
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ (the locked limits files are included by them)
signoff: python-packages layout
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config; done

# outside CI: the ring's supply current at tt and full scale, split by part, on the
# schematic (device currents, which an extracted netlist does not name alike)
ring-parts:
	mkdir -p $(BUILD)/ring-parts
	cd $(BUILD)/ring-parts && ngspice -b $(CURDIR)/benches/ring_parts.sp | grep "_ua = "

# outside CI: each block's shortest bench at the crossings of sweeps/crossings.toml,
# one bench at one crossing a job, each in its own run folder (make -j4 crossings);
# logs and reports in build/crossings, results in doc/crossings.rst
CROSSINGS := ss_cold_1v62_plow ff_hot_1v62_plow ff_hot_1v62_phigh ss_cold_1v98_phigh ff_cold_1v98_phigh ss_hot_1v98_plow
CROSSING_BENCHES := channel trim trimlaw ring startup loop frontend
CROSSING_RUNS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),$(BUILD)/crossings/$(b).$(c).exit))

crossings: $(CROSSING_RUNS)
	@cat $^

# the exit file holds the bench's exit status; a failed bench is a result, not a build error
$(BUILD)/crossings/%.exit: | python-packages rtl layout
	mkdir -p $(BUILD)/crossings
	bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	  --out $(BUILD)/crossings/$*.run > $(BUILD)/crossings/$*.log 2>&1; \
	echo "$$bench $$corner exit $$?" > $@

# outside CI: 30 fixed-seed mismatch samples of the trim and ring benches at ss_cold;
# logs and reports in build/mismatch, results in doc/mismatch.rst. The trim bench
# runs two ngspice runs at once, so it takes half the cores in samples.
MISMATCH_CORES ?= 8
mismatch: python-packages layout
	mkdir -p $(BUILD)/mismatch
	signoff sim $(CONFIG) trim --corner ss_cold --samples 30 -j $$(( $(MISMATCH_CORES) / 2 )) \
	  --out $(BUILD)/mismatch/trim.run > $(BUILD)/mismatch/trim.log 2>&1; echo "trim exit $$?"
	signoff sim $(CONFIG) ring --corner ss_cold --samples 30 -j $(MISMATCH_CORES) \
	  --out $(BUILD)/mismatch/ring.run > $(BUILD)/mismatch/ring.log 2>&1; echo "ring exit $$?"

# the datasheet's plots in doc/plots from the last signoff run; reruns that run's own
# spectrum model at ss_cold and ss_hot (about 10 s)
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy matplotlib
	$(PYTHON) doc/plots.py $(BUILD)/signoff/gorcdc

# regenerates the synthetic measurement cases in tests/cases
cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf $(BUILD)
