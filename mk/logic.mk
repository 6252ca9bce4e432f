# ---------------------------------------------------------------------------
# logic.mk  --  loop logic builds, tests and cell netlist
# ---------------------------------------------------------------------------

LOGIC_DIR   := build/logic
LOGIC_RTL   := rtl/cisvel_loop.sv
LOGIC_COSIM := rtl/cisvel_loop_cosim.sv
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
IVERILOG    := iverilog -g2012 -Wall

.PHONY: logic logic-test logic-netlist logic-gate-test logic-reset logic-bench

logic: $(LOGIC_DIR)/cisvel_loop_cosim.vvp

all: logic logic-netlist $(LOGIC_DIR)/sg13g2_stdcell_functional.v

# d_cosim build
$(LOGIC_DIR)/cisvel_loop_cosim.vvp: $(LOGIC_COSIM) $(LOGIC_RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -s cisvel_loop_cosim -o $@ $^

# Unit test
$(LOGIC_DIR)/logic_smoke.vvp: $(LOGIC_RTL) tests/logic_smoke.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -s logic_smoke -o $@ $^

logic-test: $(LOGIC_DIR)/logic_smoke.vvp
	vvp -n $<

# Standard-cell netlist
$(LOGIC_DIR)/cisvel_loop_cells.v: $(LOGIC_RTL) scripts/logic_synth.tcl
	@mkdir -p $(dir $@)
	yosys -c scripts/logic_synth.tcl >$(LOGIC_DIR)/synth.log 2>&1 || { tail -20 $(LOGIC_DIR)/synth.log; exit 1; }

$(LOGIC_DIR)/cisvel_loop_cells.spice: $(LOGIC_DIR)/cisvel_loop_cells.v scripts/logic_cells.tcl
	tclsh scripts/logic_cells.tcl $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

logic-netlist: $(LOGIC_DIR)/cisvel_loop_cells.spice

# Unit test on the gate netlist
# Icarus cannot read the kit's specify blocks, so a copy without them, with
# the delayed timing-check nets tied to their pins, is simulated.
$(LOGIC_DIR)/sg13g2_stdcell_functional.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	@mkdir -p $(dir $@)
	awk '/^[ \t]*specify/ {skip = 1} !skip {print} /^[ \t]*endspecify/ {skip = 0}' $< | sed 's/delayed_//g' >$@

$(LOGIC_DIR)/gate_smoke.vvp: $(LOGIC_DIR)/cisvel_loop_cells.v $(LOGIC_DIR)/sg13g2_stdcell_functional.v \
                             $(STDCELL)/verilog/sg13g2_udp.v tests/logic_smoke.sv
	iverilog -g2012 -s logic_smoke -o $@ $^

logic-gate-test: $(LOGIC_DIR)/gate_smoke.vvp
	vvp -n $<

# Reset test on the gate netlist
# Every flip-flop and latch starts unknown in the kit's models.
$(LOGIC_DIR)/logic_reset.vvp: tests/logic_reset.sv $(LOGIC_DIR)/cisvel_loop_cells.v \
                              $(LOGIC_DIR)/sg13g2_stdcell_functional.v $(STDCELL)/verilog/sg13g2_udp.v
	iverilog -g2012 -s logic_reset -o $@ $^

logic-reset: $(LOGIC_DIR)/logic_reset.vvp
	vvp -n $< | tee $(LOGIC_DIR)/logic_reset.log
	@grep -q '^reset_x = 0$$' $(LOGIC_DIR)/logic_reset.log || { echo "unknown outputs after reset"; exit 1; }

# Testbench around the model, with the reset test
logic-bench: $(LOGIC_DIR)/cisvel_loop_cells.v $(LOGIC_DIR)/sg13g2_stdcell_functional.v
	tclsh scripts/logic_bench.tcl
