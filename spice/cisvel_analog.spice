* ---------------------------------------------------------------------------
* cisvel_analog.spice  --  the six analog cells wired together
* ---------------------------------------------------------------------------

.subckt cisvel_analog VDD VSS XI XO IBIAS EN PORB DETEN DET CLK
+ T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 

* bias, amplitude regulator and oscillator
xbias VDD VSS IBIAS EN PB NB cisvel_bias
xalc  VDD VSS XI PB EN PC cisvel_alc
xcore VDD VSS XI XO PC cisvel_core
xbank VDD VSS XI XO
+ T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 
+ cisvel_bank

* amplitude detector, squarer and power-on reset
xdet  VDD VSS XI NB DETEN DET cisvel_det
xsq   VDD VSS XO EN CLK cisvel_sq
xpor  VDD VSS PORB cisvel_por

* routing between the cells
xwxi  XI  VSS cparasitic C=30f
xwxo  XO  VSS cparasitic C=30f
xwpb  PB  VSS cparasitic C=20f
xwpc  PC  VSS cparasitic C=20f
xwnb  NB  VSS cparasitic C=40f
xwclk CLK VSS cparasitic C=20f

.ends cisvel_analog
