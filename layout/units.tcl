# Device units and geometry

# The layout scripts share these geometry helpers and the transistor and
# resistor units drawn by the kit's generators. A unit only records its drops
# in the global list drops, and the calling script draws them, so the caller
# must set drops and unit_count before the first unit.

# Geometry, on the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Via of the minimum 0.2 um square, centred
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stepped via stack from metal n to metal m, one 0.45 um step a level
proc stack {x y from to} {
    set metals {- metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        set yc [expr {$y + ($level - $from) * 0.45}]
        cut via$level $x $yc
        rect [lindex $metals [expr {$level + 1}]] [expr {$x - 0.13}] [expr {$yc - 0.15}] \
            [expr {$x + 0.13}] [expr {$yc + 0.6}]
    }
    return [expr {$y + ($to - $from) * 0.45}]
}

# Drop: Metal4 from y_low up to the net's track in the row's channel
proc drop {row net x y_low {width 0.26}} {
    global drops
    lappend drops [list $row $net $x $y_low $width]
}

# One generated transistor unit
# spec: device type finger_width length fingers gate even_net odd_net
# Strips are counted from the unit's outer side: from the left in the left
# half of a row and from the right in the right half, so that the two halves
# are wired as mirror images. Even strips take even_net, odd ones odd_net.
proc mos_unit {row spec x y mirror} {
    lassign $spec device type wf l nf gate even odd
    set name ${device}_[incr ::unit_count]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um

    # Metal2 on the fingers only where the straps land, which keeps the
    # finger-to-finger coupling of the X nodes low: the top 1.25 um for
    # L < 0.5 um, where both straps sit near the channel. From L = 0.5 um
    # the generator's full Metal2 ends 0.15 um below the gate bar, so it is
    # shortened by 0.24 um instead and the straps sit at both ends.
    set direct [expr {$wf < 2 || $nf == 1}]
    set strap_low [expr {$y + 1.25}]
    set cover 100
    if {!$direct && $l < 0.5} {
        set cover -[expr {int(ceil(100.0 * 1.25 / ($wf - 0.27)))}]
        set strap_low [expr {$y + $wf - 0.55}]
    } elseif {$l >= 0.5} {
        set cover [expr {int(100.0 * (1.0 - 0.24 / ($wf - 0.06)))}]
    }
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $wf l $l nf $nf guard 1 conn_gates 1 \
        viasrc $cover viadrn $cover
    set pitch [expr {$l + 0.38}]
    set right [expr {$x + 0.51 + $nf * $pitch + 0.51}]

    # Strip and slot positions, outer side first; a slot lies between two
    # strips, over a poly finger
    set strips {}
    set slots {}
    for {set i 0} {$i <= $nf} {incr i} {
        set offset [expr {0.51 + $i * $pitch}]
        lappend strips [expr {$mirror ? $right - $offset : $x + $offset}]
        if {$i < $nf} {
            set offset [expr {$offset + $pitch / 2}]
            lappend slots [expr {$mirror ? $right - $offset : $x + $offset}]
        }
    }

    # Straps and drops
    if {$direct} {
        # a single finger, or one too short for two straps: a stack and a
        # drop on every strip
        set i 0
        foreach sx $strips {
            set net [expr {$i % 2 ? $odd : $even}]
            cut via2 $sx [expr {$y + 0.95}]
            rect metal3 [expr {$sx - 0.14}] [expr {$y + 0.8}] [expr {$sx + 0.14}] [expr {$y + 1.46}]
            cut via3 $sx [expr {$y + 1.31}]
            drop $row $net $sx [expr {$y + 1.16}]
            incr i
        }
    } else {
        set levels [list $even $strap_low 0 $odd [expr {$y + $wf + 0.05}] 1]
        if {$even eq $odd} {
            set levels [list $even $strap_low -1]
        }

        # Drops over every fourth finger, the two nets two fingers apart
        set drop_slots [dict create 0 {} 1 {} -1 {}]
        for {set i 0} {$i < $nf} {incr i} {
            if {$i % 4 == 0} {
                dict lappend drop_slots 0 $i
            } elseif {$i % 4 == 2} {
                dict lappend drop_slots 1 $i
            }
            if {$i % 2 == 0} {
                dict lappend drop_slots -1 $i
            }
        }
        if {[llength [dict get $drop_slots 1]] == 0} {
            dict set drop_slots 1 [expr {$nf - 1}]
        }
        set drop_width [expr {$nf >= 3 ? 0.4 : 0.26}]

        foreach {net ys parity} $levels {
            set xs {}
            for {set i 0} {$i <= $nf} {incr i} {
                if {$parity < 0 || $i % 2 == $parity} {
                    lappend xs [lindex $strips $i]
                }
            }
            set net_slots {}
            foreach i [dict get $drop_slots $parity] {
                lappend net_slots [lindex $slots $i]
            }
            set all [lsort -real [concat $xs $net_slots]]
            rect metal3 [expr {[lindex $all 0] - 0.15}] [expr {$ys - 0.15}] \
                [expr {[lindex $all end] + 0.15}] [expr {$ys + 0.15}]
            foreach sx $xs {
                cut via2 $sx $ys
            }
            foreach sx $net_slots {
                cut via3 $sx $ys
                drop $row $net $sx [expr {$ys - 0.15}] $drop_width
            }
        }
    }

    # A single short finger leaves its gate bars under the Metal2 minimum
    # area (M2.d); widen them to 0.93 um
    if {$nf == 1 && $pitch < 0.88} {
        set centre [expr {($x + $right) / 2.0}]
        foreach bar_y [list [expr {$y + 0.37}] [expr {$y + $wf + 0.81}]] {
            rect metal2 [expr {$centre - 0.465}] [expr {$bar_y - 0.1}] [expr {$centre + 0.465}] [expr {$bar_y + 0.1}]
        }
    }

    # Gate: via on the top gate bar over the outer finger, where the bar's
    # own Via1 landing widens it, Metal3 jog to the outer ring edge, drop there
    set gy [expr {$y + $wf + 0.81}]
    set gx [lindex $slots 0]
    set edge [expr {$mirror ? $right : $x}]
    cut via2 $gx $gy
    rect metal3 [expr {min($edge, $gx) - 0.15}] [expr {$gy - 0.1}] [expr {max($edge, $gx) + 0.15}] [expr {$gy + 0.1}]
    cut via3 $edge $gy
    drop $row $gate $edge [expr {$gy - 0.15}]

    return [list $right [expr {$y + $wf + 1.33}] $type]
}

# One generated poly resistor, turned to lie along the row
# spec: device type width length end_a end_b
proc res_unit {row spec x y} {
    lassign $spec device type w l end_a end_b
    set name ${device}_[incr ::unit_count]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$type $name w $w l $l bar 0
    select cell $name
    rotate 90
    select clear
    set yc [expr {$y + 0.56 + $w / 2.0}]
    foreach {net xc} [list $end_a [expr {$x + 0.75}] $end_b [expr {$x + $l + 1.23}]] {
        rect metal2 [expr {$xc - 0.25}] [expr {$yc - 0.3}] [expr {$xc + 0.25}] [expr {$yc + 0.3}]
        cut via2 $xc $yc
        rect metal3 [expr {$xc - 0.25}] [expr {$yc - 0.15}] [expr {$xc + 0.25}] [expr {$yc + 0.15}]
        cut via3 $xc $yc
        drop $row $net $xc [expr {$yc - 0.15}]
    }
    set right [expr {$x + $l + 1.98}]
    return [list $right [expr {$y + $w + 1.27}] n]
}
