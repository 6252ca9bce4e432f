* ---------------------------------------------------------------------------
* startlong.spice  --  start from 5 nA of motional current to RDY and on
* ---------------------------------------------------------------------------

.include benches/macro_fixture.spice

.control
let period = 1 / 24e6
let step = period / 100
save v(xi) v(clk) v(rdy)
+ v(xdut.t0) v(xdut.t4) v(xdut.t8) v(xdut.t12) v(xdut.t16) v(xdut.t20)
+ v(xdut.t24) v(xdut.t28) v(xdut.t32) v(xdut.t36) v(xdut.t40)
+ v(xdut.xa.pc) @n.xdut.xa.xcore.xmsrc.nsg13_lv_pmos[ids]
tran $&step $&stop 0 $&step
wrdata startlong_wave v(xi) v(clk) v(rdy)
+ v(xdut.t0) v(xdut.t4) v(xdut.t8) v(xdut.t12) v(xdut.t16) v(xdut.t20)
+ v(xdut.t24) v(xdut.t28) v(xdut.t32) v(xdut.t36) v(xdut.t40)
let icore = abs(@n.xdut.xa.xcore.xmsrc.nsg13_lv_pmos[ids])
wrdata startlong_settle v(clk) v(xi) v(xdut.xa.pc) icore
.endc
