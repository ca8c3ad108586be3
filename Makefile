#-------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of MunTimeBalance
#-------------------------------------------------------------------------------
BUILD   ?= build
PYTHON  ?= .venv/bin/python
CONFIG  := signoff/muntimebalance.toml
SIGNOFF := $(BUILD)/signoff/muntimebalance

.PHONY: all venv demo test pytest signoff plot crossings linearity clean

all: venv cosim logic-netlist flow

include logic/logic.mk
include layout/layout.mk
include flow/flow.mk

#-------------------------------------------------------------------------------
# Python
#-------------------------------------------------------------------------------
venv: .venv/.installed

.venv/.installed: requirements.txt
	/usr/bin/python3 -c "import ensurepip, venv" 2>/dev/null || \
	    (apt-get update -qq && apt-get install -y -qq python3-venv)
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

#-------------------------------------------------------------------------------
# A few conversions at tt, printed as they finish
#-------------------------------------------------------------------------------
# signoff sim keeps a command's output for its log, so the log is followed
# while the bench runs.
DEMO_RUN := $(BUILD)/signoff/demo.sim.demo

demo: all
	@rm -rf $(DEMO_RUN)
	@signoff sim benches/demo.toml demo --corner tt > $(BUILD)/demo.txt 2>&1 & pid=$$!; \
	    tail -F -s 1 --pid=$$pid $(DEMO_RUN)/spec/demo/tt/command.log 2>/dev/null; \
	    wait $$pid; status=$$?; \
	    tail -n 1 $(BUILD)/demo.txt; exit $$status

#-------------------------------------------------------------------------------
# Tests and sign-off
#-------------------------------------------------------------------------------
test: all pytest signoff

# The tests need the co-simulated logic and its cell netlist, not the layout
# or the flow.
pytest: venv cosim logic-netlist
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run signoff/mtb_dline.toml
	signoff run $(CONFIG)

#-------------------------------------------------------------------------------
# Datasheet plot from the last sign-off run
#-------------------------------------------------------------------------------
plot: venv
	$(PYTHON) -m benches.plot $(SIGNOFF)/spec/sweep/tt/sweep.csv doc/codes_tt.png

clean:
	rm -rf $(BUILD)

#-------------------------------------------------------------------------------
# Datasheet table and curves from a CI run
#-------------------------------------------------------------------------------
# BUILD is the run's build folder. COMMIT names the run's commit where
# BUILD/commit does not.
.PHONY: datasheet

datasheet: venv
	$(PYTHON) -m benches.datasheet $(BUILD) --doc doc $(if $(COMMIT),--commit $(COMMIT))

#-------------------------------------------------------------------------------
# Crossings, outside the sign-off
#-------------------------------------------------------------------------------
# Each run's output is kept even when a bench fails, and the table records it.
CROSSINGS := ff_hot_lv,ff_hot,ss_res_bcs,ff_res_wcs

crossings: all
	@mkdir -p $(BUILD)/crossings
	echo "$$(git describe --always --dirty) $$(date -u +%Y-%m-%d)" > $(BUILD)/crossings/commit
	-signoff sim crossings/dline.toml dline --corner ss_cold,$(CROSSINGS) -j 3 \
	    --out $(BUILD)/crossings/dline > $(BUILD)/crossings/dline.txt 2>&1
	-signoff sim crossings/converter.toml converter sweep metastable --corner $(CROSSINGS) -j $(shell nproc) \
	    --out $(BUILD)/crossings/converter > $(BUILD)/crossings/converter.txt 2>&1
	$(PYTHON) crossings/table.py doc/crossings.rst $(BUILD)/crossings/dline $(BUILD)/crossings/converter

#-------------------------------------------------------------------------------
# Linearity in transistors, outside the sign-off
#-------------------------------------------------------------------------------
# All 63 transitions at tt and ss_cold against the model, three searches at a
# time in each corner. The record is written even when transitions are missed.
linearity: all
	@mkdir -p $(BUILD)/linearity
	echo "$$(git describe --always --dirty) $$(date -u +%Y-%m-%d)" > $(BUILD)/linearity/commit
	-signoff sim benches/linearity.toml linearity --corner tt,ss_cold -j 2 \
	    --out $(BUILD)/linearity/run > $(BUILD)/linearity/linearity.txt 2>&1
	$(PYTHON) -m benches.linearity_table doc/linearity.rst doc/linearity.png $(BUILD)/linearity
