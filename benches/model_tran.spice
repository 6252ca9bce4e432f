* ---------------------------------------------------------------------------
* model_tran.spice  --  envelope of the analog top at a static code
* ---------------------------------------------------------------------------

* The arm starts at ipre with every other node at its operating point, which
* is solved with XI and XO held at dc, so that a preset near the trip
* amplitude starts close to its rectified DC instead of waiting several
* Rb C time constants for it.
.include benches/ac_fixture.spice
.param code=0 deten_level={vdd} ipre=0 dc=0.4
xarm xi xo xtal_arm ipre={ipre}
.ic v(xi)={dc} v(xo)={dc}
.option method=trap

.control
let period = 1 / 24e6
let step = period / 100
let stop = cycles * period
save v(xi) l.xarm.lm#branch i(vdd)
tran $&step $&stop 0 $&step
wrdata modeltran_$&tag v(xi) l.xarm.lm#branch i(vdd)
.endc
