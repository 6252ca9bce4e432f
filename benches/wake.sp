cisvel wake: EN to the core and squarer bias points
* ---------------------------------------------------------------------------
* wake.sp  --  bias settling after EN rises, arm removed
* ---------------------------------------------------------------------------

.include benches/ac_fixture.spice

* DETEN rises with EN as the loop logic drives it: a detector held enabled
* while EN is low leaves its mirrors unbiased and the operating point with
* no defined solution
.param en0=0 ten=1u deten0=0

.control
save v(en) v(xdut.pb) v(xi) v(xdut.xsq.in) @n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids]
tran 2n 25u 0 2n
wrdata wake_wave v(en) v(xdut.pb) v(xi) v(xdut.xsq.in) @n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids]
.endc
.end
