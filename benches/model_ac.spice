* ---------------------------------------------------------------------------
* model_ac.spice  --  arm impedance per code, small-signal and compressed
* ---------------------------------------------------------------------------

* The core's compression enters as two elements that act at small signal
* only, each controlled by its node less a copy held by a 1 s RC: gcancel
* takes back part of the gm from XI, gdrain adds drain conductance at XO.
* Every code runs with DETEN high, as during the ramp, at small signal and
* compressed, the compression at the trip amplitude going linearly in code
* from cancel0, drain0 at code 0 to cancel1, drain1 at the nominal code.
* The sweep stops at last_code. The nominal code then runs with DETEN low,
* as after RDY, at small signal and at each point k = 1 .. curve_points of
* its curve (cancel_k, drain_k).
.include benches/ac_fixture.spice
.param code=0 deten_level={vdd}
ecopyxi xicopy 0 xi 0 1
rholdxi xicopy xihold 1g
choldxi xihold 0 1
ecopyxo xocopy 0 xo 0 1
rholdxo xocopy xohold 1g
choldxo xohold 0 1
gcancel 0 xo xi xihold 0
gdrain xo 0 xo xohold 0

.control
* The code moves by the DC value of one thermometer line at a time, which
* gives the same operating point as a new code and spares a reset.
let code = 0
while code <= last_code
  if code > 0
    let line = code - 1
    alter @v.xcode.vt{$&line}[dc] = $&vdd
  end
  let share = code / nom
  if share > 1
    let share = 1
  end
  foreach step 0 1
    let cancel = $step * (cancel0 + (cancel1 - cancel0) * share)
    let drain = $step * (drain0 + (drain1 - drain0) * share)
    alter gcancel gain = $&cancel
    alter gdrain gain = $&drain
    ac lin $&points $&f_start $&f_stop
    let z = v(xi) - v(xo)
    let vxi = v(xi)
    let vxo = v(xo)
    wrdata modelac_{$&code}_$step z vxi vxo
    destroy
  end
  let code = code + 1
end

* back to the nominal code, DETEN low
let line = last_code - 1
while line >= nom
  alter @v.xcode.vt{$&line}[dc] = 0
  let line = line - 1
end
let line = last_code
while line < nom
  alter @v.xcode.vt{$&line}[dc] = $&vdd
  let line = line + 1
end
alter @v.xdeten.vstep[dc] = 0
let k = 0
while k <= curve_points
  if k = 0
    let cancel = 0
    let drain = 0
  else
    let cancel = cancel_{$&k}
    let drain = drain_{$&k}
  end
  alter gcancel gain = $&cancel
  alter gdrain gain = $&drain
  ac lin $&points $&f_start $&f_stop
  let z = v(xi) - v(xo)
  let vxi = v(xi)
  let vxo = v(xo)
  wrdata modelcurve_$&k z vxi vxo
  destroy
  let k = k + 1
end
.endc
