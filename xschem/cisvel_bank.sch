v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------} -40 -700 0 0 0.3 0.3 {}
T {cisvel_bank.sch  --  thermometer MIM load bank, both nodes} -40 -670 0 0 0.4 0.4 {}
T {-----------------------------------------------------------} -40 -630 0 0 0.3 0.3 {}
C {iopin.sym} -40 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 -530 0 1 {name=p2 lab=VSS}
C {iopin.sym} -40 -500 0 1 {name=p3 lab=XI}
C {iopin.sym} -40 -470 0 1 {name=p4 lab=XO}
C {ipin.sym} -40 -440 0 0 {name=p5 lab=T[62:0]}

T {T[i] high turns unit i on at both nodes. The logic's registered outputs drive the two switch gates} 0 -380 0 0 0.3 0.3 {}
T {directly (about 12 fF with the line), so the bank holds no buffers of its own and no decode} 0 -350 0 0 0.3 0.3 {}

T {XI units} 600 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CUI[62:0] model=cap_cmim w=12.1e-6 l=12.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l17 lab=XI}
C {lab_pin.sym} 600 -270 0 0 {name=l18 lab=BI[62:0]}
T {0.222 pF: largest step in the window under 7 ppm with caps 10% high} 620 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MSI[62:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l19 lab=BI[62:0]}
C {lab_pin.sym} 580 -150 0 0 {name=l20 lab=T[62:0]}
C {lab_pin.sym} 620 -120 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 620 -150 0 0 {name=l22 lab=VSS}
T {about 200 ohm on, unit Q near 100 at ss_cold; shared drain keeps the off unit near 6 fF} 640 -170 0 0 0.2 0.2 {}

T {XO units} 1100 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CUO[62:0] model=cap_cmim w=12.1e-6 l=12.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l23 lab=XO}
C {lab_pin.sym} 1100 -270 0 0 {name=l24 lab=BO[62:0]}
T {same unit as XI} 1120 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=MSO[62:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 0 {name=l25 lab=BO[62:0]}
C {lab_pin.sym} 1080 -150 0 0 {name=l26 lab=T[62:0]}
C {lab_pin.sym} 1120 -120 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 -150 0 0 {name=l28 lab=VSS}
T {same switch as XI} 1140 -170 0 0 0.2 0.2 {}

T {fixed load} 600 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -520 0 0 {name=CFI model=cap_cmim w=43.9e-6 l=43.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -550 0 0 {name=l39 lab=XI}
C {lab_pin.sym} 600 -490 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -520 0 0 {name=CFO model=cap_cmim w=43.9e-6 l=43.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -550 0 0 {name=l41 lab=XO}
C {lab_pin.sym} 1100 -490 0 0 {name=l42 lab=VSS}
T {2.9 pF per node: code 63 still reaches -50 ppm with MIM 10% low} 620 -540 0 0 0.2 0.2 {}

