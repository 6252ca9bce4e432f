* ---------------------------------------------------------------------------
* start.spice  --  start from EN to or past RDY at the trim code
* ---------------------------------------------------------------------------

.include benches/macro_fixture.spice

.control
let period = 1 / 24e6
let step = period / 100
let stop = 3000 * period + post_rdy
let half = vdd / 2

* the bank's control lines
let line = 0
while line < 63
  set node = xdut.t$&line
  save v($node)
  let line = line + 1
end
save v(clk) v(rdy) v(en) v(xi) v(xdut.xa.pc)

stop when v(rdy) > $&half
tran $&step $&stop 0 $&step

* bank code when RDY rose, and when it rose
let last = length(time) - 1
let code = 0
let line = 0
while line < 63
  set node = xdut.t$&line
  let code = code + (v($node)[last] gt half)
  let line = line + 1
end
echo "code = $&code"
meas tran en_at when v(en)=$&half rise=1
meas tran rdy_at when v(rdy)=$&half rise=1

* on past RDY until the regulator has settled, when the bench asks for it
if post_rdy > 0
  let rdy_time = time[last]
  let tend = rdy_time + post_rdy
  delete all
  stop when time > $&tend
  resume
  wrdata start_clock v(clk) v(xi)
  wrdata start_pc v(xdut.xa.pc)
end
wrdata start_wave v(clk) v(rdy)
.endc
