PYTHON := .venv/bin/python3
BUILD := build

.PHONY: all setup tables rtl layout extract layout-picture logic-bench slow-ramp crossings test signoff check run clean

all: setup tables rtl layout extract

setup: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

tables: setup
	$(PYTHON) -m flerm.tables --out $(BUILD)/tables

rtl: $(BUILD)/rtl/flerm_sar

$(BUILD)/rtl/flerm_sar: rtl/flerm_sar.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $<

layout: $(BUILD)/gds/flerm_core.gds $(BUILD)/layout/flerm_core.spice

$(BUILD)/gds/flerm_core.gds $(BUILD)/layout/flerm_core.spice &: .venv/.installed layout/flerm_core.py layout/pcells.py cells/flerm_core.spice
	$(PYTHON) layout/flerm_core.py --out $(BUILD)/gds/flerm_core.gds --drawn-schematic $(BUILD)/layout/flerm_core.spice

# the whole mixer's benches simulate the extracted core with its fingers merged
extract: $(BUILD)/extracted/flerm_core_merged.spice

$(BUILD)/extracted/flerm_core_merged.spice: $(BUILD)/gds/flerm_core.gds cells/flerm_core.spice flerm/merge_fingers.py
	signoff extract signoff/flerm_core.toml flerm_core
	$(PYTHON) -m flerm.merge_fingers $(BUILD)/extracted/flerm_core.spice $@

layout-picture: layout
	klayout -zz -r layout/picture.py -rd gds=$(BUILD)/gds/flerm_core.gds -rd png=doc/flerm_core_layout.png -rd width=640

logic-bench: rtl
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -Wall -o $(BUILD)/logic/flerm_sar_tb rtl/flerm_sar.sv tests/logic/flerm_sar_tb.sv
	vvp -n $(BUILD)/logic/flerm_sar_tb

slow-ramp: setup
	mkdir -p $(BUILD)/slow_ramp
	$(PYTHON) -c "from flerm.kit import spiceinit; spiceinit('$(BUILD)/slow_ramp')"
	cd $(BUILD)/slow_ramp && sed 's|\$$PDK_ROOT|$(PDK_ROOT)|' ../../benches/slow_ramp.sp > run.sp && \
		SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1; status=$$?; \
		grep -E '^(vdd_at_rdy|dac_ratio_at_rdy|glitch) =' run.log; exit $$status

crossings: all
	$(PYTHON) -m flerm.crossings --out $(BUILD)/crossings

test: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/flerm_core.toml
	signoff run signoff/flerm.toml

check: all test signoff

run: all
	signoff sim signoff/flerm.toml whole --corner tt

clean:
	rm -rf $(BUILD)
