.subckt bank VSS XI
C0 XI b0 1e-15 extra
.ends bank
