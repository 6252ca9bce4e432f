# 26. Model block runs ran past their level tables

## 1. Failure

In a clean CI run of commit ce9fb28 (`bash .ci/run` on a fresh clone, empty
HOME), the model bench failed at ss_cold: its squarer block run
(benches/model_squarer.spice, the squarer alone driven on XO by a sine whose
amplitude steps through a table) stopped at 18.96 us with a time step too
small at CLK. A planted-fault run had stopped at the same instant at ss_hot,
and a rerun at tt with gear integration stopped there too. 18.96 us is the
last row of the level table, and the run went on for one more cycle. An
XSPICE filesource starts its table over after the last row, so the drive
amplitude fell from 0.7 V to zero at once there, and whether the solver
survived that step depended on the time steps it had taken before. The core
run of the same bench (benches/model_core.spice) ended the same way but had
not failed yet.

## 2. Fix

Both tables now hold their last level for two more cycles past the end of the
run, so the drive never jumps. The squarer deck keeps trapezoidal
integration. The model bench was rerun at tt and ss_cold after the fix.
