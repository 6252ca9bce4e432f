# Sleep current with the logic's leakage

The sleep bench holds the analog top with EN low and reads 0.82 uA at ff_hot
against the project's own bound of 1 uA. It leaves out the loop logic, which
stays on VDD while EN is low. With the logic added as kit cells (77 flip-flops
and 154 gates) on the same supply, runs started from zero (uic, 50 us, mean of
the last 5 us) read 0.55 uA at tt and 2.96 uA at ff_hot (`signoff sim
signoff/cisvel.toml sleep`, schematic). The leakage of the cells at 85 C on the
fast corner is the cause.

No fix is in yet. The operating point with the cells stalled in gmin stepping
for over 15 minutes at ss_cold, and the run from zero stopped on a time step
too small at ss_cold and ss_hot, so the configured bench still leaves the logic
out. The item stands on the pending list as sleep_logic. The logic's supply
would have to be gated in sleep, or its cells swapped for lower-leakage ones.

## Logic alone

The loop logic was then simulated alone as kit cells (`signoff sim` of a
scratch deck holding the cell netlist on its own supply, EN low, PORB high,
TRIM 41, clock low), by an operating point and by a 20 us run from a 2 us
supply ramp. The table below gives its supply current.

| Corner  | Operating point | Run from the ramp |
|---------|-----------------|-------------------|
| tt      | 0.044 uA        | not run           |
| ss_hot  | 0.034 uA        | not run           |
| ff_hot  | 2.284 uA        | 2.284 uA          |
| ss_cold | no result       | no result         |

At ss_cold neither run finished within 15 minutes and both were stopped. The
fast corner at 85 C leaks about 50 times more than tt, and flip-flops hold
about three quarters of the cell width (77 dfrbpq_1 of 231 cells), so no
choice among the kit's single-threshold cells brings the logic under 1 uA
there. Holding the thermometer as a binary code with a decoder would remove
63 flip-flops but add the decoder, for an estimated 1.3 uA from the Liberty
leakage ratios. The remaining route is a switched logic rail with its own
power-good reset and isolation of T, which the design review's row L4
describes. That changes the architecture and was not started.
