v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1800 -760 1800 -760 {dash=8}
L 4 1800 -760 1800 450 {dash=8}
L 4 -1800 450 1800 450 {dash=8}
L 4 -1800 -760 -1800 450 {dash=8}
L 4 -1800 490 1800 490 {dash=8}
L 4 1800 490 1800 1060 {dash=8}
L 4 -1800 1060 1800 1060 {dash=8}
L 4 -1800 490 -1800 1060 {dash=8}
T {OTA network} -2100 -820 0 0 0.6 0.6 {}
T {Feedback, input coupling and CM sense} -1780 -745 0 0 0.4 0.4 {}
T {Feedforward cross-coupling and cascode gate bias} -1780 505 0 0 0.4 0.4 {}
T {19.7 kohm at bcs, above 20 Zf} -280 -475 0 0 0.2 0.2 {}
T {matches R8} 280 -475 0 1 0.2 0.2 {}
T {holds the outputs' DC balance,
58.6 kohm at tt} -1070 -245 0 1 0.2 0.2 {}
T {matches R9} 1070 -245 0 0 0.2 0.2 {}
T {Zf resistor, 672 ohm at tt, sets the output pole with the node} -770 -355 0 1 0.2 0.2 {}
T {matches R1} 770 -355 0 0 0.2 0.2 {}
T {C_f 2.0 pF at tt, 1/wC 40 ohm
at 2 GHz, below 0.1 R} -730 -130 0 0 0.2 0.2 {}
T {matches C1} 730 -130 0 1 0.2 0.2 {}
T {C_f bottom plate and route} -900 -100 0 0 0.2 0.2 {}
T {C_f bottom plate and route} 900 -100 0 1 0.2 0.2 {}
T {2.2 pF at tt, 2 pF or more} -1000 160 0 1 0.2 0.2 {}
T {matches C3} 1000 160 0 0 0.2 0.2 {}
T {input route to core} -830 140 0 0 0.2 0.2 {}
T {input route to core} 830 140 0 1 0.2 0.2 {}
T {6.1 kohm at tt, 26 ns with the
4.3 pF at the input node} -530 245 0 0 0.2 0.2 {}
T {matches R3} 530 245 0 1 0.2 0.2 {}
T {1.36 pF at tt, well above
the cascode Cgs} -250 590 0 1 0.2 0.2 {}
T {matches C5} 250 590 0 0 0.2 0.2 {}
T {neutralizes part of the input pair's
C_gd, 12 fF; more costs flatness} -320 395 0 1 0.2 0.2 {}
T {matches C12} 320 395 0 0 0.2 0.2 {}
T {58.6 kohm at tt, corner near 2 MHz with C5} -180 868 0 1 0.2 0.2 {}
T {matches R5} 180 868 0 0 0.2 0.2 {}
T {sense centre route} 20 -455 0 0 0.2 0.2 {}
N -300 -560 0 -560 {}
N 0 -560 300 -560 {}
N 0 -620 0 -560 {}
N 0 -560 0 -520 {}
N 0 -460 0 -430 {}
N -550 340 0 340 {}
N 0 340 550 340 {}
N 0 340 0 380 {}
N -150 900 0 900 {}
N 0 900 150 900 {}
N 0 900 0 940 {}
N -1050 -400 -750 -400 {}
N -750 -400 -300 -400 {}
N -300 -400 -200 -400 {}
N -300 -450 -300 -400 {}
N -300 -560 -300 -510 {}
N -1050 -400 -1050 -330 {}
N -1050 -270 -1050 0 {}
N -750 -400 -750 -360 {}
N -750 -300 -750 -260 {}
N -750 -260 -750 -220 {}
N -750 -160 -750 0 {}
N -920 -260 -750 -260 {}
N -920 -260 -920 -220 {}
N -920 -160 -920 -120 {}
N -1050 0 -980 0 {}
N -980 0 -850 0 {}
N -850 0 -750 0 {}
N -750 0 -550 0 {}
N -550 0 -300 0 {}
N -980 0 -980 50 {}
N -980 110 -980 140 {}
N -1200 140 -980 140 {}
N -850 0 -850 50 {}
N -850 110 -850 130 {}
N -550 0 -550 230 {}
N -550 290 -550 340 {}
N -450 540 -300 540 {}
N -300 540 -150 540 {}
N -150 540 -150 570 {}
N -150 630 -150 660 {}
N -150 760 -150 790 {}
N -450 760 -150 760 {}
N -150 850 -150 900 {}
N 750 -400 1050 -400 {}
N 300 -400 750 -400 {}
N 200 -400 300 -400 {}
N 300 -450 300 -400 {}
N 300 -560 300 -510 {}
N 1050 -400 1050 -330 {}
N 1050 -270 1050 0 {}
N 750 -400 750 -360 {}
N 750 -300 750 -260 {}
N 750 -260 750 -220 {}
N 750 -160 750 0 {}
N 750 -260 920 -260 {}
N 920 -260 920 -220 {}
N 920 -160 920 -120 {}
N 980 0 1050 0 {}
N 850 0 980 0 {}
N 750 0 850 0 {}
N 550 0 750 0 {}
N 300 0 550 0 {}
N 980 0 980 50 {}
N 980 110 980 140 {}
N 980 140 1200 140 {}
N 850 0 850 50 {}
N 850 110 850 130 {}
N 550 0 550 230 {}
N 550 290 550 340 {}
N 150 540 300 540 {}
N 300 540 450 540 {}
N 150 540 150 570 {}
N 150 630 150 660 {}
N 150 760 150 790 {}
N 150 760 450 760 {}
N 150 850 150 900 {}
N -150 660 150 760 {}
N -150 760 150 660 {}
N -300 0 -300 390 {}
N -300 450 300 540 {}
N 300 0 300 390 {}
N 300 450 -300 540 {}
C {devices/iopin.sym} -2100 -680 0 0 {name=p_bp lab=BP}
C {devices/iopin.sym} -2100 -640 0 0 {name=p_bn lab=BN}
C {devices/iopin.sym} -2100 -600 0 0 {name=p_inp lab=INP}
C {devices/iopin.sym} -2100 -560 0 0 {name=p_inn lab=INN}
C {devices/iopin.sym} -2100 -520 0 0 {name=p_outp lab=OUTP}
C {devices/iopin.sym} -2100 -480 0 0 {name=p_outn lab=OUTN}
C {devices/iopin.sym} -2100 -440 0 0 {name=p_xp lab=XP}
C {devices/iopin.sym} -2100 -400 0 0 {name=p_xn lab=XN}
C {devices/iopin.sym} -2100 -360 0 0 {name=p_cgp lab=CGP}
C {devices/iopin.sym} -2100 -320 0 0 {name=p_cgn lab=CGN}
C {devices/iopin.sym} -2100 -280 0 0 {name=p_cms lab=CMS}
C {devices/iopin.sym} -2100 -240 0 0 {name=p_vincm lab=VINCM}
C {devices/iopin.sym} -2100 -200 0 0 {name=p_vcas lab=VCAS}
C {devices/iopin.sym} -2100 -160 0 0 {name=p_vss lab=VSS}
C {devices/lab_pin.sym} 0 -620 1 0 {name=l1 sig_type=std_logic lab=CMS}
C {sg13g2_pr/rppd.sym} -750 -330 0 0 {name=R1 w=2e-6 l=4.95e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/cap_cmim.sym} -750 -190 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 750 -330 0 1 {name=R2 w=2e-6 l=4.95e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/cap_cmim.sym} 750 -190 0 1 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -980 80 2 0 {name=C3 model=cap_cmim w=38.5e-6 l=38.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 80 2 1 {name=C4 model=cap_cmim w=38.5e-6 l=38.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -150 600 0 1 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 150 600 0 0 {name=C6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 420 0 0 {name=C12 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 420 0 1 {name=C13 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -550 260 2 0 {name=R3 w=0.5e-6 l=1.8e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/rhigh.sym} 550 260 2 1 {name=R4 w=0.5e-6 l=1.8e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/rhigh.sym} -150 820 2 0 {name=R5 w=0.5e-6 l=18e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/rhigh.sym} 150 820 2 1 {name=R6 w=0.5e-6 l=18e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/rhigh.sym} -1050 -300 0 1 {name=R9 w=0.5e-6 l=18e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/rhigh.sym} 1050 -300 0 0 {name=R10 w=0.5e-6 l=18e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/rhigh.sym} 300 -480 2 1 {name=R7 w=1e-6 l=16e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/rhigh.sym} -300 -480 2 0 {name=R8 w=1e-6 l=16e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/cap_cpara.sym} -920 -190 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 920 -190 0 1 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -850 80 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 850 80 0 1 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 -490 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 380 3 0 {name=l3 sig_type=std_logic lab=VINCM}
C {devices/lab_pin.sym} 0 940 3 0 {name=l4 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -200 -400 2 0 {name=l5 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -920 -120 3 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -820 -260 0 0 {name=l7 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} -300 0 2 0 {name=l8 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -1200 140 0 0 {name=l9 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -850 130 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -450 540 0 0 {name=l11 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -450 760 0 0 {name=l12 sig_type=std_logic lab=CGP}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 -120 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 820 -260 0 0 {name=l15 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l16 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1200 140 2 0 {name=l17 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 850 130 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 540 2 0 {name=l19 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 450 760 2 0 {name=l20 sig_type=std_logic lab=CGN}
