#-------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of MunTimeBalance
#-------------------------------------------------------------------------------
BUILD   ?= build
PYTHON  ?= .venv/bin/python
CONFIG  := signoff/muntimebalance.toml
SIGNOFF := $(BUILD)/signoff/muntimebalance

.PHONY: all venv demo test pytest signoff plot clean

all: venv cosim logic-netlist

include logic/logic.mk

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
# Converter at tt, its codes
#-------------------------------------------------------------------------------
demo: all
	signoff sim $(CONFIG) sweep --corner tt
	@cat $(BUILD)/signoff/muntimebalance.sim.sweep/spec/sweep/tt/sweep.csv

#-------------------------------------------------------------------------------
# Tests and sign-off
#-------------------------------------------------------------------------------
test: all pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

#-------------------------------------------------------------------------------
# Datasheet plot from the last sign-off run
#-------------------------------------------------------------------------------
plot: venv
	$(PYTHON) -m benches.plot $(SIGNOFF)/spec/sweep/tt/sweep.csv doc/codes_tt.png

clean:
	rm -rf $(BUILD)
