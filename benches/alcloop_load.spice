* ---------------------------------------------------------------------------
* alcloop_load.spice  --  admittance of the bank, detector and squarer
* ---------------------------------------------------------------------------

* What the analog top hangs on XI and XO besides the regulator and the core,
* after RDY: the bank at a static code, the detector with DETEN low and the
* squarer running. XI and XO are held by sources, each stepped in turn.
.include spice/cisvel_tdrive.spice
.include benches/board.spice
.param code=0

vdd vdd 0 {vdd}
xref ibias 0 reference
xen en 0 drive level={vdd}
xdeten deten 0 drive level=0
xbias vdd 0 ibias en pb nb cisvel_bias
xcode t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 0 cisvel_tdrive
xbank vdd 0 xi xo
+ t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ cisvel_bank
xdet vdd 0 xi nb deten det cisvel_det
xsq vdd 0 xo en clk cisvel_sq
xdetload detb det vdd 0 sg13g2_inv_1
xclkload clkb clk vdd 0 sg13g2_inv_1
xwnb nb 0 cparasitic C=40f
xwclk clk 0 cparasitic C=20f
vxi xi 0 dc 0 ac 0
vxo xo 0 dc 0 ac 0

.control
set nomcode = $&nom
foreach code 0 $nomcode 63
  alterparam code = $code
  reset
  alter vxi acmag = 1
  ac lin 1 24e6 24e6
  let y11 = -i(vxi)
  let y21 = -i(vxo)
  wrdata load_xi_$code y11 y21
  destroy
  alter vxi acmag = 0
  alter vxo acmag = 1
  ac lin 1 24e6 24e6
  let y12 = -i(vxi)
  let y22 = -i(vxo)
  wrdata load_xo_$code y12 y22
  destroy
end
.endc
