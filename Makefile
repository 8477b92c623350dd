PYTHON := .venv/bin/python3
BUILD := build

.PHONY: all setup tables rtl model layout extract layout-picture logic-bench slow-ramp crossings datasheet test signoff check run clean

all: setup tables rtl model layout extract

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

model: $(BUILD)/model/flerm.osdi

$(BUILD)/model/flerm.osdi: model/flerm.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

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

slow-ramp: all
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/flerm.toml slow_ramp --corner $$corner || exit 1; \
	done

crossings: all
	$(PYTHON) -m flerm.crossings --out $(BUILD)/crossings

# from the last sign-off run, named for the plots and the table, e.g. RUN="signoff run of commit abc1234"
datasheet: setup
	@test -n "$(RUN)" || { echo 'make datasheet needs RUN="signoff run of commit ..."'; exit 1; }
	$(PYTHON) -m flerm.datasheet --run $(BUILD)/signoff/flerm --core-run $(BUILD)/signoff/flerm_core --label "$(RUN)" --out doc

test: setup rtl model
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/flerm_core.toml
	signoff run signoff/flerm.toml

check: all test signoff

run: all
	signoff sim signoff/flerm.toml whole --corner tt

clean:
	rm -rf $(BUILD)
