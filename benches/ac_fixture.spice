* ---------------------------------------------------------------------------
* ac_fixture.spice  --  analog top with a static code, arm removed
* ---------------------------------------------------------------------------

.include spice/cisvel_analog.spice
.include spice/cisvel_tdrive.spice
.include benches/board.spice

.param code=0 en0={vdd} en1={vdd} ten=10n toff=1 deten_level={vdd} deten0={deten_level}

* supply, reference and static controls
vdd vdd 0 {vdd}
xref ibias 0 reference
xen en 0 step tstep={ten} v0={en0} v1={en1}
xdeten deten 0 step tstep={ten} v0={deten0} v1={deten_level}
xcode t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0  0 cisvel_tdrive toff={toff}

* device under test
xdut vdd 0 xi xo ibias en porb deten det clk
+ t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 
+ cisvel_analog
xboard xi xo 0 board

* standard-cell inputs on the outputs
xdetload detb det vdd 0 sg13g2_inv_1
xclkload clkb clk vdd 0 sg13g2_inv_1
xporbload porbb porb vdd 0 sg13g2_inv_1

* unit current between XI and XO in place of the motional arm
iarm xo xi dc 0 ac 1
