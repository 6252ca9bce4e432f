# Bank cleared by EN while the crystal rings

EN low resets the loop logic asynchronously, so every unit that was on opens
at once at a random phase while the motional current holds (2 Lm / Rm is
579 us). The design review estimated that each bottom plate, held at 0 V until
its switch opens, then follows XI down to -0.53 V (opened at a zero crossing)
or -1.05 V (at a crest), forward-biasing the switch's drain junction.

## 1. What the transistors do

The kick bench (`benches/kick.sp`) holds the analog top at the nominal code
with DETEN low and the arm preset to 0.35 V on XI, above the steady amplitude
at that code. EN and the 41 code lines then fall together, each with a
standard cell's 100 ps edge and 2 kohm, at eight phases across one period.
Each phase runs 0.5 us past the edge, and one run at the first phase goes on for
16 us to see XI's DC fall through Rb once the core is off.

The plates do not reach the estimate. An off switch has its gate at VSS, so a
drain pulled below VSS becomes the source of a conducting channel. The switch
conducts in reverse once its plate is about a threshold below VSS and returns
charge from VSS through the channel, not through the junction. XO is held the
same way by the core transistor, whose gate (XI) is high when XO is low.

The table below gives the worst over the eight phases. The first three rows
come from `bash .ci/run` on a clean clone of commit 86b8cee, with the drawn
bank extracted. The ff_hot row comes from
`signoff sim signoff/cisvel.toml kick --corner ff_hot` with the bank
schematic, before the drawn bank joined the benches, and with 1 us per phase
and a 24 us tail. The junction current is the kit's n+ to substrate diode
(dantenna) with one switch drain's area and perimeter, biased at the lowest
plate voltage.

| Corner  | Source    | Lowest XI | Lowest XO | Lowest plate | Junction current per drain |
|---------|-----------|-----------|-----------|--------------|----------------------------|
| tt      | extracted | -0.291 V  | -0.054 V  | -0.428 V     | 0.004 nA                   |
| ss_cold | extracted | -0.268 V  | -0.048 V  | -0.512 V     | 0.002 nA                   |
| ss_hot  | extracted | -0.282 V  | -0.064 V  | -0.448 V     | 0.82 nA                    |
| ff_hot  | schematic | -0.329 V  | -0.059 V  | -0.343 V     | 0.031 nA                   |

With 82 drains the worst case (ss_hot) injects under 70 nA for a fraction of
each cycle, over a few cycles, until the plates have charged to where the
clamp no longer conducts. XI carries no junction inside the macro (MIM top
plates, the core gate, rhigh and the detector's coupling MIM).

## 2. Design decision

The bank is cleared at once, as before, and the kick is bounded by the off
switch itself. The rows kick_plate (lowest plate at least -0.6 V) and
kick_junction (at most 10 nA per drain, so 82 drains stay under 1 uA) hold it
at tt, ss_cold and ss_hot. Holding the bank while EN is low was not taken,
because a restart after a long EN low would then begin at the held code, or
clear it on the restart with the same kick.

A restart still begins at code 0. The restart bench (`scripts/restart_bench.tcl`)
runs the whole macro with the loop logic at TRIM = 4: RDY at 1.99 us, EN low
for 1 us, code 0 150 ns after EN returns, and RDY again 1.66 us later with the
bank at code 4. The clean-clone CI run of commit 86b8cee gave the same
figures with the drawn bank extracted. The length of the EN low does not
enter, because the logic clears the code as soon as EN falls.
The rows restart_code and restart_error keep it at tt.

Lowering TRIM after RDY opens one unit at a slot with the core biased, which
the same clamp bounds. In the drawn bank each switch has its own substrate tap
on the VSS rail beside it, which takes what current the clamp draws.
