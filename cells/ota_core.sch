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
C {devices/iopin.sym} -400 -720 0 0 {name=p_tailf lab=TAILF}
C {devices/iopin.sym} -400 -680 0 0 {name=p_icas lab=ICAS}
C {devices/iopin.sym} -400 -640 0 0 {name=p_icm lab=ICM}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1200 0 0 {name=M1 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l1 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 -1200 2 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {gm 9.3 mS at 0.74 mA, tt full scale} 50 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1200 0 0 {name=M2 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -1230 0 0 {name=l5 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 380 -1200 2 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 420 -1170 0 0 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 -1200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matches M1} 450 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=M3 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 -900 2 0 {name=l10 sig_type=std_logic lab=CGP}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l11 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {0.74 mA at every setting, X pole near 8 GHz} 50 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=M4 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 -900 2 0 {name=l14 sig_type=std_logic lab=CGN}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l15 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {matches M3} 450 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M5 l=0.3u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 2 0 {name=l18 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {V_SG 0.7 V at ss_hot keeps LOAD 0.37 V} 50 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M6 l=0.3u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -600 2 0 {name=l22 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {matches M5} 450 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1200 0 0 {name=M7 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -1230 0 0 {name=l25 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 780 -1200 2 0 {name=l26 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 820 -1170 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -1200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {full-scale current less the input device's} 850 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1200 0 0 {name=M8 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1230 0 0 {name=l29 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1180 -1200 2 0 {name=l30 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1220 -1170 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {matches M7} 1250 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1200 0 0 {name=M9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1230 0 0 {name=l33 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1580 -1200 2 0 {name=l34 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1620 -1170 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -1200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {1/10 of each sink} 1650 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1200 0 0 {name=M18 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1230 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -1200 2 0 {name=l38 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2020 -1170 0 0 {name=l39 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 2020 -1200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {keeps M9 conducting at full scale} 2050 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M10 l=2u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l41 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 -300 2 0 {name=l42 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {floor current, L 2 um against drain-voltage error} 50 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M12 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l45 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 380 -300 2 0 {name=l46 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {1/10 of M10} 450 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M11 l=0.5u w=1600u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l49 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 780 -300 2 0 {name=l50 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {steered current, V_dsat 0.14 V at ss_hot} 850 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M13 l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l53 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1180 -300 2 0 {name=l54 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {steered input, ratio trimmed for its higher V_DS} 1250 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=M14 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -300 2 0 {name=l58 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l59 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {beta helper, keeps M13 saturated when starved} 1650 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=R1 w=1e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l61 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {follower load, about 5 kohm} 2020 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M15 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l63 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} -20 0 2 0 {name=l64 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 20 30 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {ICM diode, 50 uA} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M16 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l67 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 380 0 2 0 {name=l68 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 420 30 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {37.5 uA into the PMOS reference} 450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M17 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 2 0 {name=l72 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l73 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {low density for small V_dsat in the PB mirrors} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M19 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l75 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} -20 300 2 0 {name=l76 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 20 330 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {copy of the steered tail, 1/40} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M20 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l79 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} 380 300 2 0 {name=l80 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 420 330 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {copy of the floor tail, 1/40} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M21 l=1u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 300 2 0 {name=l84 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} 820 330 0 0 {name=l85 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} 820 300 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {replica current mirror} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M22 l=1u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 2 0 {name=l88 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l89 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {matches M21} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l91 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1580 300 2 0 {name=l92 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l93 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {one input finger at the pair's density} 1650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M24 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l95 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1980 300 2 0 {name=l96 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {takes the replica current back out of SR} 2050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M25 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l99 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 2380 300 2 0 {name=l100 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {matches M20} 2450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M26 l=2u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l103 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 2780 300 2 0 {name=l104 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {SR near the floor diode voltage, so M10 sees the V_DS of M12} 2850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M27 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 2 0 {name=l108 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l109 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 20 600 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {feeds the level-shift diode} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M28 l=0.26u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l111 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 380 600 2 0 {name=l112 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 420 630 0 0 {name=l113 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 420 600 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {level shift, density of M30} 450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l115 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 780 600 2 0 {name=l116 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 820 630 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {M28 current, 6 uA} 850 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M30 l=0.26u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l119 sig_type=std_logic lab=VINCM}
C {devices/lab_pin.sym} 1180 600 2 0 {name=l120 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {follower drives the network's gate-bias resistors} 1250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M31 l=0.5u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 600 2 0 {name=l124 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l125 sig_type=std_logic lab=VINCM}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {follower bias, 100 uA} 1650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 0 870 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 930 0 0 {name=l128 sig_type=std_logic lab=VCAS}
T {pull-up, no device to saturate near VDD} 20 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l129 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 380 900 2 0 {name=l130 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 420 930 0 0 {name=l131 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 420 900 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {one cascode finger} 450 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M33 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 900 2 0 {name=l134 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 930 0 0 {name=l135 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 820 900 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {25 uA through R3} 850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R3 w=1e-6 l=50.5e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l137 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l138 sig_type=std_logic lab=SR}
T {input device V_DS above SR} 1220 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R4 w=0.5e-6 l=24.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l140 sig_type=std_logic lab=VOCM}
T {VOCM 0.31 VDD, the sense ratio times 0.62 VDD} 20 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1200 0 0 {name=R5 w=0.5e-6 l=11.2e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l141 sig_type=std_logic lab=VOCM}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l143 sig_type=std_logic lab=VOCM}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {reference decoupling} 820 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=R6 w=0.5e-6 l=4e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l145 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {halves the sensed common mode for the PMOS pair} 1220 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M34 l=0.5u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1500 2 0 {name=l148 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l149 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {100 uA tail, CM loop fast enough for a gain step} 50 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M35 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l151 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 380 1500 2 0 {name=l152 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l153 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l154 sig_type=std_logic lab=VDD}
T {sense input} 450 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M36 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l155 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 780 1500 2 0 {name=l156 sig_type=std_logic lab=VOCM}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l157 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l158 sig_type=std_logic lab=VDD}
T {reference input} 850 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M37 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l159 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1180 1500 2 0 {name=l160 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {mirror diode} 1250 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M38 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l163 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1580 1500 2 0 {name=l164 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {mirror output} 1650 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M39 l=5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l167 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1980 1500 2 0 {name=l168 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l169 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l170 sig_type=std_logic lab=VDD}
T {MOS cap, dominant CM pole, 70 deg or more} 2050 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=M40 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 1500 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l173 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l174 sig_type=std_logic lab=VDD}
T {zero resistor in triode} 2450 1440 0 0 0.2 0.2 {}
