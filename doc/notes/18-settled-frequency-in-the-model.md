# 18. Settled frequency in the start-up model

The start-up model takes the core's compression from one sine-driven run of
the core and its bias per corner. XI and XO are driven at the phasors that the
small-signal network gives them, on a DC that a servo holds where the core's
mean current at XO is zero. The fundamental of the core's current, less what
its small-signal admittances give, is split into a change of gm and a change
of drain conductance, which are folded into the AC network of every code at
the trip amplitude and of the nominal code up to past its settled amplitude.
Three transients of the analog top check the fold: code 0 and the nominal
code at the trip amplitude, and the nominal code at the fold's settled
amplitude, each started with the nodes at the core run's DC.

## 1. Failure

The fold holds RN at every check but reads the settled frequency high. The
table below gives the checks of the model bench (`signoff sim` of the model
bench at each corner, extracted bank, other cells from their schematics).

| Corner  | Check                  | RN, fold  | RN, transient | Frequency, fold against transient |
|---------|------------------------|-----------|---------------|-----------------------------------|
| tt      | code 0 at the trip     | 416.2 ohm | 401.6 ohm     | -5.8 ppm                          |
| tt      | code 41 at the trip    | 129.4 ohm | 129.2 ohm     | -0.8 ppm                          |
| tt      | code 41 settled        | 20.0 ohm  | 21.2 ohm      | +23.1 ppm                         |
| ss_hot  | code 41 settled        | 20.0 ohm  | 18.7 ohm      | +12.5 ppm                         |
| ss_cold | code 41 settled        | 20.0 ohm  | 20.1 ohm      | +19.0 ppm                         |
| ff_hot  | code 41 settled        | 20.0 ohm  | 22.4 ohm      | +25.4 ppm                         |

The tt rows come from `make model-params` and the ss_hot row from the model
bench at ss_hot, both with the transients fitted over cycles 10 to 40. The
ss_cold and ff_hot rows come from earlier runs of the same bench that fitted
over cycles 10 to 50.

With the fold alone the model read start-up at 255.4 us at tt, 1.4 us before
RDY, because the clock was already within 20 ppm of a final frequency that was
22.7 ppm too high. This is the error that the design review foresaw (L9), and
the one that the trim rule shows between the AC rule and settled transients.

## 2. Cause

Near the settled amplitude XO's trough reaches ground, and the core's
fundamental current gains a reactive part that a change of gm and drain
conductance, both real, cannot carry. XO's phasor also swings towards
antiphase with XI as RN falls to Rm, so the two elements can no longer be
told apart from one run. Folding a complex transadmittance instead, with XO's
phasor fed back from the network run by run, diverged within two passes.

## 3. Fix

The model bench runs two more transients at the nominal code, at a third and
at two thirds of the way from the trip amplitude to the fold's settled
amplitude, each started at the DC that the core run gives for its amplitude.
The nominal code's curve is moved by the fold's frequency error at each of the
three transients, joined by straight lines from none at the trip amplitude,
where the check holds within about 1 ppm, and held beyond the settled point.
RN, the amplitude and the gain still come from the fold, which the same
transients confirm. The corrections are printed as third_correction_ppm,
twothirds_correction_ppm and settled_correction_ppm. A first version moved the
curve linearly from the trip to the settled point. The long transistor runs
of the settling note showed that the pull grows faster than the amplitude, and
the linear shape read start-up 74 us early at tt.

The table below gives the figures after the fix, each from `signoff sim
signoff/cisvel.toml model --corner CORNER --samples 0` (model, parameters from
block runs with the extracted bank).

| Corner  | startup_us | rdy_us | energy_nj | third, ppm | two thirds, ppm | settled, ppm |
|---------|------------|--------|-----------|------------|-----------------|--------------|
| tt      | 384.8      | 256.8  | 62.61     | +1.1       | -7.4            | -22.9        |
| ss_cold | 308.3      | 245.6  | 38.51     | +0.7       | -3.4            | -18.7        |
| ss_hot  | 392.6      | 326.6  | 50.68     | +0.8       | -2.6            | -12.5        |
| ff_hot  | 383.3      | 264.9  | 82.67     | +0.1       | -12.0           | -25.0        |

The worst corner, ss_hot, leaves 21.5% margin to 500 us. Between the three
points the shape is still a straight line, and the settling note compares the
result with transistors.
