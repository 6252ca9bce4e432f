* small extracted bank: two units, one switch in two fingers
.subckt bank VSS XI T0 T1
X1 VSS T0 b0 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 b0 T0 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 VSS T1 b1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u
+ l=0.13u pre_layout=0
X4 XI b0 cap_cmim l=12.1u w=12.1u
X5 XI b1 cap_cmim l=12.1u w=12.1u
C0 T0 T1 2e-17
C1 T0 b1 3e-17
C2 b0 b1 1e-16
C3 XI b0 1e-15
C4 b0 VSS 4e-15
.ends bank
