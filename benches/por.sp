cisvel por: release and reset levels, static current and delay
* ----------------------------------------------------------------------------
* por.sp  --  power-on reset ramp testbench
* ----------------------------------------------------------------------------

* Supply ramps through 1 ohm, PORB loaded by one standard-cell input (sizes
* of the kit's sg13g2_inv_1) fed from its own supply.
.param t_ramp = 1m t_hold = 50u t_fall = 1m

vsup  sup  0 pwl(0 0 {t_ramp} {vdd} {t_ramp + t_hold} {vdd} {t_ramp + t_hold + t_fall} 0)
rsup  sup  vdd 1
vload vload 0 {vdd}

x1 vdd 0 porb cisvel_por

xlp load_out porb vload vload sg13_lv_pmos w=1.12u l=0.13u ng=1
xln load_out porb 0     0     sg13_lv_nmos w=0.74u l=0.13u ng=1

.options reltol=1e-4

.control
save v(vdd) v(porb) v(x1.n1) i(vsup)

* slow rise and fall: release and reset levels, static current
tran 20n 2.05m
let porb_rel = v(porb) - v(vdd)/2
let det_rel  = v(x1.n1) - v(vdd)/2
meas tran t_por when porb_rel=0 rise=1
meas tran t_det when det_rel=0 fall=last to=1m
meas tran trip_v find v(vdd) at=t_por
* any fall after the release counts, the rise and hold included
meas tran reset_v find v(vdd) when porb_rel=0 fall=1 from=$&t_por
meas tran i_static avg i(vsup) from=1.04m to=1.05m
let delay_us = 1e6*(t_por - t_det)
let idd_ua = -1e6*i_static
echo "delay_us = $&delay_us"
echo "idd_ua = $&idd_ua"
destroy all

* fast rise: delay after VDD reaches its final level
alterparam t_ramp = 1u
reset
tran 2n 30u
let porb_rel = v(porb) - v(vdd)/2
meas tran t_por_fast when porb_rel=0 rise=1
let fast_delay_us = 1e6*(t_por_fast - 1u)
echo "fast_delay_us = $&fast_delay_us"
.endc

.end
