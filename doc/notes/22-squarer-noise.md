# Phase-noise estimate without the squarer

## 1. Failure

The noise bench (`benches/noise.sp`) built its floor from the noise density
on XO alone. The squarer hangs on XO through its coupling MIM, and its first
inverter sits at its switching point, where its own noise decides the clock
edge. That noise shows at the squarer's input and output, not on XO, so the
floor missed it. The estimate read -162.5 dBc/Hz at 100 kHz in the CI run of
commit 86b8cee.

## 2. Fix

The bench now adds a second squarer, alone on the same supply, fed from an
ideal source on its XO pin and loaded as in the macro (one standard-cell
input and 20 fF of wire on CLK). It self-biases at its switching point. A
.noise run of the first inverter's output (node A) against that source gives
the squarer's own noise referred to XO. `xtal::phase_noise` takes the floor as
a list of uncorrelated densities and adds their powers.

The table below gives the terms at the oscillation frequency, from
`signoff sim signoff/cisvel.toml noise --corner tt --samples 0` on the
extracted bank, before and after the fix.

| Term                                  | Before         | After          |
|---------------------------------------|----------------|----------------|
| noise in series with the arm          | 2.084 nV/rtHz  | 2.084 nV/rtHz  |
| noise on XO                           | 2.270 nV/rtHz  | 2.270 nV/rtHz  |
| squarer's own noise, referred to XO   | not taken      | 13.651 nV/rtHz |
| phase noise at 100 kHz (pn100k_dbc)   | -162.5 dBc/Hz  | -146.8 dBc/Hz  |

The squarer's term sets the figure, which still meets the specification's
stretch of -135 dBc/Hz.

## 3. What the estimate still leaves out

The densities are taken at the oscillation frequency. The clock edges also
fold the squarer's wideband noise into the band, which a periodic noise
analysis would give and ngspice cannot. The kit's rhigh makes no thermal noise
in .noise. A 49 kohm rhigh (0.5 by 15 um) behind 1 ohm, at the typical
resistor corner, read only the 1 ohm's 0.129 nV/rtHz. The core's 275 kohm Rb
and the squarer's 3.2 Mohm feedback resistor are therefore silent in every
density above.
