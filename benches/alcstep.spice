* ---------------------------------------------------------------------------
* alcstep.spice  --  envelope kick of the regulated oscillator
* ---------------------------------------------------------------------------

* Bank at a static code with DETEN low, as after RDY. The arm starts near
* the regulated amplitude and the loop settles; from tkick for dkick a series
* source in the arm, -rkick times the arm current, adds negative resistance,
* so that the envelope grows by about rkick dkick / (2 Lm).
.include benches/ac_fixture.spice
.param deten_level=0 ipre=0 rkick=0 tkick=1 dkick=0
xarm xi xk xtal_arm ipre={ipre}
vsense xk xs dc 0
bkick xs xo v = time > {tkick} && time < {tkick + dkick} ? -{rkick} * i(vsense) : 0
.option method=trap

.control
* XI gain for the preset, as in the steady bench
ac lin 1 30e6 30e6
let gain = 1.25 * mag(v(xi))
set gain = $&gain
alter iarm acmag = 0
let preset = target / $gain
alterparam ipre = $&preset
reset

let period = 1 / 24e6
let step = period / 100
save v(xi) @n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids] v(xdut.pc)
tran $&step $&stop 0 $&step
wrdata alcstep_wave v(xi) @n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids] v(xdut.pc)
.endc
