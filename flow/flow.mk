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
FLOW_NETLIST := $(FLOW_WORK)/mtb_logic_routed.spice
FLOW_SOURCES := logic/mtb_logic.sv flow/config.mk flow/flow.mk flow/mtb_logic.sdc flow/kept_cells.tcl flow/dont_touch.tcl \
                flow/pdn_release.tcl flow/final_check.tcl flow/make_tracks.tcl flow/fastroute.tcl
STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: flow flow-bench

#-------------------------------------------------------------------------------
# Flow
#-------------------------------------------------------------------------------
flow: $(FLOW_NETLIST)

# Every run starts from an empty work folder, because the flow's own
# dependencies do not cover its configuration or hook scripts.
$(FLOW_DONE): $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(FLOW_WORK) \
	    PDK_ROOT=$(PDK_ROOT) NUM_CORES=2 > $(FLOW_WORK)/flow.log 2>&1 || (tail -30 $(FLOW_WORK)/flow.log; false)
	touch $@

#-------------------------------------------------------------------------------
# Routed netlist in kit cells, for the energy bench
#-------------------------------------------------------------------------------
# 6_final.v holds no fill or decap cells, and the kit has no tap cells.
# Antenna diodes, if the router adds any, are left out as well.
$(FLOW_WORK)/mtb_logic_routed.json: $(FLOW_DONE)
	$(YOSYS) -q -l $(FLOW_WORK)/netlist.log -p " \
	    read_liberty -lib $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	    read_verilog $(FLOW_RESULTS)/6_final.v; \
	    hierarchy -check -top mtb_logic; \
	    select -assert-count 5 t:sg13g2_dlygate4sd3_1; \
	    write_json $@"

$(FLOW_NETLIST): $(FLOW_WORK)/mtb_logic_routed.json logic/netlist_spice.py
	$(PYTHON) logic/netlist_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
	    --subckt mtb_logic_routed --origin routed --command "make flow" \
	    --ports q1 q2_0 s r rst_n code valid done --leave-out "sg13g2_fill_*" "sg13g2_decap_*" sg13g2_antennanp

#-------------------------------------------------------------------------------
# Bench
#-------------------------------------------------------------------------------
# The bench times the routed result as it stands and never reruns the flow.
flow-bench:
	@$(MAKE) -s -q $(FLOW_DONE) || { echo "error: $(FLOW_DONE) is missing or older than its sources, run make flow" >&2; exit 1; }
	$(PYTHON) -m mtb.flow $(FLOW_RESULTS) $(FLOW_WORK)/logs/ihp-sg13g2/mtb_logic/base $(FLOW_WORK)/reports/ihp-sg13g2/mtb_logic/base
