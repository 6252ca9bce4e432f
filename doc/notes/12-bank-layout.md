# Bank layout

The bank is drawn by `layout/cisvel_bank.tcl`, a Magic script that `make all`
runs to write `build/layout/cisvel_bank.gds`. Every device comes from Magic's
own IHP generators: 126 cap_cmim units of 12.1 x 12.1 um, two fixed cap_cmim of
43.9 x 43.9 um and 126 sg13_lv_nmos switches (w 4 um as two fingers of 2 um,
l 0.13 um). The wiring is painted by the script as straight rectangles and kit
vias. `doc/plots/cisvel_bank_layout.png` shows the metal stack and is written
by `tclsh scripts/plot_layout.tcl`.

## 1. Floorplan

The cell is 392.0 x 209.3 um (82,046 um2, the area figure of
`signoff run signoff/cisvel_bank.toml`). The unit array has 14 columns by
9 rows at a pitch of 18.3 x 14.8 um, inside a ring of 50 dummy units at the
same pitch. The fixed MIM of XI is placed left of the array and that of XO
right of it, both on the array's centre line.

Each switch is placed under its own unit, at the lower right of the Metal5
bottom plate. Its drain goes straight up to the plate through a Via2 to Via4
stack, and its gate leaves on Metal2 into the 5 um gap on the right of the
column. A substrate tap under each switch sits on a Metal1 VSS rail that runs
under the lower edge of every row, and the rails are joined by a spine on each
side. The generator's own guard ring is not used, because it sits too close to
the gate ends for pSD.j and M1.e.

The dummies have their top plate tied to the bottom plate through the
generator's bottom-plate contact and a TopMetal1 strap, and the bottom plate
tied to VSS. netgen drops them as shorted devices, so the schematic holds no
dummies.

## 2. Common-centroid order

XI units fill the even active columns and XO units the odd ones. The XI unit of
code i is placed by distance from the array centre (nearest first, ties by
angle), and the XO unit of the same code at the XI site turned 180 degrees
about the centre, so every code's pair has its centroid at the centre. All
units are drawn the same way round. The map below gives the code of each unit
(I for XI, O for XO), seen from above with row 9 at the top.

```
 I62 O52 I45 O37 I31 O24 I20 O19 I25 O30 I38 O44 I53 O61
 I60 O50 I42 O32 I22 O15 I11 O10 I16 O21 I33 O41 I51 O59
 I58 O48 I40 O28 I18  O8  I5  O4  I9 O17 I29 O39 I49 O57
 I56 O46 I36 O26 I14  O6  I2  O1  I7 O13 I27 O35 I47 O55
 I54 O43 I34 O23 I12  O3  I0  O0  I3 O12 I23 O34 I43 O54
 I55 O47 I35 O27 I13  O7  I1  O2  I6 O14 I26 O36 I46 O56
 I57 O49 I39 O29 I17  O9  I4  O5  I8 O18 I28 O40 I48 O58
 I59 O51 I41 O33 I21 O16 I10 O11 I15 O22 I32 O42 I50 O60
 I61 O53 I44 O38 I30 O25 I19 O20 I24 O31 I37 O45 I52 O62
```

## 3. Wiring

The wiring layers are given in the table below.

| Net          | Layer and route                                                              |
|--------------|------------------------------------------------------------------------------|
| XI, XO       | TopVia2 on each top plate, a TopMetal2 strip down each column, one bar above the array (XI) and one below it (XO), each 3 um clear of the dummy plates and carried on to its fixed MIM |
| bottom plate | Metal5 plate of the unit, Via4 to Via2 down to the switch drain                 |
| T[i]         | Metal2 from the gate to a Metal3 track in the column gap, one track per row. The XI track runs to the lower edge, where T[i] is pinned, and a Metal2 line in the channel under the XO bar joins the XO track to it |
| VSS          | Metal1 rails and spines, Via1 to Via4 stacks to the dummy and fixed bottom plates |
| VDD          | a pin on Metal3 only, since the bank has no device on VDD                      |

The arrangement is point-symmetric about the array centre except for the
control channel below the XO bar, where the 126 Metal3 tracks pass under the
XO bar and not under the XI bar.

## 4. Checks

`signoff run signoff/cisvel_bank.toml` ended SIGNOFF PASS in 14 s of wall
time. DRC found no error in the kit's KLayout deck (density and antenna rules
are not run on this cell). LVS extracts the flattened GDS with Magic and netgen
reports that the circuits match uniquely against the schematic netlist
`build/xschem/cisvel_bank.spice`, after the 50 shorted dummies are dropped and
the two fingers of each switch are merged. The schematic no longer carries the
estimated wire loads (cap_cpara), since the extraction now supplies them.

The planted fault `tests/faults/layout_plate_open.patch` stops the via stack
one level short, so no Via4 is drawn and every bottom plate is left off its
switch. The same run reports that LVS fails on it.

## 5. Extracted figures

The bank bench (`benches/bank.sp`) drives 1 A of AC current at 24 MHz into one
node, held at 0.4 V through 275 kohm, and reads the capacitance from the
admittance. The unit step is the capacitance of XI at code 41 less that at
code 40. The off-unit capacitance follows from the same step and the voltage
ratio of unit 40's bottom plate to XI at code 40, as step x (1 - ratio) /
ratio. The table below compares the extracted bank
(`signoff sim signoff/cisvel_bank.toml bank --corner C`) with the schematic as
it stood with its estimated wire loads (the same bench with `--schematic` on a
netlist of that schematic).

| Corner  | Step, schematic | Step, extracted | Off unit, schematic | Off unit, extracted |
|---------|-----------------|-----------------|---------------------|---------------------|
| tt      | 216.8 fF        | 215.9 fF        | 4.82 fF             | 7.11 fF             |
| ss_cold | 238.4 fF        | 237.7 fF        | 5.02 fF             | 7.15 fF             |
| ss_hot  | 238.5 fF        | 237.9 fF        | 5.06 fF             | 7.19 fF             |
| ff_hot  | 195.0 fF        | 194.0 fF        | 4.62 fF             | 7.08 fF             |

The extracted step is 0.3 to 0.5% below the schematic's at every corner, as
expected from a larger bottom-plate load. The XO step agrees with the XI step
within 0.2 fF at every corner.

The wiring capacitance per node, summed from the capacitors of
`build/extracted/cisvel_bank.spice` (`signoff extract signoff/cisvel_bank.toml
cisvel_bank`), is given in the table below.

| To               | XI        | XO        |
|------------------|-----------|-----------|
| VSS              | 131.2 fF  | 128.8 fF  |
| own bottom plates| 63.9 fF   | 63.9 fF   |
| the other node   | 32.0 fF   | 32.0 fF   |
| control lines    | 6.6 fF    | 9.4 fF    |
| other plates     | 1.1 fF    | 1.1 fF    |
| total            | 234.7 fF  | 235.2 fF  |

The XI and XO loads to VSS differ by 2.4 fF. The 32 fF between the nodes lies
across the crystal, beside its 1.5 pF shunt capacitance. Each bottom plate
carries 6.19 to 6.74 fF of wiring capacitance (mean 6.53 fF). For unit 40 of
XI, 3.6 fF of it is to VSS, 1.0 fF to its own top plate outside the MIM,
1.2 fF to the neighbouring plates and 0.6 fF to control lines.

## 6. In the macro

With the extracted bank in place of the schematic
(`signoff sim build/scratch/layout.toml rn --corner tt`, where the scratch
configuration adds the layout key of cisvel_bank to the macro's), rn_min reads
581.9 ohm and rn_nom 189.6 ohm at tt.

The trim bench was run on the extracted bank without mismatch
(`signoff sim build/scratch/layout.toml trim --corner C --samples 0`) at three
corners. Its figures are given in the table below. ss_hot and the mismatch
samples were not run.

| Corner  | Code nearest 24.000 MHz | Range above | Range below | Largest step in the window |
|---------|-------------------------|-------------|-------------|----------------------------|
| tt      | 41                      | 416.1 ppm   | 82.0 ppm    | 6.097 ppm                  |
| ss_cold | 36                      | 405.4 ppm   | 104.6 ppm   | 6.891 ppm                  |
| ff_hot  | 46                      | 429.2 ppm   | 61.8 ppm    | 5.573 ppm                  |
