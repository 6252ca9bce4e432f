cisvel noise: phase-noise estimate at the nominal code from .noise
* ---------------------------------------------------------------------------
* noise.sp  --  noise voltage in series with the motional arm
* ---------------------------------------------------------------------------

.include benches/ac_fixture.spice
.param code=nom

* ---- squarer alone, self-biased at its switching point ----------------------
* XO comes from an ideal source near the core's XO level, so that the
* squarer's noise referred to XO is its own. What it puts on the real XO node
* is already in the macro's v(xo).
vsqxo sqxo 0 dc 0.35 ac 1
xsqen sqen 0 step tstep={ten} v0={en0} v1={en1}
xsq vdd 0 sqxo sqen sqclk cisvel_sq
xsqwire sqclk 0 cparasitic C=20f
xsqload sqclkb sqclk vdd 0 sg13g2_inv_1

.control
op
let vxo = v(xo)
echo "xo_dc_v = $&vxo"
ac lin 301 23.99e6 24.02e6
let z = v(xi) - v(xo)
let vxi = v(xi)
wrdata noise_gain z vxi
noise v(xi,xo) iarm lin 301 23.99e6 24.02e6
setplot noise1
wrdata noise_density onoise_spectrum
noise v(xo) iarm lin 301 23.99e6 24.02e6
setplot noise3
wrdata noise_xo onoise_spectrum

* squarer's first-stage output, referred to its input at XO
noise v(xsq.a) vsqxo lin 301 23.99e6 24.02e6
setplot noise5
wrdata noise_squarer inoise_spectrum
.endc
.end
