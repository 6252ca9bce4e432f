* ---------------------------------------------------------------------------
* current_analog.spice  --  analog top at presets around the regulated point
* ---------------------------------------------------------------------------

* After RDY: bank at the trim code, DETEN low, EN high from the operating
* point. Each run starts the arm at a preset amplitude; the regulator settles
* within 60 cycles and the supply current and envelope are read over the 40
* after that.
.include benches/ac_fixture.spice
.param code={nom} deten_level=0 ipre=0
xarm xi xo xtal_arm ipre={ipre}
xclkpin clkpin clk vdd 0 sg13g2_inv_1
.option method=trap

.control
let period = 1 / 24e6
let step = period / 100
let stop = 100 * period
let from = 60 * period

* XI gain for the presets, as in the steady bench
ac lin 1 30e6 30e6
let gain = 1.25 * mag(v(xi))
set gain = $&gain
alter iarm acmag = 0

foreach point 1 2 3
  let target = 0.195 + 0.03 * $point
  let preset = target / $gain
  alterparam ipre = $&preset
  reset
  save i(vdd) v(xi) v(xdut.pc)
  tran $&step $&stop 0 $&step
  meas tran iavg avg i(vdd) from=$&from to=$&stop
  let analog_ua = -1e6 * iavg
  echo "analog_ua_$point = $&analog_ua"
  wrdata current_$point v(xi) v(xdut.pc)
end
.endc
