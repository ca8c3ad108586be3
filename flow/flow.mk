#-------------------------------------------------------------------------------
# flow.mk    OpenROAD flow of mtb_logic and its bench
#-------------------------------------------------------------------------------
BUILD        ?= build
PDK_ROOT     ?= /opt/pdk
PYTHON       ?= .venv/bin/python
YOSYS        ?= yosys
FLOW_HOME    ?= /opt/orfs/flow

FLOW_WORK    := $(abspath $(BUILD)/flow)
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/mtb_logic/base
FLOW_DONE    := $(FLOW_WORK)/routed
FLOW_SOURCES := logic/mtb_logic.sv flow/config.mk flow/flow.mk flow/mtb_logic.sdc flow/dont_touch.tcl \
                flow/pdn_release.tcl flow/final_check.tcl flow/make_tracks.tcl flow/fastroute.tcl
STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: flow flow-bench

#-------------------------------------------------------------------------------
# Flow
#-------------------------------------------------------------------------------
flow: $(FLOW_DONE)

# Every run starts from an empty work folder, because the flow's own
# dependencies do not cover its configuration or hook scripts.
$(FLOW_DONE): $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(FLOW_WORK) \
	    PDK_ROOT=$(PDK_ROOT) NUM_CORES=2 > $(FLOW_WORK)/flow.log 2>&1 || (tail -30 $(FLOW_WORK)/flow.log; false)
	touch $@

#-------------------------------------------------------------------------------
# Bench
#-------------------------------------------------------------------------------
# The bench times the routed result as it stands and never reruns the flow.
flow-bench:
	@$(MAKE) -s -q $(FLOW_DONE) || { echo "error: $(FLOW_DONE) is missing or older than its sources, run make flow" >&2; exit 1; }
	$(PYTHON) -m mtb.flow $(FLOW_RESULTS) $(FLOW_WORK)/logs/ihp-sg13g2/mtb_logic/base $(FLOW_WORK)/reports/ihp-sg13g2/mtb_logic/base
