* ---------------------------------------------------------------------------
* model_tran.spice  --  envelope of the analog top at a static code
* ---------------------------------------------------------------------------

* The arm starts at ipre with every other node at its operating point, which
* is solved with XI and XO held at xdc, so that a preset near the trip
* amplitude starts close to its rectified DC instead of waiting several
* Rb C time constants for it. The regulator's nodes are held likewise at
* the values that the command bench writes to modeltran_nodes.spice.
.include benches/ac_fixture.spice
.param code=0 deten_level={vdd} ipre=0 xdc=0.4
xarm xi xo xtal_arm ipre={ipre}
.ic v(xi)={xdc} v(xo)={xdc}
.include modeltran_nodes.spice
.option method=trap

.control
let period = 1 / 24e6
let step = period / 100
let stop = cycles * period
save v(xi) l.xarm.lm#branch i(vdd) v(xdut.pc) @n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids]
+ v(xdut.xalc.vpk) v(xdut.xalc.vrf) v(xdut.xalc.vo1) v(xdut.xalc.vo2)
tran $&step $&stop 0 $&step
let icore = abs(@n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids])
wrdata modeltran_$&tag v(xi) l.xarm.lm#branch i(vdd) v(xdut.pc) icore
+ v(xdut.xalc.vpk) v(xdut.xalc.vrf) v(xdut.xalc.vo1) v(xdut.xalc.vo2)
.endc
