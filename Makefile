PYTHON := .venv/bin/python3
BUILD := build

.PHONY: all setup tables rtl logic-bench slow-ramp test signoff check run clean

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
	mkdir -p $(BUILD)
	cp signoff/flerm.toml $(BUILD)/slow_ramp.toml
	printf '\n[[bench]]\nname = "slow_ramp"\ndeck = "benches/slow_ramp.sp"\nminutes = 5\n' >> $(BUILD)/slow_ramp.toml
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(BUILD)/slow_ramp.toml slow_ramp --corner $$corner --out $(BUILD)/signoff/slow_ramp_$$corner || exit 1; \
	done

test: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/flerm.toml

check: all test signoff

run: all
	signoff sim signoff/flerm.toml whole --corner tt

clean:
	rm -rf $(BUILD)
