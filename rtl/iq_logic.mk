# Leesteer I/Q logic targets

PDK_ROOT ?= /opt/pdk
IQ_BUILD := build/logic
IQ_TOP := leesteer_iq_logic
IQ_RTL := rtl/leesteer_iq_logic.sv
IQ_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
IQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
IQ_CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
IQ_IVERILOG := iverilog -g2012 -Wall
PYTHON ?= python3

.PHONY: iq-logic-bench iq-logic-reset iq-logic-cosim iq-logic-netlist iq-logic-gates-bench iq-logic-flow

# Self-checking bench of both channels around two ideal cores, compiled afresh so a patched
# RTL is always picked up
iq-logic-bench:
	@mkdir -p $(IQ_BUILD)
	@$(PYTHON) model/ideal_params.py $(IQ_BUILD)/iq_ideal_params.txt
	@echo "iq-logic-bench: compiling $(IQ_RTL) with model/leesteer_model.sv"
	@$(IQ_IVERILOG) -s $(IQ_TOP)_tb -o $(IQ_BUILD)/$(IQ_TOP)_tb.vvp $(IQ_RTL) model/leesteer_model.sv rtl/tb/$(IQ_TOP)_tb.sv
	@echo "iq-logic-bench: running"
	@sh rtl/run_vvp.sh $(IQ_BUILD)/$(IQ_TOP)_tb.vvp $(IQ_BUILD)/$(IQ_TOP)_tb.log failures +params=$(IQ_BUILD)/iq_ideal_params.txt

# Reset test, which also prints split_releases for releases where the channels part
iq-logic-reset:
	@mkdir -p $(IQ_BUILD)
	@echo "iq-logic-reset: compiling $(IQ_RTL)"
	@$(IQ_IVERILOG) -o $(IQ_BUILD)/$(IQ_TOP)_reset_tb.vvp $(IQ_RTL) rtl/tb/$(IQ_TOP)_reset_tb.sv
	@echo "iq-logic-reset: running"
	@sh rtl/run_vvp.sh $(IQ_BUILD)/$(IQ_TOP)_reset_tb.vvp $(IQ_BUILD)/$(IQ_TOP)_reset_tb.log unknown_outputs

# RTL image for ngspice d_cosim (benches/iq_logic_cosim.sp)
iq-logic-cosim: $(IQ_BUILD)/$(IQ_TOP)_cosim.vvp

$(IQ_BUILD)/$(IQ_TOP)_cosim.vvp: $(IQ_RTL) rtl/$(IQ_TOP)_cosim.sv
	@mkdir -p $(IQ_BUILD)
	@echo "iq-logic-cosim: compiling $(IQ_RTL) for d_cosim"
	@$(IQ_IVERILOG) -s $(IQ_TOP)_cosim -o $@ $(IQ_RTL) rtl/$(IQ_TOP)_cosim.sv

# Kit-cell netlist for transistor-level benches (benches/iq_logic_gates.sp)
iq-logic-netlist: $(IQ_BUILD)/$(IQ_TOP)_gates.sp

$(IQ_BUILD)/$(IQ_TOP)_gates.sp: $(IQ_RTL) rtl/synth.tcl rtl/gates_to_spice.py
	@mkdir -p $(IQ_BUILD)
	@echo "iq-logic-netlist: synthesising $(IQ_RTL)"
	@TMPDIR=/tmp LOGIC_TOP=$(IQ_TOP) LOGIC_LIBERTY=$(IQ_LIBERTY) LOGIC_BUILD=$(IQ_BUILD) \
	  yosys -q -l $(IQ_BUILD)/$(IQ_TOP)_synth.log -c rtl/synth.tcl
	@echo "iq-logic-netlist: writing $@"
	@$(PYTHON) rtl/gates_to_spice.py $(IQ_BUILD)/$(IQ_TOP)_gates.json $(IQ_CELLS) $@ $(IQ_TOP)

# Same bench on the synthesised netlist with the kit's Verilog cell models
iq-logic-gates-bench: $(IQ_BUILD)/$(IQ_TOP)_gates.sp
	@$(PYTHON) model/ideal_params.py $(IQ_BUILD)/iq_ideal_params.txt
	@echo "iq-logic-gates-bench: compiling $(IQ_BUILD)/$(IQ_TOP)_gates.v"
	@iverilog -g2012 -DFUNCTIONAL -s $(IQ_TOP)_tb -o $(IQ_BUILD)/$(IQ_TOP)_gates_tb.vvp \
	  $(IQ_BUILD)/$(IQ_TOP)_gates.v $(IQ_CELL_MODELS)/sg13g2_stdcell.v $(IQ_CELL_MODELS)/sg13g2_udp.v \
	  model/leesteer_model.sv rtl/tb/$(IQ_TOP)_tb.sv 2> $(IQ_BUILD)/$(IQ_TOP)_gates_tb.compile.log \
	  || { cat $(IQ_BUILD)/$(IQ_TOP)_gates_tb.compile.log >&2; exit 1; }
	@echo "iq-logic-gates-bench: running"
	@sh rtl/run_vvp.sh $(IQ_BUILD)/$(IQ_TOP)_gates_tb.vvp $(IQ_BUILD)/$(IQ_TOP)_gates_tb.log failures +params=$(IQ_BUILD)/iq_ideal_params.txt

# Stock OpenROAD flow on the pair's logic, in its own work folder
iq-logic-flow:
	@sh flow/logic_flow.sh flow/iq_config.mk build/flow_iq
