* ---------------------------------------------------------------------------
* trimrule_tran.spice  --  settled oscillation at a static code
* ---------------------------------------------------------------------------

* Bank at a static code with DETEN low, as after RDY, and the arm preset
* 2% off the settled swing.
.include benches/ac_fixture.spice
.param code=0 deten_level=0 ipre=0
xarm xi xo xtal_arm ipre={ipre}
.option method=trap

.control
let period = 1 / 24e6
let step = period / steps
let stop = cycles * period
save v(xi) l.xarm.lm#branch v(xdut.pc)
tran $&step $&stop 0 $&step
wrdata trimtran_{$&code}_$&side v(xi) l.xarm.lm#branch v(xdut.pc)
.endc
