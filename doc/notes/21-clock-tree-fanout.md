# Clock tree root over the fanout limit

With 100 um between clock buffers, the clock tree of the thermometer
registers (68 sinks behind their clock gate) was built with one root buffer
driving 16 leaf buffers. The kit's Liberty limits every output to a fanout of
8, and OpenSTA reported the root as a fanout violation at the slow corner.
The tree builder places buffers along the tree's branches at that distance,
and no branch in the core, about 137 um square, reached it.

The buffer distance is now 50 um, which gives the thermometer clock a tree of
three buffer levels (21 buffers) with no output over 8. The flow bench counts
slew, capacitance and fanout violations at the slow and fast corners
(limit_violations), which are zero.

The counting functions of OpenSTA for these limits crashed when called on
their own in this OpenROAD build, so the bench counts the violators that
report_check_types lists instead.
