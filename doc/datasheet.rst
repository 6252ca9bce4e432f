.. ---------------------------------------------------------------------------
.. datasheet.rst  --  Cisvel 24 MHz crystal oscillator datasheet
.. ---------------------------------------------------------------------------

===================================================
Cisvel 24 MHz Pierce crystal oscillator, SG13G2
===================================================

1. Description
==============

Cisvel is a 24 MHz Pierce crystal-oscillator hard macro for IHP SG13G2, built
with sg13_lv devices on one supply. It is made for duty-cycled sensor chips
that must start quickly and draw little current. The oscillator starts with
the smallest load on both crystal nodes, where the negative resistance is
highest. An amplitude-gated loop then switches in a thermometer-coded
cap_cmim bank on XI and XO, one code every 8 oscillator cycles while the
detector sees amplitude, up to the static trim code. The bank then holds, RDY
is asserted and the detector is switched off.

An amplitude regulator sets the current of the core's PMOS source. The core
runs at I_max, about 200 uA, from EN until XI nears the regulated amplitude
A_reg, about 250 mV at the nominal code. The regulator then cuts the current
to about 40 uA and holds XI at A_reg.

The block diagram is shown below.

::

                 +--------------- crystal ---------------+
                 |                                       |
                 +---------------- core -----------------+
                 |   NMOS gm, PMOS source, Rb XO to XI   |
                 |                   ^ PC                |
   XI o----------+            +------+------+            +----------o XO
                 |            |  regulator  |<-- PB      |
                 +----------->|             |            |
                 |            +-------------+            |
       +---------+---------+                   +---------+---------+
       |                   |                   |                   |
  +----+-----+        +----+----+         +----+----+         +----+----+
  | detector |        | bank XI |         | bank XO |         | squarer |--> CLK
  +----+-----+        +----^----+         +----^----+         +----+----+
       | DET               |     T[62:0]       |                   | CLK
       v                   |                   |                   v
  +------------------------+-------------------+-----------------------+
  | loop logic: 8-cycle slots, code counter, thermometer decoder       |
  +--------------------------------------------------------------------+
        ^ EN, TRIM[5:0]                               | RDY, DETEN
                                                      v

  IBIAS --> bias --> PB to the regulator, NB to the detector

The table below lists the blocks.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Contents
   * - cisvel_bias
     - NMOS diode on IBIAS, 1:1 mirror into a PMOS diode, 200 kohm and 2 pF on PB
   * - cisvel_alc
     - amplitude regulator: XI peak-detected through a MIM against a replica offset by a fifth of a junction voltage, two-stage error amplifier steering the I_max reference, PC to the core's source (section 1.1)
   * - cisvel_core
     - 40/0.3 um NMOS, 40/2 um PMOS source on PC at 20 times the regulator's PC diode, 275 kohm rhigh from XO to XI
   * - cisvel_bank
     - 63 units of 0.222 pF per node, each with a 4 um NMOS switch, and 2.9 pF of fixed MIM per node, drawn
   * - cisvel_det
     - XI coupled by a 151 fF MIM onto the detector's own bias, source-follower peak detector against a replica, PMOS-pair comparator
   * - cisvel_sq
     - MIM-coupled inverter self-biased through rhigh, then an inverter and a Schmitt trigger to CLK
   * - cisvel_por
     - power-on reset gated with EN into the loop's reset
   * - loop logic
     - SystemVerilog, run in ngspice through d_cosim with a standard cell's edges and output resistance

1.1 Amplitude regulator
-----------------------

cisvel_alc sets the gate PC of the core's PMOS source. Its peak detector
takes XI through a 151 fF MIM onto node A, which is held at VBL through
500 kohm, and a weak-inversion follower charges a 1 pF hold (VPK). A replica
follower on VBH gives VRF. VBL and VBH are taps of a string of ten equal
rhigh units across a kit junction (dpantenna, 10 by 10 um) fed from PB, so
the offset VBH - VBL is a fifth of the junction voltage. The sheet corner of
the resistors cancels in the ratio, and the junction's fall with temperature
(about -1.6 mV/K) works against the rise of the follower's rectification
shortfall.

An error amplifier (PMOS pair, mirror load, 800 kohm between its outputs VO1
and VO2, gain near 10, 0.22 pF on each output) drives a second PMOS pair that
steers up to 3.1 uA away from the 2.5 uA I_max reference at GA. The diode at
GA is mirrored four times (MNA) into the PC diode (2/2 um), which is a
twentieth of the core's source, and PC reaches the core through 200 kohm and
1 pF. A fixed 0.25 uA sink on the PC diode sets the least current I_min. EN
low pulls PC to VDD and empties the hold, so that the regulator wakes giving
I_max and never holds the core off.

The table below gives the parts that set the regulator's figures, as they
were designed (section 1 of the note on the amplitude regulator).

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Set by
     - Value
   * - I_max
     - 2.5 uA reference at GA, mirrored four times into the PC diode, which the core's source copies 20 times
     - 200 uA
   * - I_min
     - 0.25 uA sink on the PC diode, times 20
     - 5 to 10 uA
   * - A_reg
     - VBH - VBL (a fifth of the junction voltage), the 151 fF coupling and the follower's shortfall
     - about 250 mV at the nominal code
   * - settling of PC
     - VO1 and VO2 filters, the hold, the 200 kohm and 1 pF filter on PC
     - about 2.5 us at tt

The regulator's figures at each corner come from the sign-off run of
db6d28e (run S, section 4) on transistors with the extracted bank. I_max is
the core current of the wake bench with XI still, A_reg is the zero of the
envelope's growth rate between preset runs of the steady bench (rows
reg_amplitude and steady_amplitude), and the current at A_reg and the phase
margin of the envelope loop come from the alcloop bench (row alc_pm), whose
drive is a 24 MHz sine on XI at the settled amplitude. They are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 14 17 17 17 17 18

   * - Corner
     - I_max, XI still
     - A_reg, code 41
     - A_reg, code 63
     - Core current at A_reg, code 41
     - Envelope loop phase margin, worst code
   * - tt
     - 216.4 uA
     - 251.0 mV
     - 248.8 mV
     - 41.5 uA
     - 72.1 deg, code 0
   * - ss_cold
     - 189.3 uA
     - 273.5 mV
     - 265.7 mV
     - 37.7 uA
     - 68.6 deg, code 0
   * - ss_hot
     - 186.2 uA
     - 235.0 mV
     - 230.1 mV
     - 39.4 uA
     - 80.1 deg, code 0
   * - ff_hot
     - 237.4 uA
     - 246.1 mV
     - 243.6 mV
     - 55.0 uA
     - 86.2 deg, codes 0 and 41

Over the 8 mismatch samples at tt, with the regulator's reference
untrimmed, A_reg lies between 247.1 and 253.7 mV at code 41 and between
243.5 and 252.3 mV at code 63 (run S). A_reg at code 63 lies 2 to 8 mV under
that at code 41, and the macro's own trip (108 to 131 mV, row macro_trip)
stays under 57% of it at every corner.

2. Pins
=======

The pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - XI, XO
     - analog
     - crystal, with about 4 pF of board parasitic on each node
   * - IBIAS
     - input
     - 10 uA sourced into the pin
   * - EN
     - input
     - high runs the macro, low powers every block down and resets the loop
   * - TRIM[5:0]
     - input
     - static trim code, chosen by the production trim of section 11 (38 gives 24.000 MHz at typical once settled)
   * - CLK
     - output
     - rail-to-rail 24 MHz clock into one standard-cell input
   * - RDY
     - output
     - asserted once the bank holds TRIM

The benches take code 41 as the nominal code, where the bank presents the
crystal's 8 pF load at typical. Once the core's gm has fallen to the settled
point, 24.000 MHz lies at code 38 at typical (section 6), and production trim
chooses the code from a measurement of each part.

3. Operating conditions
=======================

The macro is specified with the crystal and board given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameter
     - Value
   * - Supply voltage
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Bias current into IBIAS
     - 10 uA from a source of 10 Mohm output resistance
   * - Crystal series resonance
     - 23.990 MHz, Cm 7.6 fF, Lm 5.791 mH, Rm 20 ohm (Q about 43,600)
   * - Crystal shunt capacitance
     - 1.5 pF
   * - Crystal load
     - 8 pF, which pulls it to 24.000 MHz
   * - Board parasitic
     - about 4 pF on each of XI and XO
   * - CLK load
     - one standard-cell input

The benches run at the four corners below. The passives follow the process.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

4. Electrical characteristics
=============================

The figures come from the runs in the table below. The row tables of this
section and the model's table in section 5.1 are from run D, the CI run of
35c76df, whose circuits are those of this design, with the trim rows from
run T; so are the curves of the model, of the trim and of the start. Figures
elsewhere name their run, most of them run S, the sign-off run of db6d28e,
whose detector and squarer came before the changes of section 12. Every
bench that holds the analog top simulates the drawn bank from its
capacitance-only extraction and the other cells (bias, regulator, core,
detector, squarer and power-on reset) from their schematics. The sign-off
labels such rows "met on the schematic" because a schematic cell is in the
bench. The det, sq and por benches simulate their own block alone, from its
schematic. The model rows run the real-number start-up model on parameters
that the model bench takes from those simulations at the same corner. Runs L
were made outside CI.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - D
     - the CI run of 35c76df: ``bash .ci/run`` on a clean clone of commit 35c76df with an empty HOME (spec and fault stages of ``signoff run`` on signoff/cisvel.toml), with two long runs L sharing the cores for its first hour. Its trim and trimproc benches stopped at tt sample 6 on the operating point's log; the trim deck now starts that search with CLK low
   * - G
     - the CI run of 182030b: ``bash .ci/run`` on a clean clone of commit 182030b with an empty HOME. Its model bench at tt gave the same start-up (235.9 us) and energy (75.55 nJ) as run D, and its record ends at 89.2 uA, 286 us after EN
   * - T
     - ``signoff sim signoff/cisvel.toml trim trimproc`` on the final commit, at every corner and the rows' samples
   * - S
     - the sign-off run of db6d28e: ``bash .ci/run`` on a clean clone of commit db6d28e, whose spec stage ran ``signoff run`` on signoff/cisvel.toml (every row at its corners and samples). Its fault stage was stopped before it ended and gives no figures.
   * - L
     - the long runs of cc9e2f5: ``signoff sim long/cisvel_long.toml startlong --corner CORNER --samples 0 --out build/long/startlong_CORNER`` at tt and ss_hot (``make startlong``), the whole macro on transistors from 5 nA of motional current (section 5.3)
   * - F
     - ``bash .ci/run`` on a clean clone of commit a444623, before the amplitude regulator: ``signoff run`` on signoff/cisvel.toml and on signoff/cisvel_bank.toml (DRC, LVS, extraction, the bank rows and the layout fault). The bank and the loop logic have not changed since; the detector has (section 12).
   * - B
     - ``signoff sim signoff/cisvel.toml rn`` at every corner on a copy of commit 90ad622 with the planted fault bias_mirror_ratio applied, schematic

The specification's rows are given below. Typical is tt without mismatch.
The worst figure is over the row's corners and samples. Every row of the
specification is met.

.. list-table::
   :header-rows: 1
   :widths: 17 15 12 16 14 26

   * - Row
     - Limit
     - Typical
     - Worst
     - Worst at
     - Source
   * - rn_min
     - at least 400 ohm
     - 850.5 ohm
     - 690.7 ohm
     - ss_hot
     - D, extracted bank
   * - rn_nom
     - at least 60 ohm
     - 319.0 ohm
     - 221.6 ohm
     - ss_hot
     - D, extracted bank
   * - startup
     - at most 500 us
     - 235.9 us
     - 294.0 us
     - ss_hot
     - D, model
   * - energy
     - at most 100 nJ
     - 75.55 nJ
     - 75.55 nJ
     - tt
     - D, model
   * - tau_agree
     - at most 15%
     - 0.32%
     - 0.34%
     - ss_cold
     - D, model against transistors, extracted bank
   * - idd
     - at most 230 uA
     - 118.5 uA, interpolated
     - 118.5 uA, interpolated
     - tt
     - D, transistors, extracted bank
   * - trim_plus
     - at least 50 ppm
     - 306.8 ppm
     - 306.7 ppm
     - tt, sample 11 of 20
     - T, extracted bank
   * - trim_minus
     - at least 50 ppm
     - 89.05 ppm
     - 89.03 ppm
     - tt, sample 13 of 20
     - T, extracted bank
   * - trim_step
     - at most 7 ppm
     - 5.76 ppm
     - 5.77 ppm
     - tt, sample 3 of 20
     - T, extracted bank
   * - trim_monotonic
     - 0 reversals
     - 0
     - 0
     - tt, 20 samples
     - T, extracted bank
   * - trim_proc
     - at most 1 ppm
     - 0 ppm
     - 0 ppm
     - tt, 10 samples
     - T, extracted bank
   * - loop_cycles
     - at most 450
     - 349.0 cycles
     - 368.4 cycles
     - ss_cold
     - D, transistors, extracted bank
   * - loop_rails
     - at most 10% of VDD
     - 0%
     - 0%
     - every corner
     - D, transistors, extracted bank
   * - loop_cycles_mc
     - at most 450
     - 349.0 cycles
     - 350.0 cycles
     - tt, sample 1 of 8
     - D, transistors, extracted bank
   * - loop_rails_mc
     - at most 10% of VDD
     - 0%
     - 0%
     - tt, 8 samples
     - D, transistors, extracted bank
   * - function_tt
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - D, transistors, extracted bank
   * - core_pm
     - at least 45 deg
     - 89.8 deg
     - 89.8 deg
     - ss_hot
     - D, extracted bank
   * - squarer_pm
     - at least 45 deg
     - 68.6 deg
     - 63.7 deg
     - ss_hot
     - D, extracted bank
   * - core_wake
     - at most 20 us
     - 2.29 us
     - 3.51 us
     - ss_cold
     - D, extracted bank
   * - squarer_wake
     - at most 20 us
     - 1.70 us
     - 2.94 us
     - ss_cold
     - D, extracted bank
   * - logic_bench
     - 0 failed checks
     - 0 of 166
     - 0 of 166
     - no corner
     - S, RTL around the model, Icarus
   * - logic_reset
     - 0 unknown outputs
     - 0
     - 0
     - no corner
     - S, kit-cell netlist, Icarus
   * - flow_drc
     - 0 violations
     -
     - 0
     - routed once
     - S, routed loop logic
   * - flow_setup
     - at least 0 ns
     -
     - 24.37 ns
     - slow library corner
     - S, routed loop logic
   * - flow_hold
     - at least 0 ns
     -
     - 0.123 ns
     - fast library corner
     - S, routed loop logic
   * - phase_noise (stretch)
     - at most -135 dBc/Hz
     - -141.8 dBc/Hz
     - -141.8 dBc/Hz
     - tt
     - S, estimate from .noise, extracted bank

The project adds the rows below to the specification's. The bank rows come
from the bank's own configuration (signoff/cisvel_bank.toml) in run F.

.. list-table::
   :header-rows: 1
   :widths: 18 14 11 16 13 18 10

   * - Row
     - Limit
     - Typical
     - Worst
     - Worst at
     - Source
     - Status
   * - reg_amplitude
     - 172.5 to 320 mV
     - 251.2 mV
     - 235.1 and 273.2 mV
     - ss_hot, ss_cold
     - D, transistors, extracted bank
     - met
   * - reg_amplitude_mc
     - 172.5 to 320 mV
     - 251.2 mV
     - 247.2 and 253.7 mV
     - tt, samples 6 and 8 of 8
     - D, transistors, extracted bank
     - met
   * - steady_amplitude
     - at least 197 mV
     - 248.4 mV
     - 230.3 mV
     - ss_hot
     - D, transistors, extracted bank
     - met
   * - steady_amplitude_mc
     - at least 197 mV
     - 248.4 mV
     - 243.2 mV
     - tt, sample 6 of 8
     - D, transistors, extracted bank
     - met
   * - regulator_wake
     - at most 20 us
     - 2.50 us
     - 3.82 us
     - ss_cold
     - D, analog top, extracted bank
     - met
   * - alc_pm
     - at least 45 deg
     - 72.1 deg
     - 68.6 deg
     - ss_cold
     - D, transistors, extracted bank
     - met
   * - clock_settle
     - at most 40 us
     - 66.72 us
     - 66.72 us
     - tt
     - D, transistors, extracted bank
     - missed
   * - model_startup
     - at most 250 us
     - 235.9 us
     - 294.0 us
     - ss_hot
     - D, model
     - missed
   * - model_energy
     - at most 60 nJ
     - 75.55 nJ
     - 75.55 nJ
     - tt
     - D, model
     - missed
   * - model_fold
     - -5 to +5%
     - +0.49%
     - +2.24%
     - ff_hot
     - S, model against transistors, extracted bank
     - met
   * - det_trip
     - 102 to 138 mV
     - 123.0 mV
     - 116.1 and 124.3 mV
     - ss_hot, ss_cold
     - D, schematic
     - met
   * - macro_trip
     - 102 to 138 mV
     - 111.8 mV
     - 106.6 and 113.7 mV
     - ss_hot, ff_hot
     - D, transistors, extracted bank
     - met
   * - macro_trip_mc
     - 102 to 138 mV
     - 111.8 mV
     - 109.3 and 133.0 mV
     - tt, samples 4 and 5 of 8
     - D, transistors, extracted bank
     - met
   * - squarer_swing
     - at most 10% of VDD
     - 0%
     - 0%
     - every corner
     - D, schematic
     - met
   * - trim_minus_corners
     - at least 50 ppm
     - 89.04 ppm
     - 65.26 ppm
     - ff_hot
     - T, extracted bank
     - met
   * - trim_step_corners
     - at most 7 ppm
     - 5.76 ppm
     - 6.33 ppm
     - ss_hot
     - T, extracted bank
     - met
   * - trim_proc_corners
     - at most 1 ppm
     - 0 ppm
     - 0.268 ppm
     - ff_hot
     - T, extracted bank
     - met
   * - trim_rule
     - at most 2 ppm
     - 0.0130 ppm
     - 0.0130 ppm
     - tt
     - D, transistors, extracted bank
     - met
   * - kick_plate
     - at least -0.6 V
     - -0.417 V
     - -0.502 V
     - ss_cold
     - D, transistors, extracted bank
     - met
   * - kick_junction
     - at most 10 nA
     - 0.00330 nA
     - 0.603 nA
     - ss_hot
     - D, transistors, extracted bank
     - met
   * - restart_code
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - D, transistors, extracted bank
     - met
   * - restart_error
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - D, transistors, extracted bank
     - met
   * - sleep_current
     - at most 1 uA
     - 0.159 uA
     - 0.453 uA
     - ff_hot
     - D, analog top, extracted bank
     - met
   * - por_trip
     - 0.8 to 1.0 V
     - 0.897 V
     - 0.880 and 0.908 V
     - ff_hot, ss_hot
     - D, schematic
     - met
   * - por_hold
     - at most 1.05 V
     - 0.763 V
     - 0.787 V
     - ss_cold
     - D, schematic
     - met
   * - por_static
     - at most 1 uA
     - 0.154 uA
     - 0.275 uA
     - ff_hot
     - D, schematic
     - met
   * - bank_step
     - 185 to 238.5 fF
     -
     - 194.0 and 237.9 fF
     - ff_hot, ss_hot
     - F, extracted layout
     - met
   * - bank_off
     - at most 10 fF
     -
     - 7.19 fF
     - ss_hot
     - F, extracted layout
     - met

The flow rows have no typical figure, because the flow runs once and reports
the logic library's slow corner (1.08 V, 125 C) and fast corner (1.32 V,
-40 C). The bank rows have none because the run reports only their range.
The kick rows do not run at ff_hot, where the clamp is shallowest.

Three of the project's rows are missed, and each stands on the sign-off's
pending list with its reason:

* clock_settle. The clock enters 20 ppm of its final frequency 66.72 us
  after RDY at tt (run D), against 40 us (section 5.4). The row is now
  measured outside CI, by the start bench run on past RDY in the long
  configuration. Three recorded attempts gave
  70.4 us as built, 64.4 us with a 2 Mohm error-amplifier load and 50.8 us
  with I_max at 300 uA, which the start-up model could not follow (section 4
  of the note on the amplitude regulator). They leave the growth from the
  trip to A_reg at I_max as the cause.
* model_startup. The model reads start-up at 294.0 us at ss_hot against the
  project's 250 us (235.9 to 244.1 us at the other corners, run D). At ss_hot the
  regulation is soft, and the clock stays more than 20 ppm high at I_max
  until XI has nearly reached A_reg. The design was not changed.
* model_energy. The model reads 75.55 nJ at tt (run D) against the project's 60 nJ,
  because the core draws I_max (about 216 uA) from EN until XI nears A_reg,
  some 200 us later. The locked energy row (100 nJ) holds. The design was not
  changed.

The sign-off plants the faults in the table below, each as a patch, and
requires the named row or check to fail with it. In run D the fault stage
caught all three faults of signoff/cisvel.toml (3 of 3 items passed); the
figures come from the runs that each entry names. None of them moves a figure of the
model, which the specification asks of one circuit fault; that item is on
the pending list (section 12). The fault bias_mirror_ratio was run alone (run B), and
rn_min failed at ss_hot. The fault det_offset_short on the detector's
junction reference was run as scratch det runs with its patch applied.
The other two were caught in run F, whose loop logic and bank are those of
this design.

.. list-table::
   :header-rows: 1
   :widths: 20 36 18 26

   * - Fault
     - Change
     - Caught by
     - Figure with the fault
   * - bias_mirror_ratio
     - the regulator's I_max mirror (MNA) drawn as one 1 um finger instead of four, so I_max falls to about a quarter
     - rn_min
     - 330.95 ohm at ss_hot, 466.35 ohm at the best corner (run B)
   * - det_offset_short
     - the string unit RU3, which alone sets the detector's offset, drawn 16 um long instead of 32 um
     - det_trip
     - 80.5 to 83.6 mV, every corner outside (scratch det runs with the patch, schematic)
   * - logic_prescaler
     - prescaler reloads 1 after a slot, so the loop steps every 7 cycles
     - logic_bench
     - 35 failed checks (run F)
   * - layout_plate_open
     - bank via stack stops one level short, so no Via4 is drawn
     - LVS of the bank
     - port VSS lacks two bottom plates (run F)

5. Start-up
===========

5.1 Start-up model
------------------

The start-up from EN is judged on a real-number model of the macro, written
in SystemVerilog and run in Icarus. Its parameters come from block runs in
the model bench at the same corner, on transistors with the extracted bank.
Every figure in this section is from run S unless it names another run. The
motional current envelope Im starts at 5 nA and grows as

::

   d Im/dt = Im (|RN(code, V1)| - Rm) / (2 Lm)

where V1 is the XI amplitude, Im times the gain of the circuit from the arm
to XI, and Lm and Rm are the crystal's (section 3). Growth is held at zero
until the core's bias has woken. For every code the model bench gives RN,
the gain, the frequency and the XO to XI swing ratio at small signal and at
the detector's trip amplitude. These come from AC runs of the analog top in
which the core's compression is folded in. The compression is taken from a
run that drives the core, its bias and the regulator with the same sine on
XI, so each drive level carries the core current that the regulator sets at
that amplitude. Below the trip amplitude a figure moves from one value to the
other in the square of the amplitude, and above it every other code follows
the nominal code's curve in proportion.

The regulated amplitude is found first, so that the nominal code's curve can
be placed around it. A coarse core run at 1.6, 2.0, 2.4 and 2.8 times the
trip amplitude gives a first crossing of Rm, and short regulated runs of the
analog top at the nominal code (DETEN low, 30 cycles) then step until two of
them lie on either side of Rm. A_reg is interpolated between them. The
nominal code's curve holds 10 points from zero to 1.1 A_reg, six of them
inside the regulation band from 0.8 to 1.1 A_reg. Each band level is held
for five of the regulator's time constants and at least 120 cycles, and is
measured over the last 30.

The model follows the regulator with a first-order lag, whose time constant
is the slowest 63% time of PC over the band levels. The nominal code's curve
is read at the lagging amplitude, and the supply of the core, its bias and
the regulator is a curve of its own, so the energy follows the falling core
current. The clock is taken from XO, whose phase against the motional current
turns as the core's Gm falls. A turning phase moves every clock edge, so the
model adds the rate of change of XO's phase along the nominal curve, taken
from the same AC runs, to the clock frequency (section 2 of the note on the
start-up model with the regulator).

The model bench checks the fold against transients of the analog top at
code 0 and the nominal code at the trip amplitude, at the nominal code a
third and two thirds of the way from the trip to A_reg, and at A_reg. The
nominal code's frequency is moved to agree with the last three. The
correction is zero at the trip amplitude, runs on straight lines between the
points and is held beyond the last. The table below gives the corrections
(third_correction_ppm, twothirds_correction_ppm and settled_correction_ppm,
run S, model).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - A third of the way
     - Two thirds of the way
     - A_reg
   * - tt
     - +2.7 ppm
     - +4.2 ppm
     - -3.0 ppm
   * - ss_cold
     - +2.6 ppm
     - +3.5 ppm
     - -0.4 ppm
   * - ss_hot
     - +1.4 ppm
     - +1.5 ppm
     - -0.3 ppm
   * - ff_hot
     - +1.5 ppm
     - -3.4 ppm
     - -11.6 ppm

The checks start with the regulator's nodes at the values that the core run
gives at their amplitudes, and the bench fails if PC moves by more than
15 mV over a check's fitted cycles. From the hold node to PC the regulator
has a gain of about 10, so this stands for about 1.5 mV of XI's peak. The
table below gives the regulated point that the model bench finds (run S,
model parameters from transistors with the extracted bank).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - A_reg, model bench
     - Regulator lag
     - Envelope time constant at A_reg
     - PC drift in the check at A_reg
   * - tt
     - 252.9 mV
     - 1.11 us
     - 12.7 us
     - -8.9 mV
   * - ss_cold
     - 264.1 mV
     - 1.99 us
     - 16.6 us
     - -3.3 mV
   * - ss_hot
     - 234.8 mV
     - 1.33 us
     - 22.9 us
     - -6.1 mV
   * - ff_hot
     - 244.4 mV
     - 0.57 us
     - 18.4 us
     - -5.7 mV

DET is asserted while DETEN is high and V1 is at or above the trip amplitude
of the macro's own detector at that corner. The squarer clocks once XO
reaches 10 mV. Its delay falls as XO grows, so the clock runs off the
crystal's frequency while the envelope moves. The loop RTL, the same source
that is synthesised, runs on that clock at f(code) and drives the bank
thermometer. The supply current is the sum of the analog branches at rest,
the core's supply curve at the lagging amplitude, the squarer's current
against XO's amplitude and the detector while DETEN is high. The loop logic
is left out of it, because as kit cells it is too slow to simulate in the
bench. It draws about 0.6 uA after RDY, and even 10 uA during the ramp would
add under 0.6 nJ.

Start-up is the time from EN to the last 0.1 us sample outside 20 ppm of the
final frequency, with the bank at TRIM and the envelope settled. The energy
is VDD times the charge drawn from EN to that instant. The table below gives
the model's figures at each corner with TRIM at 41 (run D, model).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 15 14 15

   * - Corner
     - Trip amplitude
     - DET
     - RDY
     - startup
     - energy
     - Settled XI amplitude
   * - tt
     - 111.8 mV
     - 151.2 us
     - 166.1 us
     - 235.9 us
     - 75.55 nJ
     - 256.5 mV
   * - ss_cold
     - 108.2 mV
     - 146.2 us
     - 163.6 us
     - 241.0 us
     - 59.57 nJ
     - 266.0 mV
   * - ss_hot
     - 106.6 mV
     - 185.8 us
     - 208.4 us
     - 294.0 us
     - 71.11 nJ
     - 236.3 mV
   * - ff_hot
     - 113.7 mV
     - 160.6 us
     - 174.1 us
     - 244.1 us
     - 104.41 nJ
     - 250.6 mV

The energy is specified at tt only. At ff_hot the squarer's idle current is
the largest (112 uA with no signal on XO in the model bench of run D), and
that corner's energy is 104.41 nJ (97.71 nJ in run S, before the squarer's
Schmitt stage and the detector's junction reference; the cause of the rise
was not traced). The figure below shows the XI amplitude on a
log scale, the bank code and the clock's error from its final frequency
against time at every corner. The error is clipped at 200 ppm, and the
single samples that reach the lower edge during the ramp hold the period in
which a bank step falls.

.. figure:: plots/cisvel_model_start.png
   :alt: XI amplitude on a log scale, bank code and clock error against time from EN, model, four corners

   Start-up envelope, bank code and clock error, run D, model.

The envelope grows exponentially at code 0 until DET, and RDY follows DET
by 14.8 us at tt and 22.6 us at ss_hot. After RDY the core still runs near
I_max while XI grows towards A_reg, and the clock stands 64 to 89 ppm above
its final frequency at tt and 46 to 65 ppm at ss_hot. It peaks while the
regulator cuts the current, at 182 ppm 47.9 us after RDY at tt and 98 ppm
55.1 us after RDY at ss_hot, and comes within 20 ppm for good 69.8 us after
RDY at tt and 85.6 us at ss_hot (run D, model), as the figure below shows.

.. figure:: plots/cisvel_model_settle.png
   :alt: clock frequency error from the final frequency against time from RDY, model, tt and ss_hot

   Clock frequency after RDY against the final frequency, with the 20 ppm
   band, run D, model.

5.2 Agreement with transistors
------------------------------

The agree bench runs the analog top on transistors at code 0 for 400 cycles
from about 5.3 mV on XI and fits the envelope's time constant over 389 of
them. The model's time constant at the same corner is
``2 Lm / (|RN| - Rm)``. The table below compares them (row tau_agree,
run S, transistors with the extracted bank).

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 16 17 17

   * - Corner
     - Time constant, model
     - Time constant, transistors
     - Error
     - RN, model
     - RN, transistors
   * - tt
     - 13.943 us
     - 13.991 us
     - 0.34%
     - 850.7 ohm
     - 847.8 ohm
   * - ss_cold
     - 13.372 us
     - 13.419 us
     - 0.35%
     - 886.2 ohm
     - 883.1 ohm
   * - ss_hot
     - 17.265 us
     - 17.309 us
     - 0.26%
     - 690.9 ohm
     - 689.1 ohm
   * - ff_hot
     - 14.704 us
     - 14.751 us
     - 0.32%
     - 807.7 ohm
     - 805.2 ohm

The table below gives the errors of RN in the model bench's checks (run S),
as a percentage of the transient's RN and, at A_reg, where RN is only a few
tens of ohms, in ohms. The nominal code at the trip is the row model_fold.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code 0 at the trip
     - Code 41 at the trip
     - Code 41, two thirds of the way
     - Code 41 at A_reg
   * - tt
     - +5.3%
     - +0.47%
     - +3.2%
     - +7.6 ohm
   * - ss_cold
     - +4.6%
     - +0.32%
     - +0.05%
     - +12.1 ohm
   * - ss_hot
     - +4.3%
     - +0.28%
     - +0.96%
     - +3.3 ohm
   * - ff_hot
     - +11.1%
     - +2.17%
     - +10.3%
     - +6.1 ohm

At code 0 the fold reads RN 4 to 11% high at the trip amplitude, so the
model reaches DET slightly early. The small-signal growth, which sets most of
the time to DET, is the one that tau_agree confirms.

5.3 Whole start on transistors
------------------------------

Runs L start the whole macro on transistors, with the loop logic through
d_cosim, from EN with 5 nA in the motional arm and TRIM at 41. Each runs for
450 us at 100 steps a cycle with trapezoidal integration, too long for CI.
The run records the XI amplitude, rounded to 10 uV, and the bank code once a
microsecond. Only every fourth bank line is saved, so the code is resolved to
steps of 4. The clock frequency of each 5 us window is the least-squares
slope of its rising edges, and the window table also holds XI's amplitude,
PC and the core current. The final frequency is that of the last window,
taken only if PC's window mean moved by no more than 1 mV a window over the
last 50 us, and start-up is the end of the last window that is unclocked or
more than 20 ppm from it. The bench fails unless the clock then stays inside
the band for 50 us. Runs L were made on commit cc9e2f5, whose detector has
its junction reference and whose squarer's output stage was still a plain
inverter; they were not repeated with the Schmitt stage. The table below sets them beside the model bench
of run D at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 16 16 14 14

   * - Corner
     - RDY, model
     - RDY, transistors
     - Start-up, model
     - Start-up, transistors
     - Difference
     - After RDY, transistors
   * - tt
     - 166.1 us
     - 160.7 us
     - 235.9 us
     - 229.9 us
     - +2.6%
     - 69.2 us
   * - ss_hot
     - 208.4 us
     - 204.2 us
     - 294.0 us
     - 289.9 us
     - +1.4%
     - 85.7 us

On transistors the clock stands 60 to 76 ppm above its final frequency at tt
while XI grows at I_max after RDY, peaks at 131 ppm while the regulator cuts
the current, and enters the band 69.2 us after RDY. At ss_hot it stands
about 50 ppm high, peaks at 82 ppm, and enters the band 85.7 us after RDY,
because the regulation is softer and PC takes longer to settle. At the end
of the runs XI is 255.4 mV at tt and 235.5 mV at ss_hot, PC 0.640 V and
0.491 V, and the core current 41.09 uA and 39.09 uA. The figures below set
each run beside the model.

.. figure:: plots/cisvel_start_compare_tt.png
   :alt: XI amplitude, bank code and clock error against time from EN at tt, model and transistors

   Start-up from 5 nA at tt: model of run D and transistors of run L. The
   transistors' bank code is resolved to steps of 4.

.. figure:: plots/cisvel_start_compare_ss_hot.png
   :alt: XI amplitude, bank code and clock error against time from EN at ss_hot, model and transistors

   Start-up from 5 nA at ss_hot: model of run D and transistors of run L.

5.4 Start from a preset arm
---------------------------

The start bench runs the whole macro on transistors, with the loop logic in
Icarus, from EN at tt with TRIM at 41. The crystal's motional arm is preset to
90% of the motional current that holds the detector's trip at code 0, so
that the loop still needs growth to start stepping. In CI the run ends at
RDY. For clock_settle it goes on for 100 us after RDY, which took 91 minutes
in the CI run of 124538f on this machine, so that run is now made outside CI
(`make startsettle`, long configuration). In run D, made before that split,
the detector tripped at 111.77 mV on XI, the preset was 182.17 uA peak, and
RDY rose 19.18 us after EN with the bank at code 41 (row function_tt). The
run on past RDY keeps CLK, RDY and PC. The figure below
shows the highest and lowest CLK level in each oscillator cycle, and RDY,
from that run.

.. figure:: plots/cisvel_start_tt.png
   :alt: CLK high and low levels per cycle and RDY against time, start bench at tt

   Start-up from a preset arm at tt, run D, transistors with the extracted
   bank.

The clock frequency of each 2 us window is taken from its edges and set
against the final frequency, the mean over the last 10 us, in which PC moved
by 1.76 mV (run D). After RDY the clock stands 63 to 78 ppm above its final
frequency while the core runs at I_max and XI grows, rises to 131 ppm about
50 us after RDY while the regulator cuts the current and PC rises from
0.34 V to 0.64 V (run S), and enters 20 ppm of its final frequency for good
66.72 us after RDY in run D (70.38 us in run S; row clock_settle, against
40 us, missed). Note that the run's
absolute frequency reads about 320 ppm low, because the crystal is
integrated at 100 steps a cycle. Differences over time in one run are nearly
untouched by that.

The loop run starts with the arm preset to the motional current that holds
the detection threshold at the nominal code. It reaches the nominal code in
351.0 oscillator cycles at tt and 374.4 cycles at ss_cold, the slowest corner
(run S), with every clock cycle at its rails.

5.5 Regulated amplitude over the start
--------------------------------------

The regulator's action over a whole start is seen in runs L, whose windows
hold XI's amplitude and the core current (section 5.3). The figure below
gives both against time from EN at tt and ss_hot beside the model of run D.
The core runs at I_max, 216 uA at tt and 186 uA at ss_hot, from EN until XI
is within 15 to 20% of A_reg, some 200 us at tt and 250 us at ss_hot, and
then falls to within 10 uA of its final 40 uA in 35 us at tt and 50 us at
ss_hot. The transistors' first windows show XI's DC step and the core's wake
at EN, not the crystal's amplitude.

.. figure:: plots/cisvel_regulation.png
   :alt: XI amplitude and core current against time from EN, tt and ss_hot, model and transistors

   Regulated amplitude and core current over the start, runs L
   (transistors) and run D (model).

6. Trim
=======

The frequency of each bank code is the resonance of the motional arm with
the impedance that the circuit presents to it once settled (the trim bench,
run S, extracted bank). The core's gm is taken where it has fallen until the
circuit presents exactly -Rm to the arm, by an AC solve of the analog top
with DETEN low and a bench-only transconductance that takes back part of the
core's gm (section 1 of the note on production trim). The figure below gives
each code's frequency as the error from 24.000 MHz at every corner, with the
+-50 ppm window around 24.000 MHz. The ss_cold and ss_hot curves lie within
0.1 ppm of each other.

.. figure:: plots/cisvel_frequency.png
   :alt: frequency error from 24.000 MHz against bank code at four corners

   Frequency at the settled gm against bank code, run T, extracted bank.

The table below gives the figures of the same runs. The range and step are
taken around the code nearest 24.000 MHz.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 16 16 16

   * - Corner
     - Code nearest 24.000 MHz
     - Code 41, from 24.000 MHz
     - Range above
     - Range below
     - Largest step in +-50 ppm
   * - tt
     - 38
     - -13.5 ppm
     - 306.8 ppm
     - 89.1 ppm
     - 5.76 ppm
   * - ss_cold
     - 33
     - -36.0 ppm
     - 285.9 ppm
     - 110.4 ppm
     - 6.33 ppm
   * - ss_hot
     - 33
     - -36.0 ppm
     - 286.0 ppm
     - 110.4 ppm
     - 6.33 ppm
   * - ff_hot
     - 44
     - +11.9 ppm
     - 328.6 ppm
     - 65.3 ppm
     - 5.15 ppm

At the DC operating point the regulator gives I_max and the core runs at its
full small-signal gm, which acts on the frequency through Cp and reads every
code high. The trim bench prints those figures beside the judged ones,
without a row, and the table below gives them (run S).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code nearest 24.000 MHz
     - Range above
     - Largest step in +-50 ppm
     - Shift at the settled code
   * - tt
     - 44
     - 569.9 ppm
     - 6.56 ppm
     - +36.0 ppm
   * - ss_cold
     - 39
     - 547.9 ppm
     - 7.21 ppm
     - +39.2 ppm
   * - ss_hot
     - 37
     - 450.1 ppm
     - 7.12 ppm
     - +23.8 ppm
   * - ff_hot
     - 51
     - 597.8 ppm
     - 5.72 ppm
     - +33.5 ppm

The large signal of the settled swing adds load to XI and XO beyond the AC
solve. The trim rule takes each code's frequency in two parts. The AC solve
finds the frequency at the settled gm, and drive runs at codes 0, 10 and 60
add the load of the core's large signal, which is taken on straight lines in
code between them (section 11). The trimrule bench checks the rule against
settled transients of the analog top at codes 10 and 60, with the arm preset
2% on either side of the settled swing (256.1 mV at tt) and zero growth
interpolated between the two runs over the last 100 of 300 cycles. The table
below gives its figures at tt (row trim_rule, run S, transistors, extracted
bank), as errors from 24.000 MHz.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - Code 10
     - Code 60
     - Span from 10 to 60
   * - AC solve at the settled gm
     - +187.815 ppm
     - -80.797 ppm
     - 268.612 ppm
   * - trim rule, with the added load
     - +179.821 ppm
     - -80.734 ppm
     - 260.555 ppm
   * - settled transient
     - +179.760 ppm
     - -80.791 ppm
     - 260.551 ppm
   * - added load
     - 0.0884 pF
     - -0.0023 pF
     -

The rule reads the span 0.004 ppm over the transients, against 8.06 ppm for
the AC solve alone.

7. Negative resistance
======================

The negative resistance is -Re of the impedance that the circuit presents to
the motional arm, at the arm's resonance, from the AC runs at the DC
operating point, where the regulator gives I_max (run S, extracted bank).
The figure below gives it against the bank code at every corner, with the
specification's limits at code 0 and at the nominal code.

.. figure:: plots/cisvel_rn.png
   :alt: negative resistance against bank code at four corners

   Negative resistance against bank code, run T, extracted bank.

The table below gives the figures at code 0, at the nominal code 41 and at
code 63.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Code 0
     - Code 41
     - Code 63
   * - tt
     - 850.7 ohm
     - 319.0 ohm
     - 209.2 ohm
   * - ss_cold
     - 886.2 ohm
     - 307.1 ohm
     - 197.8 ohm
   * - ss_hot
     - 690.9 ohm
     - 221.6 ohm
     - 141.8 ohm
   * - ff_hot
     - 807.7 ohm
     - 331.5 ohm
     - 222.1 ohm

8. Supply current
=================

The current bench puts the steady supply current at 118.9 uA at tt (row idd,
run S) by interpolation across the steep part of the regulator's curve, not
from a settled run. The model ends at 89.2 uA at tt (run G). The bench's
figure is the sum of the analog top oscillating at the nominal code with DETEN low and of the
loop logic as kit cells idling after RDY, whose clock is gated. The current
bench presets the arm at three amplitudes around A_reg and takes the analog
current at zero envelope growth, interpolated in the growth rate between the
two runs that bracket it, which drew 241.3 and 75.9 uA. The table below
splits the figure and adds the figures of single blocks, all from run S at
tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Current at tt
     - Source
   * - analog top, oscillating at code 41, DETEN low
     - 118.36 uA
     - current bench, transistors, extracted bank
   * - loop logic as kit cells, idle after RDY
     - 0.57 uA
     - current bench, transistors
   * - core at I_max, XI still
     - 216.4 uA
     - wake bench, analog top, extracted bank
   * - core at the regulated point, code 41
     - 41.5 uA
     - alcloop bench, transistors, extracted bank
   * - squarer, 34 mV on XO
     - 21.4 uA
     - sq bench, schematic
   * - squarer, 300 mV on XO
     - 11.7 uA
     - sq bench, schematic
   * - detector while DETEN is high
     - 2.93 uA
     - det bench, schematic
   * - analog top with EN and DETEN low
     - 0.159 uA
     - sleep bench, extracted bank

The figure below shows the model's supply current from EN at every corner.
It starts with the core at I_max and the squarer idling at its switching
point while XO is small. It falls as XO grows, again at RDY, when the
detector is switched off, and most as the regulator cuts the core's current.
At tt the model ends 29.7 uA under the current bench's figure with the
logic: the model takes the regulated core current from its band levels.

.. figure:: plots/cisvel_model_supply.png
   :alt: supply current against time from EN, model, four corners

   Supply current during start-up, run D, model without the loop logic.

With EN low the analog top draws at most 0.450 uA, at ff_hot (row
sleep_current, run S). That figure leaves out the loop logic.

9. Phase noise
==============

Phase noise is an estimate from .noise, because ngspice has no periodic noise
analysis. The noise bench takes three densities at the oscillation frequency
at the nominal code, at the DC operating point (run S, extracted bank). The
first is the noise voltage in series with the motional arm, which the
resonator turns into phase noise near the carrier. The second is the noise on
XO and the third is the squarer's own noise, referred to XO, with the
squarer self-biased at its switching point and loaded by one standard-cell
input. The last two, referred to the swing, form the floor. The carrier is
taken at 172.5 mV on XI, the lowest regulated amplitude that the row
reg_amplitude admits, so the estimate bounds the noise from above. The table
below gives the terms at tt.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term
     - Value
     - Unit
   * - noise in series with the arm
     - 2.747
     - nV/sqrt(Hz)
   * - motional current, peak, at 172.5 mV on XI
     - 515.6
     - uA
   * - noise on XO
     - 2.996
     - nV/sqrt(Hz)
   * - squarer's input noise, referred to XO
     - 13.651
     - nV/sqrt(Hz)
   * - phase noise at 100 kHz offset
     - -141.8
     - dBc/Hz

The squarer's term sets the figure. The estimate leaves out the up-conversion
of low-frequency noise and the folding of the squarer's wideband noise by its
edges, which only a periodic noise analysis would give. The kit's rhigh makes
no thermal noise in .noise, so the core's 275 kohm bias resistor and the
squarer's feedback resistor are silent in these densities.

10. Layout and loop logic
=========================

10.1 Bank
---------

The bank is the drawn block. It is placed as a common-centroid array of 14 by
9 units inside a ring of dummies, with XI and XO units in alternate columns
and the two units of each code point-symmetric about the centre. Each switch
sits under its own unit with its own substrate tap. The cell is 392.0 by
209.3 um. It has no DRC error in the kit's deck and matches its schematic in
LVS, 254 devices and 67 ports (run F, signoff/cisvel_bank.toml, on the same
layout). The figure below shows its metal stack.

.. figure:: plots/cisvel_bank_layout.png
   :alt: metal stack of the bank layout

   Bank layout, from its GDS.

The other analog cells are not drawn yet, and the benches simulate them from
their schematics with the kit's estimated wire loads.

10.2 Loop logic
---------------

The loop logic is checked by a self-checking Icarus testbench and a reset
test, and is placed and routed by the stock OpenROAD flow. The testbench runs
four groups. The first drives the RTL from exact DET sequences and checks the
step schedule at every edge, the clock gating after RDY, and the clearing of
the outputs by EN and PORB. The other three run the RTL around the start-up
model, on the committed tt parameter set, with TRIM at 41, 63 and 0, and
check that code, RDY and DETEN follow DET at every edge and that the loop
clock stops after RDY. In run S it made 166 checks with no failure (row
logic_bench).

The reset test simulates the synthesised netlist of kit cells in six copies,
one for each pairing of a clock that runs, is held low or is held high with a
reset by EN or by PORB. Every copy powers up with its flip-flops unknown, and
after reset none of the 1020 output samples is unknown (row logic_reset,
run S).

The flow maps each clock gate to the kit's integrated gate cell
(sg13g2_lgcp_1, two in the routed netlist) and builds the clock trees with
50 um between buffers. The clock is 41.667 ns with a 5% derate. The table
below gives the routed logic's figures (run S).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Slow corner, 1.08 V, 125 C
     - Fast corner, 1.32 V, -40 C
   * - worst setup slack
     - 24.37 ns
     - 24.74 ns
   * - worst hold slack
     - 0.292 ns
     - 0.123 ns

Detailed routing leaves no DRC or antenna violation (row flow_drc), and no
output exceeds the library's slew, capacitance or fanout limits at either
corner.

11. Production trim
===================

A part is trimmed from one frequency, measured at the nominal code (TRIM 41)
after RDY, when the detector is off and the oscillator has settled. The
procedure ``trim::code`` in trim/cisvel_trim.tcl reads the committed trim
table and returns TRIM. The table holds the settled frequency of every code
at tt with the crystal's nominal values. It is made by ``make trim-table``
from the analog top with the extracted bank, with 64 codes of AC runs and
drive runs at three codes, and must be made again whenever the bank, the core
or the regulator changes. The committed table puts code 38 at -2.2 ppm and
code 41 at -15.1 ppm from 24.000 MHz.

Each code's frequency in the table is the arm's resonance with the load of
the AC solve at the settled gm plus the load that the core's large signal
adds. The added load is measured at codes 0, 10 and 60 and taken on straight
lines in code between them. Each drive run simulates the analog top at a
static code with the arm replaced by a cosine current from XO into XI at the
AC solve's frequency, for 300 cycles at 100 steps a cycle, and the impedance
that the arm sees is the ratio of the fundamentals over the last 100 cycles.
The first two drives are sized for 220 and 290 mV on XI, around the
regulated swing. The regulator makes -Re(Z) steep near the settled drive, so the bracket
on Rm is halved until it spans 3%, in up to four rounds. Its reactance gives
the large-signal load (section 1 of the note on trim rule attempts). The
table carries the anchors as large_code_N and large_f_N.

The procedure turns each code's frequency into a load through
f = fs sqrt(1 + Cm/Ceff). The board's share of Ceff (3.5 pF) is fixed, and the
on-chip share is taken to scale by one factor with the MIM corner, which is
set at the middle of the range that keeps the crystal within +-30 ppm. The
procedure then predicts every code's frequency from the one measurement and
returns the code nearest 24.000 MHz. A target beyond either end of the
predicted range by more than half an end step is an error.

The trimproc bench checks the procedure (rows trim_proc and
trim_proc_corners). Each run finds its own per-code frequencies by the AC
solve with the table's added load, which is taken at tt, trims from the
nominal code alone and prints the chosen code's error less the best code's.
At each corner it trims crystals at -30, 0 and +30 ppm, and at tt it trims
10 mismatch samples, each with a crystal offset drawn from its seed. The
table below gives the codes chosen at the corners (run S, extracted bank).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Crystal at -30 ppm
     - Crystal at 0 ppm
     - Crystal at +30 ppm
     - Worst excess
   * - tt
     - 31
     - 37
     - 45
     - 0 ppm
   * - ss_cold
     - 27
     - 33
     - 39
     - 0 ppm
   * - ss_hot
     - 27
     - 33
     - 39
     - 0 ppm
   * - ff_hot
     - 36
     - 43
     - 51
     - 0 ppm

Every code chosen is the best code. The 10 samples at tt, with crystal
offsets from -21.8 to +25.7 ppm, chose codes 33 to 44, each the best one, so
trim_proc is 0 ppm.

12. Open items
==============

The sign-off's pending list holds the items below.

* The clock enters 20 ppm of its final frequency 66.72 us after RDY at tt
  (run D), against the 40 us of clock_settle (section 5.4). Three recorded attempts
  leave the growth from the trip to A_reg at I_max as the cause.
* The model reads start-up at 294.0 us at ss_hot (run D), against the 250 us
  of model_startup, and the transistors of runs L agree at 289.9 us (section 4 of the note on the start-up model with the
  regulator). At ss_hot the regulation is soft, and the clock stays more than
  20 ppm high at I_max until XI has nearly reached A_reg. The design was not
  changed.
* The model reads start-up energy at 75.55 nJ at tt (run D), against the 60 nJ of
  model_energy, because the core draws I_max from EN until XI nears A_reg.
  The locked energy row (100 nJ) holds, and the design was not changed.
* The sleep current leaves out the loop logic. As kit cells on VDD the logic
  alone leaks 0.044 uA at tt, 0.034 uA at ss_hot and 2.28 uA at ff_hot
  (operating point and a run from a supply ramp, scratch bench, schematic),
  which is over the 1 uA of sleep_current at ff_hot. At ss_cold neither run
  finished in 15 minutes. No choice of single-threshold cells reaches 1 uA
  there, and a switched rail with its own reset and isolation is not built,
  so the sleep bench leaves the logic out.
* No planted circuit fault moves a figure of the model yet. With
  bias_mirror_ratio applied the model bench read start-up at 362.9 us at tt,
  467.6 us at ss_hot and 440.5 us at ff_hot, under the 500 us of startup, and
  its ss_cold run stopped on an ngspice error. A squarer whose first inverter
  is drawn at 0.13 um instead of 1 um raised the energy at tt only to
  77.99 nJ, under 100 nJ (scratch runs of the model bench with each patch).

A limit of the benches, not on the pending list because no row fails under
it: the trip deck that the loop, start and model benches share starts its
arm current at full amplitude, which steps XI's DC by about 80 mV at tt. The
step reaches the detector through its coupling capacitor, so macro_trip and
macro_trip_mc read XI's amplitude in the first cycles (106.6 to 113.7 mV over
the corners, loop bench) rather than the detector's threshold, and the model
takes its detection level from the same deck. With a drive that grows over
12 us, a scratch copy of the deck trips at 119.1 to 128.3 mV, 2 to 4 mV over
the det bench (scratch runs at the four corners, schematic with the extracted
bank); both lie inside the 102 to 138 mV of the rows. The shared deck's drive
was not changed, because every preset of those benches is taken from it
(note on the detector's offset reference). The deck now ends its run at
DET's first rise (note on CI past its time limit).

The detector item of the earlier list is closed. The detector tripped at
94.4 mV at slow transistors, -40 C and 1.08 V with fast passives (crossing
run of the det bench, schematic), under the 102 mV of det_trip, because its
offset was a bias current times rhigh and rppd. The offset is now a
thirteenth of a junction voltage, taken between two taps of a string of like
rhigh units. At eight crossings of slow transistors with fast passives and
fast transistors with slow passives the det bench trips at 116.9 to
127.7 mV (crossing run of the det bench with the junction reference,
schematic; note on the crossings of transistors and passives).
