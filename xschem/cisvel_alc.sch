v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {# ---------------------------------------------------------------------------} -200 -1000 0 0 0.30 0.30 {}
T {# cisvel_alc.sch -- crystal amplitude regulator for the core source} -200 -970 0 0 0.30 0.30 {}
T {# ---------------------------------------------------------------------------} -200 -940 0 0 0.30 0.30 {}
C {iopin.sym} -160 -860 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -820 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -780 0 0 {name=p3 lab=XI}
C {ipin.sym} -160 -740 0 0 {name=p4 lab=PB}
C {ipin.sym} -160 -700 0 0 {name=p5 lab=EN}
C {opin.sym} -160 -660 0 0 {name=p6 lab=PC}
T {ENABLE} -40 -740 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MENP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -640 0 0 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -610 0 0 {name=l9 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -640 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -550 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -520 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -490 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -520 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPCOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l16 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -370 0 0 {name=l17 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 -400 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {PC to VDD while EN is low: core off} 60 -415 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MPCDOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -280 0 0 {name=l20 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -250 0 0 {name=l21 sig_type=std_logic lab=PCD}
C {lab_pin.sym} 20 -280 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MGAOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l23 sig_type=std_logic lab=GA}
C {lab_pin.sym} -20 -160 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -130 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MNOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l27 sig_type=std_logic lab=NBA}
C {lab_pin.sym} -20 -40 0 0 {name=l28 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -10 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -40 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MPKOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l31 sig_type=std_logic lab=VPK}
C {lab_pin.sym} -20 80 0 0 {name=l32 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 110 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {hold cap starts empty, so the core wakes at I_max} 60 65 0 0 0.20 0.20 {}
T {JUNCTION REFERENCE} 460 -740 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -640 0 0 {name=MPJ l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -670 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -640 0 0 {name=l36 sig_type=std_logic lab=PB}
C {lab_pin.sym} 520 -610 0 0 {name=l37 sig_type=std_logic lab=J}
C {lab_pin.sym} 520 -640 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {a quarter of the 10 uA bias diode} 560 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/dpantenna.sym} 500 -520 0 0 {name=DJ model=dpantenna l=10u w=10u spiceprefix=X}
C {lab_pin.sym} 500 -490 0 0 {name=l39 sig_type=std_logic lab=J}
C {lab_pin.sym} 500 -550 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {about 0.69 V at tt, -1.6 mV/K, no process corner} 540 -535 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 500 -400 0 0 {name=RU1 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -430 0 0 {name=l41 sig_type=std_logic lab=J}
C {lab_pin.sym} 500 -370 0 0 {name=l42 sig_type=std_logic lab=VS1}
T {ten equal units of about 95 kohm} 540 -415 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 500 -280 0 0 {name=RU2 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -310 0 0 {name=l43 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 500 -250 0 0 {name=l44 sig_type=std_logic lab=VBH}
T {VBH at 0.8 J} 540 -295 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 500 -160 0 0 {name=RU3 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -190 0 0 {name=l45 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 500 -130 0 0 {name=l46 sig_type=std_logic lab=VS3}
C {sg13g2_pr/rhigh.sym} 500 -40 0 0 {name=RU4 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -70 0 0 {name=l47 sig_type=std_logic lab=VS3}
C {lab_pin.sym} 500 -10 0 0 {name=l48 sig_type=std_logic lab=VBL}
T {offset VBH - VBL = J/5, a ratio of like units, so the sheet corner cancels} 540 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 500 80 0 0 {name=RU5 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 50 0 0 {name=l49 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 500 110 0 0 {name=l50 sig_type=std_logic lab=VS5}
T {VBL at 0.6 J} 540 65 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 500 200 0 0 {name=RU6 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l51 sig_type=std_logic lab=VS5}
C {lab_pin.sym} 500 230 0 0 {name=l52 sig_type=std_logic lab=VS6}
C {sg13g2_pr/rhigh.sym} 500 320 0 0 {name=RU7 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 290 0 0 {name=l53 sig_type=std_logic lab=VS6}
C {lab_pin.sym} 500 350 0 0 {name=l54 sig_type=std_logic lab=VS7}
C {sg13g2_pr/rhigh.sym} 500 440 0 0 {name=RU8 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 410 0 0 {name=l55 sig_type=std_logic lab=VS7}
C {lab_pin.sym} 500 470 0 0 {name=l56 sig_type=std_logic lab=VS8}
C {sg13g2_pr/rhigh.sym} 500 560 0 0 {name=RU9 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 530 0 0 {name=l57 sig_type=std_logic lab=VS8}
C {lab_pin.sym} 500 590 0 0 {name=l58 sig_type=std_logic lab=VS9}
C {sg13g2_pr/rhigh.sym} 500 680 0 0 {name=RU10 w=0.5u l=32u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 650 0 0 {name=l59 sig_type=std_logic lab=VS9}
C {lab_pin.sym} 500 710 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CBH model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l61 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 500 830 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {tap decoupling} 540 785 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 500 920 0 0 {name=CBL model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 500 890 0 0 {name=l63 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 500 950 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {keeps the ripple of A off the string} 540 905 0 0 0.20 0.20 {}
T {SINK BIAS} 960 -740 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=MPN l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -640 0 0 {name=l66 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 -610 0 0 {name=l67 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 1020 -640 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {2.5 uA} 1060 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -520 0 0 {name=MNN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -550 0 0 {name=l69 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 980 -520 0 0 {name=l70 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 1020 -490 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {NMOS line for the follower sinks and I_min} 1060 -535 0 0 0.20 0.20 {}
T {PEAK DETECTOR} 1460 -740 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -640 0 0 {name=CC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -670 0 0 {name=l73 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1500 -610 0 0 {name=l74 sig_type=std_logic lab=A}
T {151 fF into about 30 fF at A, under 0.1 pF on XI} 1540 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 1500 -520 0 0 {name=RB w=0.5u l=170u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -550 0 0 {name=l75 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1500 -490 0 0 {name=l76 sig_type=std_logic lab=A}
T {500 kohm holds A at VBL} 1540 -535 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MF1 l=1.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l78 sig_type=std_logic lab=A}
C {lab_pin.sym} 1520 -370 0 0 {name=l79 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 1520 -400 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {peak follower, weak inversion at 0.3 uA} 1560 -415 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -280 0 0 {name=CH model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -310 0 0 {name=l81 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 1500 -250 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {1 pF hold: about 0.1 us against 0.3 uA} 1540 -295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -160 0 0 {name=MK1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -190 0 0 {name=l83 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 1480 -160 0 0 {name=l84 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 1520 -130 0 0 {name=l85 sig_type=std_logic lab=mk1}
C {lab_pin.sym} 1520 -160 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {four 0.5u/2u in series, about 0.3 uA} 1560 -175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -40 0 0 {name=MK2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 0 {name=l87 sig_type=std_logic lab=mk1}
C {lab_pin.sym} 1480 -40 0 0 {name=l88 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 1520 -10 0 0 {name=l89 sig_type=std_logic lab=mk2}
C {lab_pin.sym} 1520 -40 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=MK3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 50 0 0 {name=l91 sig_type=std_logic lab=mk2}
C {lab_pin.sym} 1480 80 0 0 {name=l92 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 1520 110 0 0 {name=l93 sig_type=std_logic lab=mk3}
C {lab_pin.sym} 1520 80 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MK4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l95 sig_type=std_logic lab=mk3}
C {lab_pin.sym} 1480 200 0 0 {name=l96 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 1520 230 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {REPLICA} 1960 -740 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -640 0 0 {name=MF2 l=1.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -640 0 0 {name=l100 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 2020 -610 0 0 {name=l101 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 2020 -640 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {replica follower, same size and current} 2060 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -520 0 0 {name=CR model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -550 0 0 {name=l103 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 2000 -490 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MJ1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l105 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 1980 -400 0 0 {name=l106 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 2020 -370 0 0 {name=l107 sig_type=std_logic lab=mj1}
C {lab_pin.sym} 2020 -400 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -280 0 0 {name=MJ2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -310 0 0 {name=l109 sig_type=std_logic lab=mj1}
C {lab_pin.sym} 1980 -280 0 0 {name=l110 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 2020 -250 0 0 {name=l111 sig_type=std_logic lab=mj2}
C {lab_pin.sym} 2020 -280 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -160 0 0 {name=MJ3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -190 0 0 {name=l113 sig_type=std_logic lab=mj2}
C {lab_pin.sym} 1980 -160 0 0 {name=l114 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 2020 -130 0 0 {name=l115 sig_type=std_logic lab=mj3}
C {lab_pin.sym} 2020 -160 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -40 0 0 {name=MJ4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 0 {name=l117 sig_type=std_logic lab=mj3}
C {lab_pin.sym} 1980 -40 0 0 {name=l118 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 2020 -10 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -40 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {ERROR AMPLIFIER} 2460 -740 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -640 0 0 {name=MT1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -670 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 -640 0 0 {name=l122 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2520 -610 0 0 {name=l123 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2520 -640 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {tail, about 2.5 uA} 2560 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -520 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -550 0 0 {name=l125 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2480 -520 0 0 {name=l126 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 2520 -490 0 0 {name=l127 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 2520 -520 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {PMOS pair takes inputs at 0.2 to 0.4 V} 2560 -535 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 0 {name=l129 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2480 -400 0 0 {name=l130 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 2520 -370 0 0 {name=l131 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 2520 -400 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -280 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -310 0 0 {name=l133 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 2480 -280 0 0 {name=l134 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 2520 -250 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -280 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {mirror load} 2560 -295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -160 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -190 0 0 {name=l137 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 2480 -160 0 0 {name=l138 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 2520 -130 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -160 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2500 -40 0 0 {name=RL w=0.5u l=270u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -70 0 0 {name=l141 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 2500 -10 0 0 {name=l142 sig_type=std_logic lab=VO1}
T {800 kohm sets the gain near 10 and the output's DC at VO1} 2540 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2500 80 0 0 {name=CO1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 50 0 0 {name=l143 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 2500 110 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {filter, about 0.2 us with RL} 2540 65 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2500 200 0 0 {name=CO2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 170 0 0 {name=l145 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 2500 230 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {CURRENT STEERING} 2960 -740 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -640 0 0 {name=MT2 l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -640 0 0 {name=l148 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3020 -610 0 0 {name=l149 sig_type=std_logic lab=T2}
C {lab_pin.sym} 3020 -640 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {tail, 1.25 times the I_max reference, so the steal can empty it} 3060 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -520 0 0 {name=MQ1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -550 0 0 {name=l151 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2980 -520 0 0 {name=l152 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 3020 -490 0 0 {name=l153 sig_type=std_logic lab=GX}
C {lab_pin.sym} 3020 -520 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {takes the tail as XI passes A_reg} 3060 -535 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MQ2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l155 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2980 -400 0 0 {name=l156 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 3020 -370 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -400 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -280 0 0 {name=MX l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -310 0 0 {name=l159 sig_type=std_logic lab=GX}
C {lab_pin.sym} 2980 -280 0 0 {name=l160 sig_type=std_logic lab=GX}
C {lab_pin.sym} 3020 -250 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -280 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -160 0 0 {name=MSX l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -190 0 0 {name=l163 sig_type=std_logic lab=GA}
C {lab_pin.sym} 2980 -160 0 0 {name=l164 sig_type=std_logic lab=GX}
C {lab_pin.sym} 3020 -130 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -160 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {steals from the I_max reference} 3060 -175 0 0 0.20 0.20 {}
T {CORE SOURCE GATE} 3460 -740 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -640 0 0 {name=MRA l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -670 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 -640 0 0 {name=l168 sig_type=std_logic lab=PB}
C {lab_pin.sym} 3520 -610 0 0 {name=l169 sig_type=std_logic lab=GA}
C {lab_pin.sym} 3520 -640 0 0 {name=l170 sig_type=std_logic lab=VDD}
T {I_max reference, 2.5 uA} 3560 -655 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -520 0 0 {name=MDA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -550 0 0 {name=l171 sig_type=std_logic lab=GA}
C {lab_pin.sym} 3480 -520 0 0 {name=l172 sig_type=std_logic lab=GA}
C {lab_pin.sym} 3520 -490 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 -520 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -400 0 0 {name=MNA l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -430 0 0 {name=l175 sig_type=std_logic lab=PCD}
C {lab_pin.sym} 3480 -400 0 0 {name=l176 sig_type=std_logic lab=GA}
C {lab_pin.sym} 3520 -370 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 -400 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {4 units: 10 uA into the PC diode, 200 uA in the core at XI = 0} 3560 -415 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -280 0 0 {name=MMIN l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -310 0 0 {name=l179 sig_type=std_logic lab=PCD}
C {lab_pin.sym} 3480 -280 0 0 {name=l180 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 3520 -250 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 -280 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {about 0.25 uA always on: I_min near 5 uA} 3560 -295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -160 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -190 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 -160 0 0 {name=l184 sig_type=std_logic lab=PCD}
C {lab_pin.sym} 3520 -130 0 0 {name=l185 sig_type=std_logic lab=PCD}
C {lab_pin.sym} 3520 -160 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {a twentieth of the core source} 3560 -175 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 3500 -40 0 0 {name=RPC w=0.5u l=68u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 -70 0 0 {name=l187 sig_type=std_logic lab=PCD}
C {lab_pin.sym} 3500 -10 0 0 {name=l188 sig_type=std_logic lab=PC}
T {200 kohm and 1 pF keep the PC diode's noise off the core} 3540 -55 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 3500 80 0 0 {name=CPC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 50 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3500 110 0 0 {name=l190 sig_type=std_logic lab=PC}
T {ESTIMATED WIRE LOADS} 3960 -740 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cpara.sym} 4000 -640 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4000 -670 0 0 {name=l191 sig_type=std_logic lab=XI}
C {lab_pin.sym} 4000 -610 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 -540 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 -570 0 0 {name=l193 sig_type=std_logic lab=A}
C {lab_pin.sym} 4000 -510 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 -440 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4000 -470 0 0 {name=l195 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 4000 -410 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 -340 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 4000 -370 0 0 {name=l197 sig_type=std_logic lab=VRF}
C {lab_pin.sym} 4000 -310 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 -240 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 -270 0 0 {name=l199 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 4000 -210 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 -140 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 -170 0 0 {name=l201 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 4000 -110 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 -40 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 -70 0 0 {name=l203 sig_type=std_logic lab=J}
C {lab_pin.sym} 4000 -10 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 60 0 0 {name=CW8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 4000 30 0 0 {name=l205 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 4000 90 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 160 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 130 0 0 {name=l207 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 4000 190 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 260 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 230 0 0 {name=l209 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 4000 290 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 360 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 330 0 0 {name=l211 sig_type=std_logic lab=GX}
C {lab_pin.sym} 4000 390 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 460 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 430 0 0 {name=l213 sig_type=std_logic lab=GA}
C {lab_pin.sym} 4000 490 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 560 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 530 0 0 {name=l215 sig_type=std_logic lab=PCD}
C {lab_pin.sym} 4000 590 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 660 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 630 0 0 {name=l217 sig_type=std_logic lab=T1}
C {lab_pin.sym} 4000 690 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 760 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 730 0 0 {name=l219 sig_type=std_logic lab=T2}
C {lab_pin.sym} 4000 790 0 0 {name=l220 sig_type=std_logic lab=VSS}
