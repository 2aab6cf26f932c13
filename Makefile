# gorcdc build and checks
SHELL := /bin/bash
BUILD := build
PYTHON ?= python3
CONFIG := signoff/gorcdc.toml

.PHONY: all convert python-packages rtl test test-python test-rtl signoff cases clean

# main job: the whole channel converts a 0 to 200 nA step at typical
all: convert

convert: python-packages rtl
	signoff sim $(CONFIG) channel --corner tt

rtl: $(BUILD)/decimator_tb.vvp $(BUILD)/decimator_reset_tb.vvp $(BUILD)/decimator_cosim.vvp

$(BUILD)/decimator_tb.vvp: rtl/decimator.sv tests/rtl/decimator_tb.sv | $(BUILD)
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

# what CI runs
test: test-python test-rtl signoff

test-python: python-packages
	$(PYTHON) -m pytest -q tests

test-rtl: rtl
	vvp -n $(BUILD)/decimator_tb.vvp
	vvp -n $(BUILD)/decimator_reset_tb.vvp

# every configuration in signoff/ (the locked limits files are included by them)
signoff: python-packages
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config; done

# regenerates the synthetic measurement cases in tests/cases
cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf $(BUILD)
