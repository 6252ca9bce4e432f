* ---------------------------------------------------------------------------
* alcloop_ac.spice  --  arm impedance at two forced core currents
* ---------------------------------------------------------------------------

* After RDY at a static code. vforce holds the core's source gate, so the
* regulator's own output is overridden; the core current is read from a DC
* sweep of PC and set to i_low and i_high in turn.
.include benches/ac_fixture.spice
.param deten_level=0
vforce xdut.pc 0 dc 0.5

.control
alter iarm acmag = 0
let top = vdd - 0.1
save v(xi) v(xo) v(xdut.pc) @n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids]
dc vforce 0.2 $&top 0.005
let id = @n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids]
meas dc pc_low find v(xdut.pc) when id=i_low
meas dc pc_high find v(xdut.pc) when id=i_high
set pc_low = $&pc_low
set pc_high = $&pc_high
destroy

alter vforce dc = $pc_low
op
let current = @n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids]
echo "current_low = $&current"
destroy
alter iarm acmag = 1
ac lin 301 23.99e6 24.02e6
let z = v(xi) - v(xo)
wrdata acz_low_{$&code} z
destroy
alter iarm acmag = 0

alter vforce dc = $pc_high
op
let current = @n.xdut.xcore.xmsrc.nsg13_lv_pmos[ids]
echo "current_high = $&current"
destroy
alter iarm acmag = 1
ac lin 301 23.99e6 24.02e6
let z = v(xi) - v(xo)
wrdata acz_high_{$&code} z
destroy
alter iarm acmag = 0
.endc
