# Wake bench operating point

## 1. Cause

The wake bench starts with EN low and raises it at 1 us. The shared AC fixture
held DETEN at VDD from time zero, so the operating point was solved with the
detector enabled while the bias cell had pulled NB to VSS. That state cannot
occur in the macro, where DETEN is EN & PORB & !RDY. With its mirrors unbiased,
the detector's second-stage node N2 sat between two leakage currents (0.41 V
at ss_cold) and decided DET, and Newton's method had no well-defined solution
to converge on.

On the tree as first run, `signoff sim build/scratch/repair.toml wake --corner ss_cold`
logged the messages below before the transient, so every node started from a
short pseudo-transient instead of a solved operating point.

| Message                                 |
|-----------------------------------------|
| Warning: Dynamic gmin stepping failed   |
| Warning: True gmin stepping failed      |
| Warning: source stepping failed         |
| Note: Transient op started              |

An operating-point run of the same deck with DETEN low and nothing else changed
converged by dynamic gmin stepping, with N2 at VDD and DET low. The same deck
with the power-on reset, the detector, the bank or the core removed also
converged, so the margin was small and any of these cells could tip it.

## 2. Fix

DETEN now steps with EN in the wake bench. The fixture gained one parameter,
`deten0`, the DETEN level before the EN edge. Its default is `deten_level`, so
every other bench that includes the fixture drives DETEN exactly as before.
The wake bench sets `deten0 = 0`. No cell was changed, because no node floats in
a state the macro can reach.

| File                       | Change                                                        |
|----------------------------|---------------------------------------------------------------|
| benches/ac_fixture.spice   | DETEN from the `step` source, `deten0` before `ten`, `deten_level` after |
| benches/wake.sp            | `deten0 = 0`                                                  |

## 3. Figures

The table below gives the wake figures after the fix, from
`signoff sim build/scratch/repair.toml wake --corner CORNER` on the schematic.
At every corner the log shows "Starting dynamic gmin stepping" followed by
"Dynamic gmin stepping completed", and no fallback to a transient operating
point.

| Corner  | core_wake | squarer_wake | Limit    |
|---------|-----------|--------------|----------|
| tt      | 2.008 us  | 1.286 us     | 20 us    |
| ss_cold | 3.259 us  | 2.286 us     | 20 us    |
| ss_hot  | 2.659 us  | 1.527 us     | 20 us    |
| ff_hot  | 1.334 us  | 0.725 us     | 20 us    |

Note that the bank cell changed in the same working tree while this was run,
and with it the old deck (DETEN high) also converged by dynamic gmin stepping
at every corner. The fix does not rest on that. N2 is now held at VDD by the
detector's own power-down switch, instead of by leakage.
