v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by balun_sch.tcl. Edit the script and run it again, not this file.} -400 -1300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p_in lab=IN}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_outp lab=OUTP}
C {devices/iopin.sym} -400 -1120 0 0 {name=p_outn lab=OUTN}
C {devices/iopin.sym} -400 -1080 0 0 {name=p_icg lab=ICG}
C {devices/iopin.sym} -400 -1040 0 0 {name=p_ics lab=ICS}
C {devices/iopin.sym} -400 -1000 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -960 0 0 {name=p_vss lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -40 -1000 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -1030 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -40 -970 0 0 {name=l2 sig_type=std_logic lab=SRC}
T {five 3.04 pF plates, 15.2 pF for S11 at 1 GHz} -20 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -1000 0 0 {name=C2 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1030 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 -970 0 0 {name=l4 sig_type=std_logic lab=SRC}
C {sg13g2_pr/cap_cmim.sym} 280 -1000 0 0 {name=C3 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1030 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 280 -970 0 0 {name=l6 sig_type=std_logic lab=SRC}
C {sg13g2_pr/cap_cmim.sym} 440 -1000 0 0 {name=C4 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -1030 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 440 -970 0 0 {name=l8 sig_type=std_logic lab=SRC}
C {sg13g2_pr/cap_cmim.sym} 600 -1000 0 0 {name=C5 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1030 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 600 -970 0 0 {name=l10 sig_type=std_logic lab=SRC}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=M1 l=0.13u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 -600 2 0 {name=l12 sig_type=std_logic lab=ICG}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l13 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {gm/Id 15 at 1.15 mA, 24 fingers of 8 um} 250 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=RB1 w=10e-6 l=12.0e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l16 sig_type=std_logic lab=OUTP}
T {R_b 320 ohm, raises balun gain over the OTA noise} 220 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RS1 w=2e-6 l=6.6e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l17 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {four 890 ohm units, 222 ohm sets Rin near 41 ohm} 220 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 -400 0 0 {name=RS2 w=2e-6 l=6.6e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 360 -430 0 0 {name=l19 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 360 -370 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 520 -400 0 0 {name=RS3 w=2e-6 l=6.6e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l21 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 680 -400 0 0 {name=RS4 w=2e-6 l=6.6e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 680 -430 0 0 {name=l23 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 680 -370 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l25 sig_type=std_logic lab=ICG}
C {devices/lab_pin.sym} 880 -600 2 0 {name=l26 sig_type=std_logic lab=ICG}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l27 sig_type=std_logic lab=REP1}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {one finger of M1, 1/24 at equal density} 950 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -400 0 0 {name=RR1 w=2e-6 l=6.0e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l29 sig_type=std_logic lab=REP1}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l30 sig_type=std_logic lab=REP2}
T {six short units, 22 times RS, CG at 1.15 mA and ICG 25 mV lower} 940 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 -400 0 0 {name=RR2 w=2e-6 l=6.0e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1080 -430 0 0 {name=l31 sig_type=std_logic lab=REP2}
C {devices/lab_pin.sym} 1080 -370 0 0 {name=l32 sig_type=std_logic lab=REP3}
C {sg13g2_pr/rppd.sym} 1240 -400 0 0 {name=RR3 w=2e-6 l=6.0e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1240 -430 0 0 {name=l33 sig_type=std_logic lab=REP3}
C {devices/lab_pin.sym} 1240 -370 0 0 {name=l34 sig_type=std_logic lab=REP4}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=RR4 w=2e-6 l=6.0e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l35 sig_type=std_logic lab=REP4}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l36 sig_type=std_logic lab=REP5}
C {sg13g2_pr/rppd.sym} 1560 -400 0 0 {name=RR5 w=2e-6 l=6.0e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1560 -430 0 0 {name=l37 sig_type=std_logic lab=REP5}
C {devices/lab_pin.sym} 1560 -370 0 0 {name=l38 sig_type=std_logic lab=REP6}
C {sg13g2_pr/rppd.sym} 1720 -400 0 0 {name=RR6 w=2e-6 l=6.0e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l39 sig_type=std_logic lab=REP6}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -800 0 0 {name=CB1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -830 0 0 {name=l41 sig_type=std_logic lab=ICG}
C {devices/lab_pin.sym} 1100 -770 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {gate bypass 3.9 pF, 20 ohm at 2 GHz} 1120 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -800 0 0 {name=CB2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -830 0 0 {name=l43 sig_type=std_logic lab=ICG}
C {devices/lab_pin.sym} 1260 -770 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1660 -1000 0 0 {name=C6 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -1030 0 0 {name=l45 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1660 -970 0 0 {name=l46 sig_type=std_logic lab=GCS}
T {9.1 pF against the gate load, 0.25 dB loss} 1680 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 -1000 0 0 {name=C7 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1030 0 0 {name=l47 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1820 -970 0 0 {name=l48 sig_type=std_logic lab=GCS}
C {sg13g2_pr/cap_cmim.sym} 1980 -1000 0 0 {name=C8 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -1030 0 0 {name=l49 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 1980 -970 0 0 {name=l50 sig_type=std_logic lab=GCS}
C {sg13g2_pr/rhigh.sym} 1700 -800 0 0 {name=RG w=1e-6 l=15e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1700 -830 0 0 {name=l51 sig_type=std_logic lab=ICS}
C {devices/lab_pin.sym} 1700 -770 0 0 {name=l52 sig_type=std_logic lab=GCS}
T {20 kohm, bias feed} 1720 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=M2 l=0.13u w=216u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -630 0 0 {name=l53 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 1880 -600 2 0 {name=l54 sig_type=std_logic lab=GCS}
C {devices/lab_pin.sym} 1920 -570 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {40 mS at 3.5 mA, tt; its noise is the balun's largest term} 1950 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -600 0 0 {name=M5 l=0.13u w=400u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 0 {name=l57 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2580 -600 2 0 {name=l58 sig_type=std_logic lab=ICG}
C {devices/lab_pin.sym} 2620 -570 0 0 {name=l59 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 2620 -600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {cascode, leaves M2 0.02 V above V_dsat at ss_hot; wider costs flatness} 2650 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 -800 0 0 {name=RB2 w=10e-6 l=6.4e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1920 -830 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -770 0 0 {name=l62 sig_type=std_logic lab=OUTN}
T {170 ohm, gm_cs R_b2 matches gm_cg R_b1} 1940 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -600 0 0 {name=M4 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -630 0 0 {name=l63 sig_type=std_logic lab=CASR}
C {devices/lab_pin.sym} 2280 -600 2 0 {name=l64 sig_type=std_logic lab=ICS}
C {devices/lab_pin.sym} 2320 -570 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -600 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {1/60 of M2} 2350 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -600 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -630 0 0 {name=l67 sig_type=std_logic lab=ICS}
C {devices/lab_pin.sym} 2880 -600 2 0 {name=l68 sig_type=std_logic lab=ICG}
C {devices/lab_pin.sym} 2920 -570 0 0 {name=l69 sig_type=std_logic lab=CASR}
C {devices/lab_pin.sym} 2920 -600 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {one finger of M5, holds M4 at the Vds of M2} 2950 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l71 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {pad to block} 220 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l73 sig_type=std_logic lab=SRC}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {block to both devices} 420 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l75 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {drain to OTA coupling cap} 620 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l77 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {drain to OTA coupling cap} 820 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l79 sig_type=std_logic lab=GCS}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {coupling cap to gate} 1020 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l81 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {CS to cascode} 1220 -210 0 0 0.2 0.2 {}
