#!/usr/bin/env tclsh
# Balun schematic writer

set out [open [file join [file dirname [info script]] balun.sch] w]
set labels 0

proc emit {line} { puts $::out $line }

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
proc nmos {name x y w ng d g s b why} {
    emit "C {sg13g2_pr/sg13_lv_nmos.sym} $x $y 0 0 {name=$name l=0.13u w=$w ng=$ng m=1 model=sg13_lv_nmos spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $d
    label [expr {$x - 20}] $y $g 2
    label [expr {$x + 20}] [expr {$y + 30}] $s
    label [expr {$x + 20}] $y $b
    note [expr {$x + 50}] [expr {$y - 60}] $why
}

# Poly resistor (rppd or rhigh) between P and M
proc resistor {model name x y w l p m why} {
    emit "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name w=$w l=$l model=$model spiceprefix=X b=0 m=1 body=VSS}"
    label $x [expr {$y - 30}] $p
    label $x [expr {$y + 30}] $m
    note [expr {$x + 20}] [expr {$y - 10}] $why
}

# MIM capacitor between c0 and c1
proc mim {name x y side c0 c1 why} {
    emit "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$side l=$side m=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $c0
    label $x [expr {$y + 30}] $c1
    note [expr {$x + 20}] [expr {$y - 10}] $why
}

# Estimated wire load
proc wire_load {name x y value net why} {
    emit "C {sg13g2_pr/cap_cpara.sym} $x $y 0 0 {name=$name model=cparasitic C=$value spiceprefix=X}"
    label $x [expr {$y - 30}] $net
    label $x [expr {$y + 30}] VSS
    note [expr {$x + 20}] [expr {$y - 10}] $why
}

# Header
emit "v {xschem version=3.4.7 file_version=1.2}"
foreach kind {G K V S E} { emit "$kind {}" }
emit "T {Written by balun_sch.tcl. Edit the script and run it again, not this file.} -400 -1300 0 0 0.3 0.3 {}"

# Ports in subcircuit order
set y -1200
foreach {sym net} {iopin IN opin OUTP opin OUTN iopin ICG iopin ICS iopin VDD iopin VSS} {
    emit "C {devices/$sym.sym} -400 $y 0 0 {name=p_[string tolower $net] lab=$net}"
    incr y 40
}

# Input DC block, five plates of 3.04 pF
for {set i 1} {$i <= 5} {incr i} {
    mim C$i [expr {-200 + 160 * $i}] -1000 45e-6 IN SRC [expr {$i == 1 ? "five 3.04 pF plates, 15.2 pF for S11 at 1 GHz" : ""}]
}

# Common-gate device and its source resistor
nmos M1 200 -600 192u 24 OUTP ICG SRC VSS "gm/Id 15 at 1.15 mA, 24 fingers of 8 um"
resistor rppd RB1 200 -800 10e-6 12.0e-6 VDD OUTP "R_b 320 ohm, raises balun gain over the OTA noise"
for {set i 1} {$i <= 4} {incr i} {
    resistor rppd RS$i [expr {40 + 160 * $i}] -400 2e-6 6.6e-6 SRC VSS [expr {$i == 1 ? "four 890 ohm units, 222 ohm sets Rin near 41 ohm" : ""}]
}

# Common-gate replica, one finger over six resistor units
nmos M3 900 -600 8u 1 ICG ICG REP1 VSS "one finger of M1, 1/24 at equal density"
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
nmos M2 1900 -600 216u 36 CASN GCS VSS VSS "gm/Id 12.7 at 2.5 mA, 36 fingers of 6 um, halves its noise term"
nmos M5 2600 -600 320u 40 OUTN ICG CASN VSS "cascode, 40 fingers of 8 um, low Vgs keeps M2 out of triode"
resistor rppd RB2 1920 -800 10e-6 7.4e-6 VDD OUTN "200 ohm, gm_cs R_b2 matches gm_cg R_b1"
nmos M4 2300 -600 4.8u 1 CASR ICS VSS VSS "1/45 of M2"
nmos M6 2900 -600 8u 1 ICS ICG CASR VSS "one finger of M5, holds M4 at the Vds of M2"

# Wire loads
wire_load CW1 200 -200 20f IN "pad to block"
wire_load CW2 400 -200 30f SRC "block to both devices"
wire_load CW3 600 -200 20f OUTP "drain to OTA coupling cap"
wire_load CW4 800 -200 20f OUTN "drain to OTA coupling cap"
wire_load CW5 1000 -200 10f GCS "coupling cap to gate"
wire_load CW6 1200 -200 10f CASN "CS to cascode"

close $out
puts "balun.sch written with $labels labels"
