# 31. Clock runt while the core wakes under a ringing crystal

## Failure

The CI run of commit 6a82fd7 failed loop_rails_mc: the clock's worst rail
gap was 32.87% of VDD at tt sample 7 and 19.79% at sample 8, against at most
10% (loop bench, transistors with the extracted bank). The other six samples
and the four corners gave 0%. The CI run of db6d28e had met the row at 1.50%.
The squarer did not change between the two; the detector, instanced before
the squarer, gained the devices of its junction reference. With a fixed seed
the samples then drew other values for the later devices, which is the
likely reason that these two samples changed; it was not checked draw by
draw.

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
fails on such a line. In a scratch copy of that deck (op only) B rests at
0.70 V, right at the Schmitt stage's rising threshold: at rest the stage has
two stable states and one unstable one between them, and the continuation
followed the unstable one into a fold.

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | second inverter's PMOS 4 um instead of 2 um, so B rests near VDD, clear of the window | scratch op at tt sample 6 completed (B 1.097 V); `signoff sim` of sq, trim and trimproc met; but the CI run of eca3239 gave a runt at tt in the loop bench (28.17% of VDD, 1.33 us after EN) and "Timestep too small" in the model bench's squarer run at ss_cold and ss_hot. Reverted. |
| 2 | squarer as in 35c76df; a nodeset in the trim deck (trimproc_ac.spice) starts the operating point's search with CLK low, the state in which CLK rests with EN low | scratch op at tt sample 6: gmin stepping completed, CLK 0 V; `signoff sim signoff/cisvel.toml trim trimproc` at every corner and sample: all trim rows met. Kept, after attempt 3 failed |
| 3 | the nodeset moved into the squarer's schematic (`.nodeset v(CLK)=0` inside the cell), so that every bench's operating point would start from CLK low, since the steady bench's deck logged the same gmin warning at tt sample 6 (without stopping) | scratch op of the trim deck at tt sample 6 completed and the trim, trimproc and sq benches met every row; but the CI run of 6924a2c stopped the loop bench's gain deck at tt sample 6 on "Dynamic gmin stepping failed" and the stab bench at ss_cold on "Transient op failed, timestep too small". Reverted to attempt 2 |

The nodeset changes no device; it only picks which of the two rest states
the trim deck's operating point starts its search from, and the squarer's
state does not enter that deck's AC solution at XI and XO. It stays a
special case in one deck: a rest state that is unique in the cell itself
(attempt 1) and a nodeset in the cell (attempt 3) each broke other benches.

Every figure in this note is from the schematic cells with the extracted
bank.
