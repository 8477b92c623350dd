PYTHON := .venv/bin/python3
BUILD := build

.PHONY: all setup tables rtl logic-bench slow-ramp crossings test signoff check run clean

all: setup tables rtl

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
	signoff run signoff/flerm.toml

check: all test signoff

run: all
	signoff sim signoff/flerm.toml whole --corner tt

clean:
	rm -rf $(BUILD)
