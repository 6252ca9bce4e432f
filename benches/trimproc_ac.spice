* ---------------------------------------------------------------------------
* trimproc_ac.spice  --  arm impedance at three cancelled core gm per code
* ---------------------------------------------------------------------------

* Bank at a static code with DETEN low, as after RDY. gcancel takes back part
* of the core's gm at small signal only: its control is XI less a copy of XI
* held by a 1 s RC, so it carries no current at the operating point.
.include benches/ac_fixture.spice
.param code=0 deten_level=0
ecopy xcopy 0 xi 0 1
rhold xcopy xhold 1g
chold xhold 0 1
gcancel 0 xo xi xhold 0

.control
let code = code_first
while code <= code_last
  alterparam code = $&code
  reset
  foreach step 0 1 2
    let gain = $step * gain_step
    alter gcancel gain = $&gain
    ac lin $&points $&f_start $&f_stop
    let z = v(xi) - v(xo)
    wrdata trimac_{$&code}_$step z
    destroy
  end
  let code = code + 1
end
.endc
