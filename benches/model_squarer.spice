* ---------------------------------------------------------------------------
* model_squarer.spice  --  squarer delay, swing and current against amplitude
* ---------------------------------------------------------------------------

.include benches/board.spice

* XO at its operating point plus a 24 MHz sine whose amplitude steps through
* the levels of model_squarer_levels.txt (rows {t a}), from a 100 ohm source
* standing in for the crystal node. CLK drives one kit inverter.
.param fdrive=24e6 xo_dc=0.45

vdd vdd 0 {vdd}
xen en 0 drive level={vdd}
alevels %vd([a 0]) levels
.model levels filesource (file="model_squarer_levels.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
bxo xs 0 v = xo_dc + v(a) * cos(2 * 3.14159265358979 * fdrive * time)
rxo xs xo 100
xsq vdd 0 xo en clk cisvel_sq
xclkload clkb clk vdd 0 sg13g2_inv_1

.control
let period = 1 / fdrive
let step = period / 100
save v(xo) v(clk) i(vdd)
tran $&step $&stop 0 $&step
wrdata squarer_wave v(xo) v(clk) i(vdd)
.endc
