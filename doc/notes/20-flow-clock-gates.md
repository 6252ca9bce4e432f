# Loop clock gates built from parts in the flow

The first run of the stock OpenROAD flow on the loop logic mapped each clock
gate to a latch cell (sg13g2_dllrq_1) and a separate AND gate rather than the
kit's integrated gate cell. The flow's SystemVerilog front end gives each
instance of cisvel_clock_gate a module of its own (named after the instance),
so a module named cisvel_clock_gate no longer existed when the synthesis
hook ran, and the platform lists sg13g2_lgcp_1 as dont_use, so the mapper
never chooses it. A gate built from parts puts a latch and an AND gate on the
clock path, which the clock tree builder and the timing treat as ordinary
logic.

The flow now leaves cisvel_clock_gate as a black box in the front end
(SYNTH_BLACKBOXES), and its canonicalisation hook reads a one-cell module that
instantiates sg13g2_lgcp_1 in its place. The RTL is unchanged. The flow bench
reads the routed netlist and fails if it holds any latch cell or no
sg13g2_lgcp_1. The routed netlist holds two, one for the loop clock and one
for the thermometer registers (flow bench, `signoff sim` at tt).
