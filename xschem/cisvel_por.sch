v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
cisvel_por.sch  --  power-on reset, level detector and delay
--------------------------------------------------------} 0 -1300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -1160 0 0 {name=p2 lab=VSS}
C {opin.sym} 0 -1120 0 0 {name=p3 lab=PORB}
T {Divider} 200 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 220 -980 0 0 {name=RT w=0.5u l=4320u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -1010 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -950 0 0 {name=l2 sig_type=std_logic lab=T}
T {T at 0.28 VDD sets the release near 0.9 V} 260 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 220 -860 0 0 {name=RB1 w=0.5u l=1440u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -890 0 0 {name=l3 sig_type=std_logic lab=T}
C {lab_pin.sym} 220 -830 0 0 {name=l4 sig_type=std_logic lab=H}
T {T below, RB2 kept short for the step} 260 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 220 -740 0 0 {name=RB2 w=0.5u l=240u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -770 0 0 {name=l5 sig_type=std_logic lab=H}
C {lab_pin.sym} 220 -710 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {shorted once OK is high: T falls to 0.25 VDD} 260 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -620 0 0 {name=MH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -650 0 0 {name=l7 sig_type=std_logic lab=H}
C {lab_pin.sym} 220 -590 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -620 0 0 {name=l9 sig_type=std_logic lab=OK}
C {lab_pin.sym} 220 -620 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {on resistance far below the 650 kohm of RB2} 260 -640 0 0 0.25 0.25 {}
T {12000 squares in all: about 0.1 uA at 1.32 V with fast passives} 200 -540 0 0 0.25 0.25 {}
T {Junction reference} 900 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -980 0 0 {name=MB l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1010 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -950 0 0 {name=l12 sig_type=std_logic lab=J}
C {lab_pin.sym} 880 -980 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -980 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {bias of J, under 0.1 uA at 1.32 V} 960 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/dpantenna.sym} 920 -860 0 0 {name=DJ model=dpantenna l=3u w=3u spiceprefix=X}
C {lab_pin.sym} 920 -830 0 0 {name=l15 sig_type=std_logic lab=J}
C {lab_pin.sym} 920 -890 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {J falls about 2 mV/K and has no process corner} 960 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -740 0 0 {name=MS1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -770 0 0 {name=l17 sig_type=std_logic lab=J}
C {lab_pin.sym} 920 -710 0 0 {name=l18 sig_type=std_logic lab=JH}
C {lab_pin.sym} 880 -740 0 0 {name=l19 sig_type=std_logic lab=JH}
C {lab_pin.sym} 920 -740 0 0 {name=l20 sig_type=std_logic lab=J}
T {matched pair, own wells: JH = J/2} 960 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -620 0 0 {name=MS2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -650 0 0 {name=l21 sig_type=std_logic lab=JH}
C {lab_pin.sym} 920 -590 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -620 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -620 0 0 {name=l24 sig_type=std_logic lab=JH}
T {deep in subthreshold, a small load on J} 960 -640 0 0 0.25 0.25 {}
T {Comparator} 1600 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -980 0 0 {name=MP l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1010 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -950 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 1580 -980 0 0 {name=l27 sig_type=std_logic lab=JH}
C {lab_pin.sym} 1620 -980 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {gate at J/2 cancels the positive drift of Vtp - Vtn} 1660 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -860 0 0 {name=MN l=45u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -890 0 0 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 -830 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -860 0 0 {name=l31 sig_type=std_logic lab=T}
C {lab_pin.sym} 1620 -860 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {X rises once MP outgrows MN: process moves both} 1660 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MPI0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -670 0 0 {name=l34 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1580 -700 0 0 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 -700 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {long, so it leaks little with X 0.25 V under VDD at ff_hot} 1660 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -580 0 0 {name=MNI0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -610 0 0 {name=l37 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1620 -550 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -580 0 0 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 -580 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {minimum size} 1660 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -580 0 0 {name=CN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -610 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -550 0 0 {name=l42 sig_type=std_logic lab=N1}
T {37 fF: N1 follows a 1 us ramp} 2140 -600 0 0 0.25 0.25 {}
T {Delay and output} 2600 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -980 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -1010 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -950 0 0 {name=l44 sig_type=std_logic lab=OK}
C {lab_pin.sym} 2580 -980 0 0 {name=l45 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2620 -980 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {minimum inverter} 2660 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -860 0 0 {name=MNI1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -890 0 0 {name=l47 sig_type=std_logic lab=OK}
C {lab_pin.sym} 2620 -830 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -860 0 0 {name=l49 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2620 -860 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 3000 -980 0 0 {name=RDL w=0.5u l=1000u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -1010 0 0 {name=l51 sig_type=std_logic lab=OK}
C {lab_pin.sym} 3000 -950 0 0 {name=l52 sig_type=std_logic lab=D}
T {RC of about 4 us: PORB rises 2 to 6 us after the trip} 3040 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -860 0 0 {name=CD model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -890 0 0 {name=l53 sig_type=std_logic lab=D}
C {lab_pin.sym} 3000 -830 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {1.54 pF} 3040 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -980 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -1010 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -950 0 0 {name=l56 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3380 -980 0 0 {name=l57 sig_type=std_logic lab=D}
C {lab_pin.sym} 3420 -980 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {minimum inverter} 3460 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -860 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -890 0 0 {name=l59 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3420 -830 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 -860 0 0 {name=l61 sig_type=std_logic lab=D}
C {lab_pin.sym} 3420 -860 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -980 0 0 {name=MPI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -1010 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -950 0 0 {name=l64 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 3780 -980 0 0 {name=l65 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3820 -980 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {drives a standard-cell input and its route} 3860 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -860 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -890 0 0 {name=l67 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 3820 -830 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 -860 0 0 {name=l69 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3820 -860 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 -300 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l71 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 -270 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -300 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l73 sig_type=std_logic lab=N1}
C {lab_pin.sym} 500 -270 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -300 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l75 sig_type=std_logic lab=OK}
C {lab_pin.sym} 800 -270 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l77 sig_type=std_logic lab=D}
C {lab_pin.sym} 1100 -270 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -300 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l79 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1400 -270 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 -300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 0 {name=l81 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 1700 -270 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 0 {name=l83 sig_type=std_logic lab=T}
C {lab_pin.sym} 2000 -270 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 -300 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 -330 0 0 {name=l85 sig_type=std_logic lab=H}
C {lab_pin.sym} 2300 -270 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 -300 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 -330 0 0 {name=l87 sig_type=std_logic lab=J}
C {lab_pin.sym} 2600 -270 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 -300 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2900 -330 0 0 {name=l89 sig_type=std_logic lab=JH}
C {lab_pin.sym} 2900 -270 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {Estimated wire loads} 200 -200 0 0 0.25 0.25 {}
