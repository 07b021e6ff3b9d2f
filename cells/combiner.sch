v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output combiner} -400 -1000 0 0 0.5 0.5 {}
T {INP reaches NOUT through the CD device M1 and the 3:1 mirror M11, M10, M9, and INN through the follower M4 and
the CS device M2. The two paths are equal and opposite at 2 GHz, so the OTA output common mode cancels at NOUT
(-31 dB against the differential gain at tt). Figures are at tt from signoff sim signoff/vga.toml comb_cm on
the schematic unless a corner is named. Every device keeps at least 0.098 V above V_dsat at ss_hot and
ss_cold. C6, C7, C8, C12 and C13 are estimated wire loads.} -400 -930 0 0 0.25 0.25 {}
C {devices/ipin.sym} -360 -780 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -360 -750 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -360 -720 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -360 -690 0 0 {name=p4 lab=ICMB}
C {devices/iopin.sym} -360 -660 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -360 -630 0 0 {name=p6 lab=VSS}
T {Output stack} 0 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M3 l=0.13u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -480 0 0 {name=M9 l=0.13u w=90u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -480 0 0 {name=M1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -180 0 0 {name=M2 l=0.13u w=140u ng=140 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -640 540 -640 {}
N 540 -640 1000 -640 {}
N 1000 -640 1320 -640 {}
N 20 -510 20 -640 {}
N 540 -510 540 -640 {}
N 1320 -510 1320 -640 {}
C {devices/lab_pin.sym} 20 -640 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -360 540 -360 {}
N 540 -360 780 -360 {}
N 780 -360 1100 -360 {}
N 1100 -360 1320 -360 {}
N 1320 -360 1740 -360 {}
N 1740 -360 1960 -360 {}
N 20 -450 20 -360 {}
N 540 -450 540 -360 {}
N 1320 -450 1320 -360 {}
N 780 -210 780 -360 {}
C {devices/lab_wire.sym} 1100 -360 0 0 {name=l2 sig_type=std_logic lab=NOUT}
N 780 -150 780 40 {}
N 780 40 1100 40 {}
C {devices/lab_pin.sym} 780 40 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -480 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -480 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -480 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -180 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l9 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l10 sig_type=std_logic lab=GCS}
T {quiet top-up, 12 x M8, 1.2 mA,
leaves 2.4 mA for M1} 120 -500 0 0 0.2 0.2 {}
T {mirror output, 3 x M10, 2.7 mA,
adds 3 x 6.8 mS from INP to the 17
mS of M1} 640 -500 0 0 0.2 0.2 {}
T {CD from INP and output
termination, gm 17 mS at 2.4 mA,
S22 -15.2 dB (sparam bench). 48 um
keeps the OTAP load low} 1420 -500 0 0 0.2 0.2 {}
T {CS from INN, gm 47 mS at 6.4 mA.
At ss_cold 5.4 mA stays above 1.33
x the 4.0 mA load peak at -4 dBm} 880 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -550 0 0 {name=R1 w=0.5e-6 l=7.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS value=22.5k}
C {sg13g2_pr/cap_cmim.sym} 1120 -450 0 0 {name=C1 model=cap_cmim w=44.5e-6 l=44.5e-6 m=1 spiceprefix=X}
N 1000 -580 1000 -640 {}
N 1000 -520 1000 -480 {}
N 1000 -480 1120 -480 {}
N 1120 -480 1220 -480 {}
N 1220 -480 1280 -480 {}
C {devices/lab_wire.sym} 1220 -480 0 0 {name=l11 sig_type=std_logic lab=GCD}
N 1120 -420 1120 -390 {}
C {devices/lab_pin.sym} 1120 -390 0 0 {name=l12 sig_type=std_logic lab=INP}
T {CD gate bias from VDD} 860 -700 0 0 0.2 0.2 {}
T {coupling to the CD gate, 3.0 pF} 1180 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 -330 0 0 {name=C4 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 -330 0 0 {name=C5 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
N 1740 -300 1740 -260 {}
N 1960 -300 1960 -260 {}
N 1740 -260 1960 -260 {}
N 1960 -260 2140 -260 {}
C {devices/lab_pin.sym} 2140 -260 2 0 {name=l13 sig_type=std_logic lab=OUT}
T {output DC block, 2 x 8.4 pF, 9 ohm
at 1 GHz} 1700 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
N 1100 -330 1100 -360 {}
N 1100 -270 1100 40 {}
T {Mirror from INP} 2260 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -480 0 0 {name=M10 l=0.13u w=30u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -180 0 0 {name=M11 l=0.13u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 -510 2620 -640 {}
C {devices/lab_pin.sym} 2620 -640 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 2620 -450 2620 -360 {}
N 2620 -210 2620 -360 {}
N 2580 -480 2540 -480 {}
N 2540 -480 2540 -360 {}
N 2540 -360 2620 -360 {}
N 2620 -360 2800 -360 {}
N 2800 -360 2960 -360 {}
C {devices/lab_pin.sym} 2960 -360 2 0 {name=l15 sig_type=std_logic lab=MIR}
N 2620 -150 2620 40 {}
C {devices/lab_pin.sym} 2620 40 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -480 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -180 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 -300 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
N 2800 -330 2800 -360 {}
N 2800 -270 2800 40 {}
N 2260 40 2620 40 {}
N 2620 40 2800 40 {}
T {mirror diode at 0.9 mA. MIR lags,
M1 does not, and the sum follows
the phase of the INN path} 2720 -500 0 0 0.2 0.2 {}
T {mirror input, 20 units of M6 at
the density of M2 (gm 6.8 mS), so
both paths scale alike over
corners} 2720 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2360 -210 0 0 {name=C11 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2440 -110 0 0 {name=R6 w=0.5e-6 l=7.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS value=22.5k}
C {sg13g2_pr/cap_cpara.sym} 2260 -150 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
N 2260 -180 2360 -180 {}
N 2360 -180 2440 -180 {}
N 2440 -180 2500 -180 {}
N 2500 -180 2580 -180 {}
N 2440 -140 2440 -180 {}
N 2260 -120 2260 40 {}
C {devices/lab_wire.sym} 2500 -180 0 0 {name=l19 sig_type=std_logic lab=GMIR}
N 2360 -240 2360 -270 {}
C {devices/lab_pin.sym} 2360 -270 0 0 {name=l20 sig_type=std_logic lab=INP}
N 2440 -80 2440 -50 {}
C {devices/lab_pin.sym} 2440 -50 0 0 {name=l21 sig_type=std_logic lab=ICMB}
T {coupling to the mirror input, 1.5
pF} 1990 -110 0 0 0.2 0.2 {}
T {mirror input gate bias from M6} 2460 -40 0 0 0.2 0.2 {}
T {Follower from INN} 3200 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -480 0 0 {name=M4 l=0.13u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -180 0 0 {name=M5 l=0.13u w=80u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 -510 3520 -640 {}
N 3300 -640 3520 -640 {}
C {devices/lab_pin.sym} 3520 -640 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 3520 -450 3520 -360 {}
N 3520 -210 3520 -360 {}
N 3520 -150 3520 40 {}
C {devices/lab_pin.sym} 3520 40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 -480 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 -180 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3480 -180 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {sg13g2_pr/rhigh.sym} 3300 -550 0 0 {name=R2 w=0.5e-6 l=7.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS value=22.5k}
C {sg13g2_pr/cap_cmim.sym} 3200 -450 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 3300 -580 3300 -640 {}
N 3300 -520 3300 -480 {}
N 3200 -480 3300 -480 {}
N 3300 -480 3480 -480 {}
C {devices/lab_wire.sym} 3300 -480 0 0 {name=l27 sig_type=std_logic lab=GF}
N 3200 -420 3200 -390 {}
C {devices/lab_pin.sym} 3200 -390 0 0 {name=l28 sig_type=std_logic lab=INN}
T {follower gate bias from VDD} 3060 -700 0 0 0.2 0.2 {}
T {coupling to the follower
gate, 1.0 pF} 2840 -420 0 0 0.2 0.2 {}
N 3520 -360 3760 -360 {}
N 3760 -360 4020 -360 {}
C {devices/lab_wire.sym} 3760 -360 0 0 {name=l29 sig_type=std_logic lab=FOL}
C {sg13g2_pr/cap_cpara.sym} 3760 -300 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4020 -330 0 0 {name=C3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 3760 -330 3760 -360 {}
N 3760 -270 3760 40 {}
N 4020 -300 4020 -260 {}
N 4020 -260 4160 -260 {}
N 4160 -260 4280 -260 {}
C {sg13g2_pr/cap_cpara.sym} 4160 -200 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
N 4160 -230 4160 -260 {}
N 4160 -170 4160 40 {}
N 3520 40 3760 40 {}
N 3760 40 4160 40 {}
C {devices/lab_pin.sym} 4280 -260 2 0 {name=l30 sig_type=std_logic lab=GCS}
T {follower, gm 24 mS at 3.5 mA,
56 um for the OTAN load, and the
INN path lags as the INP path} 3620 -500 0 0 0.2 0.2 {}
T {follower sink, 80 units of M6, 3.6
mA, 0.10 V above V_dsat at ss_cold} 3620 -200 0 0 0.2 0.2 {}
T {coupling to the CS gate, 7.3 pF} 4060 -440 0 0 0.2 0.2 {}
T {Bias from ICMB} 4540 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -180 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 -210 4620 -360 {}
N 4580 -180 4540 -180 {}
N 4540 -180 4540 -360 {}
N 4540 -360 4620 -360 {}
N 4620 -360 4740 -360 {}
N 4740 -360 4920 -360 {}
N 4920 -360 5060 -360 {}
C {devices/lab_pin.sym} 4620 -360 0 0 {name=l31 sig_type=std_logic lab=ICMB}
N 4620 -150 4620 40 {}
C {devices/lab_pin.sym} 4620 40 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4620 -180 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 4740 -330 0 0 {name=R3 w=0.5e-6 l=7.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS value=22.5k}
C {sg13g2_pr/rhigh.sym} 4920 -330 0 0 {name=R4 w=0.5e-6 l=3.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS value=10.7k}
N 4740 -300 4740 -270 {}
C {devices/lab_pin.sym} 4740 -270 0 0 {name=l34 sig_type=std_logic lab=GCS}
C {sg13g2_pr/cap_cmim.sym} 4920 -90 0 0 {name=C9 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 4920 -300 4920 -120 {}
N 4920 -120 5120 -120 {}
C {devices/lab_pin.sym} 5120 -120 2 0 {name=l35 sig_type=std_logic lab=VBN}
N 4920 -60 4920 40 {}
N 4620 40 4920 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -180 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -480 0 0 {name=M8 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5060 -360 5060 -180 {}
N 5060 -180 5180 -180 {}
N 5220 -510 5220 -640 {}
C {devices/lab_pin.sym} 5220 -640 0 0 {name=l36 sig_type=std_logic lab=VDD}
N 5220 -450 5220 -360 {}
N 5220 -210 5220 -360 {}
N 5180 -480 5140 -480 {}
N 5140 -480 5140 -360 {}
N 5140 -360 5220 -360 {}
N 5220 -360 5400 -360 {}
C {devices/lab_wire.sym} 5400 -360 0 0 {name=l37 sig_type=std_logic lab=VBPD}
N 5220 -150 5220 40 {}
C {devices/lab_pin.sym} 5220 40 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 -180 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 -480 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 5400 -330 0 0 {name=R5 w=0.5e-6 l=3.5e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS value=10.7k}
C {sg13g2_pr/cap_cmim.sym} 5760 -550 0 0 {name=C10 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 5400 -300 5400 -260 {}
N 5400 -260 5760 -260 {}
N 5760 -260 5880 -260 {}
N 5760 -520 5760 -260 {}
N 5760 -580 5760 -640 {}
N 5220 -640 5760 -640 {}
C {devices/lab_pin.sym} 5880 -260 2 0 {name=l41 sig_type=std_logic lab=VBP}
T {top-up diode, 1/12 of M3} 5320 -500 0 0 0.2 0.2 {}
T {2 units, 94 uA into M8} 5320 -200 0 0 0.2 0.2 {}
T {reference diode, the 1 um
unit of M2, M5, M7 and M11
at 50 uA} 4540 -60 0 0 0.2 0.2 {}
T {CS gate bias from
M6} 4700 -250 0 0 0.2 0.2 {}
T {sink gate filter with
C9} 4960 -250 0 0 0.2 0.2 {}
T {top-up gate filter with R5. RF on
NOUT reaches M8 through the Cgd of
M3 otherwise} 5820 -520 0 0 0.2 0.2 {}
