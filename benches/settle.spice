* ---------------------------------------------------------------------------
* settle.spice  --  settling at the nominal code from the trip amplitude
* ---------------------------------------------------------------------------

* Bank at the nominal code with DETEN low, as after RDY; the arm starts at the
* current that holds the trip amplitude there.
.include benches/ac_fixture.spice
.param code=nom deten_level=0 ipre=0 stop=400u step=0.2083n
xarm xi xo xtal_arm ipre={ipre}
.option method=trap

.control
save v(clk) v(xi)
tran $&step $&stop 0 $&step
wrdata settle_wave v(clk) v(xi)
.endc
