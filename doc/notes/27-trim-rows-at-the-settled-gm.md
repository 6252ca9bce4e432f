# 27. Trim rows read at the DC operating point

## 1. Failure

The trim bench took each code's frequency from an AC run at the DC operating
point, where the core runs at its full small-signal gm. Once settled, the
oscillator runs where the core's gm has fallen until the circuit presents
-Rm to the arm. The gm acts on the frequency through Cp, so the DC point
reads every code high, by 13.0 ppm at the nominal code at tt, and the steps
in the window large. The amplitude regulator of the plan sets the core's
source to about twice today's current while XI is small, which would push
trim_step_corners to about 7.5 ppm at ss_cold for a point where the
crystal never runs.

## 2. Fix

The trim bench now takes each code's frequency by the AC solve at the
settled gm that the trim table uses (section 1 of the note on production
trim), with DETEN low as after RDY, and no transients. The same AC runs give
the DC-point frequencies at zero cancelled gm, and the bench prints their
figures beside the judged ones with the suffix _dc. The large-signal load of
the table is not added. The trim table itself was not regenerated.

The code is now set on the bank's line drivers by `alter` instead of by
`alterparam`, whose reset reloaded the whole circuit, and the operating point
skips the direct Newton step that failed at every code. The AC results agree
with the earlier deck within 2e-8 relative, and a bench run fell from 62 s to
24 s. The trimproc bench and the AC part of the trimrule bench share the deck.

## 3. Results

Every figure below comes from `signoff sim signoff/cisvel.toml trim` at the
corner given, with the bank extracted and the other cells from their
schematics. The samples are the 20 mismatch samples of
`--samples 20` at tt, given as their worst.

| Run          | Nominal code | Range above | Range below | Largest step | Reversals | Wall time |
|--------------|--------------|-------------|-------------|--------------|-----------|-----------|
| tt           | 38           | 307.21 ppm  | 89.13 ppm   | 5.763 ppm    | 0         | 24 s      |
| ss_cold      | 33           | 286.46 ppm  | 110.49 ppm  | 6.338 ppm    | 0         | 26 s      |
| ss_hot       | 33           | 286.57 ppm  | 110.50 ppm  | 6.340 ppm    | 0         | 22 s      |
| ff_hot       | 44           | 328.76 ppm  | 65.30 ppm   | 5.155 ppm    | 0         | 22 s      |
| tt, samples  | 38           | 307.14 ppm  | 89.11 ppm   | 5.765 ppm    | 0         | 22 to 25 s |

The DC-point figures of the same runs follow.

| Run          | Nominal code | Range above | Range below | Largest step | Reversals | Shift at the settled nominal code |
|--------------|--------------|-------------|-------------|--------------|-----------|-----------------------------------|
| tt           | 41           | 418.41 ppm  | 82.21 ppm   | 6.118 ppm    | 0         | +13.0 ppm                         |
| ss_cold      | 36           | 407.63 ppm  | 104.83 ppm  | 6.916 ppm    | 0         | +16.0 ppm                         |
| ss_hot       | 35           | 359.70 ppm  | 106.44 ppm  | 6.694 ppm    | 0         | +9.6 ppm                          |
| ff_hot       | 46           | 431.64 ppm  | 61.95 ppm   | 5.591 ppm    | 0         | +11.3 ppm                         |
| tt, samples  | 41           | 415.73 ppm  | 82.01 ppm   | 6.176 ppm    | 0         | +12.6 to +13.9 ppm                |

The DC-point figures match those of the earlier bench with DETEN high within
0.05 ppm (418.36, 82.21 and 6.118 ppm at tt). Over the samples the settled
figures move by at most 0.13 ppm, against 8.5 ppm for the range above at
the DC point, because the mismatch of the core's gm drops out of the settled
solve and the kit gives each MIM unit of the bank a mismatch sigma under
0.1%.
