v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by bias_sch.tcl. Edit the script and run it again, not this file.} -400 -1300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p_ibias lab=IBIAS}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_vctrl lab=VCTRL}
C {devices/iopin.sym} -400 -1120 0 0 {name=p_itail lab=ITAIL}
C {devices/iopin.sym} -400 -1080 0 0 {name=p_itf lab=ITF}
C {devices/iopin.sym} -400 -1040 0 0 {name=p_icas lab=ICAS}
C {devices/iopin.sym} -400 -1000 0 0 {name=p_icm lab=ICM}
C {devices/iopin.sym} -400 -960 0 0 {name=p_icg lab=ICG}
C {devices/iopin.sym} -400 -920 0 0 {name=p_ics lab=ICS}
C {devices/iopin.sym} -400 -880 0 0 {name=p_icmb lab=ICMB}
C {devices/iopin.sym} -400 -840 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -800 0 0 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1000 0 0 {name=MB0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 180 -1000 2 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 -970 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -1000 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS diode, L 2 um for mirror accuracy} 250 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1000 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1030 0 0 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 480 -1000 2 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 520 -970 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {25 uA into the PMOS reference} 550 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1000 0 0 {name=MP0 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -1030 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -1000 2 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 -970 0 0 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS reference, 25 uA} 850 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1000 0 0 {name=MP1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1030 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -1000 2 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1120 -970 0 0 {name=l15 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 1120 -1000 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {ICM 50 uA, twice MP0} 1150 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1000 0 0 {name=MP2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1030 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -1000 2 0 {name=l18 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1420 -970 0 0 {name=l19 sig_type=std_logic lab=ICMB}
C {devices/lab_pin.sym} 1420 -1000 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {ICMB 50 uA, twice MP0} 1450 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MF1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l21 sig_type=std_logic lab=NF1}
C {devices/lab_pin.sym} 180 -600 2 0 {name=l22 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {four OTA input fingers at the floor, 16.8 uA, gm/Id 22; four for matching} 250 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=MF2 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l25 sig_type=std_logic lab=PF2}
C {devices/lab_pin.sym} 480 -600 2 0 {name=l26 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l27 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {four times the finger, K = 4} 550 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MFC1 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l29 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 780 -600 2 0 {name=l30 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l31 sig_type=std_logic lab=NF1}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {L 0.5 um puts Vt 0.15 V under MF1, leaves MF1 0.16 V Vds} 850 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=MFC2 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l33 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1080 -600 2 0 {name=l34 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l35 sig_type=std_logic lab=PF2}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matches MFC1, MF2 Vds follows MF1} 1150 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -600 0 0 {name=RF w=2e-6 l=21.8e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1400 -630 0 0 {name=l37 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 1400 -570 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {sets the floor gm, 2.8 kohm} 1420 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MF3 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -600 2 0 {name=l40 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l41 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {cell top, 16.8 uA} 1750 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MF4 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -600 2 0 {name=l44 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l45 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {cell top, 16.8 uA} 2050 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -600 0 0 {name=MFK l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -630 0 0 {name=l47 sig_type=std_logic lab=KF}
C {devices/lab_pin.sym} 2280 -600 2 0 {name=l48 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 2320 -570 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -600 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {senses NF, tracks MF1} 2350 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=MFU l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 -600 2 0 {name=l52 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2620 -570 0 0 {name=l53 sig_type=std_logic lab=KF}
C {devices/lab_pin.sym} 2620 -600 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {weak pull-up, 0.8 uA} 2650 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -600 0 0 {name=MFS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -630 0 0 {name=l55 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2880 -600 2 0 {name=l56 sig_type=std_logic lab=KF}
C {devices/lab_pin.sym} 2920 -570 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {kick, 20 pA once running} 2950 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MH1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l59 sig_type=std_logic lab=NH1}
C {devices/lab_pin.sym} 180 -300 2 0 {name=l60 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {four OTA input fingers at full scale, 144 uA, gm/Id 13.5; four for matching} 250 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MH2 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l63 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 480 -300 2 0 {name=l64 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l65 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {four times the finger, K = 4} 550 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MHC1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l67 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 780 -300 2 0 {name=l68 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l69 sig_type=std_logic lab=NH1}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {L 0.5 um puts Vt 0.15 V under MH1, leaves MH1 0.20 V Vds} 850 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MHC2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l71 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1080 -300 2 0 {name=l72 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l73 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {matches MHC1, MH2 Vds follows MH1} 1150 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=RH w=2e-6 l=3.46e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l75 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {sets the full-scale gm, 0.46 kohm} 1420 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MH3 l=2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -300 2 0 {name=l78 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l79 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {cell top, 144 uA} 1750 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MH4 l=2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -300 2 0 {name=l82 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l83 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {cell top, 144 uA} 2050 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MHK l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 0 {name=l85 sig_type=std_logic lab=KH}
C {devices/lab_pin.sym} 2280 -300 2 0 {name=l86 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {senses NH, tracks MH1} 2350 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MHU l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 -300 2 0 {name=l90 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l91 sig_type=std_logic lab=KH}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {weak pull-up, 0.8 uA} 2650 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -300 0 0 {name=MHS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -330 0 0 {name=l93 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 2880 -300 2 0 {name=l94 sig_type=std_logic lab=KH}
C {devices/lab_pin.sym} 2920 -270 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {kick, 20 pA once running} 2950 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l97 sig_type=std_logic lab=NG1}
C {devices/lab_pin.sym} 180 0 2 0 {name=l98 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 220 30 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {balun CG density, 25 uA/um} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MG2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l101 sig_type=std_logic lab=PG2}
C {devices/lab_pin.sym} 480 0 2 0 {name=l102 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 520 30 0 0 {name=l103 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 520 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {four times the finger, K = 4} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MGC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l105 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 780 0 2 0 {name=l106 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 820 30 0 0 {name=l107 sig_type=std_logic lab=NG1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {L 0.5 um puts Vt 0.15 V under MG1, leaves MG1 0.29 V Vds} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MGC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l109 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1080 0 2 0 {name=l110 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l111 sig_type=std_logic lab=PG2}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {matches MGC1, MG2 Vds follows MG1} 1150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RG w=0.5e-6 l=7.3e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l113 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {sets the balun gm, 3.8 kohm} 1420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MG3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 0 2 0 {name=l116 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l117 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {cell top, 25.6 uA} 1750 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MG4 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 2 0 {name=l120 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l121 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {cell top, 25.6 uA} 2050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MGK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l123 sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 2280 0 2 0 {name=l124 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {senses NG, tracks MG1} 2350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MGU l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 0 2 0 {name=l128 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l129 sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {weak pull-up, 0.8 uA} 2650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MGS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l131 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2880 0 2 0 {name=l132 sig_type=std_logic lab=KG}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {kick, 20 pA once running} 2950 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MG5 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 0 2 0 {name=l136 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l137 sig_type=std_logic lab=ICG}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l138 sig_type=std_logic lab=VDD}
T {ICG 51 uA, twice the cell} 3250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MG6 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3480 0 2 0 {name=l140 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l141 sig_type=std_logic lab=ICS}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {ICS 51 uA, twice the cell} 3550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MH5 l=2u w=31.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 300 2 0 {name=l144 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 220 330 0 0 {name=l145 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 220 300 0 0 {name=l146 sig_type=std_logic lab=VDD}
T {full-scale copy into ND, 38 uA, 0.26 of the cell} 250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MF5 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 300 2 0 {name=l148 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 520 330 0 0 {name=l149 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 520 300 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {floor copy, 4.2 uA} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MF6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l151 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 780 300 2 0 {name=l152 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 820 330 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 300 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {floor copy diode, gm/Id 6 for matching} 850 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MF7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l155 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1080 300 2 0 {name=l156 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {takes floor out of ND} 1150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MF8 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l159 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1380 300 2 0 {name=l160 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {pedestal, keeps the steered mirrors out of cut-off} 1450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MF12 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 0 {name=l163 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2280 300 2 0 {name=l164 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {pedestal on the complement side} 2350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MF11 l=2u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 600 2 0 {name=l168 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l169 sig_type=std_logic lab=ITF}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l170 sig_type=std_logic lab=VDD}
T {ITF, 5 times the floor cell, feeds the OTA floor tail} 2050 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MD1 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l171 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1680 300 2 0 {name=l172 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {difference diode, 32 uA, L 4 um for output resistance} 1750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MD2 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l175 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 1980 300 2 0 {name=l176 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {steering tail, Vds 0.29 V at VCTRL 0.6 V} 2050 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MF9 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 600 2 0 {name=l180 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 220 630 0 0 {name=l181 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 220 600 0 0 {name=l182 sig_type=std_logic lab=VDD}
T {floor current, 4.2 uA} 250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MR1 l=4.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l183 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 480 600 2 0 {name=l184 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 520 630 0 0 {name=l185 sig_type=std_logic lab=RR1}
C {devices/lab_pin.sym} 520 600 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {strong inversion on the floor current, so Vgs rises with temperature; about 0.6 V at tt} 550 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RR1 w=0.5e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 800 570 0 0 {name=l187 sig_type=std_logic lab=RR1}
C {devices/lab_pin.sym} 800 630 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {0.05 V, lifts the references where the floor current is high} 820 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MF10 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 600 2 0 {name=l190 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l191 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {floor current, 4.2 uA} 1150 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MR2 l=4.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l193 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1380 600 2 0 {name=l194 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l195 sig_type=std_logic lab=RR2}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {matches MR1} 1450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 600 0 0 {name=RR2 w=0.5e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l197 sig_type=std_logic lab=RR2}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {matches RR1} 1720 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 900 0 0 {name=RU1 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 300 870 0 0 {name=l199 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 300 930 0 0 {name=l200 sig_type=std_logic lab=VA}
T {136 kohm units, VA takes 10/11 of VCTRL - VREF} 320 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 900 0 0 {name=RU2 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 500 870 0 0 {name=l201 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 500 930 0 0 {name=l202 sig_type=std_logic lab=DB1}
C {sg13g2_pr/rhigh.sym} 700 900 0 0 {name=RU3 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 700 870 0 0 {name=l203 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 700 930 0 0 {name=l204 sig_type=std_logic lab=DB2}
C {sg13g2_pr/rhigh.sym} 900 900 0 0 {name=RU4 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 900 870 0 0 {name=l205 sig_type=std_logic lab=DB2}
C {devices/lab_pin.sym} 900 930 0 0 {name=l206 sig_type=std_logic lab=DB3}
C {sg13g2_pr/rhigh.sym} 1100 900 0 0 {name=RU5 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l207 sig_type=std_logic lab=DB3}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l208 sig_type=std_logic lab=DB4}
C {sg13g2_pr/rhigh.sym} 1300 900 0 0 {name=RU6 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l209 sig_type=std_logic lab=DB4}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l210 sig_type=std_logic lab=DB5}
C {sg13g2_pr/rhigh.sym} 1500 900 0 0 {name=RU7 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l211 sig_type=std_logic lab=DB5}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l212 sig_type=std_logic lab=DB6}
C {sg13g2_pr/rhigh.sym} 1700 900 0 0 {name=RU8 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l213 sig_type=std_logic lab=DB6}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l214 sig_type=std_logic lab=DB7}
C {sg13g2_pr/rhigh.sym} 1900 900 0 0 {name=RU9 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l215 sig_type=std_logic lab=DB7}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l216 sig_type=std_logic lab=DB8}
C {sg13g2_pr/rhigh.sym} 2100 900 0 0 {name=RU10 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2100 870 0 0 {name=l217 sig_type=std_logic lab=DB8}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l218 sig_type=std_logic lab=DB9}
C {sg13g2_pr/rhigh.sym} 2300 900 0 0 {name=RU11 w=0.5e-6 l=50e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 2300 870 0 0 {name=l219 sig_type=std_logic lab=DB9}
C {devices/lab_pin.sym} 2300 930 0 0 {name=l220 sig_type=std_logic lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 2300 1200 0 0 {name=CVA model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1170 0 0 {name=l221 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {30 fF, the control moves no faster than the OTA common mode follows} 2320 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MSA l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l223 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 180 1200 2 0 {name=l224 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l225 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {L 0.5 um for a low Vt, CS sits at 0.47 V} 250 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MSB l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l227 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 480 1200 2 0 {name=l228 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l229 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {complement side, matches MSA} 550 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1200 0 0 {name=RSA w=1e-6 l=6e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l231 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l232 sig_type=std_logic lab=CS}
T {1.56 kohm, 50 mV at full steer} 720 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RSB w=1e-6 l=6e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l233 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l234 sig_type=std_logic lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MS1 l=0.26u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 1200 2 0 {name=l236 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l237 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l238 sig_type=std_logic lab=VDD}
T {summing diode, small gate so the steered tail turns on as fast as the sinks turn off} 1150 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MS2 l=0.26u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1200 2 0 {name=l240 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l241 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l242 sig_type=std_logic lab=VDD}
T {ITAIL, twice MS1} 1450 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=MC1 l=0.26u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 1200 2 0 {name=l244 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l245 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l246 sig_type=std_logic lab=VDD}
T {complement diode, matches MS1} 1750 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MC2 l=0.26u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 1200 2 0 {name=l248 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l249 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l250 sig_type=std_logic lab=VDD}
T {ICAS, full scale less ITAIL} 2050 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l251 sig_type=std_logic lab=ITAIL}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l253 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l255 sig_type=std_logic lab=ICMB}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l257 sig_type=std_logic lab=ICG}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l259 sig_type=std_logic lab=ICS}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l261 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1500 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l263 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=C8 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l265 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 1500 0 0 {name=C9 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l267 sig_type=std_logic lab=ITF}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l268 sig_type=std_logic lab=VSS}
