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

The block diagram is shown below.

::

                 +--------------- crystal ---------------+
                 |                                       |
                 +---------------- core -----------------+
                 |   NMOS gm, PMOS source, Rb XO to XI   |
   XI o----------+                                       +----------o XO
                 |                                       |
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

  IBIAS --> bias --> PB to the core, NB to the detector

The table below lists the blocks.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Contents
   * - cisvel_bias
     - NMOS diode on IBIAS, 1:1 mirror into a PMOS diode, 200 kohm and 2 pF on PB
   * - cisvel_core
     - 40/0.3 um NMOS at 100 uA, 40/2 um PMOS current source, 275 kohm rhigh from XO to XI
   * - cisvel_bank
     - 63 units of 0.222 pF per node, each with a 4 um NMOS switch, and 2.9 pF of fixed MIM per node, drawn
   * - cisvel_det
     - XI coupled by a 151 fF MIM onto the detector's own bias, source-follower peak detector against a replica, PMOS-pair comparator
   * - cisvel_sq
     - MIM-coupled inverter self-biased through rhigh, then two inverters
   * - cisvel_por
     - power-on reset gated with EN into the loop's reset
   * - loop logic
     - SystemVerilog, run in ngspice through d_cosim with a standard cell's edges and output resistance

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
     - static trim code, 41 gives 24.000 MHz at typical
   * - CLK
     - output
     - rail-to-rail 24 MHz clock into one standard-cell input
   * - RDY
     - output
     - asserted once the bank holds TRIM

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

The figures come from the runs in the table below. Every bench that holds
the analog top simulates the drawn bank from its capacitance-only extraction
and the other cells from their schematics. The det, sq and por benches
simulate their own block alone, from its schematic. The model rows run the
real-number start-up model on parameters that the model bench takes from
those simulations at the same corner. Runs L and R were made outside CI.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - F
     - ``bash .ci/run`` on a clean clone of commit a444623 with an empty
       HOME: ``signoff run`` on signoff/cisvel.toml (every row at its corners
       and samples, and the three planted faults) and on signoff/cisvel_bank.toml
       (DRC, LVS, extraction, the bank rows and the layout fault). Both ended
       SIGNOFF PASS.
   * - L
     - ``signoff sim long/cisvel_long.toml startlong --corner tt --samples 0
       --out build/long/startlong_tt``, the whole macro on transistors from
       5 nA of motional current (section 5.3)
   * - R
     - ``signoff sim long/cisvel_long.toml settle --corner CORNER --samples 0
       --out build/long/settle_CORNER`` at tt and ss_hot, the analog top on
       transistors after RDY for 400 us (section 5.5)

The specification's rows are given below. Typical is tt without mismatch.
The worst figure is over the row's corners and samples.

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
     - 584.0 ohm
     - 474.4 ohm
     - ss_hot
     - F, extracted bank
   * - rn_nom
     - at least 60 ohm
     - 189.7 ohm
     - 139.2 ohm
     - ss_hot
     - F, extracted bank
   * - startup
     - at most 500 us
     - 384.8 us
     - 392.6 us
     - ss_hot
     - F, model
   * - energy
     - at most 100 nJ
     - 62.61 nJ
     - 62.61 nJ
     - tt
     - F, model
   * - tau_agree
     - at most 15%
     - 0.38%
     - 0.41%
     - ss_cold
     - F, model against transistors, extracted bank
   * - idd
     - at most 230 uA
     - 123.7 uA
     - 123.7 uA
     - tt
     - F, transistors, extracted bank
   * - trim_plus
     - at least 50 ppm
     - 418.4 ppm
     - 415.7 ppm
     - tt, sample 16 of 20
     - F, extracted bank
   * - trim_minus
     - at least 50 ppm
     - 82.2 ppm
     - 82.0 ppm
     - tt, sample 16 of 20
     - F, extracted bank
   * - trim_step
     - at most 7 ppm
     - 6.12 ppm
     - 6.18 ppm
     - tt, sample 14 of 20
     - F, extracted bank
   * - trim_monotonic
     - 0 reversals
     - 0
     - 0
     - tt, 20 samples
     - F, extracted bank
   * - trim_proc
     - at most 1 ppm
     - 0 ppm
     - 0 ppm
     - tt, 10 samples
     - F, extracted bank
   * - loop_cycles
     - at most 450
     - 342.0 cycles
     - 358.5 cycles
     - ss_cold
     - F, transistors, extracted bank
   * - loop_rails
     - at most 10% of VDD
     - 0%
     - 0%
     - every corner
     - F, transistors, extracted bank
   * - loop_cycles_mc
     - at most 450
     - 342.0 cycles
     - 349.2 cycles
     - tt, sample 6 of 8
     - F, transistors, extracted bank
   * - loop_rails_mc
     - at most 10% of VDD
     - 0%
     - 0%
     - tt, 8 samples
     - F, transistors, extracted bank
   * - function_tt
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - F, transistors, extracted bank
   * - core_pm
     - at least 45 deg
     - 88.2 deg
     - 88.2 deg
     - tt
     - F, extracted bank
   * - squarer_pm
     - at least 45 deg
     - 68.2 deg
     - 63.1 deg
     - ss_hot
     - F, extracted bank
   * - core_wake
     - at most 20 us
     - 2.01 us
     - 3.24 us
     - ss_cold
     - F, extracted bank
   * - squarer_wake
     - at most 20 us
     - 1.31 us
     - 2.32 us
     - ss_cold
     - F, extracted bank
   * - logic_bench
     - 0 failed checks
     - 0 of 166
     - 0 of 166
     - no corner
     - F, RTL around the model, Icarus
   * - logic_reset
     - 0 unknown outputs
     - 0
     - 0
     - no corner
     - F, kit-cell netlist, Icarus
   * - flow_drc
     - 0 violations
     -
     - 0
     - routed once
     - F, routed loop logic
   * - flow_setup
     - at least 0 ns
     -
     - 24.37 ns
     - slow library corner
     - F, routed loop logic
   * - flow_hold
     - at least 0 ns
     -
     - 0.123 ns
     - fast library corner
     - F, routed loop logic
   * - phase_noise (stretch)
     - at most -135 dBc/Hz
     - -146.8 dBc/Hz
     - -146.8 dBc/Hz
     - tt
     - F, estimate from .noise, extracted bank

The project adds the rows below to the specification's.

.. list-table::
   :header-rows: 1
   :widths: 19 15 12 18 12 24

   * - Row
     - Limit
     - Typical
     - Worst
     - Worst at
     - Source
   * - det_trip
     - 102 to 138 mV
     - 116.4 mV
     - 111.8 and 127.9 mV
     - ff_hot, ss_hot
     - F, schematic
   * - macro_trip
     - 102 to 138 mV
     - 122.0 mV
     - 105.2 and 131.0 mV
     - ff_hot, ss_hot
     - F, transistors, extracted bank
   * - macro_trip_mc
     - 102 to 138 mV
     - 122.0 mV
     - 104.9 and 123.7 mV
     - tt, samples 6 and 2 of 8
     - F, transistors, extracted bank
   * - squarer_swing
     - at most 10% of VDD
     - 0%
     - 0%
     - every corner
     - F, schematic
   * - steady_amplitude
     - at least 197 mV
     - 335.0 mV
     - 303.2 mV
     - ss_cold
     - F, transistors, extracted bank
   * - trim_minus_corners
     - at least 50 ppm
     - 82.2 ppm
     - 62.0 ppm
     - ff_hot
     - F, extracted bank
   * - trim_step_corners
     - at most 7 ppm
     - 6.12 ppm
     - 6.92 ppm
     - ss_cold
     - F, extracted bank
   * - trim_proc_corners
     - at most 1 ppm
     - 0 ppm
     - 0 ppm
     - every corner
     - F, extracted bank
   * - trim_rule
     - at most 2 ppm
     - 0.113 ppm
     - 0.113 ppm
     - tt
     - F, transistors, extracted bank
   * - kick_plate
     - at least -0.6 V
     - -0.428 V
     - -0.512 V
     - ss_cold
     - F, transistors, extracted bank
   * - kick_junction
     - at most 10 nA
     - 0.004 nA
     - 0.82 nA
     - ss_hot
     - F, transistors, extracted bank
   * - restart_code
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - F, transistors, extracted bank
   * - restart_error
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - F, transistors, extracted bank
   * - sleep_current
     - at most 1 uA
     - 0.156 uA
     - 0.346 uA
     - ff_hot
     - F, analog top, extracted bank
   * - por_trip
     - 0.8 to 1.0 V
     - 0.897 V
     - 0.880 and 0.908 V
     - ff_hot, ss_hot
     - F, schematic
   * - por_hold
     - at most 1.05 V
     - 0.763 V
     - 0.787 V
     - ss_cold
     - F, schematic
   * - por_static
     - at most 1 uA
     - 0.154 uA
     - 0.275 uA
     - ff_hot
     - F, schematic
   * - model_fold
     - -5 to +5%
     - +0.13%
     - +1.01%
     - ff_hot
     - F, model against transistors, extracted bank
   * - bank_step
     - 185 to 238.5 fF
     -
     - 194.0 and 237.9 fF
     - ff_hot, ss_hot
     - F, extracted layout
   * - bank_off
     - at most 10 fF
     -
     - 7.19 fF
     - ss_hot
     - F, extracted layout

The flow rows have no typical figure, because the flow runs once and reports
the logic library's slow corner (1.08 V, 125 C) and fast corner (1.32 V,
-40 C). The bank rows have none because the run reports only their range.
The kick rows do not run at ff_hot, where the clamp is shallowest.

The sign-off plants the faults in the table below, each as a patch, and
requires the named row or check to fail with it. Run F caught all four.

.. list-table::
   :header-rows: 1
   :widths: 20 36 18 26

   * - Fault
     - Change
     - Caught by
     - Figure with the fault
   * - det_offset_short
     - detector reference rppd drawn a tenth of its length
     - det_trip
     - 84.9 to 101.9 mV, every corner outside (run F)
   * - logic_prescaler
     - prescaler reloads 1 after a slot, so the loop steps every 7 cycles
     - logic_bench
     - 35 failed checks (run F)
   * - bias_mirror_ratio
     - bias PMOS diode drawn 10 um wide, so the core runs at 40% of its
       current
     - startup
     - 468.1 to 648.2 us, ss_hot and ff_hot outside (run F)
   * - layout_plate_open
     - bank via stack stops one level short, so no Via4 is drawn
     - LVS of the bank
     - port VSS lacks two bottom plates (run F)

5. Start-up
===========

5.1 Start-up model
------------------

The start-up from EN is judged on a real-number model of the macro, written
in SystemVerilog and run in Icarus. The motional current envelope Im starts
at 5 nA and grows as

::

   d Im/dt = Im (|RN(code, V1)| - Rm) / (2 Lm)

where V1 is the XI amplitude, Im times the gain of the circuit from the arm
to XI, and Lm and Rm are the crystal's (section 3). Growth is held at zero
until the core's bias has woken. For every code the model bench gives RN,
the gain, the frequency and the XO to XI swing ratio at small signal and at
the detector's trip amplitude. These come from AC runs of the analog top in
which the core's compression, taken from a sine-driven run of the core, is
folded in. Below the trip amplitude a figure moves from one value to the
other in the square of the amplitude, and above it every other code follows
the nominal code's curve in proportion. The nominal code also has a curve of
the same figures against amplitude, 11 points from zero to past its settled
amplitude.

The fold reads the settled frequency high, because near the settled amplitude
the core's current gains a reactive part that it cannot carry. The nominal
code's frequency is therefore moved to agree with three transients of the
analog top at that code, at a third and at two thirds of the way from the trip
amplitude to the settled amplitude and at the settled amplitude (section 3 of
the note on the settled frequency in the start-up model). The correction is
zero at the trip amplitude, where the fold holds within about 1 ppm, runs on
straight lines between the three points and is held beyond the last. The
table below gives the corrections (third_correction_ppm,
twothirds_correction_ppm and settled_correction_ppm, run F,
model).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - A third of the way
     - Two thirds of the way
     - Settled amplitude
   * - tt
     - +1.1 ppm
     - -7.4 ppm
     - -22.9 ppm
   * - ss_cold
     - +0.7 ppm
     - -3.4 ppm
     - -18.7 ppm
   * - ss_hot
     - +0.8 ppm
     - -2.6 ppm
     - -12.5 ppm
   * - ff_hot
     - +0.1 ppm
     - -12.0 ppm
     - -25.0 ppm

The pull grows faster than the amplitude, so the correction bends down
towards the settled point. Between the three points the shape is still a
straight line.

DET is asserted while DETEN is high and V1 is at or above the trip amplitude
of the macro's own detector at that corner. The squarer clocks once XO
reaches 10 mV. Its delay falls as XO grows, so the clock runs off the
crystal's frequency while the envelope moves. The loop RTL, the same source
that is synthesised, runs on that clock at f(code) and drives the bank
thermometer. The supply current is the sum of the analog branches at rest,
the squarer's current against XO's amplitude and the detector while DETEN is
high. The loop logic is left out of it, because as kit cells it is too slow
to simulate in the bench. It draws about 0.6 uA after RDY, and even 10 uA
during the ramp would add under 0.6 nJ.

Start-up is the time from EN to the last 0.1 us sample outside 20 ppm of the
final frequency, with the bank at TRIM and the envelope settled. The energy
is VDD times the charge drawn from EN to that instant. The table below gives
the model's figures at each corner with TRIM at 41 (run F,
model).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Trip amplitude
     - DET
     - RDY
     - startup
     - energy
     - Settled XI amplitude
   * - tt
     - 122.0 mV
     - 223.4 us
     - 256.8 us
     - 384.8 us
     - 62.61 nJ
     - 353.5 mV
   * - ss_cold
     - 125.3 mV
     - 206.6 us
     - 245.6 us
     - 308.3 us
     - 38.51 nJ
     - 387.1 mV
   * - ss_hot
     - 131.0 mV
     - 279.6 us
     - 326.6 us
     - 392.6 us
     - 50.68 nJ
     - 353.3 mV
   * - ff_hot
     - 105.2 mV
     - 237.0 us
     - 264.9 us
     - 383.3 us
     - 82.67 nJ
     - 307.7 mV

The energy is specified at tt only. The figure below shows the XI amplitude
on a log scale and the bank code against time at every corner.

.. figure:: plots/cisvel_model_start.png
   :alt: XI amplitude on a log scale and bank code against time from EN, model, four corners

   Start-up envelope and bank code, run F, model.

The envelope grows exponentially at code 0 until DET, and RDY follows DET
by 33.4 us at tt and 47.0 us at ss_hot. The clock comes within 20 ppm of its
final frequency for good 128.0 us after RDY at tt and 66.0 us after RDY at
ss_hot, as the figure below shows.

.. figure:: plots/cisvel_model_settle.png
   :alt: clock frequency error from the final frequency against time from RDY, model, tt and ss_hot

   Clock frequency after RDY against the final frequency, with the 20 ppm
   band, run F, model.

The steps in these curves fall where XO crosses a point of the squarer's
delay table, at which the slope of the delay against amplitude changes. At ss_hot the clock enters the band at such a step, and at tt
between two of them.

5.2 Agreement with transistors
------------------------------

The agree bench runs the analog top on transistors at code 0 for 400 cycles
from about 5.2 mV on XI and fits the envelope's time constant over 389 of
them. The model's time constant at the same corner is
``2 Lm / (|RN| - Rm)``. The table below compares them (row tau_agree,
run F).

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
     - 20.536 us
     - 20.614 us
     - 0.38%
     - 584.0 ohm
     - 581.9 ohm
   * - ss_cold
     - 18.670 us
     - 18.746 us
     - 0.41%
     - 640.4 ohm
     - 637.9 ohm
   * - ss_hot
     - 25.489 us
     - 25.555 us
     - 0.26%
     - 474.4 ohm
     - 473.2 ohm
   * - ff_hot
     - 22.288 us
     - 22.363 us
     - 0.34%
     - 539.7 ohm
     - 537.9 ohm

The model bench checks the folded compression against transients of the
analog top at code 0 and the nominal code at the trip amplitude, and at the
nominal code at its settled amplitude, which also set the corrections of
section 5.1. The table below gives the errors of RN (run F). The nominal code at the trip is the row model_fold.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Code 0 at the trip
     - Code 41 at the trip
     - Code 41 settled
   * - tt
     - +3.6%
     - +0.13%
     - -1.2 ohm
   * - ss_cold
     - +3.4%
     - -0.16%
     - -0.1 ohm
   * - ss_hot
     - +2.9%
     - +0.11%
     - +1.3 ohm
   * - ff_hot
     - +9.7%
     - +1.01%
     - -2.4 ohm

At code 0 the fold reads RN 3 to 10% high at the trip amplitude, so the
model reaches DET slightly early. The small-signal growth, which sets most of
the time to DET, is the one that tau_agree confirms.

5.3 Whole start on transistors
------------------------------

Run L starts the whole macro on transistors, with the loop logic through
d_cosim, from EN with 5 nA in the motional arm and TRIM at 41. It is too long
for CI.

The run records the XI amplitude, rounded to 10 uV, and the bank code once a
microsecond. Only every fourth bank line is saved, so the code is resolved to
steps of 4. In run L RDY rose 245.9 us after EN, 10.9 us before the model's
256.8 us. The figure below sets the run beside the model at tt. The two
envelopes grow at the same rate, and the transistors are about 7 us ahead
already at 1 mV (114.4 against 122.0 us), so the difference arises in the
first microseconds after EN, while XI settles to its bias point. At 448 us
the XI amplitude is 308.9 mV on transistors and 303.8 mV in the model (run F). The
record holds no frequency, so run L gives no start-up time by the 20 ppm
criterion.

.. figure:: plots/cisvel_start_compare_tt.png
   :alt: XI amplitude on a log scale and bank code against time from EN at tt, model and transistors

   Start-up from 5 nA at tt, run F (model) and run L (transistors with the
   extracted bank).

5.4 Start from a preset arm
---------------------------

The start bench runs the whole macro on transistors, with the loop logic in
Icarus, from EN at tt with TRIM at 41. The crystal's motional arm is preset to
90% of the motional current that holds the detector's trip at code 0, so
that the loop still needs growth to start stepping, and the run ends when RDY
rises. In run F the detector tripped at 121.96 mV on XI, the preset was
184.89 uA peak, and RDY rose 33.06 us after EN with the bank at code 41 (row
function_tt). The bench keeps CLK and RDY only. The figure below shows the
highest and lowest CLK level in each oscillator cycle, and RDY, from that run.

.. figure:: plots/cisvel_start_tt.png
   :alt: CLK high and low levels per cycle and RDY against time, start bench at tt

   Start-up from a preset arm at tt, run F, transistors with the extracted
   bank.

The loop run starts with the arm preset to the motional current that holds
the detection threshold at the nominal code. It reaches the nominal code in
342.0 oscillator cycles at tt and 358.5 cycles at ss_cold, the slowest corner
(run F), with every clock cycle at its rails.

5.5 Settling after RDY on transistors
-------------------------------------

The start bench stops at RDY, so runs R hold the analog top at the nominal
code with DETEN low, from the motional current that holds the trip amplitude
there, for 400 us. The clock frequency of each 10 us window is the
least-squares slope of its rising edges. The figure below sets each window
against the last one (385 us after the preset) beside the model after RDY,
taken against its own frequency 385 us after RDY. The first window of each
run, which holds the step of the preset, is left out.

.. figure:: plots/cisvel_settle_compare.png
   :alt: clock frequency error against the frequency 385 us on, against time after RDY or the preset, model and transistors at tt and ss_hot

   Clock frequency after RDY, run F (model) and runs R (transistors with the
   extracted bank), with the 20 ppm line.

Measured in this way, the clock is within 20 ppm from 150 us on at tt and
from 60 us on at ss_hot on transistors, against 115.7 us and 65.9 us in the
model. Up to about 300 mV the two envelopes stay within 6 mV of each other at
equal times after RDY (section 3 of the note on clock settling after RDY).
Added to RDY in run L, the tt figure puts start-up at about 396 us. The
envelope had not quite settled at 385 us, and a continuation of the last
windows puts the final frequency about 6 ppm lower at tt, which would give
about 436 us (13% under 500 us). The design was not changed, and the margin
stays an open item (section 12).

6. Trim
=======

The frequency of each bank code is the resonance of the motional arm with
the impedance that the circuit presents to it, from an AC run of the analog
top at each code (the trim bench). The figure below gives it as the error
from 24.000 MHz at every corner, with the +-50 ppm window around 24.000 MHz.

.. figure:: plots/cisvel_frequency.png
   :alt: frequency error from 24.000 MHz against bank code at four corners

   Frequency against bank code, run F, extracted bank.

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
     - 41
     - -2.0 ppm
     - 418.4 ppm
     - 82.2 ppm
     - 6.12 ppm
   * - ss_cold
     - 36
     - -24.7 ppm
     - 407.6 ppm
     - 104.8 ppm
     - 6.92 ppm
   * - ss_hot
     - 35
     - -29.1 ppm
     - 359.7 ppm
     - 106.4 ppm
     - 6.69 ppm
   * - ff_hot
     - 46
     - +24.6 ppm
     - 431.6 ppm
     - 62.0 ppm
     - 5.59 ppm

These are small-signal frequencies, taken at the core's full gm. The
oscillator settles where the core's gm has fallen until the circuit presents
exactly -Rm to the arm, and where the core's large signal adds load to XI and
XO, so its frequency differs from these. The trim rule takes each code's
frequency at that point in two parts. An AC solve of the analog top finds the
frequency at the settled gm, and drive runs at codes 0, 10 and 60 add the load
of the core's large signal, which is taken on straight lines in code between
them (section 11). The trimrule bench checks the rule against settled
transients of the analog top at codes 10 and 60, with the arm preset and
zero growth over the last 100 of 300 cycles. The table below gives its
figures at tt (row trim_rule, run F, transistors, extracted bank), as errors
from 24.000 MHz.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - Code 10
     - Code 60
     - Span from 10 to 60
   * - AC solve at the settled gm
     - +188.142 ppm
     - -80.790 ppm
     - 268.932 ppm
   * - trim rule, with the added load
     - +132.649 ppm
     - -84.886 ppm
     - 217.535 ppm
   * - settled transient
     - +132.352 ppm
     - -85.296 ppm
     - 217.648 ppm
   * - added load
     - 0.668 pF
     - 0.153 pF
     -

The rule reads the span 0.113 ppm short of the transients, against 51.3 ppm
for the AC solve alone.

7. Negative resistance
======================

The negative resistance is -Re of the impedance that the circuit presents to
the motional arm, at the arm's resonance, from the same AC runs. The figure
below gives it against the bank code at every corner, with the specification's
limits at code 0 and at the nominal code.

.. figure:: plots/cisvel_rn.png
   :alt: negative resistance against bank code at four corners

   Negative resistance against bank code, run F, extracted bank.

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
     - 584.0 ohm
     - 189.7 ohm
     - 123.0 ohm
   * - ss_cold
     - 640.4 ohm
     - 195.4 ohm
     - 124.6 ohm
   * - ss_hot
     - 474.4 ohm
     - 139.2 ohm
     - 88.2 ohm
   * - ff_hot
     - 539.7 ohm
     - 189.4 ohm
     - 125.2 ohm

8. Supply current
=================

The steady supply current is 123.7 uA at tt (row idd, run F). It is the sum
of the analog top oscillating at the nominal code with DETEN low and of the
loop logic as kit cells idling after RDY, whose clock is gated. The table
below splits it and adds the figures of single blocks, all from run F at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Current at tt
     - Source
   * - analog top, oscillating at code 41, DETEN low
     - 123.15 uA
     - current bench, extracted bank
   * - loop logic as kit cells, idle after RDY
     - 0.57 uA
     - current bench, transistors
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
     - 0.156 uA
     - sleep bench, extracted bank

The figure below shows the model's supply current from EN at every corner.
It starts high because the squarer idles at its switching point while XO is
small, and it falls as XO grows and again at RDY, when the detector is
switched off. At ff_hot the model bench's squarer draws 129 uA with no
signal on XO, which makes that corner's start-up energy the largest
(82.67 nJ). At tt the model ends at 124.2 uA, against 123.7 uA for the
transistors with the logic.

.. figure:: plots/cisvel_model_supply.png
   :alt: supply current against time from EN, model, four corners

   Supply current during start-up, run F, model without
   the loop logic.

With EN low the analog top draws at most 0.346 uA, at ff_hot (row
sleep_current, run F). That figure leaves out the loop logic.

9. Phase noise
==============

Phase noise is an estimate from .noise, because ngspice has no periodic noise
analysis. The noise bench takes three densities at the oscillation frequency
at the nominal code. The first is the noise voltage in series with the
motional arm, which the resonator turns into phase noise near the carrier.
The second is the noise on XO and the third is the squarer's own noise,
referred to XO, with the squarer self-biased at its switching point and
loaded by one standard-cell input. The last two, referred to the steady
swing, form the floor.
The steady amplitude is taken as XO's DC less 50 mV. The table below gives
the terms of run F at tt.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term
     - Value
     - Unit
   * - noise in series with the arm
     - 2.084
     - nV/sqrt(Hz)
   * - motional current, peak
     - 900.9
     - uA
   * - noise on XO
     - 2.270
     - nV/sqrt(Hz)
   * - squarer's input noise, referred to XO
     - 13.651
     - nV/sqrt(Hz)
   * - phase noise at 100 kHz offset
     - -146.8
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
LVS, 254 devices and 67 ports (run F, signoff/cisvel_bank.toml). The figure
below shows its metal stack.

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
clock stops after RDY. In run F it made 166 checks with no failure, and RDY
rose 256.78 us after EN in the ramp to 41 (row logic_bench).

The reset test simulates the synthesised netlist of kit cells in six copies,
one for each pairing of a clock that runs, is held low or is held high with a
reset by EN or by PORB. Every copy powers up with its flip-flops unknown
(390 unknown bits in all), and after reset none of the 1020 output samples
is unknown (row logic_reset).

The flow maps each clock gate to the kit's integrated gate cell
(sg13g2_lgcp_1, two in the routed netlist) and builds the clock trees with
50 um between buffers. The clock is 41.667 ns with a 5% derate. The table
below gives the routed logic's figures (run F).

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
from the extracted bank, with 64 codes of AC runs and six drive runs, and
must be made again whenever the bank changes.

Each code's frequency in the table is the arm's resonance with the load of
the AC solve at the settled gm plus the load that the core's large signal
adds. The AC solve runs the analog top with DETEN low and a bench-only
transconductance that takes back part of the core's gm, and finds the
frequency at which the circuit presents exactly -Rm to the arm (section 1 of
the note on production trim). The added load is measured at codes 0, 10 and
60 and taken on straight lines in code between them. Each drive run
simulates the analog top at a static code with the arm replaced by a cosine
current from XO into XI at the AC solve's frequency, for 300 cycles at 100
steps a cycle. The impedance that the arm sees is the ratio of the
fundamentals over the last 100 cycles, and the drive at which -Re(Z) equals
Rm is found between 1.1 and 1.3 mA, with up to three secant steps more. Its
reactance gives the large-signal load (section 1 of the note on trim rule
attempts). A straight line from code 10 to code 60 alone would put code 0
about 7 ppm off, which is why code 0 is an anchor. The table carries the
anchors as large_code_N and large_f_N.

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
table below gives the codes chosen at the corners (run F, extracted bank).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Crystal at -30 ppm
     - Crystal at 0 ppm
     - Crystal at +30 ppm
     - Worst excess
   * - tt
     - 27
     - 34
     - 42
     - 0 ppm
   * - ss_cold
     - 23
     - 29
     - 36
     - 0 ppm
   * - ss_hot
     - 23
     - 29
     - 36
     - 0 ppm
   * - ff_hot
     - 33
     - 40
     - 49
     - 0 ppm

Every code chosen is the best code. The 10 samples at tt, with crystal
offsets from -21.8 to +25.7 ppm, chose codes 29 to 41, each the best one, so
trim_proc is 0 ppm.

12. Open items
==============

The sign-off's pending list holds the items below.

* The sleep current leaves out the loop logic. As kit cells on VDD the logic
  alone leaks 0.044 uA at tt, 0.034 uA at ss_hot and 2.28 uA at ff_hot
  (operating point and a run from a supply ramp, scratch bench, schematic),
  which is over the 1 uA of sleep_current at ff_hot. At ss_cold neither run
  finished in 15 minutes. No choice of single-threshold cells reaches 1 uA
  there, and a switched rail with its own reset and isolation is not built,
  so the sleep bench leaves the logic out.
* The detector tripped at 94.4 mV at slow transistors, -40 C and 1.08 V with
  fast passives (crossing run of the det bench, schematic), under the 102 mV
  of det_trip, because its offset was a bias current times rhigh and rppd.
  The offset is now a thirteenth of a junction voltage, taken between two
  taps of a string of like rhigh units. At eight crossings of slow
  transistors with fast passives and fast transistors with slow passives the
  det bench trips at 116.9 to 127.7 mV (crossing run of the det bench,
  schematic). The item stays on the list until a CI run confirms it.
* The start-up margin is open. By the model the worst start-up is 392.6 us at
  ss_hot, 21.5% under 500 us. The long transistor runs outside CI put tt at
  396 us against the frequency 385 us after RDY, and at about 436 us (13%
  under) if the final frequency lies where a continuation of the last windows
  puts it (section 5.5). The design was not changed.
