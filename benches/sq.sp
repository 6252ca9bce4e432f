* cisvel_sq: clock swing, duty, supply and off current
* ----------------------------------------------------------------------------
* sq.sp  --  squarer swing, duty and current testbench
* ----------------------------------------------------------------------------

* XO source and load
* The crystal node is modelled as its 4 pF parasitic behind 1 kohm. The source
* amplitude is raised by |1 + j w Rs Cx| so that XO itself swings by amp.
.param period = {1/24e6}
.param rs     = 1k
.param cx     = 4p
.param xo_dc  = 0.6
.param gain   = {sqrt(1 + (2*3.14159265*24e6*rs*cx)**2)}
.param amp    = 34m

vdd   vdd   0  {vdd}
vload vload 0  {vdd}
ven   en    0  {vdd}
vxo   xs    0  dc {xo_dc} ac 1 sin({xo_dc} {amp*gain} 24e6)
rxo   xs    xo {rs}
cxo   xo    0  {cx}

vsense xo xo_pin 0
x1 vdd 0 xo_pin en clk cisvel_sq

* one sg13g2_inv_1 input (sizes of the kit cell) plus the loop logic's clock pin
xlp  load_out clk vload vload sg13_lv_pmos w=1.12u l=0.13u ng=1
xln  load_out clk 0     0     sg13_lv_nmos w=0.74u l=0.13u ng=1
cpin clk 0 5f

.options reltol=1e-4

.control
let vdd_v = @vdd[dc]
let t_per = 1/24e6
let t0    = 3u
let ncyc  = 24

* swing and duty at a third of the lowest allowed trip (102 mV) and at 300 mV
foreach amp_v 34m 300m
  alterparam amp = $amp_v
  reset
  tran 0.05n 4u 2.5u
  let worst_high = vdd_v
  let worst_low  = 0
  let high_sum   = 0
  let k = 0
  while k < ncyc
    let ta = t0 + k*t_per
    let tb = ta + t_per
    meas tran cyc_hi max v(clk) from=$&ta to=$&tb
    meas tran cyc_lo min v(clk) from=$&ta to=$&tb
    if cyc_hi < worst_high
      let worst_high = cyc_hi
    end
    if cyc_lo > worst_low
      let worst_low = cyc_lo
    end
    let k = k + 1
  end
  let half = vdd_v/2
  let tend = t0 + ncyc*t_per
  let k = 0
  while k < 20
    let ta = t0 + k*t_per
    meas tran t_r when v(clk)=$&half rise=1 td=$&ta
    meas tran t_f when v(clk)=$&half fall=1 td=$&t_r
    let high_sum = high_sum + t_f - t_r
    let k = k + 1
  end
  let duty = 100*high_sum/(20*t_per)
  let gap_high = 100*(vdd_v - worst_high)/vdd_v
  let gap_low  = 100*worst_low/vdd_v
  let gap = gap_high
  if gap_low > gap
    let gap = gap_low
  end
  meas tran xo_hi max v(xo) from=$&t0 to=$&tend
  meas tran xo_lo min v(xo) from=$&t0 to=$&tend
  meas tran i_avg avg i(vdd) from=$&t0 to=$&tend
  let xo_mv = 1000*(xo_hi - xo_lo)/2
  let idd   = -1e6*i_avg
  if $amp_v = 34m
    echo "xo_amp_mv = $&xo_mv"
    echo "rail_gap_pct = $&gap"
    echo "duty_pct = $&duty"
    echo "idd_ua = $&idd"
  else
    echo "xo_amp_300_mv = $&xo_mv"
    echo "rail_gap_300_pct = $&gap"
    echo "duty_300_pct = $&duty"
    echo "idd_300_ua = $&idd"
  end
  destroy all
end

* load on XO at 24 MHz, EN high
alterparam amp = 34m
reset
ac lin 1 24e6 24e6
let y_xo  = i(vsense)/v(xo_pin)
let xo_g_us = 1e6*real(y_xo)
let xo_c_ff = 1e15*imag(y_xo)/(2*pi*24e6)
echo "xo_g_us = $&xo_g_us"
echo "xo_c_ff = $&xo_c_ff"
destroy all

* off: EN low, XO still at 300 mV
alterparam amp = 300m
reset
alter ven dc = 0
tran 0.05n 4u 2.5u
meas tran i_off avg i(vdd) from=3u to=4u
meas tran clk_max max v(clk) from=2.5u to=4u
let off_ua = -1e6*i_off
let off_clk_pct = 100*clk_max/vdd_v
echo "off_ua = $&off_ua"
echo "off_clk_pct = $&off_clk_pct"
.endc

.end
