v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by ota_sch.tcl. Edit the script and run it again, not this file.} -400 -1300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p_inp lab=INP}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_inn lab=INN}
C {devices/iopin.sym} -400 -1120 0 0 {name=p_outp lab=OUTP}
C {devices/iopin.sym} -400 -1080 0 0 {name=p_outn lab=OUTN}
C {devices/iopin.sym} -400 -1040 0 0 {name=p_xp lab=XP}
C {devices/iopin.sym} -400 -1000 0 0 {name=p_xn lab=XN}
C {devices/iopin.sym} -400 -960 0 0 {name=p_cgp lab=CGP}
C {devices/iopin.sym} -400 -920 0 0 {name=p_cgn lab=CGN}
C {devices/iopin.sym} -400 -880 0 0 {name=p_cms lab=CMS}
C {devices/iopin.sym} -400 -840 0 0 {name=p_vincm lab=VINCM}
C {devices/iopin.sym} -400 -800 0 0 {name=p_vcas lab=VCAS}
C {devices/iopin.sym} -400 -760 0 0 {name=p_tail lab=TAIL}
C {devices/iopin.sym} -400 -720 0 0 {name=p_icas lab=ICAS}
C {devices/iopin.sym} -400 -680 0 0 {name=p_icm lab=ICM}
C {devices/iopin.sym} -400 -640 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 -900 2 0 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {diode, 1/20 of the tail in width, 1/18 in current at full scale} 50 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=M2 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 380 -900 2 0 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {tail, 1.38 mA at full scale, V_dsat 0.15 V at tt} 450 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -900 0 0 {name=M3 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -930 0 0 {name=l9 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 780 -900 2 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 820 -870 0 0 {name=l11 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {gm 9.4 mS at 0.69 mA, k near 7} 850 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -900 0 0 {name=M4 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l13 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1180 -900 2 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l15 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {gm 9.4 mS at 0.69 mA, k near 7} 1250 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=M5 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 -600 2 0 {name=l18 sig_type=std_logic lab=CGP}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l19 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {gm/Id 13.6 at 0.69 mA} 850 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=M6 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1180 -600 2 0 {name=l22 sig_type=std_logic lab=CGN}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l23 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {gm/Id 13.6 at 0.69 mA} 1250 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M7 l=0.3u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -300 2 0 {name=l26 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l27 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {long for ro above 5 Zf} 850 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M8 l=0.3u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -300 2 0 {name=l30 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l31 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {long for ro above 5 Zf} 1250 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l33 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} -20 0 2 0 {name=l34 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 20 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {diode, 50 uA} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M10 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l37 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 380 0 2 0 {name=l38 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 420 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {37.5 uA to PMOS mirror} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M11 l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 2 0 {name=l42 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l43 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {PMOS diode, low Vdsat} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M12 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 2 0 {name=l46 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l47 sig_type=std_logic lab=VINCM}
C {devices/lab_pin.sym} 20 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {half of PB current} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M13 l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l49 sig_type=std_logic lab=VINCM}
C {devices/lab_pin.sym} 380 300 2 0 {name=l50 sig_type=std_logic lab=VINCM}
C {devices/lab_pin.sym} 420 330 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {input length, density sets tail drop} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M14 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 2 0 {name=l54 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l55 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {full PB current, lifts VA} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l57 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 380 600 2 0 {name=l58 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 420 630 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {high density diode} 450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M16 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 600 2 0 {name=l62 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 820 630 0 0 {name=l63 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 820 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {low density follower, XR is the Vgs difference} 850 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M17 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l65 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 1180 600 2 0 {name=l66 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {37.5 uA sink} 1250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M18 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 600 2 0 {name=l70 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l71 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {half of PB current} 1650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l73 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1980 600 2 0 {name=l74 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l75 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {one cascode finger at full-scale density} 2050 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M20 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 900 2 0 {name=l78 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 930 0 0 {name=l79 sig_type=std_logic lab=VOCM}
C {devices/lab_pin.sym} 20 900 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {half of PB current} 50 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M21 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l81 sig_type=std_logic lab=VOCM}
C {devices/lab_pin.sym} 380 900 2 0 {name=l82 sig_type=std_logic lab=VOCM}
C {devices/lab_pin.sym} 420 930 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 900 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {sets 0.65 V} 450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M29 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l85 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} -20 1500 2 0 {name=l86 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {diode, 1/10 of each sink} 50 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M30 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l89 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 380 1500 2 0 {name=l90 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {full-scale current less the input device's, 0.6 mA at the floor} 450 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M31 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l93 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 780 1500 2 0 {name=l94 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {full-scale current less the input device's, 0.6 mA at the floor} 850 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M22 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} -20 1200 2 0 {name=l98 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {25 uA tail, halves the CM loop bandwidth} 50 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M23 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l101 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 380 1200 2 0 {name=l102 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {CMS input, low Vgs} 450 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M24 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l105 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 780 1200 2 0 {name=l106 sig_type=std_logic lab=VOCM}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l107 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {VOCM input, low Vgs} 850 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M25 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1200 2 0 {name=l110 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l111 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {mirror diode} 1250 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M26 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1200 2 0 {name=l114 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l115 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {mirror output} 1650 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M27 l=5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l117 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1980 1200 2 0 {name=l118 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l119 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {MOS cap, dominant CM pole} 2050 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M28 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 1200 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l123 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {zero resistor, cancels the output CM pole} 2450 1140 0 0 0.2 0.2 {}
