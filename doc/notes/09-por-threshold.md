# Power-on reset threshold

## 1. Circuit as it stands

cisvel_por senses VDD through a PMOS diode (MPD) and a 3 Mohm rhigh (RD), so X
sits one source-gate voltage below VDD. A stacked NMOS pair on X pulls N1 low
once X passes its threshold, N1 drives an inverter, a 5 us RC and two more
inverters, and RP through MPS is cut after the trip for hysteresis. The release
level is therefore the sum of a PMOS and an NMOS threshold. Both rise at the
slow corner and both fall when hot, so process and temperature add at ss_cold
and at ff_hot.

## 2. Figures

The power-on reset bench now ramps VDD up in 1 ms, holds it for 50 us and ramps
it down in 1 ms. It prints the VDD at which PORB rises through VDD/2 (trip_v),
the VDD at which PORB falls through VDD/2 on the way down (reset_v), the supply
current at the end of the hold (idd_ua), the time from N1 switching to PORB on
the slow ramp (delay_us), and the time from the end of a 1 us ramp to PORB
(fast_delay_us). The table below gives the unchanged cell, from
`signoff sim build/scratch/repair.toml por --corner CORNER` on the schematic.

| Corner  | trip_v  | reset_v | idd_ua  | delay_us | fast_delay_us |
|---------|---------|---------|---------|----------|---------------|
| tt      | 0.790 V | 0.710 V | 0.501   | 3.66     | 3.20          |
| ss_cold | 1.033 V | 0.989 V | 0.340   | 5.83     | 5.79          |
| ss_hot  | 0.887 V | 0.791 V | 0.305   | 4.40     | 4.21          |
| ff_hot  | 0.510 V | none    | 0.754   | 2.22     | 1.56          |

The window of 0.8 to 1.0 V is missed at tt, ss_cold and ff_hot. At ff_hot PORB
never falls on the 1 ms ramp down, so the cell gives no reset on a slow brown-out
there. The bench prints reset_v as missing in that case, and a por_hold row
would fail, which is the intended reading.

## 3. Why a resized cell will not close

Single diode-connected devices of 0.15/10 um were run at fixed currents with the
kit's corner models (ngspice operating points on a scratch deck that is not
kept). The table below gives the gate-source voltage.

| Device, current  | tt, 27 C | ss, -40 C | ss, 85 C | ff, 85 C |
|------------------|----------|-----------|----------|----------|
| PMOS, 30 nA      | 0.528 V  | 0.600 V   | 0.589 V  | 0.433 V  |
| NMOS, 100 nA     | 0.374 V  | 0.465 V   | 0.432 V  | 0.286 V  |

At these currents each device is close to its zero-temperature-coefficient
point, yet ss and ff still differ by about 150 mV. Any release level that is
one threshold scaled by a divider, or a sum of thresholds, spreads by more than
the ratio of 1.25 that the window allows. The resistor corners do not rescue it
either, because ss_hot and ff_hot differ in process at the same temperature while
the rhigh to rppd ratio moves by only 36% between them. A kit diode
(dpantenna to VSS) has no process corner in the models, but drops 1.95 mV/K,
and no divider ratio of rhigh and rppd has enough temperature coefficient to
cancel it below 1.2 V.

The PMOS minus NMOS difference cancels the process to within 10 mV in the same
runs (0.258 V at tt and ss, 0.246 V at ff, 30 nA each, all at 27 C), and rises by about
0.45 mV/K. A reference of that difference plus about a third of a junction
voltage is flat in both, near 0.5 V, and a comparator against 0.55 VDD from an
rhigh divider would then release near 0.9 V. This needs an NMOS-input comparator
that still decides at 0.8 V at ss_cold, under a total of 1 uA.

## 4. Status

The redesign was not finished. The cell is unchanged, the bench is extended, and
por_trip and por_hold stay open with the figures above.
