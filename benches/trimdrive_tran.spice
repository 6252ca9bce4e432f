* ---------------------------------------------------------------------------
* trimdrive_tran.spice  --  analog top driven by a sine arm current
* ---------------------------------------------------------------------------

* Bank at a static code with DETEN low, as after RDY. The arm's current is
* sinusoidal at its Q, so a sine current source stands in for it and every
* harmonic at XI and XO stays free.
.include benches/ac_fixture.spice
.param code=0 deten_level=0 amplitude=0 fdrive=24e6

* The drive starts at its crest, as the preset arm does, so that it moves
* no charge between XI and XO. It is zero at the operating point.
bdrive xo xi i = time > 0 ? {amplitude} * cos(2 * pi * {fdrive} * time) : 0
.option method=trap

.control
let period = 1 / fdrive
let step = period / steps
let stop = cycles * period
save v(xi) v(xo)
tran $&step $&stop 0 $&step
wrdata trimdrive_{$&code}_$&index v(xi) v(xo)
.endc
