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
simulate their own block alone, from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - CI
     - ``bash .ci/run`` on a clean clone of commit 86b8cee: ``signoff run`` on
       signoff/cisvel.toml (SIGNOFF OPEN) and signoff/cisvel_bank.toml
       (SIGNOFF PASS), every row at its corners and samples
   * - B1
     - ``signoff sim signoff/cisvel.toml BENCH --corner tt --samples 0`` for the
       benches rn, stab, wake, det, sq, por, sleep, noise and current
   * - B2
     - ``make plots``, which runs ``signoff sim signoff/cisvel.toml trim --corner C
       --samples 0`` at tt, ss_cold, ss_hot and ff_hot and the start bench at tt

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
     - B1 and CI, extracted bank
   * - rn_nom
     - at least 60 ohm
     - 189.7 ohm
     - 139.2 ohm
     - ss_hot
     - B1 and CI, extracted bank
   * - trim_plus
     - at least 50 ppm
     - 418.4 ppm
     - 415.7 ppm
     - tt, 20 samples
     - B2 and CI, extracted bank
   * - trim_minus
     - at least 50 ppm
     - 82.2 ppm
     - 82.0 ppm
     - tt, 20 samples
     - B2 and CI, extracted bank
   * - trim_step
     - at most 7 ppm
     - 6.12 ppm
     - 6.18 ppm
     - tt, 20 samples
     - B2 and CI, extracted bank
   * - trim_monotonic
     - 0 reversals
     - 0
     - 0
     - tt, 20 samples
     - B2 and CI, extracted bank
   * - trim_proc
     - at most 1 ppm
     - 0 ppm
     - 0 ppm
     - tt, 10 samples
     - CI, extracted bank, by the settled-gm rule
   * - idd
     - at most 230 uA
     - 123.7 uA
     - 123.7 uA
     - tt
     - B1 and CI, transistors, extracted bank
   * - loop_cycles
     - at most 450
     - 342.0 cycles
     - 358.5 cycles
     - ss_cold
     - CI, transistors, extracted bank
   * - loop_rails
     - at most 10% of VDD
     - 0%
     - 0%
     - every corner
     - CI, transistors, extracted bank
   * - loop_cycles_mc
     - at most 450
     -
     - 349.2 cycles
     - tt, 8 samples
     - CI, transistors, extracted bank
   * - loop_rails_mc
     - at most 10% of VDD
     -
     - 0%
     - tt, 8 samples
     - CI, transistors, extracted bank
   * - function_tt
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - B2 and CI, transistors, extracted bank
   * - core_pm
     - at least 45 deg
     - 88.2 deg
     - 88.2 deg
     - tt
     - B1 and CI, extracted bank
   * - squarer_pm
     - at least 45 deg
     - 68.2 deg
     - 63.1 deg
     - ss_hot
     - B1 and CI, extracted bank
   * - core_wake
     - at most 20 us
     - 2.01 us
     - 3.24 us
     - ss_cold
     - B1 and CI, extracted bank
   * - squarer_wake
     - at most 20 us
     - 1.31 us
     - 2.32 us
     - ss_cold
     - B1 and CI, extracted bank
   * - phase_noise (stretch)
     - at most -135 dBc/Hz
     - -146.8 dBc/Hz
     - -146.8 dBc/Hz
     - tt
     - B1, estimate from .noise, extracted bank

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
     - B1 and CI, schematic
   * - macro_trip
     - 102 to 138 mV
     -
     - 105.2 and 131.0 mV
     - ff_hot, ss_hot
     - CI, transistors, extracted bank
   * - macro_trip_mc
     - 102 to 138 mV
     -
     - 104.9 and 123.7 mV
     - tt, 8 samples
     - CI, transistors, extracted bank
   * - squarer_swing
     - at most 10% of VDD
     - 0%
     - 0%
     - every corner
     - B1 and CI, schematic
   * - steady_amplitude
     - at least 197 mV
     -
     - 306 mV
     - ss_cold
     - CI, transistors, extracted bank
   * - trim_minus_corners
     - at least 50 ppm
     - 82.2 ppm
     - 62.0 ppm
     - ff_hot
     - B2 and CI, extracted bank
   * - trim_step_corners
     - at most 7 ppm
     - 6.12 ppm
     - 6.92 ppm
     - ss_cold
     - B2 and CI, extracted bank
   * - trim_proc_corners
     - at most 1 ppm
     -
     - 0 ppm
     - every corner
     - CI, extracted bank, by the settled-gm rule
   * - trim_rule
     - at most 2 ppm
     - 51.3 ppm
     - 51.3 ppm
     - tt
     - CI, transistors, extracted bank, not met
   * - kick_plate
     - at least -0.6 V
     -
     - -0.512 V
     - ss_cold
     - CI, transistors, extracted bank
   * - kick_junction
     - at most 10 nA
     -
     - 0.82 nA
     - ss_hot
     - CI, transistors, extracted bank
   * - restart_code
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - CI, transistors, extracted bank
   * - restart_error
     - 0 codes
     - 0 codes
     - 0 codes
     - tt
     - CI, transistors, extracted bank
   * - sleep_current
     - at most 1 uA
     - 0.156 uA
     - 0.346 uA
     - ff_hot
     - B1 and CI, analog top, extracted bank
   * - por_trip
     - 0.8 to 1.0 V
     - 0.897 V
     - 0.880 and 0.908 V
     - ff_hot, ss_hot
     - B1 and CI, schematic
   * - por_hold
     - at most 1.05 V
     - 0.763 V
     - 0.787 V
     - ss_cold
     - B1 and CI, schematic
   * - por_static
     - at most 1 uA
     - 0.154 uA
     - 0.275 uA
     - ff_hot
     - B1 and CI, schematic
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

An empty typical cell means that no run at tt without mismatch was made for
this datasheet. The typical figures of B1 and B2 come from the tree that
holds this datasheet, which may differ from commit 86b8cee. The B1 figure of
phase_noise includes the squarer's noise (section 9), which the CI run of
86b8cee did not and which read -162.5 dBc/Hz there.

5. Start-up
===========

The start bench runs the whole macro on transistors, with the loop logic in
Icarus, from EN at tt with TRIM at 41. The crystal's motional arm is preset to
90% of the motional current that holds the detector's trip at code 0, so
that the loop still needs growth to start stepping, and the run ends when RDY
rises. In run B2 the detector tripped at 121.96 mV on XI, the preset was
184.89 uA peak, and RDY rose 33.06 us after EN with the bank at code 41. The
bench keeps CLK and RDY only. The figure below shows the highest and lowest
CLK level in each oscillator cycle, and RDY, from that run.

.. figure:: plots/cisvel_start_tt.png
   :alt: CLK high and low levels per cycle and RDY against time, start bench at tt

   Start-up from EN at tt, run B2, transistors with the extracted bank.

The loop run starts with the arm preset to the motional current that holds
the detection threshold at the nominal code. It reaches the nominal code in
342.0 oscillator cycles at tt and 358.5 cycles at ss_cold, the slowest corner
(run CI), with every clock cycle at its rails.

The specification's start-up time and start-up energy are judged on the
real-number model of the start-up from 5 nA of motional current.

6. Trim
=======

The frequency of each bank code is the resonance of the motional arm with
the impedance that the circuit presents to it, from an AC run of the analog
top at each code (the trim bench). The figure below gives it as the error
from 24.000 MHz at every corner, with the +-50 ppm window around 24.000 MHz.

.. figure:: plots/cisvel_frequency.png
   :alt: frequency error from 24.000 MHz against bank code at four corners

   Frequency against bank code, run B2, extracted bank.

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
exactly -Rm to the arm, so its frequency differs from these. The trim table
takes each code at that settled gm (section 11), and settled transients at tt
still read the span from code 10 to code 60 51.3 ppm smaller than the table's
rule (row trim_rule, run CI).

7. Negative resistance
======================

The negative resistance is -Re of the impedance that the circuit presents to
the motional arm, at the arm's resonance, from the same AC runs. The figure
below gives it against the bank code at every corner, with the specification's
limits at code 0 and at the nominal code.

.. figure:: plots/cisvel_rn.png
   :alt: negative resistance against bank code at four corners

   Negative resistance against bank code, run B2, extracted bank.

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

The steady supply current is 123.7 uA at tt (row idd, runs CI and B1). It is
the sum of the analog top oscillating at the nominal code with DETEN low and
of the loop logic as kit cells idling after RDY, whose clock is gated. The
table below splits it and adds the figures of single blocks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Current at tt
     - Run
   * - analog top, oscillating at code 41, DETEN low
     - 123.15 uA
     - B1, current bench, extracted bank
   * - loop logic as kit cells, idle after RDY
     - 0.57 uA
     - B1, current bench
   * - squarer, 34 mV on XO
     - 21.4 uA
     - B1, sq bench, schematic
   * - squarer, 300 mV on XO
     - 11.7 uA
     - B1, sq bench, schematic
   * - detector while DETEN is high
     - 2.93 uA
     - B1, det bench, schematic
   * - analog top with EN and DETEN low
     - 0.156 uA
     - B1, sleep bench, extracted bank

With EN low the analog top draws at most 0.346 uA, at ff_hot (row
sleep_current, run CI). That figure leaves out the loop logic.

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
the terms of run B1.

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

10. Layout
==========

The bank is the drawn block. It is placed as a common-centroid array of 14 by
9 units inside a ring of dummies, with XI and XO units in alternate columns
and the two units of each code point-symmetric about the centre. Each switch
sits under its own unit with its own substrate tap. The cell is 392.0 by
209.3 um. It has no DRC error in the kit's deck and matches its schematic in
LVS (run CI, signoff/cisvel_bank.toml). The figure below shows its metal
stack.

.. figure:: plots/cisvel_bank_layout.png
   :alt: metal stack of the bank layout

   Bank layout, from its GDS.

The other cells are not drawn yet, and the benches simulate them from their
schematics with the kit's estimated wire loads.

11. Production trim
===================

A part is trimmed from one frequency, measured at the nominal code (TRIM 41)
after RDY. The procedure ``trim::code`` in trim/cisvel_trim.tcl reads the
committed table trim/cisvel_trim_table.csv, made by ``make trim-table`` from
the extracted bank at tt, and returns TRIM. The table takes each code's
frequency at the core gm that makes the circuit present -Rm to the arm. Over
crystals at -30, 0 and +30 ppm at every corner, and over 10 mismatch samples
at tt, the procedure picks the best code (rows trim_proc and
trim_proc_corners, run CI). That is judged in the rule's own terms, and a real
part will miss by more, because settled transients do not follow the rule
(section 6).

12. Open items
==============

The items below are not met or not built, and stand on the sign-off's
pending list.

* The real-number start-up model is not built, so the rows startup, energy
  and tau_agree have no figure.
* The loop logic has no self-checking bench, no Icarus reset test and no run
  through the stock OpenROAD flow (rows logic_bench, logic_reset, flow_drc,
  flow_setup and flow_hold).
* The settled-gm rule misses settled transients by 51.3 ppm on the span from
  code 10 to code 60 at tt (row trim_rule), so trim_proc is met in the rule's
  terms only.
* The sleep current leaves out the loop logic, whose leakage as kit cells read
  0.55 uA at tt and 2.96 uA at ff_hot in an earlier run of the sleep bench
  with the logic, started from zero.
* The detector trips at 94.4 mV, under 102 mV, at slow transistors, -40 C and
  1.08 V with fast passives (crossing run of the det bench, schematic). The
  four corners do not reach this case.
* Only the bank is drawn.
