# 19. Loop logic current left out of the model

The start-up model sums its supply current from the branch currents that the
model bench measures at its corner: the bias, core and power-on reset at rest,
the squarer against XO's amplitude, and the detector until RDY. The loop logic
was to be a fourth branch, measured as kit-cell transistors while it steps and
after RDY has gated its clock.

## 1. Failure

The logic as kit cells (build/logic/cisvel_loop_cells.spice, the netlist of the
current bench) is too slow for a bench that must stay near 3 minutes a corner.
The runs below were made at tt in the model bench's run folder, with DET high,
TRIM at 0 and EN rising at 100 ns.

| Run                                    | Operating point              | Wall time | Current after RDY |
|----------------------------------------|------------------------------|-----------|-------------------|
| 0.7 us, gear, default tolerances       | gmin stepping failed twice   | 154 s     | 0.60 uA           |
| 0.7 us, gear, reltol 1e-2              | gmin stepping failed twice   | 113 s     | 0.44 uA           |
| 20 ns, gear, reltol 1e-2               | gmin stepping failed twice   | 61 s      | not measured      |

The operating point alone takes about a minute, and a run long enough to
average one step slot (8 cycles) would take several more.

## 2. Cause

The operating point of about 80 flip-flops and latches with no defined state
only converges after source stepping, and every clock edge then runs through
some 2,000 PSP devices at small time steps.

## 3. Fix

The model leaves the logic out of its supply current. After RDY the logic
draws about 0.6 uA (table above), 0.5% of the macro's current. While the loop
steps, its clocked registers draw more, but the ramp lasts about 35 us at tt
and 47 us at ss_hot (model), so even 10 uA there would add under 0.6 nJ to
the energy figure. The current bench measures the logic after RDY on
transistors for the idd row.
