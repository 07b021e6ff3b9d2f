#!/usr/bin/env tclsh
# Bias schematic writer

source [file join [file dirname [info script]] schematic.tcl]

# Resistor lengths of the constant-gm cells and the references
set floor_l 21.8e-6
set full_l 3.46e-6
set balun_l 7.3e-6
set ref_l 20e-6

# Steering pair, its degeneration and the control divider
# Keep the degeneration small: at 85 C the off side needs about 0.2 V beyond
# I*R to fall below 1% of the difference current. The references rise with
# temperature, so at 85 C the low end sits 0.25 V or more below VMID, which
# covers the floor cell's mismatch in VMID (20 mV sigma at ff, 85 C).
set pair_w 40u
set pair_l 0.5u
set pair_ng 8
set degeneration_l 6e-6
set divider_top 1
set divider_bottom 10

# Constant-gm cell on its own row
# Letter names the devices (MF1, RF, MFK) and the nodes (NF, PF, SF, KF).
proc constant_gm {letter y resistor_w resistor_l sizes} {
    dict with sizes {}
    set M M$letter
    set N N$letter
    set P P$letter
    set K K$letter

    # Input finger, 1:4 replica and cascodes
    nmos ${M}1 200 $y {*}$finger ${N}1 $N VSS VSS $finger_why
    nmos ${M}2 500 $y {*}$replica ${P}2 $N S$letter VSS "four times the finger, K = 4"
    nmos ${M}C1 800 $y {*}$cascode $N $N ${N}1 VSS "L 0.5 um puts Vt 0.15 V under ${M}1, leaves ${M}1 $finger_vds V Vds"
    nmos ${M}C2 1100 $y {*}$cascode $P $N ${P}2 VSS "matches ${M}C1, ${M}2 Vds follows ${M}1"
    resistor rppd R$letter 1400 $y $resistor_w $resistor_l S$letter VSS $resistor_why

    # PMOS top pair
    pmos ${M}3 1700 $y {*}$top VDD $P $P VDD "cell top, $top_ua uA"
    pmos ${M}4 2000 $y {*}$top VDD $P $N VDD "cell top, $top_ua uA"

    # Start-up kick
    nmos ${M}K 2300 $y {*}$finger $K $N VSS VSS "senses $N, tracks ${M}1"
    pmos ${M}U 2600 $y 0.5u 2u 1 VDD PB $K VDD "weak pull-up, 0.8 uA"
    nmos ${M}S 2900 $y 1u 0.13u 1 $P $K VSS VSS "kick, 20 pA once running"
}

begin bias bias_sch.tcl {IBIAS VCTRL ITAIL ITF ICAS ICM ICG ICS ICMB VDD VSS}

# Reference mirror from IBIAS
nmos MB0 200 -1000 4u 2u 2 IBIAS IBIAS VSS VSS "IBIAS diode, L 2 um for mirror accuracy"
nmos MB1 500 -1000 2u 2u 1 PB IBIAS VSS VSS "25 uA into the PMOS reference"
pmos MP0 800 -1000 20u 2u 4 VDD PB PB VDD "PMOS reference, 25 uA"
pmos MP1 1100 -1000 40u 2u 8 VDD PB ICM VDD "ICM 50 uA, twice MP0"
pmos MP2 1400 -1000 40u 2u 8 VDD PB ICMB VDD "ICMB 50 uA, twice MP0"

# Constant-gm cells
constant_gm F -600 2e-6 $floor_l {
    finger {16u 0.13u 4} replica {64u 0.13u 16} cascode {64u 0.5u 16} top {16u 2u 8}
    finger_why "four OTA input fingers at the floor, 16.8 uA, gm/Id 22; four for matching"
    finger_vds 0.16 resistor_why "sets the floor gm, 2.8 kohm" top_ua 16.8
}
constant_gm H -300 2e-6 $full_l {
    finger {16u 0.13u 4} replica {64u 0.13u 16} cascode {80u 0.5u 16} top {120u 2u 24}
    finger_why "four OTA input fingers at full scale, 144 uA, gm/Id 13.5; four for matching"
    finger_vds 0.20 resistor_why "sets the full-scale gm, 0.46 kohm" top_ua 144
}
constant_gm G 0 0.5e-6 $balun_l {
    finger {1u 0.13u 1} replica {4u 0.13u 4} cascode {10u 0.5u 2} top {20u 2u 4}
    finger_why "balun CG density, 25 uA/um"
    finger_vds 0.29 resistor_why "sets the balun gm, 3.8 kohm" top_ua 25.6
}

# Balun bias outputs
pmos MG5 3200 0 40u 2u 8 VDD PG ICG VDD "ICG 51 uA, twice the cell"
pmos MG6 3500 0 40u 2u 8 VDD PG ICS VDD "ICS 51 uA, twice the cell"

# Difference current
pmos MH5 200 300 31.5u 2u 6 VDD PH ND VDD "full-scale copy into ND, 38 uA, 0.26 of the cell"
pmos MF5 500 300 4u 2u 2 VDD PF NC VDD "floor copy, 4.2 uA"
nmos MF6 800 300 0.5u 2u 1 NC NC VSS VSS "floor copy diode, gm/Id 6 for matching"
nmos MF7 1100 300 0.5u 2u 1 ND NC VSS VSS "takes floor out of ND"
nmos MF8 1400 300 0.5u 16u 1 PS NC VSS VSS "pedestal, keeps the steered mirrors out of cut-off"
nmos MF12 2300 300 0.5u 8u 1 PC NC VSS VSS "pedestal on the complement side"
pmos MF11 2000 600 20u 2u 10 VDD PF ITF VDD "ITF, 5 times the floor cell, feeds the OTA floor tail"
nmos MD1 1700 300 32u 4u 8 ND ND VSS VSS "difference diode, 32 uA, L 4 um for output resistance"
nmos MD2 2000 300 32u 4u 8 CS ND VSS VSS "steering tail, Vds 0.29 V at VCTRL 0.6 V"

# Control references
pmos MF9 200 600 4u 2u 2 VDD PF VREF VDD "floor current, 4.2 uA"
nmos MR1 500 600 1u 4.5u 1 VREF VREF RR1 VSS "strong inversion on the floor current, so Vgs rises with temperature; about 0.6 V at tt"
resistor rppd RR1 800 600 0.5e-6 $ref_l RR1 VSS "0.05 V, lifts the references where the floor current is high"
pmos MF10 1100 600 4u 2u 2 VDD PF VMID VDD "floor current, 4.2 uA"
nmos MR2 1400 600 1u 4.5u 1 VMID VMID RR2 VSS "matches MR1"
resistor rppd RR2 1700 600 0.5e-6 $ref_l RR2 VSS "matches RR1"

# Control divider, VA between VCTRL and VREF
set nodes {VCTRL}
for {set i 1} {$i < $divider_top} {incr i} { lappend nodes DT$i }
lappend nodes VA
for {set i 1} {$i < $divider_bottom} {incr i} { lappend nodes DB$i }
lappend nodes VREF
for {set i 1} {$i < [llength $nodes]} {incr i} {
    set why [expr {$i == 1 ? "136 kohm units, VA takes 10/11 of VCTRL - VREF" : ""}]
    resistor rhigh RU$i [expr {100 + 200 * $i}] 900 0.5e-6 50e-6 [lindex $nodes $i-1] [lindex $nodes $i] $why
}

# Steering pair and tail output
mim CVA 2300 1200 4.5e-6 VA VSS "30 fF, the control moves no faster than the OTA common mode follows"
nmos MSA 200 1200 $pair_w $pair_l $pair_ng PS VA SA VSS "L 0.5 um for a low Vt, CS sits at 0.47 V"
nmos MSB 500 1200 $pair_w $pair_l $pair_ng PC VMID SB VSS "complement side, matches MSA"
resistor rppd RSA 700 1200 1e-6 $degeneration_l SA CS "1.56 kohm, 50 mV at full steer"
resistor rppd RSB 900 1200 1e-6 $degeneration_l SB CS ""
pmos MS1 1100 1200 15u 0.26u 3 VDD PS PS VDD "summing diode, small gate so the steered tail turns on as fast as the sinks turn off"
pmos MS2 1400 1200 30u 0.26u 6 VDD PS ITAIL VDD "ITAIL, twice MS1"
pmos MC1 1700 1200 15u 0.26u 3 VDD PC PC VDD "complement diode, matches MS1"
pmos MC2 2000 1200 30u 0.26u 6 VDD PC ICAS VDD "ICAS, full scale less ITAIL"

# Wire loads
set i 0
foreach {net value} {ITAIL 50f ICM 50f ICMB 50f ICG 50f ICS 50f VA 20f PB 20f ICAS 50f ITF 50f} {
    incr i
    wire_load C$i [expr {200 * $i}] 1500 $value $net ""
}

finish
