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
those simulations at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - S
     - ``make signoff`` on commit 8668c59. Its first configuration,
       ``signoff run signoff/cisvel.toml``, ran every row at its corners and
       samples and the three planted faults, and ended SIGNOFF FAIL because
       trim_proc and trim_proc_corners gave no value (section 11). Make
       stopped there, so signoff/cisvel_bank.toml was not run. The shared
       bench script, the trim procedure and the trim_rule and trimproc
       benches were changed in the working tree while run S ran, so benches
       that started later may not match commit 8668c59. The trim rows are the
       ones known to be affected.
   * - CI
     - ``bash .ci/run`` on a clean clone of commit 86b8cee, whose
       ``signoff run signoff/cisvel_bank.toml`` gave SIGNOFF PASS. The bank
       rows, the bank's DRC and LVS and the layout fault come from it.
   * - L
     - ``signoff sim long/cisvel_long.toml startlong --corner tt --samples 0
       --out build/long/startlong_tt``, the whole macro on transistors from
       5 nA of motional current, run outside CI (section 5)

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
     - S, extracted bank
   * - rn_nom
     - at least 60 ohm
     - 189.7 ohm
     - 139.2 ohm
     - ss_hot
     - S, extracted bank
   * - startup
     - at most 500 us
     - 310.8 us
     - 392.6 us
     - ss_hot
     - S, model
   * - energy
     - at most 100 nJ
     - 51.37 nJ
     - 51.37 nJ
     - tt
     - S, model
   * - tau_agree
     - at most 15%
     - 0.38%
     - 0.41%
     - ss_cold
     - S, model against transistors, extracted bank
   * - idd
     - at most 230 uA
     - 123.7 uA
     - 123.7 uA
     - tt
     - S, transistors, extracted bank
   * - trim_plus
     - at least 50 ppm
     - 418.4 ppm
     - 415.7 ppm
     - tt, sample 16 of 20
     - S, extracted bank
   * - trim_minus
     - at least 50 ppm
     - 82.2 ppm
     - 82.0 ppm
     - tt, sample 16 of 20
     - S, extracted bank
   * - trim_step
     - at most 7 ppm
     - 6.12 ppm
     - 6.18 ppm
     - tt, sample 14 of 20
     - S, extracted bank
   * - trim_monotonic
     - 0 reversals
     - 0
     - 0
     - tt, 20 samples
     - S, extracted bank
   * - trim_proc
     - at most 1 ppm
     - none
     - none
     - tt, 10 samples
     - S, bench failed (section 11)
   * - loop_cycles
     - at most 450
     - 342.0 cycles
     - 358.5 cycles
     - ss_cold
     - S, transistors, extracted bank
   * - loop_rails
     - at most 10% of VDD
     - 0%
     - 0%
     - every corner
     - S, transistors, extracted bank
   * - loop_cycles_mc
     - at most 450
     - 342.0 cycles
     - 349.2 cycles
     - tt, sample 6 of 8
     - S, transistors, extracted bank
   * - loop_rails_mc
     - at most 10% of VDD
     - 0%
     - 0%
     - tt, 8 samples
     - S, transistors, extracted bank
   * - function_tt
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - S, transistors, extracted bank
   * - core_pm
     - at least 45 deg
     - 88.2 deg
     - 88.2 deg
     - tt
     - S, extracted bank
   * - squarer_pm
     - at least 45 deg
     - 68.2 deg
     - 63.1 deg
     - ss_hot
     - S, extracted bank
   * - core_wake
     - at most 20 us
     - 2.01 us
     - 3.24 us
     - ss_cold
     - S, extracted bank
   * - squarer_wake
     - at most 20 us
     - 1.31 us
     - 2.32 us
     - ss_cold
     - S, extracted bank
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
     - -146.8 dBc/Hz
     - -146.8 dBc/Hz
     - tt
     - S, estimate from .noise, extracted bank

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
     - S, schematic
   * - macro_trip
     - 102 to 138 mV
     - 122.0 mV
     - 105.2 and 131.0 mV
     - ff_hot, ss_hot
     - S, transistors, extracted bank
   * - macro_trip_mc
     - 102 to 138 mV
     - 122.0 mV
     - 104.9 and 123.7 mV
     - tt, samples 6 and 2 of 8
     - S, transistors, extracted bank
   * - squarer_swing
     - at most 10% of VDD
     - 0%
     - 0%
     - every corner
     - S, schematic
   * - steady_amplitude
     - at least 197 mV
     - 335.0 mV
     - 303.2 mV
     - ss_cold
     - S, transistors, extracted bank
   * - trim_minus_corners
     - at least 50 ppm
     - 82.2 ppm
     - 62.0 ppm
     - ff_hot
     - S, extracted bank
   * - trim_step_corners
     - at most 7 ppm
     - 6.12 ppm
     - 6.92 ppm
     - ss_cold
     - S, extracted bank
   * - trim_proc_corners
     - at most 1 ppm
     - none
     - none
     - every corner
     - S, bench failed (section 11)
   * - trim_rule
     - at most 2 ppm
     - 0.11 ppm
     - 0.11 ppm
     - tt
     - S, transistors, extracted bank
   * - kick_plate
     - at least -0.6 V
     - -0.428 V
     - -0.512 V
     - ss_cold
     - S, transistors, extracted bank
   * - kick_junction
     - at most 10 nA
     - 0.004 nA
     - 0.82 nA
     - ss_hot
     - S, transistors, extracted bank
   * - restart_code
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - S, transistors, extracted bank
   * - restart_error
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - S, transistors, extracted bank
   * - sleep_current
     - at most 1 uA
     - 0.156 uA
     - 0.346 uA
     - ff_hot
     - S, analog top, extracted bank
   * - por_trip
     - 0.8 to 1.0 V
     - 0.897 V
     - 0.880 and 0.908 V
     - ff_hot, ss_hot
     - S, schematic
   * - por_hold
     - at most 1.05 V
     - 0.763 V
     - 0.787 V
     - ss_cold
     - S, schematic
   * - por_static
     - at most 1 uA
     - 0.154 uA
     - 0.275 uA
     - ff_hot
     - S, schematic
   * - model_fold
     - -5 to +5%
     - +0.13%
     - +1.01%
     - ff_hot
     - S, model against transistors, extracted bank
   * - bank_step
     - 185 to 238.5 fF
     -
     - 194.0 and 237.9 fF
     - ff_hot, ss_hot
     - CI, extracted layout
   * - bank_off
     - at most 10 fF
     -
     - 7.19 fF
     - ss_hot
     - CI, extracted layout

The flow rows have no typical figure, because the flow runs once and reports
the logic library's slow corner (1.08 V, 125 C) and fast corner (1.32 V,
-40 C). The bank rows have none because the CI run reports only their range.
The kick rows do not run at ff_hot, where the clamp is shallowest.

The sign-off plants the faults in the table below, each as a patch, and
requires the named row or check to fail with it. Every one was caught.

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
     - 84.9 to 101.9 mV, every corner outside (run S)
   * - logic_prescaler
     - prescaler reloads 1 after a slot, so the loop steps every 7 cycles
     - logic_bench
     - 35 failed checks (run S)
   * - bias_mirror_ratio
     - bias PMOS diode drawn 10 um wide, so the core runs at 40% of its
       current
     - startup
     - 468.1 to 648.2 us, two corners outside (run S)
   * - layout_plate_open
     - bank via stack stops one level short, so no Via4 is drawn
     - LVS of the bank
     - port VSS lacks two bottom plates (run CI)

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
amplitude, and its frequency is moved to agree with a settled transient of
the analog top (printed as settled_correction_ppm). The correction grows
linearly from the trip amplitude to the settled amplitude, which is an
assumption. A shape that bends early or late can move start-up by some tens
of microseconds, because the clock comes within 20 ppm about halfway up that
growth.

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
the model's figures at each corner with TRIM at 41 (run S, model).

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
     - 310.8 us
     - 51.37 nJ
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
     - 349.6 us
     - 77.33 nJ
     - 307.7 mV

The energy is specified at tt only. The figure below shows the XI amplitude
on a log scale and the bank code against time at every corner.

.. figure:: plots/cisvel_model_start.png
   :alt: XI amplitude on a log scale and bank code against time from EN, model, four corners

   Start-up envelope and bank code, run S, model.

The envelope grows exponentially at code 0 until DET, and RDY follows DET
by 33.4 us at tt and 47.0 us at ss_hot. The clock comes within 20 ppm of its
final frequency for good 54.0 us after RDY at tt and 66.0 us after RDY at
ss_hot, as the figure below shows.

.. figure:: plots/cisvel_model_settle.png
   :alt: clock frequency error from the final frequency against time from RDY, model, tt and ss_hot

   Clock frequency after RDY against the final frequency, with the 20 ppm
   band, run S, model.

The steps in these curves fall where XO crosses a point of the
squarer's delay table, at which the slope of the delay against amplitude
changes. At tt the clock enters the band at the step near 0.2 V on XO.

5.2 Agreement with transistors
------------------------------

The agree bench runs the analog top on transistors at code 0 for 400 cycles
from about 5.2 mV on XI and fits the envelope's time constant over 389 of
them. The model's time constant at the same corner is
``2 Lm / (|RN| - Rm)``. The table below compares them (row tau_agree,
run S).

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

The model bench checks the folded compression against three transients of
the analog top: code 0 and the nominal code at the trip amplitude, and the
nominal code at its settled amplitude. The table below gives the errors of
RN and the settled correction (run S). The nominal code at the trip is the
row model_fold.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Code 0 at the trip
     - Code 41 at the trip
     - Code 41 settled
     - Settled correction
   * - tt
     - +3.6%
     - +0.13%
     - -1.2 ohm
     - -22.9 ppm
   * - ss_cold
     - +3.4%
     - -0.16%
     - -0.1 ohm
     - -18.7 ppm
   * - ss_hot
     - +2.9%
     - +0.11%
     - +1.3 ohm
     - -12.5 ppm
   * - ff_hot
     - +9.7%
     - +1.01%
     - -2.4 ohm
     - -25.0 ppm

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
the XI amplitude is 308.9 mV on transistors and 303.8 mV in the model. The
record holds no frequency, so run L gives no start-up time by the 20 ppm
criterion.

.. figure:: plots/cisvel_start_compare_tt.png
   :alt: XI amplitude on a log scale and bank code against time from EN at tt, model and transistors

   Start-up from 5 nA at tt, run S (model) and run L (transistors with the
   extracted bank).

5.4 Start from a preset arm
---------------------------

The start bench runs the whole macro on transistors, with the loop logic in
Icarus, from EN at tt with TRIM at 41. The crystal's motional arm is preset to
90% of the motional current that holds the detector's trip at code 0, so
that the loop still needs growth to start stepping, and the run ends when RDY
rises. In run S the detector tripped at 121.96 mV on XI, the preset was
184.89 uA peak, and RDY rose 33.06 us after EN with the bank at code 41 (row
function_tt). The bench keeps CLK and RDY only. The figure below shows the
highest and lowest CLK level in each oscillator cycle, and RDY, from that run.

.. figure:: plots/cisvel_start_tt.png
   :alt: CLK high and low levels per cycle and RDY against time, start bench at tt

   Start-up from a preset arm at tt, run S, transistors with the extracted
   bank.

The loop run starts with the arm preset to the motional current that holds
the detection threshold at the nominal code. It reaches the nominal code in
342.0 oscillator cycles at tt and 358.5 cycles at ss_cold, the slowest corner
(run S), with every clock cycle at its rails.

6. Trim
=======

The frequency of each bank code is the resonance of the motional arm with
the impedance that the circuit presents to it, from an AC run of the analog
top at each code (the trim bench). The figure below gives it as the error
from 24.000 MHz at every corner, with the +-50 ppm window around 24.000 MHz.

.. figure:: plots/cisvel_frequency.png
   :alt: frequency error from 24.000 MHz against bank code at four corners

   Frequency against bank code, run S, extracted bank.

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
exactly -Rm to the arm, so its frequency differs from these. The settled-gm
rule takes each code at that gm. In run S settled transients at tt read the
span from code 10 to code 60 as 217.6 ppm against 217.5 ppm by the rule and
268.9 ppm at small signal (row trim_rule).

7. Negative resistance
======================

The negative resistance is -Re of the impedance that the circuit presents to
the motional arm, at the arm's resonance, from the same AC runs. The figure
below gives it against the bank code at every corner, with the specification's
limits at code 0 and at the nominal code.

.. figure:: plots/cisvel_rn.png
   :alt: negative resistance against bank code at four corners

   Negative resistance against bank code, run S, extracted bank.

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

The steady supply current is 123.7 uA at tt (row idd, run S). It is the sum
of the analog top oscillating at the nominal code with DETEN low and of the
loop logic as kit cells idling after RDY, whose clock is gated. The table
below splits it and adds the figures of single blocks, all from run S at tt.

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
(77.3 nJ). At tt the model ends at 124.2 uA, against 123.7 uA for the
transistors with the logic.

.. figure:: plots/cisvel_model_supply.png
   :alt: supply current against time from EN, model, four corners

   Supply current during start-up, run S, model without the loop logic.

With EN low the analog top draws at most 0.346 uA, at ff_hot (row
sleep_current, run S). That figure leaves out the loop logic.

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
the terms of run S at tt.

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
LVS, 254 devices and 67 ports (run CI, signoff/cisvel_bank.toml). The figure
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
clock stops after RDY. In run S it made 166 checks with no failure, and RDY
rose 256.78 us after EN in the ramp to 41 (row logic_bench).

The reset test simulates the synthesised netlist of kit cells in six copies,
one for each pairing of a clock that runs, is held low or is held high with a
reset by EN or by PORB. Every copy powers up with its flip-flops unknown
(390 unknown bits in all), and after reset none of the 1020 output samples
is unknown (row logic_reset).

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
after RDY. The procedure ``trim::code`` in trim/cisvel_trim.tcl reads the
committed trim table, made by ``make trim-table`` from the extracted bank at
tt, and returns TRIM. The table takes each code's frequency at the core gm
that makes the circuit present -Rm to the arm. The trimproc bench checks the
procedure over crystals at -30, 0 and +30 ppm at every corner and over 10
mismatch samples at tt (rows trim_proc and trim_proc_corners).

In run S the bench gave no figure. The mismatch samples, which ran first,
stopped because the trim table lacked the large-signal keys that the bench
asked for. The corners, which ran after the procedure and the bench were
changed, stopped because the table then held fewer than two large-signal
anchors (large_code_N and large_f_N). The table was made again only after
those runs, so both rows must be run again.

12. Open items
==============

The items below stand on the sign-off's pending list.

* This datasheet and its curves (start-up, frequency against code, RN
  against code, supply current over the start-up, layout) are listed as not
  yet written.
* The settled-gm rule (row trim_rule) is listed as missing settled
  transients. In the CI run of commit 86b8cee the span from code 10 to code
  60 at tt was 268.9 ppm by the rule and 217.6 ppm settled, 51.3 ppm against
  the 2 ppm limit. The trim table and the trimproc bench rest on the rule, so
  trim_proc is met in the rule's terms only. Run S reads 0.11 ppm on this row
  (section 6).
* The sleep current leaves out the loop logic. As kit cells on VDD, a run
  from zero read 0.55 uA at tt and 2.96 uA at ff_hot, over the 1 uA of
  sleep_current. Its operating point stalls at ss_cold, and the run from zero
  stops at ss_cold and ss_hot, so the sleep bench leaves the logic out until
  that is solved.
* The detector trips at 94.4 mV, under the 102 mV of det_trip, at slow
  transistors, -40 C and 1.08 V with fast passives (crossing run of the det
  bench, schematic). The trip offset is a bias current times rhigh and rppd,
  which follow the passives. The four corners do not reach this case.
