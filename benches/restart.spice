* ---------------------------------------------------------------------------
* restart.spice  --  EN low after RDY, then a restart from code 0
* ---------------------------------------------------------------------------

.include benches/macro_fixture.spice

.control
let period = 1 / 24e6
let step = period / 100
let stop = thigh + 4e-6
save v(rdy) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
tran $&step $&stop 0 $&step
wrdata restart_wave v(rdy) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
.endc
