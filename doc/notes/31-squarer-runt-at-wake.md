# 31. Clock runt while the core wakes under a ringing crystal

## Failure

The CI run of commit 6a82fd7 failed loop_rails_mc: the clock's worst rail
gap was 32.87% of VDD at tt sample 7 and 19.79% at sample 8, against at most
10% (loop bench, transistors with the extracted bank). The other six samples
and the four corners gave 0%. The CI run of db6d28e had met the row at 1.50%.
The squarer did not change between the two; the detector gained the devices
of its junction reference, and since the kit's mismatch draws follow the
order of the devices in the netlist, the samples after it drew other values.

## Cause

Both failing samples had one short cycle 1.04 us after EN whose high level
reached 0.81 V (sample 7) and 0.96 V (sample 8). A scratch copy of the loop
deck at tt sample 7, run to 3 us with the squarer's nodes saved, shows why.
The loop bench presets the motional arm at the trip amplitude, so XO swings
by about 0.4 V peak to peak from EN on, while the core is still unbiased and
XO's mean sits near 0.15 V. The regulator's PC falls from VDD to 0.7 V in the
first microsecond, the core's current comes up and XO's mean steps to 0.6 V
within 0.2 us. The squarer's input IN is coupled through 216 fF and biased
through 3.2 Mohm, about a microsecond, so the step carries IN above the first
inverter's trip: A swings only up to 0.52 V, the clock stops for about seven
cycles, and the cycle at the edge of that gap is a runt. The second inverter
tracks A's bias, so B followed A's shrinking swing part of the way and the
output inverter turned B's partial swing into a partial CLK.

A start from 5 nA does not show this, because XO's swing is then millivolts
while the core wakes. EN raised again while the crystal still rings can
show it.

## Fix

The output inverter is now a Schmitt trigger: stacks of two 2 um PMOS and two
1 um NMOS at 0.13 um, with feedback devices of a quarter of the stack's beta
(0.5 um PMOS from the upper node to VSS, 0.25 um NMOS from the lower node to
VDD). A swing of B that does not cross a threshold leaves CLK still, and one
that crosses it regenerates to the rail. The stacks drive like the 1 um /
0.5 um inverter they replace, and the second inverter still tracks A's bias,
so the duty cycle is kept.

| Run | Figure |
|-----|--------|
| scratch loop deck, tt sample 7, to 3 us, Schmitt output stage | rail gap 0% over 60 cycles (32.87% before) |
| `signoff sim signoff/cisvel.toml sq wake stab sleep` | squarer_swing 0% at every corner, duty 48.3 to 48.7% at 34 mV on XO; squarer_wake 0.97 to 2.95 us; squarer_pm 63.7 to 68.6 deg; sleep_current 0.082 to 0.453 uA |
| `signoff sim signoff/cisvel.toml loop` (4 corners, 8 samples at tt) | loop_rails and loop_rails_mc 0% everywhere; loop_cycles 340.6 to 368.4, loop_cycles_mc 340.9 to 350 cycles; macro_trip 106.6 to 113.7 mV, macro_trip_mc 109.3 to 133.0 mV |

The clock still pauses for about eleven cycles while the core wakes under a
ringing crystal (338 rising edges against 349 cycles' time at tt), but every
cycle it gives reaches both rails.

## Second failure: an operating point with two answers

The CI run of 35c76df, with the Schmitt stage, failed the trim rows and
trim_proc at tt sample 6: the trim bench's operating point, which starts
from gmin stepping, logged "Dynamic gmin stepping failed", and the bench
fails on such a line. With the plain output inverter the same deck's
operating point (scratch copy, op only) put B at 0.70 V, right at the Schmitt
stage's rising threshold: at rest the stage had two stable states and one
unstable one between them, and the continuation followed the unstable one
into a fold. The second inverter's PMOS is now twice as wide (4 um at 1 um),
so its trip sits above A's bias, B rests near VDD (1.10 V in the same deck,
and gmin stepping completed), clear of the Schmitt window, and CLK rests low,
as it is with EN low. The rest state is now unique, and noise on a quiet XO
cannot chatter the clock.

| Run | Figure |
|-----|--------|
| scratch op of the trim deck, tt sample 6 | gmin stepping completed, B 1.097 V, CLK 0 V |
| scratch loop deck, tt sample 7, to 3 us | rail gap 0% over 60 cycles |
| `signoff sim signoff/cisvel.toml sq trim trimproc` | squarer_swing 0% at every corner; duty 39.1 to 42.9% at 34 mV and 44.5 to 45.2% at 300 mV on XO; trim_plus, trim_minus, trim_step, trim_monotonic and trim_proc met over 20 and 10 samples, the corners rows met |

The duty cycle moves from about 48% to 39 to 45%, because B now crosses the
Schmitt window off A's mid-point. No row of the specification bounds the
duty cycle; the loop logic's flip-flops take rising edges, and at 39% the
shorter phase of a 24 MHz cycle is still 16 ns.

Every figure in this note is from the schematic cells with the extracted
bank.
