* ---------------------------------------------------------------------------
* alcloop_drive.spice  --  regulator and core with the arm's current forced
* ---------------------------------------------------------------------------

* The motional arm is replaced by a current source at 24 MHz, and the bank,
* detector and squarer by their admittance at 24 MHz: a series R and C on
* each node and a capacitance between them. The drive
* is a staircase of levels whole cycles long, starting at ifirst and rising
* by istep each tlevel; it is a cosine, so that every level change meets a
* current peak and leaves the capacitive nodes without a DC offset.
.include benches/board.spice
.param rload_xi=1 cload_xi=10p rload_xo=1 cload_xo=10p cload_m=1f
+ ifirst=0 istep=0 tlevel=1 tkick=0 kick=1 gservo=20u tservo=0

vdd vdd 0 {vdd}
xref ibias 0 reference
xen en 0 drive level={vdd}

* blocks and routing as in the analog top
xbias vdd 0 ibias en pb nb cisvel_bias
xalc  vdd 0 xi pb en pc cisvel_alc
xcore vdd 0 xi xo pc cisvel_core
xboard xi xo 0 board
xwxi xi 0 cparasitic C=30f
xwxo xo 0 cparasitic C=30f
xwpb pb 0 cparasitic C=20f
xwpc pc 0 cparasitic C=20f
xwnb nb 0 cparasitic C=40f

* bank, detector and squarer at the code
rlxi xi lxi {rload_xi}
clxi lxi 0 {cload_xi}
rlxo xo lxo {rload_xo}
clxo lxo 0 {cload_xo}
clm xi xo {cload_m}

* arm current
bamp amp 0 v = time <= 0 ? 0 : time < {tkick} ? {kick} * {ifirst} : time < {tlevel} ? {ifirst} : {ifirst} + {istep}
barm xo xi i = v(amp) * cos(2 * 3.14159265358979 * 24e6 * time)

* Until tservo a DC servo from XO's mean to XI's settles the self-bias, which
* Rb alone takes about 4 us to reach. gservo is about five times Rb's
* conductance. Each mean passes two 0.1 us RC stages, so that the servo's
* ripple into XI stays well under 0.1% of the arm current.
exo xoa 0 xo 0 1
rxo1 xoa xob 10k
cxo1 xob 0 10p
rxo2 xob xom 10k
cxo2 xom 0 10p
exi xia 0 xi 0 1
rxi1 xia xib 10k
cxi1 xib 0 10p
rxi2 xib xim 10k
cxi2 xim 0 10p
bservo 0 xi i = time < {tservo} ? {gservo} * (v(xom) - v(xim)) : 0

.option method=trap

* unit arm current for the drive gain
iunit xo xi dc 0 ac 0

.control
alter iunit acmag = 1
ac lin 1 24e6 24e6
let gain = mag(v(xi))
set gain = $&gain
destroy
alter iunit acmag = 0

* a first level given as XI's amplitude is set from the gain at the
* operating point, where the core runs at I_max
if afirst > 0
  let ifirst = afirst / $gain
  let istep = astep / $gain
  echo "drive_first_a = $&ifirst"
  echo "drive_step_a = $&istep"
  alterparam ifirst = $&ifirst
  alterparam istep = $&istep
  reset
else
  echo "drive_first_a = $&ifirst"
  echo "drive_step_a = $&istep"
end

let period = 1 / 24e6
let step = period / 100
let stop = cycles * period
save v(xi) v(xo) @n.xcore.xmsrc.nsg13_lv_pmos[ids] v(pc)
tran $&step $&stop 0 $&step
wrdata drive_{$&tag} v(xi) v(xo) @n.xcore.xmsrc.nsg13_lv_pmos[ids] v(pc)
.endc
