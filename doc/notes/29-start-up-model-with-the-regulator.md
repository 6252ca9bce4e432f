# 29. Start-up model with the amplitude regulator

The start-up model now takes the amplitude regulator (cisvel_alc) into its
block runs. The core run drives the core, its bias and the regulator with the
same sine on XI, so the folded compression of each drive level carries the
core current that the regulator sets at that amplitude. The regulated
amplitude A_reg is found first, so that the nominal code's curve can be
placed around it, and the model follows the regulator with a first-order lag
whose time constant comes from the same core run. Every figure in this note
is from the schematic cells with the extracted bank.

## 1. Regulated point

A coarse core run at 1.6, 2.0, 2.4 and 2.8 times the trip amplitude, folded
into the nominal code's AC network, gives a first crossing of Rm. Its levels
rise faster than PC settles, so it reads A_reg 7 to 12% high, and the search
starts 8% under it. Short regulated runs of the analog top at the nominal
code (DETEN low, 30 cycles, fitted over cycles 10 to 30) then step by 5, 8
and 12% until two of them lie on either side of Rm. A_reg is interpolated
between them, and once more after a run there when they lie more than 2.5%
apart. Above A_reg the core sits near I_min and RN no longer depends on the
amplitude, so one run cannot give a slope. Every corner needed three runs.

The core run then holds six levels from 0.8 to 1.1 A_reg. Each is held for
five of the regulator's time constants as the coarse levels show them, and
at least 120 cycles, and is measured over the last 30. Near A_reg the
small-signal XO phasor is about 47 degrees from the oscillation's at tt,
which moved the servo's DC by about 50 mV and PC by about 20 mV, so XO
follows the coarse pass's folded network from the first coarse level on. It
is held at its value at A_reg above that, because XO turns to antiphase with
XI there and gm and drain conductance could no longer be split (a first
ss_hot run stopped on that error).

## 2. Model

The regulator's lag is the slowest 63% time of PC over the band levels of
the core run. The nominal code's curve is read at the lagging amplitude, and
the core, bias and regulator supply is a curve of its own, so the energy
follows the falling core current.

The clock is taken from XO, whose phase against the motional current turns
as the core's Gm falls, by about 38 degrees at tt from the trip amplitude
to the regulated point. A turning phase moves every clock edge, so the clock runs above the
crystal's frequency while the envelope grows and while the regulator cuts
the current. The model first left this out and read start-up at 209.6 us at
tt and 249.1 us at ss_hot, 8.8% and 12.6% under the long transistor runs of
section 4. It now adds the rate of change of XO's phase along the nominal
curve, taken from the same AC runs, to the clock frequency.

## 3. Check transients

The five checks start with the regulator's nodes (VPK, VRF, VO1, VO2 and PC)
and the DC of XI and XO at the values that the core run gives at their
amplitudes. The check at A_reg runs 60 cycles and is fitted over cycles 30 to
60, because the core run's pure cosine on XI leaves PC 10 to 20 mV from the
oscillation's there. The model bench fails if PC moves by more than 15 mV
over a check's fitted cycles. From the hold node to PC the regulator has a
gain of about 10, so this stands for about 1.5 mV of XI's peak. The table
below gives the figures of `signoff sim signoff/cisvel.toml model --corner
CORNER --samples 0`.

| Corner  | A_reg    | Fold's crossing | Lag     | Envelope time constant at A_reg | PC drift at A_reg | RN at the trip, fold against transient |
|---------|----------|-----------------|---------|----------------------|---------|--------|
| tt      | 253.3 mV | 256.5 mV        | 1.34 us | 13.1 us              | -9.7 mV | +0.47% |
| ss_cold | 265.0 mV | 265.7 mV        | 2.50 us | 19.5 us              | -3.9 mV | +0.32% |
| ss_hot  | 235.1 mV | 236.4 mV        | 1.64 us | 23.4 us              | -5.8 mV | +0.29% |
| ff_hot  | 244.6 mV | 250.6 mV        | 0.76 us | 18.4 us              | -8.0 mV | +2.17% |

The regulator is 8 (ss_cold) to 24 (ff_hot) times faster than the envelope
near A_reg, not fast enough at ss_cold to be left out, so the model carries
the lag at every corner.

## 4. Long transistor starts

The startlong bench of `long/cisvel_long.toml` (`make startlong`) starts the
whole macro from 5 nA of motional current with TRIM at 41 and runs for 450 us
at T/100 with trapezoidal integration. The clock frequency of each 5 us
window is the least-squares slope of its rising edges. The final frequency is
that of the last window, taken only if PC's window mean moved by no more
than 1 mV a window over the last 50 us, and start-up is the end of the last
window that is unclocked or more than 20 ppm from it. The bench fails unless
the clock then stays inside the band for 50 us. The runs took 91 minutes at
tt and 82 minutes at ss_hot on one core each.

| Corner | RDY      | Start-up | After RDY | Inside the band at the end | XI, half the peak-to-peak | PC      | Core current |
|--------|----------|----------|-----------|-------|----------|----------|----------|
| tt     | 161.7 us | 229.9 us | 68.2 us   | 215 us | 255.4 mV | 0.6399 V | 41.08 uA |
| ss_hot | 207.8 us | 284.9 us | 77.1 us   | 160 us | 235.5 mV | 0.4910 V | 39.09 uA |

After RDY the clock stands 68 to 74 ppm above its final frequency at tt
while XI grows at I_max, rises to 134 ppm while the regulator cuts the
current, and enters the band 18 us later. At ss_hot the regulation is softer
and PC takes about 60 us to settle.

The runs were repeated on commit cc9e2f5, whose detector takes its offset
from a junction reference (note on the detector's offset reference), with the
same bench and settings; they took 159 minutes at tt and 145 minutes at
ss_hot, with up to ten runs sharing the eight cores.

| Corner | RDY      | Start-up | After RDY | Inside the band at the end | XI, half the peak-to-peak | PC      | Core current |
|--------|----------|----------|-----------|-------|----------|----------|----------|
| tt     | 160.7 us | 229.9 us | 69.2 us   | 215 us | 255.4 mV | 0.6399 V | 41.09 uA |
| ss_hot | 204.2 us | 289.9 us | 85.7 us   | 155 us | 235.5 mV | 0.4909 V | 39.09 uA |

## 5. Model beside the transistors

The table below sets the model bench's figures beside the long runs: the
first two lines for the regulator as first built, the last two for commit
cc9e2f5 against the model bench of the CI run of 35c76df (whose squarer has
a Schmitt output stage, which sets neither the envelope nor the clock's
frequency).

| Corner | RDY, model | RDY, transistors | Start-up, model | Start-up, transistors | Difference |
|--------|------------|------------------|-----------------|-----------------------|------------|
| tt     | 164.8 us   | 161.7 us         | 235.7 us        | 229.9 us              | +2.5%      |
| ss_hot | 214.7 us   | 207.8 us         | 286.3 us        | 284.9 us              | +0.5%      |
| tt, cc9e2f5     | 166.1 us | 160.7 us | 235.9 us | 229.9 us | +2.6% |
| ss_hot, cc9e2f5 | 208.4 us | 204.2 us | 294.0 us | 289.9 us | +1.4% |

With the phase term the model's clock at tt stands 55 to 86 ppm high after
RDY and peaks at 181 ppm while the current falls, against 68 to 88 and 134 ppm
on transistors. The model settles at 256.4 mV of XI's fundamental at tt and
236.3 mV at ss_hot.

## 6. Rows

The model bench gives start-up at 235.7 us at tt, 240.2 us at ss_cold,
286.3 us at ss_hot and 243.8 us at ff_hot, and energy at 74.97 nJ at tt. The
project's row model_startup (at most 250 us) is missed at ss_hot, where the
transistors agree (284.9 us), and model_energy (at most 60 nJ at tt) is
missed because the core draws I_max, about 216 uA, from EN until XI nears
A_reg at about 200 us. Both stay on the pending list. The design was not
changed. In the CI run of 35c76df the model bench gives 235.9 us at tt,
241.0 us at ss_cold, 294.0 us at ss_hot and 244.1 us at ff_hot, and 75.55 nJ
at tt; the long run of cc9e2f5 at ss_hot agrees at 289.9 us.

The model bench took 409 to 468 s a corner with two benches at once on the
shared machine (653 to 699 s in the CI run of 35c76df, with ten runs on the
eight cores), over the 4 to 5 minutes it took before the regulator. The
coarse pass, the regulated runs and the longer band levels add about 150 s.
