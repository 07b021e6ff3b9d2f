#!/usr/bin/env tclsh
# OTA schematic writer

set here [file dirname [info script]]
set labels 0

proc emit {line} { puts $::out $line }

# Start one schematic with its header and ports
proc begin {name ports} {
    set ::out [open [file join $::here $name.sch] w]
    set ::labels 0
    set ::devices 0
    emit "v {xschem version=3.4.7 file_version=1.2}"
    foreach kind {G K V S E} { emit "$kind {}" }
    emit "T {Written by ota_sch.tcl. Edit the script and run it again, not this file.} -400 -1300 0 0 0.3 0.3 {}"
    set y -1200
    foreach net $ports {
        emit "C {devices/iopin.sym} -400 $y 0 0 {name=p_[string tolower $net] lab=$net}"
        incr y 40
    }
}

proc finish {name} {
    close $::out
    puts "$name.sch written with $::devices devices and $::labels labels"
}

# Place one net label on a pin point
proc label {x y net {rot 0}} {
    incr ::labels
    emit "C {devices/lab_pin.sym} $x $y $rot 0 {name=l$::labels sig_type=std_logic lab=$net}"
}

proc note {x y text} {
    if {$text eq ""} return
    emit "T {$text} $x $y 0 0 0.2 0.2 {}"
}

# NMOS with labels on D G S B
proc nmos {name x y w ng l d g s b why} {
    incr ::devices
    emit "C {sg13g2_pr/sg13_lv_nmos.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_nmos spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $d
    label [expr {$x - 20}] $y $g 2
    label [expr {$x + 20}] [expr {$y + 30}] $s
    label [expr {$x + 20}] $y $b
    note [expr {$x + 50}] [expr {$y - 60}] $why
}

# PMOS with labels on S G D B
proc pmos {name x y w ng l s g d b why} {
    incr ::devices
    emit "C {sg13g2_pr/sg13_lv_pmos.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_pmos spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $s
    label [expr {$x - 20}] $y $g 2
    label [expr {$x + 20}] [expr {$y + 30}] $d
    label [expr {$x + 20}] $y $b
    note [expr {$x + 50}] [expr {$y - 60}] $why
}

# Poly resistor (rppd or rhigh) between P and M
proc resistor {model name x y w l p m why} {
    incr ::devices
    emit "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name w=$w l=$l model=$model spiceprefix=X b=0 m=1 body=VSS}"
    label $x [expr {$y - 30}] $p
    label $x [expr {$y + 30}] $m
    note [expr {$x + 20}] [expr {$y - 10}] $why
}

# MIM capacitor between c0 and c1
proc mim {name x y side c0 c1 why} {
    incr ::devices
    emit "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$side l=$side m=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $c0
    label $x [expr {$y + 30}] $c1
    note [expr {$x + 20}] [expr {$y - 10}] $why
}

# Estimated wire load
proc wire_load {name x y value net why} {
    incr ::devices
    emit "C {sg13g2_pr/cap_cpara.sym} $x $y 0 0 {name=$name model=cparasitic C=$value spiceprefix=X}"
    label $x [expr {$y - 30}] $net
    label $x [expr {$y + 30}] VSS
    note [expr {$x + 20}] [expr {$y - 10}] $why
}

# Core, transistors only
begin ota_core {INP INN OUTP OUTN XP XN CGP CGN CMS VINCM VCAS TAIL ICM VDD VSS}

# Tail mirror
nmos M1 0 -900 20u 2 0.5u TAIL TAIL VSS VSS "diode, 1/20 of tail"
nmos M2 400 -900 400u 40 0.5u S TAIL VSS VSS "tail, Vdsat below 0.12 V at 1.5 mA"

# Input and cascode pairs
nmos M3 800 -900 80u 20 0.13u XP INP S VSS "gm 9.6 mS at 0.75 mA"
nmos M4 1200 -900 80u 20 0.13u XN INN S VSS "gm 9.6 mS at 0.75 mA"
nmos M5 800 -600 80u 20 0.13u OUTN CGP XP VSS "gm/Id 13 at 0.75 mA"
nmos M6 1200 -600 80u 20 0.13u OUTP CGN XN VSS "gm/Id 13 at 0.75 mA"

# PMOS loads
pmos M7 800 -300 40u 10 0.3u VDD LOAD OUTN VDD "long for ro above 5 Zf"
pmos M8 1200 -300 40u 10 0.3u VDD LOAD OUTP VDD "long for ro above 5 Zf"

# ICM mirror
nmos M9 0 0 16u 8 0.5u ICM ICM VSS VSS "diode, 50 uA"
nmos M10 400 0 12u 6 0.5u PB ICM VSS VSS "37.5 uA to PMOS mirror"
pmos M11 800 0 48u 12 0.5u VDD PB PB VDD "PMOS diode, low Vdsat"

# VINCM generator
pmos M12 0 300 24u 6 0.5u VDD PB VINCM VDD "half of PB current"
nmos M13 400 300 0.33u 1 0.13u VINCM VINCM VSS VSS "input length, density sets tail drop"

# VCAS generator
pmos M14 0 600 32u 8 0.5u VDD PB VA VDD "full PB current, lifts VA"
nmos M15 400 600 0.15u 1 0.13u VA VA VSS VSS "high density diode"
nmos M16 800 600 16u 4 0.13u VDD VA XR VSS "low density follower, XR is the Vgs difference"
nmos M17 1200 600 12u 6 0.5u XR ICM VSS VSS "37.5 uA sink"
pmos M18 1600 600 24u 6 0.5u VDD PB VCAS VDD "half of PB current"
nmos M19 2000 600 3u 1 0.13u VCAS VCAS XR VSS "one cascode finger at full-scale density"

# VOCM generator
pmos M20 0 900 24u 6 0.5u VDD PB VOCM VDD "half of PB current"
nmos M21 400 900 0.5u 1 0.5u VOCM VOCM VSS VSS "sets 0.65 V"

# CM error amplifier
nmos M22 0 1200 8u 4 0.5u SA ICM VSS VSS "25 uA tail, halves the CM loop bandwidth"
nmos M23 400 1200 8u 4 0.26u DA CMS SA VSS "CMS input, low Vgs"
nmos M24 800 1200 8u 4 0.26u LOAD VOCM SA VSS "VOCM input, low Vgs"
pmos M25 1200 1200 8u 4 0.5u VDD DA DA VDD "mirror diode"
pmos M26 1600 1200 8u 4 0.5u VDD DA LOAD VDD "mirror output"
pmos M27 2000 1200 160u 16 5u CZ LOAD CZ VDD "MOS cap, dominant CM pole"
pmos M28 2400 1200 4u 2 0.26u VDD VSS CZ VDD "zero resistor, cancels the output CM pole"

finish ota_core

# Passives around the core
begin ota_net {BP BN INP INN OUTP OUTN XP XN CGP CGN CMS VINCM VCAS VSS}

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

finish ota_net
