#!/usr/bin/env tclsh
# OTA schematic writer

source [file join [file dirname [info script]] schematic.tcl]

# Core, transistors only
begin ota_core ota_sch.tcl {INP INN OUTP OUTN XP XN CGP CGN CMS VINCM VCAS TAIL ICAS ICM VDD VSS}

# Tail mirror
nmos M1 0 -900 20u 0.5u 2 TAIL TAIL VSS VSS "diode, 1/20 of the tail in width, 1/18 in current at full scale"
nmos M2 400 -900 400u 0.5u 40 S TAIL VSS VSS "tail, 1.38 mA at full scale, V_dsat 0.15 V at tt"

# Input and cascode pairs
nmos M3 800 -900 80u 0.13u 20 XP INP S VSS "gm 9.4 mS at 0.69 mA, k near 7"
nmos M4 1200 -900 80u 0.13u 20 XN INN S VSS "gm 9.4 mS at 0.69 mA, k near 7"
nmos M5 800 -600 80u 0.13u 20 OUTN CGP XP VSS "gm/Id 13.6 at 0.69 mA"
nmos M6 1200 -600 80u 0.13u 20 OUTP CGN XN VSS "gm/Id 13.6 at 0.69 mA"

# PMOS loads
pmos M7 800 -300 40u 0.3u 10 VDD LOAD OUTN VDD "long for ro above 5 Zf"
pmos M8 1200 -300 40u 0.3u 10 VDD LOAD OUTP VDD "long for ro above 5 Zf"

# ICM mirror
nmos M9 0 0 16u 0.5u 8 ICM ICM VSS VSS "diode, 50 uA"
nmos M10 400 0 12u 0.5u 6 PB ICM VSS VSS "37.5 uA to PMOS mirror"
pmos M11 800 0 48u 0.5u 12 VDD PB PB VDD "PMOS diode, low Vdsat"

# VINCM generator
pmos M12 0 300 24u 0.5u 6 VDD PB VINCM VDD "half of PB current"
nmos M13 400 300 0.33u 0.13u 1 VINCM VINCM VSS VSS "input length, density sets tail drop"

# VCAS generator
pmos M14 0 600 32u 0.5u 8 VDD PB VA VDD "full PB current, lifts VA"
nmos M15 400 600 0.15u 0.13u 1 VA VA VSS VSS "high density diode"
nmos M16 800 600 16u 0.13u 4 VDD VA XR VSS "low density follower, XR is the Vgs difference"
nmos M17 1200 600 12u 0.5u 6 XR ICM VSS VSS "37.5 uA sink"
pmos M18 1600 600 24u 0.5u 6 VDD PB VCAS VDD "half of PB current"
nmos M19 2000 600 3u 0.13u 1 VCAS VCAS XR VSS "one cascode finger at full-scale density"

# VOCM generator
pmos M20 0 900 24u 0.5u 6 VDD PB VOCM VDD "half of PB current"
nmos M21 400 900 0.5u 0.5u 1 VOCM VOCM VSS VSS "sets 0.65 V"

# Cascode top-up sinks
nmos M29 0 1500 5u 0.5u 1 ICAS ICAS VSS VSS "diode, 1/10 of each sink"
nmos M30 400 1500 50u 0.5u 10 XP ICAS VSS VSS "full-scale current less the input device's, 0.6 mA at the floor"
nmos M31 800 1500 50u 0.5u 10 XN ICAS VSS VSS "full-scale current less the input device's, 0.6 mA at the floor"

# CM error amplifier
nmos M22 0 1200 8u 0.5u 4 SA ICM VSS VSS "25 uA tail, halves the CM loop bandwidth"
nmos M23 400 1200 8u 0.26u 4 DA CMS SA VSS "CMS input, low Vgs"
nmos M24 800 1200 8u 0.26u 4 LOAD VOCM SA VSS "VOCM input, low Vgs"
pmos M25 1200 1200 8u 0.5u 4 VDD DA DA VDD "mirror diode"
pmos M26 1600 1200 8u 0.5u 4 VDD DA LOAD VDD "mirror output"
pmos M27 2000 1200 160u 5u 16 CZ LOAD CZ VDD "MOS cap, dominant CM pole"
pmos M28 2400 1200 4u 0.26u 2 VDD VSS CZ VDD "zero resistor, cancels the output CM pole"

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
resistor rhigh R3 0 -300 0.5e-6 18e-6 VINCM INP "large against 190 ohm"
resistor rhigh R4 200 -300 0.5e-6 18e-6 VINCM INN "large against 190 ohm"
resistor rhigh R5 400 -300 0.5e-6 18e-6 VCAS CGP "corner far below band"
resistor rhigh R6 600 -300 0.5e-6 18e-6 VCAS CGN "corner far below band"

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
