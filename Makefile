PYTHON := .venv/bin/python3
BUILD := build
PDK_ROOT ?= /opt/pdk

.PHONY: all setup tables rtl model layout extract flow layout-picture logic-bench slow-ramp crossings datasheet model-compare gm-standin test signoff check run clean

all: setup tables rtl model layout extract flow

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

# the stock flow for the search logic, always from a clean folder
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/flerm_sar/base
FLOW_REPORTS := $(BUILD)/flow/reports/ihp-sg13g2/flerm_sar/base
FLOW_OUTPUTS := $(addprefix $(FLOW_RESULTS)/,6_final.odb 6_final.gds 6_final.v 6_final.spef) \
	$(FLOW_REPORTS)/corner_slow.rpt $(FLOW_REPORTS)/corner_fast.rpt

flow: $(FLOW_OUTPUTS)

$(FLOW_OUTPUTS) &: rtl/flerm_sar.sv $(wildcard flow/*)
	NUM_CORES=2 flow/run.sh

# the final netlist leaves out fill cells, which have no logic
CELL_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)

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

logic-bench: rtl $(FLOW_RESULTS)/6_final.v
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -Wall -o $(BUILD)/logic/flerm_sar_tb rtl/flerm_sar.sv tests/logic/flerm_sar_tb.sv
	vvp -n $(BUILD)/logic/flerm_sar_tb > $(BUILD)/logic/rtl.log
	iverilog -g2012 -o $(BUILD)/logic/flerm_sar_gate_tb $(CELL_MODELS) $(FLOW_RESULTS)/6_final.v \
		tests/logic/flerm_sar_tb.sv 2> $(BUILD)/logic/gate_compile.log \
		|| { cat $(BUILD)/logic/gate_compile.log >&2; exit 1; }
	vvp -n $(BUILD)/logic/flerm_sar_gate_tb > $(BUILD)/logic/gate.log
	$(PYTHON) -m flerm.logic rtl=$(BUILD)/logic/rtl.log gate=$(BUILD)/logic/gate.log

# the core stability bench's stand-in for the gm output, from an .ac of flerm_gm at tt, outside CI
gm-standin: setup
	$(PYTHON) -m flerm.gm_standin --work $(BUILD)/gm_standin --out benches/gm_standin.inc

slow-ramp: all
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/flerm.toml slow_ramp --corner $$corner || exit 1; \
	done

crossings: all
	$(PYTHON) -m flerm.crossings --out $(BUILD)/crossings

# the model against the transistors' two-tone deck at 48, 100 and 860 MHz at tt and 100 MHz at the
# other corners, outside CI; the model bench runs two ngspice processes of its own, so -j 1
MODEL_COMPARE := $(BUILD)/model_compare
model-compare: setup model extract
	signoff sim signoff/flerm.toml model --corner tt,ss_cold,ff_hot -j 1 --out $(MODEL_COMPARE)
	$(PYTHON) -m flerm.compare --out $(MODEL_COMPARE)/compare.csv $(addprefix $(MODEL_COMPARE)/spec/model/,tt ss_cold ff_hot)

# from the last sign-off run and model comparison, named for the plots and the table,
# e.g. RUN="signoff run of commit abc1234"
SIGNOFF_RUN ?= $(BUILD)/signoff
datasheet: setup
	@test -n "$(RUN)" || { echo 'make datasheet needs RUN="signoff run of commit ..."'; exit 1; }
	@test -f $(MODEL_COMPARE)/compare.csv || { echo 'make datasheet needs make model-compare first'; exit 1; }
	$(PYTHON) -m flerm.datasheet --run $(SIGNOFF_RUN)/flerm --core-run $(SIGNOFF_RUN)/flerm_core --compare $(MODEL_COMPARE)/compare.csv --label "$(RUN)" --out doc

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
