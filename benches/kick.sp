cisvel kick: bank and EN cleared together while the crystal rings
* ---------------------------------------------------------------------------
* kick.sp  --  EN and the bank fall at eight phases of one period
* ---------------------------------------------------------------------------

* The macro holds the nominal code after RDY (DETEN low) with the arm preset
* to 0.35 V on XI, above the steady amplitude at that code. EN and the code
* lines then fall together, as the logic's asynchronous reset clears them.
.include benches/ac_fixture.spice
.param code={nom} deten_level=0 ipre=0 en1=0
xarm xi xo xtal_arm ipre={ipre}
.option method=trap

* junction probe: the kit's n+ to substrate diode with a switch drain's area
* and perimeter (w 4 um in two fingers), biased at the lowest plate voltage
* once the phases have run
vjunction cathode 0 0
xjunction 0 cathode dantenna w=2u l=0.38u

.control
* XI gain for the preset, as in the steady bench: the unit current at
* 30 MHz, where the arm is nearly open, scaled to 24 MHz as a capacitive node
ac lin 1 30e6 30e6
let gain = 1.25 * mag(v(xi))
let preset = 0.35 / gain
alterparam ipre = $&preset
alter iarm acmag = 0

let period = 1 / 24e6
let step = period / 100
let start = 20 * period
let after = 0.5e-6
let phases = 8
let xi_worst = 10
let xo_worst = 10
let plate_worst = 10
let k = 0
while k < phases
  let toff = start + k * period / phases
  let stop = toff + after
  alterparam toff = $&toff
  alterparam ten = $&toff
  set phase = $&k
  set from = $&toff
  set to = $&stop
  reset
  save v(xi) v(xo) v(xdut.xbank.bi[0]) v(xdut.xbank.bo[0])
  tran $&step $&stop 0 $&step
  meas tran xi_low min v(xi) from=$from to=$to
  meas tran xo_low min v(xo) from=$from to=$to
  meas tran bi_low min v(xdut.xbank.bi[0]) from=$from to=$to
  meas tran bo_low min v(xdut.xbank.bo[0]) from=$from to=$to
  echo "phase $phase: xi $&xi_low xo $&xo_low plates $&bi_low $&bo_low"
  set xi_low = $&xi_low
  set xo_low = $&xo_low
  set bi_low = $&bi_low
  set bo_low = $&bo_low
  destroy

  * worst over the phases, back in the plot that holds them
  let xi_low = $xi_low
  let xo_low = $xo_low
  let plate_low = $bi_low
  if $bo_low < plate_low
    let plate_low = $bo_low
  end
  if xi_low < xi_worst
    let xi_worst = xi_low
  end
  if xo_low < xo_worst
    let xo_worst = xo_low
  end
  if plate_low < plate_worst
    let plate_worst = plate_low
  end
  let k = k + 1
end

* the node DC falls through Rb over about 15 us once the core is off, so XI's lowest
* point comes late; one long run at the first phase finds it
let stop = start + 16e-6
alterparam toff = $&start
alterparam ten = $&start
set from = $&start
set to = $&stop
reset
save v(xi) v(xo)
tran $&step $&stop 0 $&step
meas tran xi_low min v(xi) from=$from to=$to
meas tran xo_low min v(xo) from=$from to=$to
set xi_low = $&xi_low
set xo_low = $&xo_low
destroy
let xi_low = $xi_low
let xo_low = $xo_low
if xi_low < xi_worst
  let xi_worst = xi_low
end
if xo_low < xo_worst
  let xo_worst = xo_low
end

* forward current of one switch drain at the lowest plate voltage
echo "xi_min_v = $&xi_worst"
echo "xo_min_v = $&xo_worst"
echo "plate_min_v = $&plate_worst"
set plate_worst = $&plate_worst
alter vjunction dc = $plate_worst
save vjunction#branch
op
let junction_na = 1e9 * abs(vjunction#branch)
echo "junction_na = $&junction_na"
.endc
.end
