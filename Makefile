# hydel-sar build and checks

SHELL := /bin/bash
BUILD := build
RTL := rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%.toml,$(CONFIGS))
PYTHON_EXE ?= python3

.PHONY: all rtl layout demo test pytest signoff crossings duty cpu offset-bisect solver_ab population clean

all: rtl

rtl: $(BUILD)/rtl/sar_ctrl.vvp

# Icarus image for ngspice's d_cosim
$(BUILD)/rtl/sar_ctrl.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# draw the comparator core from its netlists
layout:
	@mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/comparator.py

# The logic image and the drawn blocks come first, since the converter's decks need both
demo: rtl layout
	@echo "== make demo: eight DC levels, each a quarter LSB either side, through the whole converter on"
	@echo "   transistors at tt, then the same sixteen conversions through the converter model"
	@echo "   (one core, about 16 CPU-minutes: 14 for the transistor run, 2 for the model's block runs)"
	@mkdir -p $(BUILD)
	set -o pipefail; signoff sim signoff/sar.toml adc_dc --corner tt --samples 0 --out $(BUILD)/demo | tee $(BUILD)/demo.log
	@echo "== codes against their ideal values"
	python3 -m measure.dc_levels $(BUILD)/demo/spec/adc_dc/tt/codes.txt

pytest:
	python3 -m pytest -q tests

signoff: rtl layout
	@set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log || status=1; \
		tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: rtl pytest signoff

# Each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_hot ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := bias cmp_noise cmp_delay sampler sampler_thd cdac_steps power
CROSSING_JOBS ?= 2

crossings: rtl layout
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do \
		echo "== crossing $$corner"; \
		signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(CROSSING_JOBS) \
			--out $(BUILD)/crossings/$$corner > $(BUILD)/crossings/$$corner.log 2>&1; \
		grep '^row ' $(BUILD)/crossings/$$corner.log; \
	done
	@echo "== crossing ss_hot, whole converter"
	signoff sim signoff/crossings/crossings.toml adc_dc --corner ss_hot --samples 0 \
		--out $(BUILD)/crossings/ss_hot_adc_dc > $(BUILD)/crossings/ss_hot_adc_dc.log 2>&1; \
		grep '^row ' $(BUILD)/crossings/ss_hot_adc_dc.log
	python3 benches/crossings_report.py $(addsuffix .log,$(addprefix $(BUILD)/crossings/,$(CROSSINGS))) \
		--extra $(BUILD)/crossings/ss_hot_adc_dc.log --output doc/crossings_table.rst

# Power against duty cycle at tt, outside CI: the parts, then three burst frames whole
DUTY_SLEEPS := 70,210,490
DUTY_JOBS ?= 3

duty: rtl layout
	@mkdir -p $(BUILD)/duty
	signoff sim signoff/duty/duty.toml power sleep --corner tt --samples 0 -j 2 --out $(BUILD)/duty/parts | tee $(BUILD)/duty/parts.log
	signoff sim signoff/duty/duty.toml duty --corner tt --samples 0 --at sleep_clocks=$(DUTY_SLEEPS) -j $(DUTY_JOBS) \
		--out $(BUILD)/duty/bursts | tee $(BUILD)/duty/bursts.log
	python3 -m measure.duty $(BUILD)/duty/parts.log $(BUILD)/duty/bursts.log --output doc/duty.csv

# CPU of each bench at tt against a base commit, outside CI: the two trees' runs alternate so that
# both see the same load, and doc/cpu.csv takes CI's estimate for each and their ratio
BASE ?= 577d138
CPU_JOBS ?= 4
CPU_BENCHES ?=
CPU_BASE := $(BUILD)/cpu/base

cpu: rtl layout
	rm -rf $(CPU_BASE) && mkdir -p $(CPU_BASE)
	git archive $(BASE) | tar -x -C $(CPU_BASE)
	$(MAKE) -C $(CPU_BASE) rtl layout
	python3 -m measure.cpu --base $(CPU_BASE) --jobs $(CPU_JOBS) $(if $(CPU_BENCHES),--only $(CPU_BENCHES)) \
		--base-commit $$(git rev-parse --short $(BASE)) \
		--head-commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo +changes)

# Offset search against the bisection, on the 30 samples at tt and at every corner, outside CI
OFFSET_BENCHES := cmp_offset cmp_offset_bisect
OFFSET_SAMPLES ?= 30
OFFSET_JOBS ?= 2

offset-bisect: layout
	@mkdir -p $(BUILD)/offset
	signoff sim signoff/offset/offset.toml $(OFFSET_BENCHES) --corner tt,ss_cold,ff_hot --samples 0 -j $(OFFSET_JOBS) \
		--out $(BUILD)/offset/corners > $(BUILD)/offset/corners.log 2>&1
	signoff sim signoff/offset/offset.toml $(OFFSET_BENCHES) --corner tt --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) \
		--out $(BUILD)/offset/samples > $(BUILD)/offset/samples.log 2>&1
	python3 -m measure.offset_search $(BUILD)/offset/corners $(BUILD)/offset/samples --output doc/offset_search.csv

# The model on 60 mismatch samples a corner at a seed other than CI's, outside CI
POPULATION_CORNERS := ff_hot,ss_cold
POPULATION_SAMPLES := 60
POPULATION_SEED := 7
POPULATION_JOBS ?= 2

population: layout
	@mkdir -p $(BUILD)
	signoff sim signoff/sar.toml model --corner $(POPULATION_CORNERS) --samples $(POPULATION_SAMPLES) \
		--seed $(POPULATION_SEED) -j $(POPULATION_JOBS) --out $(BUILD)/population > $(BUILD)/population.log 2>&1; \
	python3 -m model.population $(BUILD)/population --corners $(POPULATION_CORNERS) \
		--samples $(POPULATION_SAMPLES) --seed $(POPULATION_SEED) --table doc/population.csv

clean:
	rm -rf $(BUILD)

# Solver A/B of the whole-converter decks at the three corners, outside CI. The reference runs
# take copies of the plain decks without their own .option line.
SOLVER_CORNERS := tt,ss_cold,ff_hot
SOLVER_DECKS := wake power sleep
SOLVER_JOBS ?= 3

solver_ab: rtl layout
	@mkdir -p $(BUILD)/solver/decks
	@for deck in $(SOLVER_DECKS); do \
		sed -e '/^\.option /d' -e 's#^\.include common/#.include $$ROOT/benches/common/#' benches/$$deck.sp \
			> $(BUILD)/solver/decks/$$deck.sp; \
	done
	signoff sim signoff/solver/solver.toml adc_dc_reference adc_dc_relaxed $(addsuffix _reference,$(SOLVER_DECKS)) \
		--corner $(SOLVER_CORNERS) --samples 0 -j $(SOLVER_JOBS) --out $(BUILD)/solver/reference | tee $(BUILD)/solver/reference.log
	signoff sim signoff/solver/relaxed.toml $(SOLVER_DECKS) \
		--corner $(SOLVER_CORNERS) --samples 0 -j $(SOLVER_JOBS) --out $(BUILD)/solver/relaxed | tee $(BUILD)/solver/relaxed.log
	@status=0; for corner in $$(echo $(SOLVER_CORNERS) | tr , " "); do \
		echo "== adc_dc at $$corner"; \
		python3 -m measure.solver_ab $(BUILD)/solver/reference/spec/adc_dc_reference/$$corner/codes.txt \
			$(BUILD)/solver/reference/spec/adc_dc_relaxed/$$corner/codes.txt || status=1; \
		for deck in wake power; do \
			echo "== $$deck at $$corner"; \
			python3 -m measure.solver_ab $(BUILD)/solver/reference/spec/$${deck}_reference/$$corner/codes.txt \
				$(BUILD)/solver/relaxed/spec/$$deck/$$corner/codes.txt || status=1; \
		done; \
	done; grep -h '^sleep' $(BUILD)/solver/reference.log $(BUILD)/solver/relaxed.log; exit $$status
