v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1000 -980 760 -980 {dash=8}
L 4 760 -980 760 0 {dash=8}
L 4 -1000 0 760 0 {dash=8}
L 4 -1000 -980 -1000 0 {dash=8}
L 4 820 -980 2080 -980 {dash=8}
L 4 2080 -980 2080 0 {dash=8}
L 4 820 0 2080 0 {dash=8}
L 4 820 -980 820 0 {dash=8}
L 4 2120 -980 2660 -980 {dash=8}
L 4 2660 -980 2660 0 {dash=8}
L 4 2120 0 2660 0 {dash=8}
L 4 2120 -980 2120 0 {dash=8}
L 4 2700 -980 3620 -980 {dash=8}
L 4 3620 -980 3620 0 {dash=8}
L 4 2700 0 3620 0 {dash=8}
L 4 2700 -980 2700 0 {dash=8}
L 4 -1220 40 500 40 {dash=8}
L 4 500 40 500 1020 {dash=8}
L 4 -1220 1020 500 1020 {dash=8}
L 4 -1220 40 -1220 1020 {dash=8}
L 4 600 40 1660 40 {dash=8}
L 4 1660 40 1660 1020 {dash=8}
L 4 600 1020 1660 1020 {dash=8}
L 4 600 40 600 1020 {dash=8}
L 4 1690 40 3260 40 {dash=8}
L 4 3260 40 3260 1020 {dash=8}
L 4 1690 1020 3260 1020 {dash=8}
L 4 1690 40 1690 1020 {dash=8}
T {OTA core} -1400 -1100 0 0 0.6 0.6 {}
T {Signal path} -980 -965 0 0 0.4 0.4 {}
T {48 um for a small output node, LOAD 0.32 V at ss_hot} -400 -775 0 1 0.2 0.2 {}
T {0.69 to 0.75 mA over the control range at tt, 64 um for a small output node} -400 -595 0 1 0.2 0.2 {}
T {gm 9.2 mS at 0.67 mA, tt, VCTRL 0.9 V} -400 -415 0 1 0.2 0.2 {}
T {full-scale current less the input device's} -600 -235 0 1 0.2 0.2 {}
T {matches M5} 400 -775 0 0 0.2 0.2 {}
T {matches M3} 400 -595 0 0 0.2 0.2 {}
T {matches M1} 400 -415 0 0 0.2 0.2 {}
T {matches M7} 600 -235 0 0 0.2 0.2 {}
T {floor current, L 2 um against
drain-voltage error} -200 -120 0 1 0.2 0.2 {}
T {steered current,
V_dsat 0.14 V at ss_hot} 200 -120 0 0 0.2 0.2 {}
T {Tail and sink mirrors} 840 -965 0 0 0.4 0.4 {}
T {keeps M9 conducting at full scale, 1.2 uA at tt} 1010 -778 0 0 0.2 0.2 {}
T {1/10 of each sink} 1010 -418 0 0 0.2 0.2 {}
T {1/10 of M10} 1275 -245 0 0 0.2 0.2 {}
T {steered input, ratio trimmed
for its higher V_DS} 1425 -310 0 1 0.2 0.2 {}
T {beta helper, 32 um so ITAIL keeps 0.08 V on the bias mirror at ss_cold} 1570 -538 0 0 0.2 0.2 {}
T {follower load, 5.2 kohm at tt} 1700 -150 0 0 0.2 0.2 {}
T {ICM and PB reference} 2140 -965 0 0 0.4 0.4 {}
T {ICM diode, 50 uA} 2250 -120 0 1 0.2 0.2 {}
T {48 uA into the
PMOS reference at tt} 2470 -120 0 0 0.2 0.2 {}
T {low density for small V_dsat
in the PB mirrors} 2470 -795 0 0 0.2 0.2 {}
T {Cascode gate replica} 2720 -965 0 0 0.4 0.4 {}
T {8 uA into XT at tt, the fixed
share; it sets the temperature
slope of X - S with M43} 2900 -665 0 0 0.2 0.2 {}
T {pull-up, no device to
saturate near VDD} 3220 -750 0 0 0.2 0.2 {}
T {one cascode finger} 3110 -430 0 0 0.2 0.2 {}
T {puts X 0.29 V above S at tt, VCTRL 0.9 V} 3110 -240 0 0 0.2 0.2 {}
T {Input common-mode replica and PMOS follower} -1200 55 0 0 0.4 0.4 {}
T {copy of the steered tail, 1/40} -1070 502 0 0 0.2 0.2 {}
T {copy of the floor tail, 1/40} -810 502 0 0 0.2 0.2 {}
T {replica current mirror} -830 202 0 1 0.2 0.2 {}
T {matches M21} -610 202 0 0 0.2 0.2 {}
T {feeds the level-shift diode, 8 uA at tt} -280 225 0 0 0.2 0.2 {}
T {one input finger, V_GS within
11 mV of the pair at tt} -600 505 0 0 0.2 0.2 {}
T {takes the replica current
back out of SR} -610 645 0 0 0.2 0.2 {}
T {matches M20} -370 662 0 0 0.2 0.2 {}
T {SR within 10 mV of TAILF at tt,
so M10 sees about the V_DS of M12} -160 775 0 0 0.2 0.2 {}
T {level shift at L 0.13 um and 0.05 A/m,
for a low V_SG, so VG clears M29's
V_dsat at 85 C} 25 395 0 1 0.2 0.2 {}
T {M28 current, 5.6 to 6.2 uA at tt; at 3 uA
ss, -40 C needs ngspice's transient fallback} 110 645 0 0 0.2 0.2 {}
T {follower drives the network's
gate-bias resistors} 320 650 0 0 0.2 0.2 {}
T {follower bias, about 24 uA; M30 at about
twice M28's density balances S between
ss, -40 C and ss, 85 C} 310 202 0 0 0.2 0.2 {}
T {CM amplifier} 620 55 0 0 0.4 0.4 {}
T {62 uA tail at tt, CM loop margin 60 deg or more} 1040 212 0 0 0.2 0.2 {}
T {sense input, L 0.5 um for matching} 810 310 0 1 0.2 0.2 {}
T {reference input} 1110 310 0 0 0.2 0.2 {}
T {mirror diode} 840 715 0 1 0.2 0.2 {}
T {mirror output} 1080 715 0 0 0.2 0.2 {}
T {MOS cap, 3.7 pF at tt,
dominant CM pole} 1380 640 0 0 0.2 0.2 {}
T {zero resistor in triode,
1 kohm at tt} 1380 195 0 0 0.2 0.2 {}
T {VOCM divider and CM sense load} 1710 55 0 0 0.4 0.4 {}
T {VOCM 0.312 VDD, the sense ratio times 0.62 VDD} 2040 190 0 0 0.2 0.2 {}
T {lower leg, VOCM 0.374 V at tt, 1 um wide for matching} 2030 560 0 0 0.2 0.2 {}
T {0.15 pF decoupling} 1860 415 0 0 0.2 0.2 {}
T {halves the sensed common mode for the PMOS pair} 2730 560 0 0 0.2 0.2 {}
T {floor-current share of XT,
so X - S holds with the rppd corner} 3360 -965 0 0 0.2 0.2 {}
T {1:4 on M42, 28 uA at tt} 3450 -630 0 0 0.2 0.2 {}
T {copy of the floor tail, 20 um, 7.0 uA at tt} 3380 -500 0 0 0.2 0.2 {}
N -680 -820 -180 -820 {}
N -180 -820 180 -820 {}
N -680 -40 -540 -40 {}
N -540 -40 -140 -40 {}
N -140 -40 140 -40 {}
N 140 -40 540 -40 {}
N -180 -820 -180 -720 {}
N -340 -720 -220 -720 {}
N -180 -690 -180 -640 {}
N -180 -640 -180 -570 {}
N -340 -640 -180 -640 {}
N -340 -540 -220 -540 {}
N -180 -540 -90 -540 {}
N -180 -510 -180 -460 {}
N -180 -460 -180 -390 {}
N -540 -460 -180 -460 {}
N -540 -460 -540 -210 {}
N -640 -460 -540 -460 {}
N -340 -360 -220 -360 {}
N -180 -360 -90 -360 {}
N -640 -180 -580 -180 {}
N -540 -180 -540 -40 {}
N 180 -820 180 -720 {}
N 220 -720 340 -720 {}
N 180 -690 180 -640 {}
N 180 -640 180 -570 {}
N 180 -640 340 -640 {}
N 220 -540 340 -540 {}
N 90 -540 180 -540 {}
N 180 -510 180 -460 {}
N 180 -460 180 -390 {}
N 180 -460 540 -460 {}
N 540 -460 540 -210 {}
N 540 -460 640 -460 {}
N 220 -360 340 -360 {}
N 90 -360 180 -360 {}
N 580 -180 640 -180 {}
N 540 -180 540 -40 {}
N -180 -330 -180 -280 {}
N -180 -280 -140 -280 {}
N -140 -280 140 -280 {}
N 140 -280 180 -280 {}
N 180 -330 180 -280 {}
N -140 -280 -140 -210 {}
N 140 -280 140 -210 {}
N -260 -180 -180 -180 {}
N 180 -180 260 -180 {}
N -140 -180 -140 -40 {}
N 140 -180 140 -40 {}
N 920 -820 1000 -820 {}
N 1000 -820 1560 -820 {}
N 920 -40 1000 -40 {}
N 1000 -40 1260 -40 {}
N 1260 -40 1440 -40 {}
N 1440 -40 1560 -40 {}
N 1000 -820 1000 -720 {}
N 900 -720 960 -720 {}
N 1000 -690 1000 -560 {}
N 1000 -560 1000 -430 {}
N 1000 -560 1100 -560 {}
N 940 -360 960 -360 {}
N 940 -430 940 -360 {}
N 940 -430 1000 -430 {}
N 1000 -430 1000 -390 {}
N 1000 -360 1000 -40 {}
N 1200 -180 1220 -180 {}
N 1200 -250 1200 -180 {}
N 1200 -250 1260 -250 {}
N 1260 -250 1260 -210 {}
N 1260 -330 1260 -250 {}
N 1260 -180 1260 -40 {}
N 1440 -480 1440 -210 {}
N 1440 -560 1440 -480 {}
N 1440 -480 1520 -480 {}
N 1440 -180 1440 -40 {}
N 1560 -820 1560 -510 {}
N 1560 -480 1650 -480 {}
N 1560 -450 1560 -180 {}
N 1480 -180 1560 -180 {}
N 1560 -180 1560 -150 {}
N 1560 -180 1660 -180 {}
N 1560 -90 1560 -40 {}
N 2340 -820 2460 -820 {}
N 2180 -40 2260 -40 {}
N 2260 -40 2460 -40 {}
N 2300 -180 2360 -180 {}
N 2360 -180 2420 -180 {}
N 2360 -250 2360 -180 {}
N 2260 -250 2360 -250 {}
N 2260 -250 2260 -210 {}
N 2260 -330 2260 -250 {}
N 2260 -180 2260 -40 {}
N 2460 -180 2460 -40 {}
N 2460 -820 2460 -720 {}
N 2400 -720 2420 -720 {}
N 2400 -720 2400 -650 {}
N 2400 -650 2460 -650 {}
N 2460 -690 2460 -650 {}
N 2460 -650 2460 -480 {}
N 2460 -480 2460 -210 {}
N 2460 -480 2560 -480 {}
N 2780 -820 2880 -820 {}
N 2880 -820 3080 -820 {}
N 2880 -820 2880 -720 {}
N 2780 -720 2840 -720 {}
N 2880 -690 2880 -380 {}
N 2880 -380 3080 -380 {}
N 3080 -820 3080 -750 {}
N 3080 -690 3080 -620 {}
N 3080 -620 3080 -580 {}
N 3080 -580 3080 -510 {}
N 3080 -620 3180 -620 {}
N 3020 -480 3040 -480 {}
N 3020 -580 3020 -480 {}
N 3020 -580 3080 -580 {}
N 3080 -480 3170 -480 {}
N 3080 -450 3080 -380 {}
N 3080 -380 3080 -330 {}
N 3080 -270 3080 -200 {}
N -900 160 -820 160 {}
N -820 160 -620 160 {}
N -620 160 -440 160 {}
N -440 160 300 160 {}
N -1180 940 -1080 940 {}
N -1080 940 -820 940 {}
N -820 940 -620 940 {}
N -620 940 -380 940 {}
N -380 940 -180 940 {}
N -180 940 100 940 {}
N 100 940 300 940 {}
N -820 160 -820 260 {}
N -620 160 -620 260 {}
N -440 160 -440 260 {}
N 300 160 300 260 {}
N -780 260 -720 260 {}
N -720 260 -660 260 {}
N -720 260 -720 330 {}
N -820 330 -720 330 {}
N -820 290 -820 330 {}
N -820 330 -820 420 {}
N -820 420 -820 530 {}
N -1080 420 -820 420 {}
N -1080 420 -1080 530 {}
N -1180 560 -1120 560 {}
N -920 560 -860 560 {}
N -1080 560 -1080 940 {}
N -820 560 -820 940 {}
N -620 720 -620 940 {}
N -380 720 -380 940 {}
N -180 720 -180 940 {}
N 100 720 100 940 {}
N -620 290 -620 360 {}
N -620 360 -620 400 {}
N -620 400 -620 430 {}
N -680 460 -660 460 {}
N -680 400 -680 460 {}
N -680 400 -620 400 {}
N -620 460 -530 460 {}
N -620 360 -440 360 {}
N -440 290 -440 360 {}
N -440 360 100 360 {}
N 100 360 100 430 {}
N -400 260 -340 260 {}
N -620 490 -620 620 {}
N -620 620 -620 690 {}
N -620 620 -380 620 {}
N -380 620 -380 690 {}
N -380 620 -180 620 {}
N -180 620 -180 650 {}
N -180 650 -180 690 {}
N -240 720 -220 720 {}
N -240 650 -240 720 {}
N -240 650 -180 650 {}
N -180 620 -100 620 {}
N -720 720 -660 720 {}
N -480 720 -420 720 {}
N 40 460 60 460 {}
N 40 460 40 530 {}
N 40 530 100 530 {}
N 100 490 100 530 {}
N 100 530 100 600 {}
N 100 600 100 690 {}
N 100 460 190 460 {}
N 0 720 60 720 {}
N 100 600 260 600 {}
N 200 260 260 260 {}
N 300 290 300 420 {}
N 300 420 300 570 {}
N 300 420 400 420 {}
N 300 600 390 600 {}
N 300 630 300 940 {}
N 880 160 960 160 {}
N 960 160 1360 160 {}
N 760 940 860 940 {}
N 860 940 1060 940 {}
N 960 160 960 230 {}
N 820 230 920 230 {}
N 960 260 960 290 {}
N 860 290 960 290 {}
N 960 290 1060 290 {}
N 860 290 860 330 {}
N 1060 290 1060 330 {}
N 720 360 820 360 {}
N 1100 360 1200 360 {}
N 860 360 960 360 {}
N 960 360 1060 360 {}
N 960 360 960 420 {}
N 900 660 960 660 {}
N 960 660 1020 660 {}
N 960 540 960 660 {}
N 860 540 960 540 {}
N 860 390 860 540 {}
N 860 540 860 630 {}
N 860 660 860 940 {}
N 1060 660 1060 940 {}
N 1060 390 1060 540 {}
N 1060 540 1060 630 {}
N 1060 540 1220 540 {}
N 1220 540 1320 540 {}
N 1220 540 1220 600 {}
N 1360 160 1360 260 {}
N 1260 260 1320 260 {}
N 1360 290 1360 420 {}
N 1360 420 1360 510 {}
N 1360 420 1520 420 {}
N 1520 420 1520 620 {}
N 1360 620 1520 620 {}
N 1360 570 1360 620 {}
N 1360 540 1450 540 {}
N 1900 160 2000 160 {}
N 1740 940 1840 940 {}
N 1840 940 2000 940 {}
N 2000 940 2700 940 {}
N 2000 160 2000 230 {}
N 2000 290 2000 360 {}
N 2000 360 2000 470 {}
N 1840 360 2000 360 {}
N 1840 360 1840 470 {}
N 1760 360 1840 360 {}
N 2000 530 2000 940 {}
N 1840 530 1840 940 {}
N 2700 380 2700 470 {}
N 2700 530 2700 940 {}
N 3300 -820 3360 -820 {}
N 3360 -820 3540 -820 {}
N 3360 -820 3360 -720 {}
N 3540 -820 3540 -720 {}
N 3360 -690 3360 -660 {}
N 3360 -660 3360 -590 {}
N 3300 -660 3360 -660 {}
N 3360 -660 3440 -660 {}
N 3300 -720 3300 -660 {}
N 3300 -720 3320 -720 {}
N 3440 -720 3440 -660 {}
N 3440 -720 3500 -720 {}
N 3540 -690 3540 -620 {}
N 3280 -560 3320 -560 {}
N 3360 -560 3440 -560 {}
N 3360 -530 3360 -480 {}
C {devices/iopin.sym} -1400 -960 0 0 {name=p_inp lab=INP}
C {devices/iopin.sym} -1400 -920 0 0 {name=p_inn lab=INN}
C {devices/iopin.sym} -1400 -880 0 0 {name=p_outp lab=OUTP}
C {devices/iopin.sym} -1400 -840 0 0 {name=p_outn lab=OUTN}
C {devices/iopin.sym} -1400 -800 0 0 {name=p_xp lab=XP}
C {devices/iopin.sym} -1400 -760 0 0 {name=p_xn lab=XN}
C {devices/iopin.sym} -1400 -720 0 0 {name=p_cgp lab=CGP}
C {devices/iopin.sym} -1400 -680 0 0 {name=p_cgn lab=CGN}
C {devices/iopin.sym} -1400 -640 0 0 {name=p_cms lab=CMS}
C {devices/iopin.sym} -1400 -600 0 0 {name=p_vincm lab=VINCM}
C {devices/iopin.sym} -1400 -560 0 0 {name=p_vcas lab=VCAS}
C {devices/iopin.sym} -1400 -520 0 0 {name=p_tail lab=TAIL}
C {devices/iopin.sym} -1400 -480 0 0 {name=p_tailf lab=TAILF}
C {devices/iopin.sym} -1400 -440 0 0 {name=p_icas lab=ICAS}
C {devices/iopin.sym} -1400 -400 0 0 {name=p_icm lab=ICM}
C {devices/iopin.sym} -1400 -360 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -1400 -320 0 0 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -360 0 0 {name=M1 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -360 0 1 {name=M2 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -540 0 0 {name=M3 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -540 0 1 {name=M4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -720 0 0 {name=M5 l=0.3u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -720 0 1 {name=M6 l=0.3u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -180 0 0 {name=M7 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -180 0 1 {name=M8 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -360 0 0 {name=M9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -720 0 0 {name=M18 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -180 0 0 {name=M10 l=2u w=800u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -180 0 0 {name=M12 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -180 0 1 {name=M11 l=0.5u w=1600u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -180 0 1 {name=M13 l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -480 0 0 {name=M14 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 -120 0 0 {name=R1 w=1e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -180 0 1 {name=M15 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -180 0 0 {name=M16 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -720 0 0 {name=M17 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 560 0 0 {name=M19 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 560 0 0 {name=M20 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 260 0 1 {name=M21 l=1u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 260 0 0 {name=M22 l=1u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 460 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 720 0 0 {name=M24 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 720 0 0 {name=M25 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 720 0 0 {name=M26 l=2u w=220u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 260 0 1 {name=M27 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 460 0 0 {name=M28 l=0.13u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 720 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 600 0 0 {name=M30 l=0.13u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 260 0 0 {name=M31 l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3080 -720 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -480 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -720 0 0 {name=M33 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3080 -300 0 0 {name=R3 w=1e-6 l=51.5e-6 model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/rhigh.sym} 2000 260 0 0 {name=R4 w=1e-6 l=48.6e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/rhigh.sym} 2000 500 0 0 {name=R5 w=1e-6 l=22e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/cap_cmim.sym} 1840 500 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2700 500 0 0 {name=R6 w=1e-6 l=8e-6 model=rhigh spiceprefix=X b=0 m=1 body=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 230 0 0 {name=M34 l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 360 0 0 {name=M35 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 360 0 1 {name=M36 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 1 {name=M37 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M38 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 540 0 0 {name=M39 l=5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 260 0 0 {name=M40 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -820 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 -720 0 0 {name=l3 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} -340 -640 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -340 -540 0 0 {name=l5 sig_type=std_logic lab=CGP}
C {devices/lab_pin.sym} -90 -540 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -640 -460 0 0 {name=l7 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -340 -360 0 0 {name=l8 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -90 -360 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -640 -180 0 0 {name=l10 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 340 -720 2 0 {name=l11 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 340 -640 2 0 {name=l12 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 340 -540 2 0 {name=l13 sig_type=std_logic lab=CGN}
C {devices/lab_pin.sym} 90 -540 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -460 2 0 {name=l15 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 340 -360 2 0 {name=l16 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 90 -360 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -180 2 0 {name=l18 sig_type=std_logic lab=ICAS}
C {devices/lab_wire.sym} 20 -280 0 0 {name=l19 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -260 -180 0 0 {name=l20 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 260 -180 2 0 {name=l21 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 920 -820 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -720 0 0 {name=l24 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1100 -560 2 0 {name=l25 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1260 -330 1 0 {name=l26 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 1440 -560 1 0 {name=l27 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1650 -480 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -180 2 0 {name=l29 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 2340 -820 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -330 1 0 {name=l32 sig_type=std_logic lab=ICM}
C {devices/lab_pin.sym} 2560 -480 2 0 {name=l33 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2780 -820 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -720 0 0 {name=l35 sig_type=std_logic lab=PB}
C {devices/lab_wire.sym} 3000 -380 0 0 {name=l36 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 3180 -620 2 0 {name=l37 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 3170 -480 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 -200 3 0 {name=l39 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} -900 160 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1180 940 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -940 420 0 0 {name=l42 sig_type=std_logic lab=TR}
C {devices/lab_pin.sym} -1180 560 0 0 {name=l43 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} -920 560 0 0 {name=l44 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} -530 460 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -200 360 0 0 {name=l46 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} -340 260 2 0 {name=l47 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -100 620 2 0 {name=l48 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} -720 720 0 0 {name=l49 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} -480 720 0 0 {name=l50 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 190 460 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 720 0 0 {name=l52 sig_type=std_logic lab=ICM}
C {devices/lab_wire.sym} 180 600 0 0 {name=l53 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 200 260 0 0 {name=l54 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 400 420 2 0 {name=l55 sig_type=std_logic lab=VINCM}
C {devices/lab_pin.sym} 390 600 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 160 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 940 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 230 0 0 {name=l59 sig_type=std_logic lab=PB}
C {devices/lab_wire.sym} 1020 290 0 0 {name=l60 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 720 360 0 0 {name=l61 sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 1200 360 2 0 {name=l62 sig_type=std_logic lab=VOCM}
C {devices/lab_pin.sym} 960 420 3 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 920 540 0 0 {name=l64 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1220 600 3 0 {name=l65 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1460 420 0 0 {name=l67 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1450 540 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 940 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 360 0 0 {name=l71 sig_type=std_logic lab=VOCM}
C {devices/lab_pin.sym} 2700 380 1 0 {name=l72 sig_type=std_logic lab=CMS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -720 0 0 {name=M42 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -720 0 0 {name=M43 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -560 0 0 {name=M41 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3300 -820 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3420 -660 0 0 {name=l74 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 3540 -620 3 0 {name=l75 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} 3280 -560 0 0 {name=l76 sig_type=std_logic lab=TAILF}
C {devices/lab_pin.sym} 3440 -560 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3360 -480 3 0 {name=l78 sig_type=std_logic lab=VSS}
