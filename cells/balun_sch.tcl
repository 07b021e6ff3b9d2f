#!/usr/bin/env tclsh
# Balun schematic writer

source [file join [file dirname [info script]] schematic.tcl]

begin balun balun_sch.tcl {IN OUTP OUTN ICG ICS VDD VSS}

# Input DC block, five plates of 3.04 pF
for {set i 1} {$i <= 5} {incr i} {
    mim C$i [expr {-200 + 160 * $i}] -1000 45e-6 IN SRC [expr {$i == 1 ? "five 3.04 pF plates, 15.2 pF for S11 at 1 GHz" : ""}]
}

# Common-gate device and its source resistor
nmos M1 200 -600 192u 0.13u 24 OUTP ICG SRC VSS "gm/Id 15 at 1.15 mA, 24 fingers of 8 um"
resistor rppd RB1 200 -800 10e-6 12.0e-6 VDD OUTP "R_b 320 ohm, raises balun gain over the OTA noise"
for {set i 1} {$i <= 4} {incr i} {
    resistor rppd RS$i [expr {40 + 160 * $i}] -400 2e-6 6.6e-6 SRC VSS [expr {$i == 1 ? "four 890 ohm units, 222 ohm sets Rin near 41 ohm" : ""}]
}

# Common-gate replica, one finger over six resistor units
nmos M3 900 -600 8u 0.13u 1 ICG ICG REP1 VSS "one finger of M1, 1/24 at equal density"
for {set i 1} {$i <= 6} {incr i} {
    set top [expr {$i == 1 ? "REP1" : "REP$i"}]
    set bottom [expr {$i == 6 ? "VSS" : "REP[expr {$i + 1}]"}]
    resistor rppd RR$i [expr {760 + 160 * $i}] -400 2e-6 6.0e-6 $top $bottom [expr {$i == 1 ? "six short units, 22 times RS, CG at 1.15 mA and ICG 25 mV lower" : ""}]
}
mim CB1 1100 -800 36e-6 ICG VSS "gate bypass 3.9 pF, 20 ohm at 2 GHz"
mim CB2 1260 -800 36e-6 ICG VSS ""

# Cascoded common-source device, gate coupled from the common-gate source
for {set i 1} {$i <= 3} {incr i} {
    mim C[expr {$i + 5}] [expr {1500 + 160 * $i}] -1000 45e-6 SRC GCS [expr {$i == 1 ? "9.1 pF against the gate load, 0.25 dB loss" : ""}]
}
resistor rhigh RG 1700 -800 1e-6 15e-6 ICS GCS "20 kohm, bias feed"
nmos M2 1900 -600 216u 0.13u 36 CASN GCS VSS VSS "40 mS at 3.5 mA, tt; its noise is the balun's largest term"
nmos M5 2600 -600 400u 0.13u 50 OUTN ICG CASN VSS "cascode, leaves M2 0.02 V above V_dsat at ss_hot; wider costs flatness"
resistor rppd RB2 1920 -800 10e-6 6.4e-6 VDD OUTN "170 ohm, gm_cs R_b2 matches gm_cg R_b1"
nmos M4 2300 -600 3.6u 0.13u 1 CASR ICS VSS VSS "1/60 of M2"
nmos M6 2900 -600 8u 0.13u 1 ICS ICG CASR VSS "one finger of M5, holds M4 at the Vds of M2"

# Wire loads
wire_load CW1 200 -200 20f IN "pad to block"
wire_load CW2 400 -200 30f SRC "block to both devices"
wire_load CW3 600 -200 20f OUTP "drain to OTA coupling cap"
wire_load CW4 800 -200 20f OUTN "drain to OTA coupling cap"
wire_load CW5 1000 -200 10f GCS "coupling cap to gate"
wire_load CW6 1200 -200 10f CASN "CS to cascode"

finish
