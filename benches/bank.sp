cisvel bank: unit step and off-unit capacitance at XI
* ---------------------------------------------------------------------------
* bank.sp  --  bank alone, capacitance of one unit on and off
* ---------------------------------------------------------------------------

.include spice/cisvel_tdrive.spice

.param code=40 drive_xi=1 drive_xo=0
.param node_dc=0.4
.param fosc=24e6

* supply and static code
vdd vdd 0 {vdd}
xcode t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0  0 cisvel_tdrive toff=1

* device under test
xdut vdd 0 xi xo
+ t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ cisvel_bank

* crystal nodes held near the core's DC through its bias resistance
vnode node 0 {node_dc}
rbxi xi node 275k
rbxo xo node 275k

* unit test current into one node at a time
ixi 0 xi dc 0 ac {drive_xi}
ixo 0 xo dc 0 ac {drive_xo}

.control
let w = 2 * pi * 24e6

* XI at codes 40 and 41; unit 40 is off at code 40
alterparam code=40
reset
ac lin 1 24e6 24e6
let c = imag(1 / v(xi)) / w
let plate = real(v("xdut.bi[40]") / v(xi))
set xi40 = "$&c"
set plate = "$&plate"
alterparam code=41
reset
ac lin 1 24e6 24e6
let c = imag(1 / v(xi)) / w
set xi41 = "$&c"

* XO at the same codes
alterparam drive_xi=0
alterparam drive_xo=1
alterparam code=40
reset
ac lin 1 24e6 24e6
let c = imag(1 / v(xo)) / w
set xo40 = "$&c"
alterparam code=41
reset
ac lin 1 24e6 24e6
let c = imag(1 / v(xo)) / w
set xo41 = "$&c"

* the off unit is its MIM in series with the bottom plate's load
let step = $xi41 - $xi40
let step_ff = step * 1e15
let off_ff = step * (1 - $plate) / $plate * 1e15
let xo_step_ff = ($xo41 - $xo40) * 1e15
let xi_pf = $xi40 * 1e12
let xo_pf = $xo40 * 1e12
print step_ff off_ff xo_step_ff xi_pf xo_pf
.endc
.end
