v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {# ---------------------------------------------------------------------------} -200 -900 0 0 0.30 0.30 {}
T {# cisvel_det.sch  --  crystal amplitude detector and threshold comparator} -200 -870 0 0 0.30 0.30 {}
T {# ---------------------------------------------------------------------------} -200 -840 0 0 0.30 0.30 {}
C {iopin.sym} -160 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -720 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -680 0 0 {name=p3 lab=XI}
C {ipin.sym} -160 -640 0 0 {name=p4 lab=NB}
C {ipin.sym} -160 -600 0 0 {name=p5 lab=DETEN}
C {opin.sym} -160 -560 0 0 {name=p6 lab=DET}
T {ENABLE} -40 -640 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MENBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -510 0 0 {name=l2 sig_type=std_logic lab=DETENB}
C {lab_pin.sym} -20 -540 0 0 {name=l3 sig_type=std_logic lab=DETEN}
C {lab_pin.sym} 20 -540 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=MENBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 0 {name=l5 sig_type=std_logic lab=DETENB}
C {lab_pin.sym} 20 -390 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -420 0 0 {name=l7 sig_type=std_logic lab=DETEN}
C {lab_pin.sym} 20 -420 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {DETEN inverse for the off clamps} -40 -375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MPASS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -230 0 0 {name=l10 sig_type=std_logic lab=NBL}
C {lab_pin.sym} -20 -260 0 0 {name=l11 sig_type=std_logic lab=DETEN}
C {lab_pin.sym} 20 -260 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {passes NB while DETEN is high} -40 -215 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNBOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 20 -70 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l15 sig_type=std_logic lab=DETENB}
C {lab_pin.sym} 20 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NBL to VSS stops every sink} -40 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPBOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 90 0 0 {name=l18 sig_type=std_logic lab=PBL}
C {lab_pin.sym} -20 60 0 0 {name=l19 sig_type=std_logic lab=DETEN}
C {lab_pin.sym} 20 60 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PBL to VDD stops every PMOS source} -40 105 0 0 0.20 0.20 {}
T {BIAS} 460 -640 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -540 0 0 {name=MPD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -570 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -510 0 0 {name=l22 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 480 -540 0 0 {name=l23 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 520 -540 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {PMOS diode, about 0.55 uA, 8 um2 for matching} 460 -495 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -420 0 0 {name=MS1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -450 0 0 {name=l25 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 520 -390 0 0 {name=l26 sig_type=std_logic lab=ms_1}
C {lab_pin.sym} 480 -420 0 0 {name=l27 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 520 -420 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=MS2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l29 sig_type=std_logic lab=ms_1}
C {lab_pin.sym} 520 -310 0 0 {name=l30 sig_type=std_logic lab=ms_2}
C {lab_pin.sym} 480 -340 0 0 {name=l31 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 520 -340 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 0 {name=MS3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 0 {name=l33 sig_type=std_logic lab=ms_2}
C {lab_pin.sym} 520 -230 0 0 {name=l34 sig_type=std_logic lab=ms_3}
C {lab_pin.sym} 480 -260 0 0 {name=l35 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 520 -260 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -180 0 0 {name=MS4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 0 {name=l37 sig_type=std_logic lab=ms_3}
C {lab_pin.sym} 520 -150 0 0 {name=l38 sig_type=std_logic lab=ms_4}
C {lab_pin.sym} 480 -180 0 0 {name=l39 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 520 -180 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MS5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l41 sig_type=std_logic lab=ms_4}
C {lab_pin.sym} 520 -70 0 0 {name=l42 sig_type=std_logic lab=ms_5}
C {lab_pin.sym} 480 -100 0 0 {name=l43 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 520 -100 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=MS6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -50 0 0 {name=l45 sig_type=std_logic lab=ms_5}
C {lab_pin.sym} 520 10 0 0 {name=l46 sig_type=std_logic lab=ms_6}
C {lab_pin.sym} 480 -20 0 0 {name=l47 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 520 -20 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MS7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l49 sig_type=std_logic lab=ms_6}
C {lab_pin.sym} 520 90 0 0 {name=l50 sig_type=std_logic lab=ms_7}
C {lab_pin.sym} 480 60 0 0 {name=l51 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 520 60 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 140 0 0 {name=MS8 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 110 0 0 {name=l53 sig_type=std_logic lab=ms_7}
C {lab_pin.sym} 520 170 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 140 0 0 {name=l55 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 520 140 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {eight 1u/2u in series copy NB at about 0.55 uA; one narrow device spreads 0.50 to 0.94 uA over corners} 460 200 0 0 0.20 0.20 {}
T {JUNCTION REFERENCE} 960 -640 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -540 0 0 {name=MPJ l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -510 0 0 {name=l58 sig_type=std_logic lab=J}
C {lab_pin.sym} 980 -540 0 0 {name=l59 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 1020 -540 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {two units, 1.1 to 1.3 uA: the junction keeps at least 0.4 uA beside the string} 960 -495 0 0 0.20 0.20 {}
C {sg13g2_pr/dpantenna.sym} 1020 -420 0 0 {name=DJ model=dpantenna l=10u w=10u spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 0 {name=l61 sig_type=std_logic lab=J}
C {lab_pin.sym} 1020 -450 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {about 0.66 V at tt, no process corner; its -1.9 mV/K offsets the PTAT rectification term} 980 -375 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1020 -300 0 0 {name=RU1 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -330 0 0 {name=l63 sig_type=std_logic lab=J}
C {lab_pin.sym} 1020 -270 0 0 {name=l64 sig_type=std_logic lab=VS1}
T {thirteen equal units of about 104 kohm, 0.5 uA at tt} 980 -285 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1020 -180 0 0 {name=RU2 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -210 0 0 {name=l65 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 1020 -150 0 0 {name=l66 sig_type=std_logic lab=VBH}
T {VBH at 11/13 J} 980 -165 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1020 -60 0 0 {name=RU3 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -90 0 0 {name=l67 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 1020 -30 0 0 {name=l68 sig_type=std_logic lab=VBL}
T {offset VBH - VBL = J/13, a ratio of like units, so the sheet corner cancels; J/13 puts the trip near 120 mV at tt} 980 -45 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1020 60 0 0 {name=RU4 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 30 0 0 {name=l69 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1020 90 0 0 {name=l70 sig_type=std_logic lab=VS4}
T {VBL at 10/13 J: outputs at 0.24 to 0.38 V, sink VDS over 100 mV and the PMOS pair in range} 980 75 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1020 180 0 0 {name=RU5 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 150 0 0 {name=l71 sig_type=std_logic lab=VS4}
C {lab_pin.sym} 1020 210 0 0 {name=l72 sig_type=std_logic lab=VS5}
C {sg13g2_pr/rhigh.sym} 1020 300 0 0 {name=RU6 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 270 0 0 {name=l221 sig_type=std_logic lab=VS5}
C {lab_pin.sym} 1020 330 0 0 {name=l222 sig_type=std_logic lab=VS6}
C {sg13g2_pr/rhigh.sym} 1020 420 0 0 {name=RU7 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 390 0 0 {name=l223 sig_type=std_logic lab=VS6}
C {lab_pin.sym} 1020 450 0 0 {name=l224 sig_type=std_logic lab=VS7}
C {sg13g2_pr/rhigh.sym} 1220 -420 0 0 {name=RU8 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -450 0 0 {name=l225 sig_type=std_logic lab=VS7}
C {lab_pin.sym} 1220 -390 0 0 {name=l226 sig_type=std_logic lab=VS8}
C {sg13g2_pr/rhigh.sym} 1220 -300 0 0 {name=RU9 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -330 0 0 {name=l227 sig_type=std_logic lab=VS8}
C {lab_pin.sym} 1220 -270 0 0 {name=l228 sig_type=std_logic lab=VS9}
C {sg13g2_pr/rhigh.sym} 1220 -180 0 0 {name=RU10 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -210 0 0 {name=l229 sig_type=std_logic lab=VS9}
C {lab_pin.sym} 1220 -150 0 0 {name=l230 sig_type=std_logic lab=VS10}
C {sg13g2_pr/rhigh.sym} 1220 -60 0 0 {name=RU11 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -90 0 0 {name=l231 sig_type=std_logic lab=VS10}
C {lab_pin.sym} 1220 -30 0 0 {name=l232 sig_type=std_logic lab=VS11}
C {sg13g2_pr/rhigh.sym} 1220 60 0 0 {name=RU12 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 30 0 0 {name=l233 sig_type=std_logic lab=VS11}
C {lab_pin.sym} 1220 90 0 0 {name=l234 sig_type=std_logic lab=VS12}
C {sg13g2_pr/rhigh.sym} 1220 180 0 0 {name=RU13 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 150 0 0 {name=l235 sig_type=std_logic lab=VS12}
C {lab_pin.sym} 1220 210 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1220 300 0 0 {name=CDH model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l237 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 1220 330 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {replica gate low-pass, 97 fF} 1180 345 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1220 420 0 0 {name=CBL model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l239 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1220 450 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {keeps the ripple of A off the string} 1180 465 0 0 0.20 0.20 {}
T {PEAK DETECTOR AND REPLICA} 1460 -640 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cmim.sym} 1520 -540 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 0 {name=l73 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1520 -510 0 0 {name=l74 sig_type=std_logic lab=A}
T {151 fF into about 30 fF at A, gain 0.83, under 0.1 pF on XI} 1480 -495 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1520 -400 0 0 {name=RB w=0.5u l=170u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -430 0 0 {name=l75 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1520 -370 0 0 {name=l76 sig_type=std_logic lab=A}
T {500 kohm holds A at VBL, about 1.5 uS and 3 ohm of RN at code 0} 1480 -355 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -240 0 0 {name=MF1 l=1.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -210 0 0 {name=l78 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 1480 -240 0 0 {name=l79 sig_type=std_logic lab=A}
C {lab_pin.sym} 1520 -240 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {peak follower, weak inversion at 0.27 uA, 9 um2 for matching} 1460 -195 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1520 -100 0 0 {name=CH model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l81 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 1520 -70 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {1 pF hold, about 11 mV ripple at 24 MHz} 1480 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=MK1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l83 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 1520 70 0 0 {name=l84 sig_type=std_logic lab=mk_1}
C {lab_pin.sym} 1480 40 0 0 {name=l85 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1520 40 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MK2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 0 {name=l87 sig_type=std_logic lab=mk_1}
C {lab_pin.sym} 1520 150 0 0 {name=l88 sig_type=std_logic lab=mk_2}
C {lab_pin.sym} 1480 120 0 0 {name=l89 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1520 120 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MK3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l91 sig_type=std_logic lab=mk_2}
C {lab_pin.sym} 1520 230 0 0 {name=l92 sig_type=std_logic lab=mk_3}
C {lab_pin.sym} 1480 200 0 0 {name=l93 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1520 200 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 280 0 0 {name=MK4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 250 0 0 {name=l95 sig_type=std_logic lab=mk_3}
C {lab_pin.sym} 1520 310 0 0 {name=l96 sig_type=std_logic lab=mk_4}
C {lab_pin.sym} 1480 280 0 0 {name=l97 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1520 280 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MK5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l99 sig_type=std_logic lab=mk_4}
C {lab_pin.sym} 1520 390 0 0 {name=l100 sig_type=std_logic lab=mk_5}
C {lab_pin.sym} 1480 360 0 0 {name=l101 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1520 360 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MK6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l103 sig_type=std_logic lab=mk_5}
C {lab_pin.sym} 1520 470 0 0 {name=l104 sig_type=std_logic lab=mk_6}
C {lab_pin.sym} 1480 440 0 0 {name=l105 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1520 440 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MK7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l107 sig_type=std_logic lab=mk_6}
C {lab_pin.sym} 1520 550 0 0 {name=l108 sig_type=std_logic lab=mk_7}
C {lab_pin.sym} 1480 520 0 0 {name=l109 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1520 520 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MK8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l111 sig_type=std_logic lab=mk_7}
C {lab_pin.sym} 1520 630 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 600 0 0 {name=l113 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 1520 600 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {eight 0.5u/2u in series, about 0.27 uA} 1460 660 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -240 0 0 {name=MF2 l=1.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -210 0 0 {name=l116 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 1980 -240 0 0 {name=l117 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 2020 -240 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {replica follower, same size and current} 1960 -195 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2020 -100 0 0 {name=CR model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l119 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 2020 -70 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {replica output filter} 1980 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 0 {name=MJ1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 10 0 0 {name=l121 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 2020 70 0 0 {name=l122 sig_type=std_logic lab=mj_1}
C {lab_pin.sym} 1980 40 0 0 {name=l123 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2020 40 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=MJ2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=l125 sig_type=std_logic lab=mj_1}
C {lab_pin.sym} 2020 150 0 0 {name=l126 sig_type=std_logic lab=mj_2}
C {lab_pin.sym} 1980 120 0 0 {name=l127 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2020 120 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MJ3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l129 sig_type=std_logic lab=mj_2}
C {lab_pin.sym} 2020 230 0 0 {name=l130 sig_type=std_logic lab=mj_3}
C {lab_pin.sym} 1980 200 0 0 {name=l131 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2020 200 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 280 0 0 {name=MJ4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 250 0 0 {name=l133 sig_type=std_logic lab=mj_3}
C {lab_pin.sym} 2020 310 0 0 {name=l134 sig_type=std_logic lab=mj_4}
C {lab_pin.sym} 1980 280 0 0 {name=l135 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2020 280 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=MJ5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l137 sig_type=std_logic lab=mj_4}
C {lab_pin.sym} 2020 390 0 0 {name=l138 sig_type=std_logic lab=mj_5}
C {lab_pin.sym} 1980 360 0 0 {name=l139 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2020 360 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 440 0 0 {name=MJ6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 410 0 0 {name=l141 sig_type=std_logic lab=mj_5}
C {lab_pin.sym} 2020 470 0 0 {name=l142 sig_type=std_logic lab=mj_6}
C {lab_pin.sym} 1980 440 0 0 {name=l143 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2020 440 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MJ7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l145 sig_type=std_logic lab=mj_6}
C {lab_pin.sym} 2020 550 0 0 {name=l146 sig_type=std_logic lab=mj_7}
C {lab_pin.sym} 1980 520 0 0 {name=l147 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2020 520 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MJ8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l149 sig_type=std_logic lab=mj_7}
C {lab_pin.sym} 2020 630 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l151 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 2020 600 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {eight 0.5u/2u in series, about 0.27 uA} 1960 660 0 0 0.20 0.20 {}
T {COMPARATOR} 2460 -640 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -540 0 0 {name=MT l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -570 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -510 0 0 {name=l154 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2680 -540 0 0 {name=l155 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 2720 -540 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {tail, two units, about 1.1 uA} 2660 -495 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 0 {name=l157 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2520 -370 0 0 {name=l158 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2480 -400 0 0 {name=l159 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 2520 -400 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {PMOS pair takes inputs at 0.2 to 0.4 V} 2460 -355 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -400 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 0 {name=l161 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2920 -370 0 0 {name=l162 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 2880 -400 0 0 {name=l163 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 2920 -400 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {8 um2 each for offset} 2860 -355 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -240 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -270 0 0 {name=l165 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2520 -210 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 -240 0 0 {name=l167 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2520 -240 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {mirror load, 8 um2 for offset} 2460 -195 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -240 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -270 0 0 {name=l169 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 2920 -210 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 -240 0 0 {name=l171 sig_type=std_logic lab=O1}
C {lab_pin.sym} 2920 -240 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -80 0 0 {name=MOFFA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -110 0 0 {name=l173 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 2920 -50 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 -80 0 0 {name=l175 sig_type=std_logic lab=DETENB}
C {lab_pin.sym} 2920 -80 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {holds OUTA low while off} 2860 -35 0 0 0.20 0.20 {}
T {OUTPUT} 3160 -640 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -540 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -570 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -510 0 0 {name=l178 sig_type=std_logic lab=N2}
C {lab_pin.sym} 3180 -540 0 0 {name=l179 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 3220 -540 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {0.55 uA load} 3160 -495 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -540 0 0 {name=MP2OFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -570 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 -510 0 0 {name=l182 sig_type=std_logic lab=N2}
C {lab_pin.sym} 3480 -540 0 0 {name=l183 sig_type=std_logic lab=DETEN}
C {lab_pin.sym} 3520 -540 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {holds N2 high while off} 3460 -495 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -380 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -410 0 0 {name=l185 sig_type=std_logic lab=N2}
C {lab_pin.sym} 3220 -350 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 -380 0 0 {name=l187 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 3220 -380 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {matches M4 at the same current, so it trips at the balanced OUTA level} 3160 -335 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -380 0 0 {name=MPO l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -410 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 -350 0 0 {name=l190 sig_type=std_logic lab=DET}
C {lab_pin.sym} 3480 -380 0 0 {name=l191 sig_type=std_logic lab=N2}
C {lab_pin.sym} 3520 -380 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -260 0 0 {name=MNO l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -290 0 0 {name=l193 sig_type=std_logic lab=DET}
C {lab_pin.sym} 3520 -230 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 -260 0 0 {name=l195 sig_type=std_logic lab=N2}
C {lab_pin.sym} 3520 -260 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {l=0.5u limits crowbar while N2 slews} 3460 -215 0 0 0.20 0.20 {}
T {ESTIMATED WIRE LOADS} 3160 -80 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cpara.sym} 3200 20 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 -10 0 0 {name=l197 sig_type=std_logic lab=XI}
C {lab_pin.sym} 3200 50 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3320 20 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3320 -10 0 0 {name=l199 sig_type=std_logic lab=A}
C {lab_pin.sym} 3320 50 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3440 20 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3440 -10 0 0 {name=l201 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 3440 50 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3560 20 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3560 -10 0 0 {name=l203 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 3560 50 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3680 20 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3680 -10 0 0 {name=l205 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 3680 50 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 20 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3800 -10 0 0 {name=l207 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 3800 50 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 180 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 150 0 0 {name=l209 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 3200 210 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3320 180 0 0 {name=CW8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3320 150 0 0 {name=l211 sig_type=std_logic lab=PBL}
C {lab_pin.sym} 3320 210 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3440 180 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3440 150 0 0 {name=l213 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3440 210 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3560 180 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3560 150 0 0 {name=l215 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 3560 210 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3680 180 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3680 150 0 0 {name=l217 sig_type=std_logic lab=N2}
C {lab_pin.sym} 3680 210 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 180 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 150 0 0 {name=l219 sig_type=std_logic lab=DET}
C {lab_pin.sym} 3800 210 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 340 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 310 0 0 {name=l241 sig_type=std_logic lab=J}
C {lab_pin.sym} 3200 370 0 0 {name=l242 sig_type=std_logic lab=VSS}
