v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
cisvel_sq.sch  --  XO squarer, self-biased inverter to CLK
--------------------------------------------------------} 0 -1100 0 0 0.4 0.4 {}
C {iopin.sym} 0 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -920 0 0 {name=p3 lab=XO}
C {ipin.sym} 0 -880 0 0 {name=p4 lab=EN}
C {opin.sym} 0 -840 0 0 {name=p5 lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -700 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -670 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 -700 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {EN inverter, one gate load} 260 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 -600 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -570 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -600 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -800 0 0 {name=CC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -830 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 600 -770 0 0 {name=l15 sig_type=std_logic lab=XO}
T {216 fF: IN gets 0.7 of XO against 90 fF of gates and Rf ends} 640 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 -600 0 0 {name=RF w=0.5u l=1000u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -630 0 0 {name=l16 sig_type=std_logic lab=A}
C {lab_pin.sym} 600 -570 0 0 {name=l17 sig_type=std_logic lab=IN}
T {about 3.2 Mohm: holds the coupled load on XO to 2.8 uS (tt), 3.8 uS (ff_hot)} 640 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -900 0 0 {name=MPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -930 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -900 0 0 {name=l19 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1120 -870 0 0 {name=l20 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1120 -900 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {enable switch, wide and short so the trip barely moves} 1160 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -780 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -810 0 0 {name=l22 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1080 -780 0 0 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1120 -750 0 0 {name=l24 sig_type=std_logic lab=A}
C {lab_pin.sym} 1120 -780 0 0 {name=l25 sig_type=std_logic lab=VDD}
T {crowbar sets most of the 21 uA at tt, L 1u for gain, trip near 0.5 V} 1160 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -660 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -690 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 1080 -660 0 0 {name=l27 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1120 -630 0 0 {name=l28 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1120 -660 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -540 0 0 {name=MNE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -570 0 0 {name=l30 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1080 -540 0 0 {name=l31 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1120 -510 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -540 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {enable switch, wide and short so the trip barely moves} 1160 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -540 0 0 {name=MNPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 1480 -540 0 0 {name=l35 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 -510 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -540 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {EN low: A, IN (through RF) and CLK low} 1560 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -780 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -810 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -780 0 0 {name=l39 sig_type=std_logic lab=A}
C {lab_pin.sym} 1920 -750 0 0 {name=l40 sig_type=std_logic lab=B}
C {lab_pin.sym} 1920 -780 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {half of stage 1 at the same L, so its trip tracks A bias (duty)} 1960 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -660 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -690 0 0 {name=l42 sig_type=std_logic lab=B}
C {lab_pin.sym} 1880 -660 0 0 {name=l43 sig_type=std_logic lab=A}
C {lab_pin.sym} 1920 -630 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -660 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -900 0 0 {name=MP3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -900 0 0 {name=l47 sig_type=std_logic lab=B}
C {lab_pin.sym} 2420 -870 0 0 {name=l48 sig_type=std_logic lab=P3}
C {lab_pin.sym} 2420 -900 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {Schmitt stage: a B excursion that stops short of a threshold leaves CLK still, one that crosses it regenerates to the rail, so CLK has no runt while IN settles} 2460 -1000 0 0 0.25 0.25 {}
T {stacks of two 2u PMOS and two 1u NMOS drive like the 1u/0.5u inverter they replace: two gate loads (10 fF) in under 0.5 ns} 2460 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -780 0 0 {name=MP3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -810 0 0 {name=l80 sig_type=std_logic lab=P3}
C {lab_pin.sym} 2380 -780 0 0 {name=l81 sig_type=std_logic lab=B}
C {lab_pin.sym} 2420 -750 0 0 {name=l82 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2420 -780 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -660 0 0 {name=MN3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -690 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2380 -660 0 0 {name=l51 sig_type=std_logic lab=B}
C {lab_pin.sym} 2420 -630 0 0 {name=l52 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2420 -660 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -540 0 0 {name=MN3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 0 {name=l84 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2380 -540 0 0 {name=l85 sig_type=std_logic lab=B}
C {lab_pin.sym} 2420 -510 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -540 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -780 0 0 {name=MPF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -810 0 0 {name=l88 sig_type=std_logic lab=P3}
C {lab_pin.sym} 2680 -780 0 0 {name=l89 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2720 -750 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -780 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {a quarter of the stack's beta: B must fall to about 0.5 V before CLK rises} 2760 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -660 0 0 {name=MNF l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -690 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 -660 0 0 {name=l93 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2720 -630 0 0 {name=l94 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2720 -660 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {a quarter of the stack's beta: B must rise to about 0.7 V before CLK falls} 2760 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 -250 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l54 sig_type=std_logic lab=XO}
C {lab_pin.sym} 200 -220 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {MIM bottom plate and route} 240 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 -250 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 -280 0 0 {name=l56 sig_type=std_logic lab=IN}
C {lab_pin.sym} 500 -220 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -250 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 -280 0 0 {name=l58 sig_type=std_logic lab=A}
C {lab_pin.sym} 800 -220 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -250 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 0 {name=l60 sig_type=std_logic lab=B}
C {lab_pin.sym} 1100 -220 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -250 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l62 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1400 -220 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {route to the loop logic} 1440 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -250 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 -280 0 0 {name=l64 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1700 -220 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {Estimated wire loads} 200 -150 0 0 0.25 0.25 {}
