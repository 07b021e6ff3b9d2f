# OTA core layout

# Every unit is a kit-generated device in its own guard ring, and the units
# of a row share their ring edges. Metal3 straps join the fingers of a unit,
# Metal4 drops rise from the straps to Metal5 tracks in the channel above the
# row, and Metal4 spines join the tracks of a net from row to row. Magic runs
# in batch from the project root and writes build/layout/ota_core_magic.gds.

drc off
snap internal
set out_dir build/layout
file mkdir $out_dir
load ota_core -silent

# Geometry and device units
source layout/units.tcl

# Design state
set drops {}
set rows {}
set tracks {}
array set net_rows {}

# Row of units centred on x = 0, sharing ring edges; a channel of tracks above
# units: list of {kind spec}; track_list: list of {net width}
proc row {name units track_list} {
    global rows tracks net_rows row_y

    # Units of equal ring height share a ring edge; others stand 0.6 um
    # apart, joined by Metal1 along the bottom ring, because the contacts of
    # two rings of different height fall on different grids
    set width 0.0
    set previous ""
    set gaps {}
    foreach unit $units {
        lassign $unit kind spec
        if {$kind eq "mos"} {
            lassign $spec device type wf l nf
            set height $wf
            set unit_width [expr {0.51 + $nf * ($l + 0.38) + 0.51}]
        } else {
            lassign $spec device type w l
            set height $w
            set unit_width [expr {$l + 1.98}]
        }
        set gap [expr {$previous eq "" || $previous == $height ? 0.0 : 0.9}]
        lappend gaps $gap
        set width [expr {$width + $gap + $unit_width}]
        set previous $height
    }
    set x [grid [expr {-$width / 2.0}]]
    set left $x
    set y $row_y
    set top $y
    set well n
    foreach unit $units gap $gaps {
        lassign $unit kind spec
        if {$gap > 0} {
            rect metal1 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + $gap + 0.08}] [expr {$y + 0.08}]
            set x [expr {$x + $gap}]
        }
        if {$kind eq "mos"} {
            set unit_width [expr {0.51 + [lindex $spec 4] * ([lindex $spec 3] + 0.38) + 0.51}]
            set mirror [expr {$x + $unit_width / 2.0 > 0.01}]
            lassign [mos_unit $name $spec $x $y $mirror] x unit_top well
        } else {
            lassign [res_unit $name $spec $x $y] x unit_top well
        }
        set top [expr {max($top, $unit_top)}]
    }
    set right $x
    puts "row $name: x [grid $left] to [grid $right], y [grid $y]"

    # Ring tie just outside the right ring edge, to the row's supply
    set supply [expr {$well eq "p" ? "VDD" : "VSS"}]
    rect metal1 [expr {$right - 0.08}] [expr {$y + 1.05}] [expr {$right + 0.75}] [expr {$y + 1.45}]
    set tie_x [expr {$right + 0.55}]
    set drop_y [stack $tie_x [expr {$y + 1.25}] 1 4]
    drop $name $supply $tie_x [expr {$drop_y - 0.15}]

    # Channel tracks, bottom up, 0.4 um apart. A track named - is an empty
    # space, which keeps the X and output tracks clear of their neighbours;
    # a narrow VSS or VDD shield stands between an input, X node or output
    # and the gate it would feed back to.
    set ty [expr {$top + 0.8}]
    set row_tracks {}
    foreach track $track_list {
        lassign $track net width
        if {$net eq "-"} {
            set ty [expr {$ty + $width}]
            continue
        }
        set yc [expr {$ty + $width / 2.0}]
        lappend row_tracks [list $net $yc $width]
        lappend net_rows($net) $name
        set ty [expr {$ty + $width + 0.4}]
    }
    dict set rows $name [dict create left $left right $right bottom [expr {$y - 0.15}] \
        top [expr {$ty + 0.4}] tracks $row_tracks]
    set row_y [expr {$ty + 0.8}]
}

# Track of a net in a row: the first one listed
proc track_of {row net} {
    global rows
    foreach track [dict get $rows $row tracks] {
        lassign $track track_net yc width
        if {$track_net eq $net} {
            return [list $yc $width]
        }
    }
    error "row $row has no track for $net"
}

# Floorplan, bottom up. Every row is centred on the axis x = 0.
set unit_count 0
set row_y 0.0

# Tail: floor part M10 (L = 2 um), steered part M11, their diodes and the
# replica branches. Wires are sized for at most 0.65 mA per um of width: the
# tail (1.5 mA at most) in 1.5 um spines, the supplies in 2 um spines, the
# cascode current (0.78 mA) through the X nodes and outputs in 1.2 um tracks
# and spines, a drop over four fingers of a load (0.26 mA) in 0.4 um.
set m10 {M10 n 10 2 20 TAILF VSS S}
row tail_a [list [list mos $m10] [list mos $m10]] \
    {{VSS 1.5} {S 1.0} {TAILF 0.4}}
row tail_b [list [list mos $m10] [list mos $m10]] \
    {{VSS 1.5} {S 1.0} {TAILF 0.4}}
set m11 {M11 n 10 0.5 40 TG VSS S}
set m12 {M12 n 10 2 4 TAILF VSS TAILF}
row tail_c [list [list mos $m12] [list mos $m11] [list mos $m11] [list mos $m12]] \
    {{VSS 1.5} {S 1.0} {TG 0.4} {TAILF 0.4}}
set m13 {M13 n 10 0.5 3 TG VSS TAIL}
row tail_d [list [list mos $m13] \
        [list mos {M19 n 10 0.5 4 TG VSS TR}] [list mos {M20 n 10 2 2 TAILF VSS TR}] \
        [list mos $m11] [list mos $m11] \
        [list mos {M25 n 10 2 2 TAILF VSS SR}] [list mos {M24 n 10 0.5 4 TG VSS SR}] \
        [list mos $m13]] \
    {{VSS 1.5} {S 1.0} {TG 0.4} {TAIL 0.4} {TR 0.4} {SR 0.4} {TAILF 0.4}}

# SR diode and the floor-current copy for XT
set m26 {M26 n 10 2 11 SR VSS SR}
row replica_n [list [list mos $m26] [list mos $m26] [list mos {M41 n 10 2 2 TAILF VSS TQ}]] \
    {{VSS 1.0} {SR 0.4} {TAILF 0.4} {TQ 0.4}}

# NMOS mirrors: ICM reference, PB sink, follower bias, CM amplifier mirror
row mirror_n [list [list mos {M15 n 2 0.5 8 ICM VSS ICM}] [list mos {M16 n 2 0.5 6 ICM VSS PB}] \
        [list mos {M29 n 2 0.5 1 ICM VSS VG}] [list mos {M37 n 4 1 2 DA VSS DA}] \
        [list mos {M38 n 4 1 2 DA VSS LOAD}]] \
    {{VSS 0.6} {ICM 0.4} {PB 0.4} {VG 0.4} {DA 0.4} {LOAD 0.4}}

# Input pair M1 (A) and M2 (B): 2 x 4 units of five fingers, ABBA over BAAB,
# dummies at the row ends, the X-node sinks M7 and M8 outside them
set dummy_n {DN n 4 0.13 2 VSS VSS VSS}
set m1 {M1 n 4 0.13 5 INP S XP}
set m2 {M2 n 4 0.13 5 INN S XN}
set m7 {M7 n 5 0.5 5 ICAS VSS XP}
set m8 {M8 n 5 0.5 5 ICAS VSS XN}
set pair_tracks {{VSS 0.6} {ICAS 0.4} {INP 0.4} {VSS 0.4} {XP 1.2} {- 1.0} {S 1.0} {- 1.0} {XN 1.2} {VSS 0.4} {INN 0.4} {ICAS 0.4}}
row pair_a [list [list mos $m7] [list mos $dummy_n] [list mos $m1] [list mos $m2] \
        [list mos $m2] [list mos $m1] [list mos $dummy_n] [list mos $m8]] $pair_tracks
row pair_b [list [list mos $m7] [list mos $dummy_n] [list mos $m2] [list mos $m1] \
        [list mos $m1] [list mos $m2] [list mos $dummy_n] [list mos $m8]] $pair_tracks

# Cascodes M3 (C) and M4 (D): 2 x 4 units of four fingers, CDDC over DCCD
set m3 {M3 n 4 0.13 4 CGP XP OUTN}
set m4 {M4 n 4 0.13 4 CGN XN OUTP}
set m14 {M14 n 4 0.13 4 TAIL TG VDD}
row cascode_a [list [list mos $m14] [list mos $dummy_n] [list mos $m3] [list mos $m4] \
        [list mos $m4] [list mos $m3] [list mos $dummy_n] [list mos $m14]] \
    {{VSS 0.6} {TAIL 0.4} {TG 0.4} {VDD 0.6} {CGP 0.4} {VSS 0.4} {OUTN 1.2} {- 1.0} {XP 1.2} {- 1.0} {XN 1.2} {- 1.0} {OUTP 1.2} {VSS 0.4} {CGN 0.4} {VDD 0.6}}
row cascode_b [list [list mos {M9 n 5 0.5 1 ICAS VSS ICAS}] \
        [list mos {M32 n 4 0.13 1 VCAS XT VCAS}] [list mos $dummy_n] [list mos $m4] \
        [list mos $m3] [list mos $m3] [list mos $m4] [list mos $dummy_n] \
        [list mos {M23 n 4 0.13 1 VR SR VR}]] \
    {{ICAS 0.4} {VCAS 0.4} {XT 0.4} {VR 0.4} {SR 0.4} {VSS 0.6} {CGP 0.4} {VSS 0.4} {OUTN 1.2} {- 1.0} {XP 1.2} {- 1.0} {XN 1.2} {- 1.0} {OUTP 1.2} {VSS 0.4} {CGN 0.4} {VSS 0.6}}

# PMOS loads M5 and M6, mirrored about the axis
set dummy_p3 {DP p 4 0.3 2 VDD VDD VDD}
row load [list [list mos $dummy_p3] [list mos {M5 p 4 0.3 12 LOAD VDD OUTN}] \
        [list mos {M6 p 4 0.3 12 LOAD VDD OUTP}] [list mos $dummy_p3]] \
    {{VDD 1.5} {LOAD 0.4} {VDD 0.4} {OUTN 1.2} {- 1.0} {OUTP 1.2} {VDD 0.4}}

# CM amplifier: tail M34 in two halves, pair M35 (CMS) and M36 (VOCM) as ABBA
set dummy_p5 {DP p 4 0.5 2 VDD VDD VDD}
set m34 {M34 p 4 0.5 16 PB VDD SA}
set m35 {M35 p 4 0.5 4 CMS SA DA}
set m36 {M36 p 4 0.5 4 VOCM SA LOAD}
row cm_amp [list [list mos $m34] [list mos $dummy_p5] [list mos $m35] [list mos $m36] \
        [list mos $m36] [list mos $m35] [list mos $dummy_p5] [list mos $m34]] \
    {{VDD 0.6} {PB 0.4} {SA 0.4} {DA 0.4} {CMS 0.4} {VOCM 0.4} {LOAD 0.4}}

# Input common-mode follower M30 and its source M31
set m30 {M30 p 4 0.13 32 VG VINCM VSS}
set m31 {M31 p 4 0.5 6 PB VDD VINCM}
row follower [list [list mos $m31] [list mos $m30] [list mos $m30] [list mos $m31]] \
    {{VDD 0.6} {PB 0.4} {VINCM 0.4} {VG 0.4} {VSS 0.6}}

# PMOS references
row reference_p [list [list mos {M17 p 4 0.5 24 PB VDD PB}] [list mos {M33 p 4 0.5 4 PB VDD XT}] \
        [list mos {M27 p 4 0.5 4 PB VDD VR}] [list mos {M28 p 4 0.13 32 VG VR VG}] \
        [list mos {M40 p 2 0.26 2 VSS VDD CZ}] [list mos {M18 p 1 0.5 2 PB VDD ICAS}]] \
    {{VDD 0.6} {PB 0.4} {XT 0.4} {VR 0.4} {VG 0.4} {CZ 0.4} {VSS 0.4} {ICAS 0.4}}

# XT share mirror, input common-mode replica mirror, CM compensation
row replica_p [list [list mos {M42 p 4 1 2 TQ VDD TQ}] [list mos {M43 p 4 1 8 TQ VDD XT}] \
        [list mos {M21 p 16 1 4 TR VDD TR}] [list mos {M22 p 16 1 4 TR VDD VR}] \
        [list mos {M39 p 8 5 8 LOAD CZ CZ}]] \
    {{VDD 0.6} {TR 0.4} {VR 0.4} {CZ 0.4} {LOAD 0.4} {TQ 0.4} {XT 0.4}}

# Resistors
row resistor_a [list [list res {R3 rppd 1 51.5 XT SR}] [list res {R1 rppd 1 20 TG VSS}] \
        [list res {R6 rhigh 1 8 CMS VSS}]] \
    {{VSS 0.6} {XT 0.4} {SR 0.4} {TG 0.4} {CMS 0.4}}
row resistor_b [list [list res {R4 rhigh 1 48.6 VDD VOCM}] [list res {R5 rhigh 1 22 VOCM VSS}] \
        [list res {R2 rhigh 0.5 15 VDD VCAS}]] \
    {{VSS 0.6} {VDD 0.6} {VOCM 0.4} {VCAS 0.4}}

# MIM capacitor C1 on VOCM, above the last channel, left of the axis
set mim_x -30.0
set mim_y $row_y
box [grid $mim_x]um [grid $mim_y]um [grid $mim_x]um [grid $mim_y]um
magic::gencell sg13g2::cap_cmim C1_0 w 10 l 10

# Bottom plate (Metal5, 11.2 um square) to VSS, top plate (TopMetal1) to VOCM
set vocm_pad_x [expr {$mim_x + 14.0}]
set vocm_pad_y [expr {$mim_y + 5.6}]
rect metal6 [expr {$mim_x + 9.0}] [expr {$vocm_pad_y - 1.0}] [expr {$vocm_pad_x + 0.7}] [expr {$vocm_pad_y + 1.0}]
rect via5 [expr {$vocm_pad_x - 0.31}] [expr {$vocm_pad_y - 0.31}] [expr {$vocm_pad_x + 0.31}] [expr {$vocm_pad_y + 0.31}]
rect metal5 [expr {$vocm_pad_x - 0.5}] [expr {$vocm_pad_y - 0.5}] [expr {$vocm_pad_x + 0.5}] [expr {$vocm_pad_y + 0.5}]

# Spines: net, x, width; the local spines of the X nodes, inputs, cascode
# gates and outputs stand 2 um or more clear of each other
set spines {
    XP -17.6 1.2  XN 17.6 1.2  INP -20.5 0.4  INN 20.5 0.4
    CGP -23.5 0.4  CGN 23.5 0.4  OUTN -26.5 1.2  OUTP 26.5 1.2
}
set outer 53.0
foreach {side nets} {-1 {TAILF TAIL TR ICAS VCAS PB VG CMS S VDD VSS TQ}
                     1 {TG SR XT VR DA LOAD VOCM CZ S VDD VSS}} {
    set edge $outer
    foreach net $nets {
        set width 0.4
        if {[dict exists {S 1.5 VDD 2.0 VSS 2.0} $net]} {
            set width [dict get {S 1.5 VDD 2.0 VSS 2.0} $net]
        }
        lappend spines $net [expr {$side * ($edge + $width / 2.0)}] $width
        set edge [expr {$edge + $width + 0.5}]
    }
}

# Spine extents: every track of the net, and the capacitor's connections
set mim_links [list VSS [expr {$mim_y + 2.0}] VOCM $vocm_pad_y]
proc spine_span {net} {
    global rows mim_links
    set ys {}
    dict for {name row} $rows {
        foreach track [dict get $row tracks] {
            lassign $track track_net yc width
            if {$track_net eq $net} {
                lappend ys [expr {$yc - $width / 2.0}] [expr {$yc + $width / 2.0}]
            }
        }
    }
    if {[dict exists $mim_links $net]} {
        set yc [dict get $mim_links $net]
        lappend ys [expr {$yc - 1.0}] [expr {$yc + 1.0}]
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# Check that no spine runs over a drop of another net
foreach {net x width} $spines {
    lassign [spine_span $net] y_low y_high
    foreach item $drops {
        lassign $item row drop_net drop_x drop_y drop_width
        set row_dict [dict get $rows $row]
        if {[dict get $row_dict top] < $y_low || [dict get $row_dict bottom] > $y_high} {
            continue
        }
        if {abs($drop_x - $x) < ($width + $drop_width) / 2.0 + 0.3} {
            error "spine $net at x = $x meets a drop of $drop_net in row $row at x = $drop_x"
        }
    }
}

# Drops, Metal4, each ending on its track with a Via4
foreach item $drops {
    lassign $item row net x y_low drop_width
    lassign [track_of $row $net] yc width
    rect metal4 [expr {$x - $drop_width / 2.0}] $y_low [expr {$x + $drop_width / 2.0}] [expr {$yc + 0.15}]
    cut via4 $x $yc
}

# Tracks, Metal5, from their drops out to the spines of their net
dict for {name row} $rows {
    foreach track [dict get $row tracks] {
        lassign $track net yc width
        set xs {}
        foreach item $drops {
            lassign $item drop_row drop_net x
            if {$drop_row eq $name && $drop_net eq $net} {
                lappend xs [expr {$x - 0.2}] [expr {$x + 0.2}]
            }
        }
        foreach {spine_net x spine_width} $spines {
            if {$spine_net eq $net} {
                lappend xs [expr {$x - $spine_width / 2.0}] [expr {$x + $spine_width / 2.0}]
            }
        }
        if {[llength $xs] == 0} {
            error "track $net in row $name joins nothing"
        }
        rect metal5 [tcl::mathfunc::min {*}$xs] [expr {$yc - $width / 2.0}] \
            [tcl::mathfunc::max {*}$xs] [expr {$yc + $width / 2.0}]
    }
}

# Spines, Metal4, with a Via4 array on every track of their net
foreach {net x width} $spines {
    lassign [spine_span $net] y_low y_high
    rect metal4 [expr {$x - $width / 2.0}] $y_low [expr {$x + $width / 2.0}] $y_high
    dict for {name row} $rows {
        foreach track [dict get $row tracks] {
            lassign $track track_net yc track_width
            if {$track_net eq $net} {
                rect via4 [expr {$x - $width / 2.0 + 0.05}] [expr {$yc - $track_width / 2.0 + 0.05}] \
                    [expr {$x + $width / 2.0 - 0.05}] [expr {$yc + $track_width / 2.0 - 0.05}]
            }
        }
    }
}

# Capacitor links on Metal5
foreach {net x width} $spines {
    if {![dict exists $mim_links $net]} {
        continue
    }
    set yc [dict get $mim_links $net]
    if {$net eq "VSS"} {
        if {$x > 0} {
            continue
        }
        rect metal5 [expr {$x - $width / 2.0}] [expr {$yc - 1.0}] [expr {$mim_x + 1.0}] [expr {$yc + 1.0}]
    } else {
        rect metal5 [expr {$vocm_pad_x - 0.5}] [expr {$yc - 0.5}] [expr {$x + $width / 2.0}] [expr {$yc + 0.5}]
    }
    rect via4 [expr {$x - $width / 2.0 + 0.05}] [expr {$yc - 0.45}] \
        [expr {$x + $width / 2.0 - 0.05}] [expr {$yc + 0.45}]
}

# Ports, labelled on a spine where the net has one, else on its first track
set ports {INP INN OUTP OUTN XP XN CGP CGN CMS VINCM VCAS TAIL TAILF ICAS ICM VDD VSS}
set index 0
foreach port $ports {
    incr index
    set placed 0
    foreach {net x width} $spines {
        if {$net eq $port} {
            lassign [spine_span $net] y_low y_high
            box [grid $x]um [grid [expr {$y_high - 0.3}]]um [grid $x]um [grid [expr {$y_high - 0.3}]]um
            label $port c metal4
            set placed 1
            break
        }
    }
    if {!$placed} {
        dict for {name row} $rows {
            foreach track [dict get $row tracks] {
                lassign $track net yc width
                if {$net eq $port && !$placed} {
                    foreach item $drops {
                        lassign $item drop_row drop_net x
                        if {$drop_row eq $name && $drop_net eq $net} {
                            box [grid $x]um [grid $yc]um [grid $x]um [grid $yc]um
                            label $port c metal5
                            set placed 1
                            break
                        }
                    }
                }
            }
        }
    }
    if {!$placed} {
        error "port $port has no metal to carry its label"
    }
    port $port make $index
}

# Write the layout; resistor implant layers are added by finish_gds.py
select top cell
if {[info exists env(LAYOUT_DRC)]} {
    drc on
    drc check
    drc catchup
    puts "magic drc count: [drc list count total]"
}
gds write $out_dir/ota_core_magic.gds
quit -noprompt
