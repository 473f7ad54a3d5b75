# hydel-sar build and checks

SHELL := /bin/bash
BUILD := build
RTL := rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%.toml,$(CONFIGS))

.PHONY: all rtl demo test pytest signoff clean

all: rtl

rtl: $(BUILD)/rtl/sar_ctrl.vvp

# Icarus image for ngspice's d_cosim
$(BUILD)/rtl/sar_ctrl.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

demo: rtl
	@echo "Converting eight DC levels, each a quarter LSB either side, at the typical corner"
	@mkdir -p $(BUILD)
	signoff sim signoff/sar.toml adc_dc --corner tt | tee $(BUILD)/demo.log
	python3 -m model.dc_levels $(BUILD)/signoff/sar.sim.adc_dc/spec/adc_dc/tt/codes.txt

pytest:
	python3 -m pytest -q tests

signoff: rtl
	@set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log || status=1; \
		tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: rtl pytest signoff

clean:
	rm -rf $(BUILD)
