# Power-on reset threshold

## 1. Circuit

cisvel_por compares two currents that the process moves together. MP is a
long PMOS from VDD whose gate sits at JH, half the voltage of a forward-biased
kit junction (DJ). MN is a long NMOS whose gate sits at T, a fixed fraction of
VDD taken from an rhigh divider. While MN carries more current, X stays low and
PORB is held. Because MP gains gate drive faster than MN as VDD rises, X goes
high at a level set by the difference of the two thresholds and by JH, not by
their sum.

The parts are listed in the table below.

| Group      | Devices                   | Function                                                   |
|------------|---------------------------|------------------------------------------------------------|
| Divider    | RT, RB1, RB2, MH          | T at 0.28 VDD before release and 0.25 VDD after it         |
| Junction   | MB, DJ, MS1, MS2          | J from a 3 x 3 um dpantenna biased by a 0.15/100 um PMOS; JH = J/2 from two matched PMOS diodes in their own wells |
| Comparator | MP (0.15/30 um), MN (0.5/45 um), MPI0, MNI0 | X and its inverted copy N1                 |
| Delay      | MPI1, MNI1, RDL, CD       | OK, then a 2.7 Mohm and 1.54 pF RC                         |
| Output     | MPI2, MNI2, MPI3, MNI3    | rail-to-rail PORB into one standard-cell input             |

The release follows from the balance of MP and MN in weak inversion,
approximately (1 - a) VDD = (|Vtp| - Vtn) + VJ/2 + n UT ln(size ratio), where
a is the divider ratio. |Vtp| and Vtn shift by nearly the same amount at the
slow and fast corners, so their difference holds. The difference rises with
temperature, VJ/2 falls, and the size ratio of MP and MN was
chosen so that the two cancel. The divider ratio and the JH split are ratios of
like devices, so the resistor corners move the current but not the level.

Once OK is high, MH shorts RB2 and T drops from 0.28 to 0.25 of VDD. MN then
needs a lower VDD to win again, which gives the brown-out reset near 0.75 V.
MPI0 is 2 um long because X settles about 0.25 V below VDD at ff_hot, where a
0.3/0.13 um PMOS drew 0.23 uA in a scratch ngspice deck of the cell (not kept).

## 2. Cause of the old spread

The earlier cell sensed VDD through a PMOS diode and a 3 Mohm rhigh into a
stacked NMOS pair, so its release was the sum of a PMOS and an NMOS threshold.
Both thresholds rise at the slow corner and fall when hot, so the corners add.
The table below gives that cell from `signoff sim build/scratch/repair.toml por
--corner CORNER` on the schematic.

| Corner  | trip_v  | reset_v | idd_ua |
|---------|---------|---------|--------|
| tt      | 0.790 V | 0.710 V | 0.501  |
| ss_cold | 1.033 V | 0.989 V | 0.340  |
| ss_hot  | 0.887 V | 0.791 V | 0.305  |
| ff_hot  | 0.510 V | none    | 0.754  |

## 3. Figures

The power-on reset bench ramps VDD up in 1 ms, holds it for 50 us and ramps it
down in 1 ms. It prints the VDD at which PORB rises through VDD/2 (trip_v), the
VDD at which PORB first falls through VDD/2 after that release (reset_v), the
supply current at the end of the hold (idd_ua), the time from N1 falling to
PORB on the slow ramp (delay_us), and the time from the end of a 1 us ramp to
PORB (fast_delay_us). A fall during the rise or the hold is reported as
reset_v, and a cell that never falls leaves reset_v unmeasured, which fails
por_hold.

The nets T, H, J and JH of the new circuit first had no estimated wire load.
With 2 to 3 fF on each, `signoff sim signoff/cisvel.toml por --corner CORNER`
gives the same trip_v, reset_v and idd_ua as the table below to the digits
shown, at all four corners.

The table below gives the four corners, from `signoff sim
build/scratch/por.toml por --corner CORNER --out build/scratch/por_CORNER` on
the schematic.

| Corner  | trip_v  | reset_v | idd_ua | delay_us | fast_delay_us |
|---------|---------|---------|--------|----------|---------------|
| tt      | 0.898 V | 0.763 V | 0.154  | 3.67     | 3.19          |
| ss_cold | 0.895 V | 0.787 V | 0.082  | 6.31     | 5.61          |
| ss_hot  | 0.908 V | 0.776 V | 0.104  | 4.49     | 4.17          |
| ff_hot  | 0.880 V | 0.723 V | 0.275  | 2.05     | 1.63          |

The release spans 0.880 to 0.908 V, and PORB falls between 0.72 and 0.79 V on
the falling ramp at every corner. por_trip, por_hold and por_static are met at
all four.

The crossings were run once, from `signoff sim build/scratch/crossings.toml por
--corner CORNER --out build/scratch/por_CORNER` on the schematic. They gate
nothing and are given in the table below.

| Corner      | Devices, passives, supply, temperature | trip_v  | reset_v | idd_ua | delay_us |
|-------------|----------------------------------------|---------|---------|--------|----------|
| ff_low      | ff, fast, 1.08 V, 85 C                 | 0.879 V | 0.724 V | 0.186  | 2.08     |
| ss_fastpass | ss, fast, 1.08 V, -40 C                | 0.892 V | 0.792 V | 0.109  | 3.31     |
| ff_slowpass | ff, slow, 1.32 V, 85 C                 | 0.880 V | 0.720 V | 0.231  | 4.08     |

The sleep current of the analog top at ff_hot is 0.346 uA with this cell, from
`signoff sim build/scratch/por.toml sleep --corner ff_hot --out
build/scratch/sleep_ffh` on the schematic (0.82 uA with the earlier cell).

## 4. Limits

At ff_hot the divider, the junction bias and the comparator each draw between
0.07 and 0.11 uA, from a scratch ngspice deck of the same devices with sensing
sources (not kept). The JH split relies on MS1 and MS2 in deep subthreshold. A
three-device split was tried in scratch decks, and its J/3 tap sat 36 mV high
at ss_cold on a 1 ms ramp, so the two-device split is used. The same
scratch decks gave the level detector the same release on a 10 ms ramp as on a
1 ms ramp at all four corners. Mismatch, ramps other than 1 us, 1 ms and 10 ms,
and a supply that stops between 0.5 and 0.8 V were not run.
