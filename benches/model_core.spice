* ---------------------------------------------------------------------------
* model_core.spice  --  core, bias and regulator driven at the oscillation's phasors
* ---------------------------------------------------------------------------

.include benches/board.spice

* XI carries a cos(wt) and XO c cos(wt) + s sin(wt), the levels a, c and s
* coming from model_levels.txt in the run folder as rows {t a c s}. Both
* nodes sit on one DC, which a servo moves until the core's mean current at
* XO is zero, as Rb makes it in the oscillator. The servo's 0.25 us time
* constant settles the rectification shift within 30 cycles.
.param fdrive=24e6 cservo=350p

vdd vdd 0 {vdd}
xref ibias 0 reference
xen en 0 drive level={vdd}
xbias vdd 0 ibias en pb nb cisvel_bias
xalc vdd 0 xi pb en pc cisvel_alc
xcore vdd 0 xi xo pc cisvel_core
xwpb pb 0 cparasitic C=20f
xwpc pc 0 cparasitic C=20f

* drive levels
alevels %vd([a 0 c 0 s 0]) levels
.model levels filesource (file="model_levels.txt" amploffset=[0 0 0] amplscale=[1 1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* common DC servo, filtered so that its ripple stays off the drives
fservo dc 0 vsxo 1
cservo dc 0 {cservo}
rfilter dc dcf 1k
cfilter dcf 0 50p

* drives, with AC sources for the small-signal admittances
bxi xi_drive 0 v = v(dcf) + v(a) * cos(2 * 3.14159265358979 * fdrive * time)
vacxi xi xi_drive dc 0 ac 0
bxo xo_drive 0 v = v(dcf) + v(c) * cos(2 * 3.14159265358979 * fdrive * time) + v(s) * sin(2 * 3.14159265358979 * fdrive * time)
vacxo xo_ac xo_drive dc 0 ac 0
vsxo xo_ac xo dc 0

.option method=trap

.control
* small-signal admittances at XO: from XI, then from XO
alter vacxi acmag = 1
ac lin 1 $&fdrive $&fdrive
let y21 = i(vsxo)
wrdata core_y21 y21
destroy
alter vacxi acmag = 0
alter vacxo acmag = 1
ac lin 1 $&fdrive $&fdrive
let y22 = i(vsxo)
wrdata core_y22 y22
destroy
alter vacxo acmag = 0

let period = 1 / fdrive
let step = period / 100
save v(xi) v(xo) i(vsxo) v(dcf) v(pc) v(xalc.vpk) v(xalc.vrf) v(xalc.vo1) v(xalc.vo2) i(vdd)
tran $&step $&stop 0 $&step
wrdata core_wave v(xi) v(xo) i(vsxo) v(dcf)
wrdata core_alc v(pc) v(xalc.vpk) v(xalc.vrf) v(xalc.vo1) v(xalc.vo2) i(vdd)
.endc
