# ---------------------------------------------------------------------------
# flow.mk  --  stock OpenROAD flow of the loop logic
# ---------------------------------------------------------------------------

FLOW_DIR     := build/flow
FLOW_RESULTS := $(FLOW_DIR)/results/ihp-sg13g2/cisvel_loop/base

.PHONY: flow flow-reset

# Slow and fast corners, routed, with the slack of each
flow:
	tclsh scripts/flow.tcl

# Reset test on the routed netlist of the last flow run
$(FLOW_DIR)/logic_reset.vvp: tests/logic_reset.sv $(FLOW_RESULTS)/6_final.v \
                             build/logic/sg13g2_stdcell_functional.v \
                             $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
	iverilog -g2012 -s logic_reset -o $@ $^

flow-reset: $(FLOW_DIR)/logic_reset.vvp
	vvp -n $< | tee $(FLOW_DIR)/logic_reset.log
	@grep -q '^reset_x = 0$$' $(FLOW_DIR)/logic_reset.log || { echo "unknown outputs after reset"; exit 1; }
