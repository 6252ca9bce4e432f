# ---------------------------------------------------------------------------
# clock_gate.tcl  --  loop clock gates onto sg13g2_lgcp_1
# ---------------------------------------------------------------------------

# The RTL gate is a latch and an AND, which the mapper would build from
# separate cells. The front end leaves it as a black box, and this module
# fills it with the kit's integrated gate, which the platform lists as
# dont_use so that the mapper never picks it.
read_verilog -sv [file join [file dirname [info script]] cisvel_clock_gate.v]
hierarchy -check -top $::env(DESIGN_NAME)
