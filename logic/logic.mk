RF_CTRL_BUILD := build/rf_ctrl
RF_CTRL_PORTS := clk rst_n sleep ren $(foreach i,0 1 2 3,raddr$(i)) wen $(foreach i,0 1 2 3,waddr$(i)) \
	$(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,wdata$(i)) $(foreach i,0 1 2 3,ra$(i)) rd_en le pre_b \
	$(foreach i,0 1 2 3,wa$(i)) wr_en $(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,wd$(i)) wle slp ready hdr_en ret_en

.PHONY: rf_ctrl
rf_ctrl: $(RF_CTRL_BUILD)/rf_ctrl.spice

# synth.tcl sets its own TMPDIR, since abc can hang with a long one
$(RF_CTRL_BUILD)/rf_ctrl.json: rtl/rf_ctrl.sv rtl/rf_pwrseq.sv logic/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "rf_ctrl: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(RF_CTRL_BUILD)
	RF_CTRL_BUILD=$(abspath $(RF_CTRL_BUILD)) yosys -q -c logic/synth.tcl -l $(RF_CTRL_BUILD)/synth.log \
		|| { rm -f $@; exit 1; }

$(RF_CTRL_BUILD)/rf_ctrl.spice: $(RF_CTRL_BUILD)/rf_ctrl.json logic/json2spice.py
	python3 logic/json2spice.py $< --top rf_ctrl --ports "$(strip $(RF_CTRL_PORTS))" --output $@

# ROUTED RF_CTRL
# The kit's stock OpenROAD flow places and routes rf_ctrl; the macro benches simulate its netlist, with
# each routed net's wire capacitance from the flow's parasitics.
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/rf_ctrl/base
FLOW_SOURCES := rtl/rf_ctrl.sv rtl/rf_pwrseq.sv $(addprefix logic/flow/,config.mk rf_ctrl.sdc make_tracks.tcl fastroute.tcl \
	dont_touch.tcl run_flow.sh)
FLOW_LIBERTY = $(or $(FLOW_HOME),/opt/orfs/flow)/platforms/ihp-sg13g2/lib
TYP_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: flow rf_ctrl_routed pin-timing
flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	bash logic/flow/run_flow.sh $(FLOW_WORK)

rf_ctrl_routed: $(RF_CTRL_BUILD)/rf_ctrl_routed.spice

$(RF_CTRL_BUILD)/rf_ctrl_routed.json: $(FLOW_RESULTS)/6_final.odb
	mkdir -p $(RF_CTRL_BUILD)
	yosys -q -p "read_liberty -lib $(TYP_LIBERTY); read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -check -top rf_ctrl; write_json $@"

$(RF_CTRL_BUILD)/rf_ctrl_routed.spice: $(RF_CTRL_BUILD)/rf_ctrl_routed.json logic/json2spice.py
	python3 logic/json2spice.py $< --top rf_ctrl --ports "$(strip $(RF_CTRL_PORTS))" \
		--spef $(FLOW_RESULTS)/6_final.spef --output $@

# Setup and hold of every input at its pins, slow and fast, 5% derate: the datasheet's input timing.
pin-timing: flow
	for corner in slow_1p08V_125C fast_1p32V_m40C; do echo $$corner; \
	  LIBERTY=$(FLOW_LIBERTY)/sg13g2_stdcell_$$corner.lib RESULTS=$(FLOW_RESULTS) SDC=logic/flow/rf_ctrl.sdc \
	    openroad -no_init -exit logic/flow/pin_timing.tcl | grep setup_ns || exit 1; done
