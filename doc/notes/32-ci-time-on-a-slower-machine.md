# 32. CI past its time limit on a slower machine

## Failure

The CI run of commit 124538f did not finish within its 120 minutes. The
commit changed documents and the pending list only, and the CI run of
7d7f3be, with the same benches, had passed in 58 minutes. On this machine a
clean `.ci/run` of 182030b took about 136 minutes (spec stage 7,627 s), and
one of 124538f failed because the model bench at ss_cold passed its
20-minute time-out.

## Cause

Every run took about 2.3 times as long as in the CI run of eca3239 (start
5485 s against 2554 s, sq 122 to 139 s against 61 to 74 s), with nothing
that runs changed. The sq bench run alone at tt took 124 s, so one core of
the machine is slower, not the eight runs sharing it. The spec stage was set
by its longest run. The sign-off queues runs in the order of the rows, the
locked ones first, so the start bench began 38 minutes in, after 63 shorter
runs, and then ran for 91 minutes, 84% of it the 100 us past RDY that only
the project's row clock_settle reads. That row is missed and on the pending
list. The model bench at ss_cold ran into its 20-minute time-out in the run
of 124538f.

A second, smaller cost was the trip deck that the loop, start and model
benches share, 190 s in each of 17 runs. It ran its 6 us ramp to the end,
while the trip is read from the cycle before DET first rises, 0.18 to 3.3 us
in.

## Fix

- The start bench in CI ends at RDY, which is what function_tt reads. The
  run on past RDY is the bench startsettle of the long configuration
  (`make startsettle`), which carries the row clock_settle and its pending
  entry.
- The trip deck stops at DET's first rise. The loop bench gave the same trip
  (111.77 mV at tt, 106.60 mV at ss_hot) with its trip run at 15 s and 18 s
  instead of 192 s (scratch `signoff sim` runs on this machine).
- The project's rows of the longest benches (trimrule, steady, kick) lead
  the project's rows, so their runs are queued right after the locked ones.
- The model, trimrule and agree benches, which came within 15% of their
  time-outs, were given twice as long.

A replay of the 112 runs of the CI run of 124538f on eight workers, with
these changes applied to their times, gave a spec stage of about 5,500 s on
this machine against 7,762 s. The CI run of b6c47be here took 80.7 minutes
in all, its spec stage 4,581 s, with the same figures as before and only
the pending rows missed. The trimrule bench (2,752 s from 30 minutes in) now
ends the spec stage. The 30-minute aim is still not met.
