.. ---------------------------------------------------------------------------
.. design_review.rst  --  review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=======================
Cisvel design review
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. The table below lists each finding with its
severity, the fix taken in the design and the bench or test that covers it.
Where the part that covers a finding is not built yet, the table names it and
the item stands on the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - XI sits at 0.25 to 0.55 V, too low for an NMOS follower and NMOS pair at ss_cold
     - serious
     - XI is coupled through a 151 fF MIM onto the detector's own bias, PMOS-input pair; the trip does not move with XI's DC
     - det bench at every corner: trip, common-mode margin, sink VDS; row det_trip
   * - R2
     - Steady amplitude is headroom-limited at ff_hot, so a high trip sits near 70% of it
     - serious
     - trip set to 120 mV, flat within 15% over temperature
     - rows det_trip and steady_amplitude at every corner; loop bench rail gap
   * - R3
     - Start-up budget used the wrong motional current and left out compression
     - serious
     - loop preset from V(XI)/Im of an AC run at the nominal code in the same bench, trip found at its own corner and sample
     - loop bench prints the trip and the preset; the model comparison waits for the model (listed)
   * - R4
     - Largest trim step near 7 ppm
     - serious
     - unit 0.222 pF and 2.9 pF fixed per node, sized from the AC sweep
     - trim bench (20 samples) and rows trim_step_corners, trim_minus_corners
   * - R5
     - 78 free-running flip-flops draw about 57 uA
     - serious
     - thermometer registers clocked only at a step, whole clock gated while RDY holds
     - current bench: the analog top oscillating at the nominal code plus the logic as kit cells idle after RDY, printing the logic's share
   * - R6
     - Gear integration adds about 100 ohm of loss; long runs
     - serious
     - every crystal run is trapezoidal at T/100; run times in the README
     - loop and start benches
   * - R7
     - No power-on reset: the code wakes at random
     - serious
     - cisvel_por gated with EN into the loop reset; the loop steps down when the code is above TRIM
     - por bench (1 us and 1 ms ramps at every corner); the Icarus case with random register states waits for the logic bench (listed)
   * - R8
     - TRIM = 0 asserts RDY on runt edges
     - minor
     - RDY needs a synchronised DET seen since reset
     - logic unit test
   * - R9
     - TRIM lowered while EN stays high never reached
     - minor
     - the loop steps down one code a slot without DET
     - logic unit test
   * - R10
     - Losses at code 0 under-budgeted
     - minor
     - bottom plates see only the off switch; squarer and detector loads measured
     - rn bench; det and sq benches print their conductance at XI and XO
   * - R11
     - EN low while the crystal rings kicks the nodes below VSS
     - minor
     - the off switch conducts in reverse and clamps its plate about a threshold below VSS (see L2)
     - rows kick_plate, kick_junction, restart_code and restart_error
   * - R12
     - Core bias-loop phase margin drops without Cp
     - minor
     - the stab bench removes only the motional arm
     - stab bench, row core_pm
   * - R13
     - Bottom plates float up and each switch-on pulls XI
     - serious
     - Rb lowered to 275 kohm
     - start bench from EN, where the plates follow the node's DC from power-up; the start at ss_cold, run once outside CI, is in doc/notes
   * - R14
     - A typical-only trim table misses by 2.6 ppm at cap corners
     - minor
     - the procedure scales the table's load from its one measurement at the nominal code (see L7)
     - rows trim_proc and trim_proc_corners
   * - R15
     - One inverter per unit inverts the drive
     - minor
     - the logic's registered outputs drive the switch gates directly, so T high turns a unit on
     - rn bench at code 0

2. Second reading of the plan
=============================

Three more cases came from a second reading of the plan. They are kept as
rows of the project's own configuration where a part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the MIM 10% low, code 63 misses -50 ppm
     - serious
     - 2.9 pF of fixed MIM per node and a smaller unit, so the window is centred on the code nearest 24.000 MHz at every corner
     - rows trim_minus_corners and trim_step_corners at every corner
   * - C2
     - Code frequencies from the small-signal gm put the trim table up to 5 ppm off
     - serious
     - the trim table takes each code's frequency at the gm that makes the real part equal to -Rm; settled transients read the span from code 10 to code 60 51 ppm smaller than this rule, so the fix is not complete
     - trimproc bench; row trim_rule (listed)
   * - C3
     - DETEN is left high while EN is low
     - serious
     - the logic drives DETEN = EN & PORB & !RDY, so it is low in reset
     - row sleep_current at every corner

3. Review of the first circuit
==============================

The landed netlists, benches, logic and sign-off report were read once more,
with the plans for the layout and model steps, and cases were worked by hand.
The table below lists each finding with its fix and the row or run that now
covers it. L9 came from a long whole-macro transistor run made for the review,
not from reading.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A model bench with a transient per code at the trip amplitude takes over 40 minutes a corner
     - serious (CI)
     - the core's compression comes from one sine-driven run of the core per corner, folded into the per-code AC network, with transients of the analog top at code 0 and the nominal code as checks; the model bench takes about 3 minutes a corner
     - rows startup, energy and model_fold; the model bench's run time in the README
   * - L2
     - EN low after RDY opens 41 units at once at a random phase while the crystal rings, and the plates were estimated to swing to -0.53 to -1.05 V
     - serious
     - the kick bench shows the off switch conducting in reverse about a threshold below VSS, which clamps each plate at -0.34 to -0.51 V; the kit's junction model gives at most 0.82 nA per drain (ss_hot). The bank is still cleared at once, so a restart begins at code 0
     - rows kick_plate and kick_junction at every corner (eight phases each); rows restart_code and restart_error at tt
   * - L3
     - The rule of a trip at least three times the squarer's 45 mV needs 135 mV, above most of the trip window
     - serious
     - the squarer is shown at full swing at 34 mV, a third of the lowest trip that macro_trip allows; the highest allowed trip is 70% of the steady_amplitude bound
     - rows squarer_swing, macro_trip, macro_trip_mc and steady_amplitude
   * - L4
     - Cutting the logic's supply in sleep loses its reset
     - serious (if chosen)
     - not chosen: the rail is not switched. Cell choice cannot reach 1 uA either, because the logic alone leaks 2.28 uA at ff_hot (doc/notes, sleep current note). A switched rail with its own power-good reset and isolation of T is the remaining route
     - sleep_logic stays listed with its figures; the logic bench starts one case from random register states
   * - L5
     - loop.cycles counted clock edges, not oscillator cycles
     - minor
     - cycles are the time from EN to the nominal code over the median clock period, so edges missed while the clock is small still count
     - loop bench; tests of wave::cycles
   * - L6
     - det_trip is measured on a pure sine, 3.2 mV above its bound at ff_hot
     - minor
     - the macro's own trip, which the loop bench finds at every corner and sample, is held to 102 to 138 mV
     - rows macro_trip (every corner) and macro_trip_mc (8 samples)
   * - L7
     - A trim measured at code 0 cannot beat about 5 ppm, and a plain offset shift of a typical table misses by up to 3 ppm at the MIM corners
     - minor
     - the procedure measures at the nominal code and takes the load scale at the middle of the range that keeps the crystal within +-30 ppm; on the pulling model it misses by 0.57 ppm against 1.35 ppm for a plain shift. The settled-gm rule that the table and the bench rest on misses settled transients by 51 ppm over codes 10 to 60, so the procedure is judged in the rule's terms only
     - rows trim_proc (10 samples) and trim_proc_corners; row trim_rule (listed); tests of the procedure
   * - L8
     - PORB released at 0.51 V (ff_hot) and 1.03 V (ss_cold), so a 50 mV dip under 1.08 V reset the loop at ss_cold
     - serious
     - the release balances a long PMOS at half a junction voltage against a long NMOS at 0.28 VDD, so it rests on the difference of the two thresholds, and hysteresis drops the tap to 0.25 VDD once released: release at 0.880 to 0.908 V and reset at 0.723 to 0.787 V over the four corners, 0.275 uA at ff_hot
     - rows por_trip, por_hold and por_static at every corner; the crossing runs in doc/notes
   * - L9
     - The start bench stops at RDY, but start-up ends when the clock stays within 20 ppm of the settled frequency, and at the nominal code the envelope still grows slowly after RDY while the clock drifts
     - serious
     - the model carries the frequency against amplitude at the nominal code (the fold, corrected to a settled transient of the analog top, and the squarer's delay against amplitude) and measures start-up to the settled frequency; by the model the worst corner keeps 21.5% margin to 500 us (392.6 us at ss_hot), but the long transistor runs leave less at tt (about 13% if the final frequency lies where a continuation of their last windows puts it); no design change was made and the margin stays listed
     - row startup at every corner; the settle bench at tt and ss_hot (long runs, doc/notes)

4. Review of the amplitude regulator
====================================

The plan for the amplitude regulator was read by a reviewer with no part in
it, with the specification, the earlier findings and the landed design, and
cases were worked by hand. The table below lists each finding with the fix
taken in the design and the row, bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The trim bench's AC runs at the DC point, where the regulator gives I_max, and the gm term through Cp raises the window's steps for a point where the crystal never runs once settled
     - serious
     - every trim row takes each code's frequency at the settled gm by the cancelled-gm AC of the trim table; the DC-point figures are printed beside them without a row; the rn rows stay at the DC point (I_max)
     - rows trim_plus, trim_minus, trim_step, trim_monotonic (20 samples), trim_minus_corners and trim_step_corners; the trimmid run at codes 33 and 50 (doc/notes, trim rule note)
   * - A2
     - Benches that preset an amplitude or a current assumed a fixed core current, so their presets no longer bracket the regulated point
     - serious
     - the steady and current benches preset the arm at 225, 255 and 285 mV around the regulated amplitude and fail unless the growth rates bracket zero; each fails when PC moves by more than 60 mV over its measuring window; the zero-growth fit fails on flat rates or rates of one sign
     - rows steady_amplitude, reg_amplitude, idd and their sample rows; unit tests of the zero-growth fit and of the drift check
   * - A3
     - Envelope step responses at three codes and four corners would take over 40 minutes of CI
     - serious (CI)
     - the regulation loop's gain is built from short parts: the regulator's response to a 2% step of a 24 MHz drive and d|RN|/dI from AC at the steady current plus and minus 10%, at codes 0, 41 and 63
     - the alcloop bench at every corner; envelope steps in the long configuration
   * - M1
     - The pull budget left out the core's Gm at I_max
     - minor
     - measured: the clock stands 60 to 75 ppm high at I_max and enters 20 ppm of its final frequency 70 us after RDY at tt
     - row clock_settle (listed, not met); doc/notes, amplitude regulator note
   * - M2
     - A reference of the detector's kind moves 14% between corners and samples
     - minor
     - the offset is a fifth of a junction voltage from ten equal rhigh units, so the sheet corner cancels; A_reg 235 to 274 mV over the corners at the nominal code
     - rows reg_amplitude and reg_amplitude_mc, steady_amplitude and steady_amplitude_mc
   * - M3
     - The model's curve points bracketed the whole regulation band
     - minor
     - the nominal code's curve points are placed from 0.8 to 1.05 A_reg
     - the model bench's check runs; row model_fold
