# Leesteer logic targets

PDK_ROOT ?= /opt/pdk
LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/leesteer_logic.sv
LOGIC_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_IVERILOG := iverilog -g2012 -Wall
PYTHON ?= python3

.PHONY: logic-bench logic-reset logic-cosim logic-netlist logic-gates-bench logic-clean

# Self-checking bench of the logic around the model's core with ideal cells, compiled afresh
# so a patched RTL is always picked up
logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	@$(PYTHON) model/ideal_params.py $(LOGIC_BUILD)/ideal_params.txt
	@echo "logic-bench: compiling $(LOGIC_RTL) with model/leesteer_model.sv"
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/leesteer_logic_tb.vvp $(LOGIC_RTL) model/leesteer_model.sv rtl/tb/leesteer_logic_tb.sv
	@echo "logic-bench: running"
	@sh rtl/run_vvp.sh $(LOGIC_BUILD)/leesteer_logic_tb.vvp $(LOGIC_BUILD)/leesteer_logic_tb.log failures +params=$(LOGIC_BUILD)/ideal_params.txt

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	@echo "logic-reset: compiling $(LOGIC_RTL)"
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/leesteer_logic_reset_tb.vvp $(LOGIC_RTL) rtl/tb/leesteer_logic_reset_tb.sv
	@echo "logic-reset: running"
	@sh rtl/run_vvp.sh $(LOGIC_BUILD)/leesteer_logic_reset_tb.vvp $(LOGIC_BUILD)/leesteer_logic_reset_tb.log unknown_outputs

# RTL image for ngspice d_cosim (benches/logic_cosim.sp)
logic-cosim: $(LOGIC_BUILD)/leesteer_logic_cosim.vvp

$(LOGIC_BUILD)/leesteer_logic_cosim.vvp: $(LOGIC_RTL) rtl/leesteer_logic_cosim.sv
	@mkdir -p $(LOGIC_BUILD)
	@echo "logic-cosim: compiling $(LOGIC_RTL) for d_cosim"
	@$(LOGIC_IVERILOG) -s leesteer_logic_cosim -o $@ $(LOGIC_RTL) rtl/leesteer_logic_cosim.sv

# Kit-cell netlist for transistor-level benches (benches/logic_gates.sp)
logic-netlist: $(LOGIC_BUILD)/leesteer_logic_gates.sp

$(LOGIC_BUILD)/leesteer_logic_gates.sp: $(LOGIC_RTL) rtl/synth.tcl rtl/gates_to_spice.py
	@mkdir -p $(LOGIC_BUILD)
	@echo "logic-netlist: synthesising $(LOGIC_RTL)"
	@TMPDIR=/tmp LOGIC_LIBERTY=$(LOGIC_LIBERTY) LOGIC_BUILD=$(LOGIC_BUILD) yosys -q -l $(LOGIC_BUILD)/synth.log -c rtl/synth.tcl
	@echo "logic-netlist: writing $@"
	@$(PYTHON) rtl/gates_to_spice.py $(LOGIC_BUILD)/leesteer_logic_gates.json $(LOGIC_CELLS) $@

# Same bench on the synthesised netlist with the kit's Verilog cell models
LOGIC_CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

logic-gates-bench: $(LOGIC_BUILD)/leesteer_logic_gates.sp
	@echo "logic-gates-bench: compiling $(LOGIC_BUILD)/leesteer_logic_gates.v"
	@iverilog -g2012 -DFUNCTIONAL -s leesteer_logic_tb -o $(LOGIC_BUILD)/leesteer_logic_gates_tb.vvp \
	  $(LOGIC_BUILD)/leesteer_logic_gates.v $(LOGIC_CELL_MODELS)/sg13g2_stdcell.v \
	  $(LOGIC_CELL_MODELS)/sg13g2_udp.v rtl/tb/leesteer_logic_tb.sv 2> $(LOGIC_BUILD)/leesteer_logic_gates_tb.compile.log \
	  || { cat $(LOGIC_BUILD)/leesteer_logic_gates_tb.compile.log >&2; exit 1; }
	@echo "logic-gates-bench: running"
	@sh rtl/run_vvp.sh $(LOGIC_BUILD)/leesteer_logic_gates_tb.vvp $(LOGIC_BUILD)/leesteer_logic_gates_tb.log failures

logic-clean:
	rm -rf $(LOGIC_BUILD)
