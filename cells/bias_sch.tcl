#!/usr/bin/env tclsh
# Bias schematic writer

source [file join [file dirname [info script]] schematic.tcl]

# Resistor lengths of the constant-gm cells and the references
set floor_l 21.8e-6
set full_l 3.52e-6
set balun_l 7.3e-6
set ref_l 128e-6

# Steering pair, its degeneration and the control divider
# Keep the degeneration small: at 85 C the off side needs about 0.2 V beyond
# I*R to fall below 1% of the difference current, out of 0.26 V at the ends.
set pair_w 40u
set pair_l 0.5u
set pair_ng 8
set degeneration_l 6e-6
set divider_top 1
set divider_bottom 10

begin bias bias_sch.tcl {IBIAS VCTRL ITAIL ITF ICAS ICM ICG ICS ICMB VDD VSS}

# Reference mirror from IBIAS
nmos MB0 200 -1000 4u 2u 2 IBIAS IBIAS VSS VSS "IBIAS diode, L 2 um for mirror accuracy"
nmos MB1 500 -1000 2u 2u 1 PB IBIAS VSS VSS "25 uA into the PMOS reference"
pmos MP0 800 -1000 20u 2u 4 VDD PB PB VDD "PMOS reference, 25 uA"
pmos MP1 1100 -1000 40u 2u 8 VDD PB ICM VDD "ICM 50 uA, twice MP0"
pmos MP2 1400 -1000 40u 2u 8 VDD PB ICMB VDD "ICMB 50 uA, twice MP0"

# Floor constant-gm cell
nmos MF1 200 -600 4u 0.13u 1 NF1 NF VSS VSS "one OTA input finger at the floor, 4.2 uA, gm/Id 22"
nmos MF2 500 -600 16u 0.13u 4 PF2 NF SF VSS "four fingers of the replica, K = 4"
nmos MFC1 800 -600 16u 0.5u 4 NF NF NF1 VSS "L 0.5 um puts Vt 0.15 V under MF1, leaves MF1 0.16 V Vds"
nmos MFC2 1100 -600 16u 0.5u 4 PF NF PF2 VSS "matches MFC1, MF2 Vds follows MF1"
resistor rppd RF 1400 -600 0.5e-6 $floor_l SF VSS "sets the floor gm, 11 kohm"
pmos MF3 1700 -600 4u 2u 2 VDD PF PF VDD "cell top, 4.2 uA"
pmos MF4 2000 -600 4u 2u 2 VDD PF NF VDD "cell top, 4.2 uA"
nmos MFK 2300 -600 4u 0.13u 1 KF NF VSS VSS "senses NF, tracks MF1"
pmos MFU 2600 -600 0.5u 2u 1 VDD PB KF VDD "weak pull-up, 0.8 uA"
nmos MFS 2900 -600 1u 0.13u 1 PF KF VSS VSS "kick, 20 pA once running"

# Full-scale constant-gm cell
nmos MH1 200 -300 4u 0.13u 1 NH1 NH VSS VSS "one OTA input finger at full scale, 36 uA, gm/Id 13.5"
nmos MH2 500 -300 16u 0.13u 4 PH2 NH SH VSS "four fingers of the replica, K = 4"
nmos MHC1 800 -300 20u 0.5u 4 NH NH NH1 VSS "L 0.5 um puts Vt 0.15 V under MH1, leaves MH1 0.20 V Vds"
nmos MHC2 1100 -300 20u 0.5u 4 PH NH PH2 VSS "matches MHC1, MH2 Vds follows MH1"
resistor rppd RH 1400 -300 0.5e-6 $full_l SH VSS "sets the full-scale gm, 1.8 kohm"
pmos MH3 1700 -300 30u 2u 6 VDD PH PH VDD "cell top, 36 uA"
pmos MH4 2000 -300 30u 2u 6 VDD PH NH VDD "cell top, 36 uA"
nmos MHK 2300 -300 4u 0.13u 1 KH NH VSS VSS "senses NH, tracks MH1"
pmos MHU 2600 -300 0.5u 2u 1 VDD PB KH VDD "weak pull-up, 0.8 uA"
nmos MHS 2900 -300 1u 0.13u 1 PH KH VSS VSS "kick, 20 pA once running"

# Balun constant-gm cell
nmos MG1 200 0 1u 0.13u 1 NG1 NG VSS VSS "balun CG density, 25 uA/um"
nmos MG2 500 0 4u 0.13u 4 PG2 NG SG VSS "four fingers of the replica, K = 4"
nmos MGC1 800 0 10u 0.5u 2 NG NG NG1 VSS "L 0.5 um puts Vt 0.15 V under MG1, leaves MG1 0.29 V Vds"
nmos MGC2 1100 0 10u 0.5u 2 PG NG PG2 VSS "matches MGC1, MG2 Vds follows MG1"
resistor rppd RG 1400 0 0.5e-6 $balun_l SG VSS "sets the balun gm, 3.8 kohm"
pmos MG3 1700 0 20u 2u 4 VDD PG PG VDD "cell top, 25.6 uA"
pmos MG4 2000 0 20u 2u 4 VDD PG NG VDD "cell top, 25.6 uA"
nmos MGK 2300 0 1u 0.13u 1 KG NG VSS VSS "senses NG, tracks MG1"
pmos MGU 2600 0 0.5u 2u 1 VDD PB KG VDD "weak pull-up, 0.8 uA"
nmos MGS 2900 0 1u 0.13u 1 PG KG VSS VSS "kick, 20 pA once running"
pmos MG5 3200 0 40u 2u 8 VDD PG ICG VDD "ICG 51 uA, twice the cell"
pmos MG6 3500 0 40u 2u 8 VDD PG ICS VDD "ICS 51 uA, twice the cell"

# Difference current
pmos MH5 200 300 30u 2u 6 VDD PH ND VDD "full-scale copy into ND, 36 uA"
pmos MF5 500 300 4u 2u 2 VDD PF NC VDD "floor copy, 4.2 uA"
nmos MF6 800 300 0.5u 2u 1 NC NC VSS VSS "floor copy diode, gm/Id 6 for matching"
nmos MF7 1100 300 0.5u 2u 1 ND NC VSS VSS "takes floor out of ND"
pmos MF11 2000 600 18u 2u 9 VDD PF ITF VDD "ITF, 4.5 times the floor cell, feeds the OTA floor tail"
nmos MD1 1700 300 32u 4u 8 ND ND VSS VSS "difference diode, 32 uA, L 4 um for output resistance"
nmos MD2 2000 300 32u 4u 8 CS ND VSS VSS "steering tail, Vds 0.29 V at VCTRL 0.6 V"

# Control references
pmos MF9 200 600 4u 2u 2 VDD PF VREF VDD "floor current, 4.2 uA"
nmos MR1 500 600 8u 0.5u 2 VREF VREF RR1 VSS "L 0.5 um, Vgs 0.30 V falls with temperature"
resistor rppd RR1 800 600 0.5e-6 $ref_l RR1 VSS "rising part 0.28 V, VREF 0.58 V at tt"
pmos MF10 1100 600 4u 2u 2 VDD PF VMID VDD "floor current, 4.2 uA"
nmos MR2 1400 600 8u 0.5u 2 VMID VMID RR2 VSS "matches MR1"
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
nmos MSA 200 1200 $pair_w $pair_l $pair_ng PS VA SA VSS "L 0.5 um for a low Vt, CS sits at 0.47 V"
nmos MSB 500 1200 $pair_w $pair_l $pair_ng PC VMID SB VSS "complement side, matches MSA"
resistor rppd RSA 700 1200 1e-6 $degeneration_l SA CS "1.56 kohm, 50 mV at full steer"
resistor rppd RSB 900 1200 1e-6 $degeneration_l SB CS ""
pmos MS1 1100 1200 120u 2u 24 VDD PS PS VDD "summing diode, Vsg 0.42 V keeps MSA saturated near VCTRL 0.9 V"
pmos MS2 1400 1200 240u 2u 48 VDD PS ITAIL VDD "ITAIL, twice MS1"
pmos MC1 1700 1200 120u 2u 24 VDD PC PC VDD "complement diode, matches MS1"
pmos MC2 2000 1200 240u 2u 48 VDD PC ICAS VDD "ICAS, full scale less ITAIL"

# Wire loads
wire_load C1 200 1500 50f ITAIL ""
wire_load C2 400 1500 50f ICM ""
wire_load C3 600 1500 50f ICMB ""
wire_load C4 800 1500 50f ICG ""
wire_load C5 1000 1500 50f ICS ""
wire_load C6 1200 1500 20f VA ""
wire_load C7 1400 1500 20f PB ""
wire_load C8 1600 1500 50f ICAS ""
wire_load C9 1800 1500 50f ITF ""

finish
