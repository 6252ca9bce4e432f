cisvel steady: regulated amplitude at the nominal code and code 63
* ---------------------------------------------------------------------------
* steady.sp  --  envelope growth at preset amplitudes, two codes
* ---------------------------------------------------------------------------

* Each run starts the arm at a preset amplitude with every other node at its
* operating point. The regulator settles in about 2.5 us (60 cycles), and the
* envelope's rate is taken over the 40 cycles after that; it grows below the
* regulated amplitude and decays above it. DETEN is low, as after RDY.
.include benches/ac_fixture.spice
.param code=63 deten_level=0 ipre=0
xarm xi xo xtal_arm ipre={ipre}
.option method=trap

.control
* XI gain for the presets: the unit current at 30 MHz, where the arm is
* nearly open, scaled to 24 MHz as a capacitive node
* nominal code
alterparam code={nom}
reset
alter iarm acmag = 1
ac lin 1 30e6 30e6
let gain = 1.25 * mag(v(xi))
set gain = $&gain
alter iarm acmag = 0
foreach point 1 2 3
  let target = 0.195 + 0.03 * $point
  let preset = target / $gain
  alterparam ipre = $&preset
  reset
  save v(xi) v(xdut.pc)
  tran 0.4167n 4.167u 0 0.4167n
  wrdata steady_nom_$point v(xi) v(xdut.pc)
end

* largest load, lowest regulated amplitude
alterparam code=63
reset
alter iarm acmag = 1
ac lin 1 30e6 30e6
let gain = 1.25 * mag(v(xi))
set gain = $&gain
alter iarm acmag = 0
foreach point 1 2 3
  let target = 0.195 + 0.03 * $point
  let preset = target / $gain
  alterparam ipre = $&preset
  reset
  save v(xi) v(xdut.pc)
  tran 0.4167n 4.167u 0 0.4167n
  wrdata steady_63_$point v(xi) v(xdut.pc)
end
.endc
.end
