v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by ota_sch.tcl. Edit the script and run it again, not this file.} -400 -1300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p_bp lab=BP}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_bn lab=BN}
C {devices/iopin.sym} -400 -1120 0 0 {name=p_inp lab=INP}
C {devices/iopin.sym} -400 -1080 0 0 {name=p_inn lab=INN}
C {devices/iopin.sym} -400 -1040 0 0 {name=p_outp lab=OUTP}
C {devices/iopin.sym} -400 -1000 0 0 {name=p_outn lab=OUTN}
C {devices/iopin.sym} -400 -960 0 0 {name=p_xp lab=XP}
C {devices/iopin.sym} -400 -920 0 0 {name=p_xn lab=XN}
C {devices/iopin.sym} -400 -880 0 0 {name=p_cgp lab=CGP}
C {devices/iopin.sym} -400 -840 0 0 {name=p_cgn lab=CGN}
C {devices/iopin.sym} -400 -800 0 0 {name=p_cms lab=CMS}
C {devices/iopin.sym} -400 -760 0 0 {name=p_vincm lab=VINCM}
C {devices/iopin.sym} -400 -720 0 0 {name=p_vcas lab=VCAS}
C {devices/iopin.sym} -400 -680 0 0 {name=p_vss lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=R1 w=2e-6 l=5.5e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l1 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l2 sig_type=std_logic lab=FP}
T {750 ohm} 20 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -900 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -930 0 0 {name=l3 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 200 -870 0 0 {name=l4 sig_type=std_logic lab=INP}
T {C_f, 1/wC below 0.1 R at 2 GHz} 220 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -900 0 0 {name=R2 w=2e-6 l=5.5e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 400 -930 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 400 -870 0 0 {name=l6 sig_type=std_logic lab=FN}
T {750 ohm} 420 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -900 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -930 0 0 {name=l7 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 600 -870 0 0 {name=l8 sig_type=std_logic lab=INN}
T {C_f, 1/wC below 0.1 R at 2 GHz} 620 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=C3 model=cap_cmim w=38.5e-6 l=38.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l9 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l10 sig_type=std_logic lab=INP}
T {2 pF or more} 20 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=C4 model=cap_cmim w=38.5e-6 l=38.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l11 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l12 sig_type=std_logic lab=INN}
T {2 pF or more} 220 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l13 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l14 sig_type=std_logic lab=CGN}
T {well above cascode Cgs} 420 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=C6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l15 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l16 sig_type=std_logic lab=CGP}
T {well above cascode Cgs} 620 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=R3 w=0.5e-6 l=1.8e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l17 sig_type=std_logic lab=VINCM}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l18 sig_type=std_logic lab=INP}
T {5 kohm, input common mode follows in 20 ns} 20 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -300 0 0 {name=R4 w=0.5e-6 l=1.8e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l19 sig_type=std_logic lab=VINCM}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l20 sig_type=std_logic lab=INN}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=R5 w=0.5e-6 l=18e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l21 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l22 sig_type=std_logic lab=CGP}
T {corner far below band} 420 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=R6 w=0.5e-6 l=18e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l23 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l24 sig_type=std_logic lab=CGN}
T {corner far below band} 620 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -300 0 0 {name=R9 w=0.5e-6 l=18e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l26 sig_type=std_logic lab=INP}
T {holds the outputs' DC balance} 820 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -300 0 0 {name=R10 w=0.5e-6 l=18e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l28 sig_type=std_logic lab=INN}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R7 w=0.5e-6 l=8e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l30 sig_type=std_logic lab=CMS}
T {20 Zf at bcs} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R8 w=0.5e-6 l=8e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 200 30 0 0 {name=l32 sig_type=std_logic lab=CMS}
T {20 Zf at bcs} 220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l33 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 0 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {C_f bottom plate and route} 20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 0 {name=l35 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 200 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {C_f bottom plate and route} 220 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l37 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 400 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {input route to core} 420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l39 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 600 330 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {input route to core} 620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l41 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 800 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {sense centre route} 820 290 0 0 0.2 0.2 {}
