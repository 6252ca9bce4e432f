* ---------------------------------------------------------------------------
* model_supply.spice  --  wake time and supply current at rest
* ---------------------------------------------------------------------------

* EN rises at 1 us with DETEN, as the loop logic drives them, and the bias
* wakes with no crystal. A second run holds DETEN low from the start, as
* after RDY, for the detector's share.
.include benches/ac_fixture.spice
.param en0=0 ten=1u deten0=0

.control
save v(en) v(xdut.pb) v(xi) i(vdd)
tran 5n 12u 0 5n
wrdata supply_wake v(en) v(xdut.pb) v(xi) i(vdd)
destroy
alterparam deten_level = 0
reset
save i(vdd)
tran 5n 12u 0 5n
meas tran idle avg i(vdd) from=11u to=12u
echo "idle_a = $&idle"
.endc
