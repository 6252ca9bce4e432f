# Extracted bank slowed every transient

With Magic's C-only extraction of the drawn bank in the benches, every macro
transient ran three to four times slower than on the schematic. A one-phase
cut of the kick bench (20 periods, 0.5 us past the EN edge and a 2 us tail) at
tt took 127 s on the extraction against 37 s on the schematic, and a loop run
at tt had not finished after 12 minutes against about 5 on the schematic.

## 1. Cause

The extraction holds 3,943 capacitors. 3,143 of them couple one of the 63
control lines to another line or to a bottom plate, mostly at a few tens of
attofarads. They tie the lines and plates into one dense block of the circuit
matrix. Each switch also comes out as two one-finger devices, so the bank adds
252 transistors in place of 126.

## 2. Fix

`mk/layout.mk` reduces the extraction before the benches read it.
`scripts/reduce_extracted.tcl` moves every capacitor with one end on a control
line to ground at both ends, and merges the two fingers of each switch into
one device with ng = 2 and the summed junction areas. A control line is held
by its driver's 2 kohm, far below the reactance of its own capacitance at
24 MHz, so moving its couplings to ground changes nothing that the benches
measure while the code is static. Couplings between plates, and every
capacitor on XI or XO, stay as extracted. The reduced netlist holds 865
capacitors, and signoff simulates it through the cell's extracted key.

## 3. Figures

The table below compares the three netlists, from `signoff sim` runs at the
corner named.

| Run                                   | Whole extraction | Reduced      | Schematic    |
|---------------------------------------|------------------|--------------|--------------|
| kick, one phase, tt: wall time        | 127 s            | 41 s         | 37 s         |
| kick, one phase, tt: lowest plate     | -0.391 V         | -0.390 V     | -0.392 V     |
| rn, ss_hot: rn_min                    | 472.6 ohm        | 474.4 ohm    |              |
| trim, ss_cold: largest step           | 6.891 ppm        | 6.915 ppm    |              |

The whole extraction is the layout as it stood at the first runs of the drawn
bank. rn at ss_hot on the reduced netlist moves by 0.4%, less than the 3% that
the whole extraction took off the schematic's rn_min there (495 ohm).
