v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------------} -40 -600 0 0 0.3 0.3 {}
T {cisvel_core.sch  --  current-source-biased NMOS Pierce core} -40 -570 0 0 0.4 0.4 {}
T {-----------------------------------------------------------} -40 -530 0 0 0.3 0.3 {}
C {iopin.sym} -40 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 -430 0 1 {name=p2 lab=VSS}
C {iopin.sym} -40 -400 0 1 {name=p3 lab=XI}
C {iopin.sym} -40 -370 0 1 {name=p4 lab=XO}
C {ipin.sym} -40 -340 0 0 {name=p5 lab=PC}

T {current source} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MSRC l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PC}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=XO}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {20 times the regulator's PC diode: 200 uA at XI = 0; long L keeps its conductance low} 40 -320 0 0 0.2 0.2 {}

T {gm device} 0 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MGM l=0.3u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l5 lab=XO}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=XI}
C {lab_pin.sym} 20 -90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -120 0 0 {name=l8 lab=VSS}
T {moderate inversion: about 1.9 mS at 100 uA, VGS 0.35 V at tt; L=0.3u for output conductance; wide for rn_min at ss_hot} 40 -140 0 0 0.2 0.2 {}

T {bias resistor} 400 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 400 -200 0 0 {name=RB w=0.5e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=XO}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=XI}
T {275 kohm at tt: about 10 ohm of loss at code 0, and a small XI shift from the bank switch-on charge} 420 -220 0 0 0.2 0.2 {}

T {wire loads} 700 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 -150 0 0 {name=CWXI model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l11 lab=XI}
C {lab_pin.sym} 700 -120 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -150 0 0 {name=CWXO model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l13 lab=XO}
C {lab_pin.sym} 800 -120 0 0 {name=l14 lab=VSS}
T {core to pad routing} 720 -100 0 0 0.2 0.2 {}
