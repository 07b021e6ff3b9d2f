v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common drain: gm about 14 mS at 1.6 mA, so the output resistance is near 45 ohm} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=GCD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=NOUT}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {common source: gm about 60 mS, 7.2 mA at 40 uA/um} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=NOUT}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=GCS}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
T {PMOS top-up: 5.6 mA, leaves 1.6 mA in the CD device and lets the CS device swing past the load's peak current} 440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M3 l=0.13u w=224u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=NOUT}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {follower: 3 mA at gm/Id 8 drives the CS gate at 2.5 GHz, small bootstrapped load on INN} 840 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l14 lab=GF}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l15 lab=FOL}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l16 lab=VSS}
T {follower sink: 60x the 50 uA reference} 840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M5 l=0.13u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l17 lab=FOL}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 lab=VSS}
T {reference diode for ICMB, 25 uA/um} 1240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l21 lab=ICMB}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l22 lab=ICMB}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l24 lab=VSS}
T {50 uA into the PMOS diode} 1640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l25 lab=VBPD}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l26 lab=ICMB}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l28 lab=VSS}
T {PMOS diode, 1/112 of the top-up source} 1640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l30 lab=VBPD}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l31 lab=VBPD}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l32 lab=VDD}
T {feeds the CS replica 100 uA} 2040 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l34 lab=VBPD}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l35 lab=VBCS}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l36 lab=VDD}
T {CS replica, 1/72 of M2 at the same density} 2040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M10 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l37 lab=VBCS}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l38 lab=VBCS}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l40 lab=VSS}
T {coupling to the CD gate, 25x its bootstrapped gate load} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l41 lab=INP}
C {devices/lab_pin.sym} 0 330 0 1 {name=l42 lab=GCD}
T {coupling to the follower gate} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 1 {name=l43 lab=INN}
C {devices/lab_pin.sym} 200 330 0 1 {name=l44 lab=GF}
T {coupling to the CS gate, 14x its Miller load} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C3 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l45 lab=FOL}
C {devices/lab_pin.sym} 400 330 0 1 {name=l46 lab=GCS}
T {output DC block, 2 x 8.4 pF, 9 ohm at 1 GHz} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C4 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=l47 lab=NOUT}
C {devices/lab_pin.sym} 600 330 0 1 {name=l48 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C5 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l49 lab=NOUT}
C {devices/lab_pin.sym} 800 330 0 1 {name=l50 lab=OUT}
T {gate bias from VDD, 40 ns with C1} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=R1 w=0.5e-6 l=7.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l52 lab=GCD}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=R2 w=0.5e-6 l=7.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l54 lab=GF}
T {CS gate bias from the replica} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 300 0 0 {name=R3 w=0.5e-6 l=7.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l55 lab=VBCS}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l56 lab=GCS}
T {estimated wire loads} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l57 lab=NOUT}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l59 lab=FOL}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l61 lab=GCS}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l62 lab=VSS}
T {mirror gate filters: RF on FOL and NOUT reaches the diodes through Cgd otherwise} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R4 w=0.5e-6 l=3.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 0 570 0 1 {name=l63 lab=ICMB}
C {devices/lab_pin.sym} 0 630 0 1 {name=l64 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C9 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 1 {name=l65 lab=VBN}
C {devices/lab_pin.sym} 200 630 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R5 w=0.5e-6 l=3.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 400 570 0 1 {name=l67 lab=VBPD}
C {devices/lab_pin.sym} 400 630 0 1 {name=l68 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C10 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 600 630 0 1 {name=l70 lab=VBP}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=ICMB}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
