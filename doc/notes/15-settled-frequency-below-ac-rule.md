# 15. Settled frequency below the AC rule

## 1. Failure

The trim table takes each code's frequency from the settled-gm rule, an AC
solve at the core gm that makes -Re(Z) equal Rm. Settled transients of the
analog top at tt read lower frequencies than the rule, and the error grows
with the settled swing, which is largest at the low codes. The transients
below run with DETEN low and the arm preset on either side of the settled
motional current (about 1.2 mA at every code). Each frequency is
interpolated to zero envelope growth over the last 100 of 300 cycles at
T/100, with the trapezoidal warp taken out step by step.

| Code | Bank      | AC rule     | Settled transient | Rule error | Run                                 |
|------|-----------|-------------|-------------------|------------|-------------------------------------|
| 10   | schematic | +207.89 ppm | +147.88 ppm       | +60.0 ppm  | trimrule bench                      |
| 33   | schematic | +32.62 ppm  | +11.00 ppm        | +21.6 ppm  | `tclsh scripts/trim_rule.tcl 33 50` |
| 50   | schematic | -43.52 ppm  | -52.71 ppm        | +9.2 ppm   | `tclsh scripts/trim_rule.tcl 33 50` |
| 60   | schematic | -77.01 ppm  | -81.29 ppm        | +4.3 ppm   | trimrule bench                      |
| 10   | extracted | +187.24 ppm | +131.66 ppm       | +55.6 ppm  | trimrule bench                      |
| 60   | extracted | -80.81 ppm  | -85.31 ppm        | +4.5 ppm   | trimrule bench                      |

Every run went through `signoff sim` at tt, the schematic runs before the
bank's layout key was added and the extracted ones after. The schematic runs
took the envelope from sampled peaks, the extracted ones from each cycle's
mean square. On the schematic
the span from code 10 to code 60 is 284.9 ppm by the rule and 229.2 ppm
settled, and on the extracted bank 268.0 and 217.0 ppm (trim_rule row,
51.1 ppm against its 2 ppm bound). From code 33 to code 50 on the schematic,
the codes that crystals within +-30 ppm use, the span is 76.1 ppm by the
rule and 63.7 ppm settled, so the table's slope there is 16% steep. A trim
from a table with that slope mispredicts a 30 ppm correction by about 5 ppm,
more than a whole step and well past the 1 ppm of trim_proc. The trimproc
bench does not see this, because it takes both the measurement and the
per-code frequencies from the same rule.

## 2. Cause

The cause is not isolated. At code 10 the settled swing takes XI from -0.27
to +1.06 V. A 200-cycle run of the same deck with the bottom plate of unit 62
saved showed that plate, which belongs to an off unit, swinging from -0.21 to
+1.10 V, so the off switches conduct a little near every trough. A run of
the trim_rule bench on a copy of the schematic netlist with every bottom
plate held at 0.6 V through 10 Mohm (an experiment, not a design) still read
+54.2 ppm at code 10 and +4.9 ppm at code 60, so the plates account for
about 6 ppm of the error. The rest follows the swing. It most likely comes
from the core's large-signal behaviour (the NMOS in triode at the troughs of
XO, the PMOS source at its crests), which an AC solve at one gm cannot
represent, but no run has isolated it.

The check itself reads code 10 slightly low. A 1500-cycle run at code 10 on
the schematic with the arm preset at 1.2 mA settled at +153.8 ppm after
about 700 cycles, while XI's DC and the bias finished settling, against
+147.9 ppm from the 300-cycle runs. The error is still 54 ppm.

## 3. Fix

The rule now adds to each code's AC load the load that the core's large
signal adds, measured by drive runs at three codes with the arm replaced by
a sine current (note on trim rule attempts). The trimrule bench reads the
span from code 10 to code 60 as 217.5 ppm by the rule and 217.6 ppm settled,
0.11 ppm apart, on the extracted bank at tt.
