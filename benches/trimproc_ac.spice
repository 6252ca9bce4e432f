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

* Direct Newton fails on this fixture at every code, so the operating point
* goes straight to gmin stepping.
.option noopiter

* The squarer's Schmitt stage can rest in either state when B sits inside its
* window, and gmin stepping then followed the unstable branch into a fold at
* one mismatch draw. CLK starts its search low, as it rests with EN low; the
* squarer's state does not enter the AC solution at XI and XO.
.nodeset v(clk)=0

* The code is set on the bank's line drivers by alter rather than by
* alterparam, because the reset that alterparam needs reloads the whole
* circuit, which took most of the run.
.control
let code = code_first
while code <= code_last
  let line = 0
  while line < 63
    let level = vdd * (code gt line)
    alter @v.xcode.vt{$&line}[dc] = $&level
    let line = line + 1
  end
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
