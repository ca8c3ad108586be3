#-------------------------------------------------------------------------------
# logic.mk    co-simulation model and cell netlist of mtb_logic
#-------------------------------------------------------------------------------
BUILD       ?= build
PDK_ROOT    ?= /opt/pdk
PYTHON      ?= .venv/bin/python
IVERILOG    ?= iverilog
VVP         ?= vvp
YOSYS       ?= yosys

LOGIC_BUILD := $(BUILD)/logic
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPI := $(STDCELL)/spice/sg13g2_stdcell.spice

LOGIC_RTL   := logic/mtb_logic.sv
LOGIC_SIM   := logic/sim/sg13g2_dlygate4sd3_1.v logic/sim/sg13g2_gates.v

.PHONY: cosim logic-netlist logic-bench

#-------------------------------------------------------------------------------
# Icarus models
#-------------------------------------------------------------------------------
cosim: $(LOGIC_BUILD)/mtb_logic.vvp

$(LOGIC_BUILD)/mtb_logic.vvp: $(LOGIC_RTL) $(LOGIC_SIM) logic/sim/mtb_logic_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s mtb_logic_cosim -o $@ $^

$(LOGIC_BUILD)/mtb_logic_tb.vvp: $(LOGIC_RTL) $(LOGIC_SIM) logic/sim/mtb_logic_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s mtb_logic_tb -o $@ $^

# Completion delay and capture setup of each standard-cell library, from the
# cells that synthesis put on each net. ss_cold shares the slow library.
CAPTURE_CORNERS := tt ss_hot ff_cold

$(LOGIC_BUILD)/capture_%.args: $(LOGIC_BUILD)/mtb_logic_cells.v mtb/capture.py mtb/liberty.py mtb/netlist.py
	$(PYTHON) -m mtb.capture $* $< > $@.tmp
	mv $@.tmp $@

logic-bench: $(LOGIC_BUILD)/mtb_logic_tb.vvp $(CAPTURE_CORNERS:%=$(LOGIC_BUILD)/capture_%.args)
	@for corner in $(CAPTURE_CORNERS); do \
	    echo "library of $$corner"; \
	    $(VVP) -n $< $$(cat $(LOGIC_BUILD)/capture_$$corner.args) || exit 1; \
	done

#-------------------------------------------------------------------------------
# Synthesis to kit cells
#-------------------------------------------------------------------------------
logic-netlist: $(LOGIC_BUILD)/mtb_logic_cells.spice

# The kept kit cells are black boxes from the liberty, and keep holds them through abc.
$(LOGIC_BUILD)/mtb_logic.json: $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -p " \
	    read_liberty -lib $(STDCELL_LIB); \
	    read_slang $<; \
	    hierarchy -check -top mtb_logic; \
	    synth -top mtb_logic -flatten; \
	    dfflibmap -liberty $(STDCELL_LIB); \
	    abc -liberty $(STDCELL_LIB); \
	    opt_clean -purge; \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    opt_clean; \
	    select -assert-none t:\$$dlatch t:\$$_DLATCH_* t:\$$_DFF_* t:\$$dff; \
	    select -assert-count 5 t:sg13g2_dlygate4sd3_1; \
	    check -assert; \
	    tee -o $(LOGIC_BUILD)/mtb_logic.stat stat -liberty $(STDCELL_LIB); \
	    write_verilog -noattr $(LOGIC_BUILD)/mtb_logic_cells.v; \
	    write_json $@"

$(LOGIC_BUILD)/mtb_logic_cells.v: $(LOGIC_BUILD)/mtb_logic.json ;

$(LOGIC_BUILD)/mtb_logic_cells.spice: $(LOGIC_BUILD)/mtb_logic.json logic/netlist_spice.py
	$(PYTHON) logic/netlist_spice.py $< $(STDCELL_SPI) $@
