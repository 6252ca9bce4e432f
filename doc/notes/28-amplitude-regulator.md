# 28. Amplitude regulator

## 1. Circuit

cisvel_alc sets the gate PC of the core's PMOS source. Its peak detector
takes XI through a 151 fF MIM onto node A, held at VBL through 500 kohm, and
a weak-inversion follower charges a 1 pF hold (VPK). A replica follower on
VBH gives VRF. VBL and VBH are taps of a string of ten equal rhigh units
across a kit junction (dpantenna, 10 x 10 um) fed from PB, so the offset
VBH - VBL is a fifth of the junction voltage. The sheet corner of the
resistors cancels in the ratio, and the junction's fall with temperature
(about -1.6 mV/K) works against the rise of the follower's rectification
shortfall.

An error amplifier (PMOS pair, mirror load, 800 kohm between its outputs VO1
and VO2, gain near 10, 0.22 pF on each output) drives a second PMOS pair that
steers up to 3.1 uA away from the 2.5 uA I_max reference at GA. GA's diode is
mirrored four times into the PC diode (2/2 um), a twentieth of the core
source, through 200 kohm and 1 pF to PC. A fixed 0.25 uA sink on the PC diode
keeps I_min near 5 to 10 uA. EN low pulls PC to VDD and empties the hold.

The table below gives the parts that set the figures.

| Figure              | Set by                                  | Value at tt        |
|---------------------|-----------------------------------------|--------------------|
| I_max               | 2.5 uA x 4 x 20                         | 216 uA (transient) |
| I_min               | 0.25 uA x 20                            | about 10 uA        |
| A_reg               | J/5 offset, coupling, follower shortfall | 251 mV at code 41  |
| Regulator settling  | VO filters, hold, PC filter             | about 2.5 us       |

## 2. Static curve

A driven run (XI forced through a 100 pF coupling capacitor from a 24 MHz
sine ramped over 38 us, analog top at code 41, no arm; scratch deck, not
kept) gave the core current against XI's amplitude. With the 800 kohm load
the current stays at I_max up to about 230 mV at tt, falls to 64 uA at 267 mV
and reaches I_min near 285 mV. ss_cold sits about 15 mV higher and ff_hot is
softer and about 10 mV lower. A first version with diode loads in the error
amplifier (gain 1.7) spread the same fall over 140 mV, from 60% of A_reg, and
throttled the core during the ramp. A 2 Mohm load (gain near 25) narrowed
the band to about 35 mV but made the steady bench's rates jump from I_max to
I_min between presets 30 mV apart and its PC drift exceed 70 mV at ss_cold,
so the 800 kohm load was kept.

## 3. Regulated amplitude

The steady bench presets the arm at 225, 255 and 285 mV at the nominal code
and at code 63 and interpolates the zero of the envelope's growth rate
(transistors with the extracted bank, `signoff sim` of the steady deck at
each corner).

| Corner  | Nominal code | Code 63  |
|---------|--------------|----------|
| tt      | 251.0 mV     | 248.8 mV |
| ss_cold | 273.5 mV     | 265.7 mV |
| ss_hot  | 235.0 mV     | 230.1 mV |
| ff_hot  | 246.1 mV     | 243.6 mV |

The whole-macro start at tt (section 4) settled at 255.4 mV, 4.4 mV above the
bench's figure at tt.

## 4. Clock after RDY

A whole-macro run at tt from 90% of the code-0 trip (start bench, run on to
195 us, extracted bank, logic in d_cosim) gave RDY at 17.5 us. After RDY the
envelope grows at I_max from about 120 mV at 2.5 to 3 mV/us, the core
current starts to fall near 215 mV (57 us) and PC settles about 90 us after
RDY. The clock stands 60 to 75 ppm above its final frequency while the core
runs at I_max, rises to +131 ppm while the current is cut (69 us) and enters
20 ppm of its final frequency 70.4 us after RDY, against the 40 us of the row
clock_settle. The frequency offset at I_max is two to three times the gm
term of the plan, and the growth from the trip to A_reg at I_max alone takes
about 40 us, so the row is not met with this I_max. It stays on the pending
list with its figure.

The attempts below were each a whole start bench at tt (`signoff sim
signoff/cisvel.toml start --corner tt`, 100 us past RDY for attempts 2 and 3,
final frequency over the last 10 us with PC within 5 mV).

| Attempt | Change                                      | clock_settle at tt |
|---------|---------------------------------------------|--------------------|
| 1       | 800 kohm error-amplifier load (as built)    | 70.4 us            |
| 2       | 2 Mohm load, gain near 25                   | 64.4 us            |
| 3       | I_max 300 uA (six mirror units), 800 kohm   | 50.8 us            |

Attempt 3 was not kept. With I_max at 300 uA the model bench's coarse pass
read RN between 22 and 29 ohm from 279 to 372 mV at tt (above Rm, so no
regulated point was found), because the XO phasor that it carries from its
first level no longer fits the regulated state. I_max stays at 200 uA and
the row stays listed with the figure of attempt 2's design class, 64.4 to
70.4 us.
