# 25. Clock settling after RDY

## 1. Runs

When the bank reaches the nominal code, the XI amplitude is still near the
trip amplitude, and the envelope then grows slowly to its steady value while
the clock frequency drifts down. The start-up row ends when the clock stays
within 20 ppm of its final frequency, so this drift is part of start-up. The
start bench stops at RDY and cannot show it.

Two long transistor runs were made outside CI with the settle bench of
`long/cisvel_long.toml` (`signoff sim long/cisvel_long.toml settle --corner
CORNER --samples 0`, extracted bank, other cells from their schematics). The
analog top holds the nominal code with DETEN low, as after RDY, and the arm
starts at the motional current that holds the trip amplitude there, with the
bias at its operating point. Each run covers 400 us at T/200 with trapezoidal
integration (about 130 minutes each on one core of a loaded machine). The clock frequency of each
10 us window is the least-squares slope of its rising edges, so the
window-to-window scatter stays under about 1 ppm. The warp of the integration
(about -82 ppm) is the same in every window and drops out of the differences.

A whole-macro run from 5 nA of motional current at tt (startlong bench of the
same configuration, 450 us at T/100, about 100 minutes) gave RDY at 245.9 us, against
256.8 us in the model at tt.

## 2. Frequency and amplitude

The table below gives the clock frequency of each window against that of the
last window (385 us after the preset) and the XI amplitude (half the
peak-to-peak, harmonics included) at the window's centre.

| Time after preset | tt, ppm | tt, XI | ss_hot, ppm | ss_hot, XI |
|-------------------|---------|--------|-------------|------------|
| 15 us             | +34.85  | 145.6 mV | +23.29    | 148.8 mV   |
| 55 us             | +31.91  | 193.0 mV | +20.20    | 184.9 mV   |
| 95 us             | +28.86  | 235.9 mV | +17.98    | 219.1 mV   |
| 135 us            | +22.23  | 271.8 mV | +15.46    | 249.5 mV   |
| 175 us            | +16.26  | 300.6 mV | +12.09    | 275.2 mV   |
| 215 us            | +11.01  | 323.5 mV | +8.82     | 296.4 mV   |
| 255 us            | +7.20   | 341.7 mV | +5.88     | 313.5 mV   |
| 295 us            | +4.26   | 356.3 mV | +3.63     | 327.3 mV   |
| 335 us            | +2.21   | 368.0 mV | +1.69     | 338.4 mV   |
| 375 us            | +0.46   | 377.5 mV | +0.36     | 347.3 mV   |

The pull grows faster than the amplitude, about 0.05 ppm/mV just above the
trip and about 0.2 ppm/mV near the end. Against the last window the clock is
inside 20 ppm from 150 us on at tt and from 60 us on at ss_hot. The envelope
had not quite settled at 385 us (still 2 mV a 10 us window), so the final
frequency lies a few ppm lower. A geometric continuation of the last windows
puts it about 6 ppm lower at tt and 5 ppm at ss_hot, which would move the
20 ppm instant to about 190 us and 130 us after RDY. That continuation is an
estimate, not a run.

## 3. Model beside the runs

The model bench's record was measured the same way, against the model's
frequency 385 us after RDY (`signoff sim signoff/cisvel.toml model --corner
CORNER --samples 0`, with the correction of the model's settled-frequency
note). The table below compares the settling after RDY.

| Corner | Model     | Transistors | Difference |
|--------|-----------|-------------|------------|
| tt     | 115.7 us  | 150 us      | -23%       |
| ss_hot | 65.9 us   | 60 us       | +10%       |

Against its own final frequency the model settles 128.0 us after RDY at tt and
66.0 us at ss_hot, for start-up at 384.8 us and 392.6 us. Fifteen microseconds after RDY the model's
clock stands 29.3 ppm above its frequency 385 us after RDY at tt, against
34.9 ppm on transistors.
The model's clock frequency steps by up to about 7 ppm where the XO amplitude
crosses a point of the squarer's delay table, because the delay is
interpolated linearly and the clock takes its rate of change. At ss_hot such a
step, 66 us after RDY, decides the model's start-up instant. A smoother delay
curve was not tried.
Up to about 300 mV the two envelopes stay within 6 mV of each other at equal
times after RDY. Above that the transistor figure carries the harmonics of the
large swing and the two are no longer comparable.

## 4. Margin

By the model the worst corner is ss_hot at 392.6 us, 21.5% under 500 us, and
tt follows at 384.8 us (23%). Taken from the transistor runs, tt reaches the
385 us reference at 245.9 + 150 = 396 us (21%), and about 436 us (13%) if the
final frequency lies where the continuation puts it. The design was not
changed. Raising the core's gm would speed the growth after RDY, but the
largest trim step already stands at 6.915 ppm at ss_cold against 7 ppm, and
more gm raises the steps through Cp. A gm raised only while the loop settles
would need a timed output from the loop logic and more flip-flops, whose
leakage the sleep current note already finds too high. A longer run (about
800 us) would settle the final frequency and so the margin. The item stays on
the pending list.
