#!/usr/bin/env tclsh
# OTA schematic writer

source [file join [file dirname [info script]] schematic.tcl]

# Core, transistors and bias resistors
begin ota_core ota_sch.tcl {INP INN OUTP OUTN XP XN CGP CGN CMS VINCM VCAS TAIL TAILF ICAS ICM VDD VSS}

# Input pair and cross-coupled cascodes
nmos M1 0 -1200 80u 0.13u 20 XP INP S VSS "gm 9.3 mS at 0.74 mA, tt full scale"
nmos M2 400 -1200 80u 0.13u 20 XN INN S VSS "matches M1"
nmos M3 0 -900 80u 0.13u 20 OUTN CGP XP VSS "0.74 mA at every setting, X pole near 8 GHz"
nmos M4 400 -900 80u 0.13u 20 OUTP CGN XN VSS "matches M3"

# PMOS loads
pmos M5 0 -600 60u 0.3u 15 VDD LOAD OUTN VDD "V_SG 0.7 V at ss_hot keeps LOAD 0.37 V"
pmos M6 400 -600 60u 0.3u 15 VDD LOAD OUTP VDD "matches M5"

# Cascode top-up sinks
nmos M7 800 -1200 50u 0.5u 10 XP ICAS VSS VSS "full-scale current less the input device's"
nmos M8 1200 -1200 50u 0.5u 10 XN ICAS VSS VSS "matches M7"
nmos M9 1600 -1200 5u 0.5u 1 ICAS ICAS VSS VSS "1/10 of each sink"
pmos M18 2000 -1200 2u 0.5u 2 VDD PB ICAS VDD "keeps M9 conducting at full scale"

# Tail, floor part and steered part
nmos M10 0 -300 800u 2u 80 S TAILF VSS VSS "floor current, L 2 um against drain-voltage error"
nmos M12 400 -300 80u 2u 8 TAILF TAILF VSS VSS "1/10 of M10"
nmos M11 800 -300 1600u 0.5u 160 S TG VSS VSS "steered current, V_dsat 0.14 V at ss_hot"
nmos M13 1200 -300 60u 0.5u 6 TAIL TG VSS VSS "steered input, ratio trimmed for its higher V_DS"
nmos M14 1600 -300 8u 0.13u 2 VDD TAIL TG VSS "beta helper, keeps M13 saturated when starved"
resistor rppd R1 2000 -300 1e-6 20e-6 TG VSS "follower load, about 5 kohm"

# Reference from ICM
nmos M15 0 0 16u 0.5u 8 ICM ICM VSS VSS "ICM diode, 50 uA"
nmos M16 400 0 12u 0.5u 6 PB ICM VSS VSS "37.5 uA into the PMOS reference"
pmos M17 800 0 96u 0.5u 24 VDD PB PB VDD "low density for small V_dsat in the PB mirrors"

# Input common-mode replica, S held at the floor diode voltage
nmos M19 0 300 40u 0.5u 4 TR TG VSS VSS "copy of the steered tail, 1/40"
nmos M20 400 300 20u 2u 2 TR TAILF VSS VSS "copy of the floor tail, 1/40"
pmos M21 800 300 64u 1u 4 VDD TR TR VDD "replica current mirror"
pmos M22 1200 300 64u 1u 4 VDD TR VR VDD "matches M21"
nmos M23 1600 300 4u 0.13u 1 VR VR SR VSS "one input finger at the pair's density"
nmos M24 2000 300 40u 0.5u 4 SR TG VSS VSS "takes the replica current back out of SR"
nmos M25 2400 300 20u 2u 2 SR TAILF VSS VSS "matches M20"
nmos M26 2800 300 180u 2u 18 SR SR VSS VSS "SR near the floor diode voltage, so M10 sees the V_DS of M12"
pmos M27 0 600 16u 0.5u 4 VDD PB VR VDD "feeds the level-shift diode"
pmos M28 400 600 16u 0.26u 4 VR VG VG VDD "level shift, density of M30"
nmos M29 800 600 2u 0.5u 1 VG ICM VSS VSS "M28 current, 6 uA"
pmos M30 1200 600 256u 0.26u 64 VINCM VG VSS VDD "follower drives the network's gate-bias resistors"
pmos M31 1600 600 256u 0.5u 64 VDD PB VINCM VDD "follower bias, 100 uA"

# Cascode gate replica
resistor rhigh R2 0 900 0.5e-6 15e-6 VDD VCAS "pull-up, no device to saturate near VDD"
nmos M32 400 900 4u 0.13u 1 VCAS VCAS XT VSS "one cascode finger"
pmos M33 800 900 64u 0.5u 16 VDD PB XT VDD "25 uA through R3"
resistor rppd R3 1200 900 1e-6 50.5e-6 XT SR "input device V_DS above SR"

# Output common mode
resistor rhigh R4 0 1200 0.5e-6 24.5e-6 VDD VOCM "VOCM 0.31 VDD, the sense ratio times 0.62 VDD"
resistor rhigh R5 400 1200 0.5e-6 11.2e-6 VOCM VSS ""
mim C1 800 1200 10e-6 VOCM VSS "reference decoupling"
resistor rhigh R6 1200 1200 0.5e-6 4e-6 CMS VSS "halves the sensed common mode for the PMOS pair"
pmos M34 0 1500 256u 0.5u 64 VDD PB SA VDD "100 uA tail, CM loop fast enough for a gain step"
pmos M35 400 1500 8u 0.26u 2 SA CMS DA VDD "sense input"
pmos M36 800 1500 8u 0.26u 2 SA VOCM LOAD VDD "reference input"
nmos M37 1200 1500 4u 0.5u 2 DA DA VSS VSS "mirror diode"
nmos M38 1600 1500 4u 0.5u 2 LOAD DA VSS VSS "mirror output"
pmos M39 2000 1500 40u 5u 4 CZ LOAD CZ VDD "MOS cap, dominant CM pole, 70 deg or more"
pmos M40 2400 1500 4u 0.26u 2 VDD VSS CZ VDD "zero resistor in triode"

finish

# Passives around the core
begin ota_net ota_sch.tcl {BP BN INP INN OUTP OUTN XP XN CGP CGN CMS VINCM VCAS VSS}

# Feedback Zf
resistor rppd R1 0 -900 2e-6 5.5e-6 OUTN FP "750 ohm"
mim C1 200 -900 36.5e-6 FP INP "C_f, 1/wC below 0.1 R at 2 GHz"
resistor rppd R2 400 -900 2e-6 5.5e-6 OUTP FN "750 ohm"
mim C2 600 -900 36.5e-6 FN INN "C_f, 1/wC below 0.1 R at 2 GHz"

# Input coupling
mim C3 0 -600 38.5e-6 BP INP "2 pF or more"
mim C4 200 -600 38.5e-6 BN INN "2 pF or more"

# Feedforward cross caps
mim C5 400 -600 30e-6 XP CGN "well above cascode Cgs"
mim C6 600 -600 30e-6 XN CGP "well above cascode Cgs"

# Gate bias
resistor rhigh R3 0 -300 0.5e-6 1.8e-6 VINCM INP "5 kohm, input common mode follows in 20 ns"
resistor rhigh R4 200 -300 0.5e-6 1.8e-6 VINCM INN ""
resistor rhigh R5 400 -300 0.5e-6 18e-6 VCAS CGP "corner far below band"
resistor rhigh R6 600 -300 0.5e-6 18e-6 VCAS CGN "corner far below band"

# Differential DC feedback
resistor rhigh R9 800 -300 0.5e-6 18e-6 OUTN INP "holds the outputs' DC balance"
resistor rhigh R10 1000 -300 0.5e-6 18e-6 OUTP INN ""

# CM sense
resistor rhigh R7 0 0 0.5e-6 8e-6 OUTP CMS "20 Zf at bcs"
resistor rhigh R8 200 0 0.5e-6 8e-6 OUTN CMS "20 Zf at bcs"

# Wire loads
wire_load C7 0 300 15f FP "C_f bottom plate and route"
wire_load C8 200 300 15f FN "C_f bottom plate and route"
wire_load C9 400 300 20f INP "input route to core"
wire_load C10 600 300 20f INN "input route to core"
wire_load C11 800 300 10f CMS "sense centre route"

finish
