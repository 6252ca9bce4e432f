# Detector offset from a junction reference

## 1. Cause

cisvel_det trips when the peak follower's output VPK rises above the replica's
output VRF, and the gap between them is set by the replica's gate offset
VBH - VBL. That offset was a 0.55 uA copy of NB through ROFFH (44 kohm rhigh)
and ROFFP (28 kohm rppd). The current follows the transistors and the
resistors follow the passives' sheet corner, so the two spread independently.
At slow transistors, -40 C and 1.08 V with fast passives the trip fell to
94.4 mV, under the 102 mV of det_trip (crossing note, section 3). The locked
corners pair slow transistors with slow passives, so they never showed it.

## 2. Reference

The offset now comes from a ratio of like resistors, as in the amplitude
regulator. MPJ, two units of the detector's PMOS diode on PBL, feeds 1.1 to
1.3 uA into a kit junction (dpantenna, 10 x 10 um) at J. Thirteen equal rhigh
units (0.5/32 um, about 104 kohm) run from J to VSS. The replica's gate and
the detector's bias are taken from the taps in the table below.

| Node | Tap     | At tt   |
|------|---------|---------|
| J    | top     | 0.655 V |
| VBH  | 11/13 J | 0.554 V |
| VBL  | 10/13 J | 0.504 V |

The offset VBH - VBL is J/13, so the sheet corner cancels and only the
junction voltage sets it. The junction falls by about 1.9 mV/K at this
current, against the rise of the follower's rectification shortfall with
temperature. The NMOS diode MD and its 450 kohm RX, which set the old VBL,
are gone. VBL now follows J, and the follower outputs sit at 0.24 to 0.38 V
over the corners and crossings, so the sinks keep over 100 mV and the PMOS
pair stays in range. A second 97 fF cap (CBL) keeps the ripple of A off the
string, as in the regulator. The peak follower, replica, hold cap and
comparator are unchanged.

The fraction was chosen from the det bench's trip transient with the string in
place (scratch decks, schematic). J/14 gave 117.7 mV at tt and 112.1 mV with
fast transistors at 85 C and slow passives, and J/13 gave 123.0 mV at tt. J/13
was kept because it holds every corner and crossing more than 10 mV inside
the window.

DETEN low pulls PBL to VDD, so MPJ is off and the string carries no current.
The detector draws 3.51 uA at tt while DETEN is high, up from 2.93 uA, and
0.002 uA at tt and 0.015 uA at ff_hot while it is low (det bench, schematic).

## 3. Trip amplitude

The table below compares the trip at the locked corners, from the schematic,
by `signoff sim signoff/cisvel.toml det --corner tt,ss_cold,ss_hot,ff_hot`.
The earlier figures are the same bench on commit 90ad622.

| Corner  | J       | VBH - VBL | Earlier trip | Trip     |
|---------|---------|-----------|--------------|----------|
| tt      | 0.655 V | 50.4 mV   | 116.4 mV     | 123.0 mV |
| ss_cold | 0.779 V | 59.9 mV   | 117.8 mV     | 124.3 mV |
| ss_hot  | 0.547 V | 42.0 mV   | 127.9 mV     | 116.1 mV |
| ff_hot  | 0.540 V | 41.5 mV   | 111.9 mV     | 120.4 mV |

At the eight crossings of the crossing note (slow transistors with fast
passives and fast transistors with slow passives, at -40 and 85 C and at 1.08
and 1.32 V) the trip lies between 116.9 and 127.7 mV, where it spread from
94.4 to 134.8 mV before. Over every corner and crossing the trip falls from
124 to 128 mV at -40 C to 116 to 120 mV at 85 C, so the junction slightly
over-compensates the rectification term. The cap corner, through the
coupling divider onto A, accounts for most of what is left.

## 4. Macro trip, sleep and wake

The table below gives the other rows that the change touches, from
`signoff sim signoff/cisvel.toml BENCH --corner CORNER --samples 0`
(transistors with the extracted bank, the detector from its schematic). The
earlier figures are the same benches on commit 90ad622.

| Row           | Limit         | Corner  | Earlier  | Now      |
|---------------|---------------|---------|----------|----------|
| macro_trip    | 102 to 138 mV | tt      | 108.3 mV | 111.8 mV |
| macro_trip    | 102 to 138 mV | ss_cold | 109.4 mV | 108.2 mV |
| macro_trip    | 102 to 138 mV | ss_hot  | not run  | 106.6 mV |
| macro_trip    | 102 to 138 mV | ff_hot  | not run  | 113.7 mV |
| sleep_current | at most 1 uA  | ff_hot  | 0.450 uA | 0.451 uA |
| core_wake     | at most 20 us | tt      | not run  | 2.29 us  |
| squarer_wake  | at most 20 us | tt      | not run  | 1.70 us  |

macro_trip reads 7 to 16 mV under the det bench, with the earlier cell as
with this one, because of the bench's drive. The trip deck of the loop bench
drives a 24 MHz sine current that starts at full size at a zero crossing.
At tt this puts a step of about 80 mV on XI's DC in the first cycle. The
coupling MIM passes the step to A faster than RB discharges it, VPK rises over
VRF, and DET goes high 0.2 to 0.4 us after the start (low again near 0.5 us
at tt).
The row therefore reads XI's amplitude in the first few cycles, not the
detector's threshold.

A copy of that deck whose drive grows from zero over 12 us (scratch deck,
transistors with the extracted bank) trips the macro's own detector at the
amplitudes in the table below, 2 to 4 mV above the det bench.

| Corner  | det bench | Macro, drive from zero | macro_trip |
|---------|-----------|------------------------|------------|
| tt      | 123.0 mV  | 125.5 mV               | 111.8 mV   |
| ss_cold | 124.3 mV  | 128.3 mV               | 108.2 mV   |
| ss_hot  | 116.1 mV  | 119.1 mV               | 106.6 mV   |
| ff_hot  | 120.4 mV  | 122.3 mV               | 113.7 mV   |

The earlier cell tripped at 119.6 mV at tt in the same copy. The loop bench
was not changed.

## 5. Planted fault

The fault det_offset_short draws RU3, the unit between VBH and VBL, 16 um long
instead of 32 um. The offset falls to 26.3 mV at tt, about J/25, and the det
bench trips at 80.5 to 83.6 mV, outside det_trip at all four corners
(`signoff sim signoff/cisvel.toml det` on a patched copy, schematic).
