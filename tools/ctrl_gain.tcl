#!/usr/bin/env tclsh
# Control-to-gain measurement

source [file join [file dirname [file normalize [info script]]] table.tcl]

set header {vctrl_v gain_db phase_deg}

proc fail {message} {
    puts stderr "ctrl_gain: $message"
    exit 1
}

# Remove 360 degree jumps between neighbours
proc unwrap {phases} {
    set result [list [lindex $phases 0]]
    set offset 0.0
    for {set i 1} {$i < [llength $phases]} {incr i} {
        set step [expr {[lindex $phases $i] - [lindex $phases $i-1]}]
        if {$step > 180.0} {
            set offset [expr {$offset - 360.0}]
        } elseif {$step < -180.0} {
            set offset [expr {$offset + 360.0}]
        }
        lappend result [expr {[lindex $phases $i] + $offset}]
    }
    return $result
}

proc measure {rows} {
    set controls {}
    set gains {}
    foreach row $rows {
        lappend controls [lindex $row 0]
        lappend gains [lindex $row 1]
    }
    set count [llength $rows]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $controls $i] == [lindex $controls $i-1]} {
            fail "control voltage [lindex $controls $i] appears twice"
        }
    }

    # Range and smallest step along rising control
    set range [expr {[lindex $gains end] - [lindex $gains 0]}]
    set min_step Inf
    for {set i 1} {$i < $count} {incr i} {
        set step [expr {[lindex $gains $i] - [lindex $gains $i-1]}]
        if {$step < $min_step} {
            set min_step $step
        }
    }

    # Phase span
    set phases {}
    foreach row $rows {
        lappend phases [lindex $row 2]
    }
    set phases [unwrap $phases]
    set phase_span [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]

    # Straight line in dB by least squares
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach x $controls y $gains {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $count}]
    set deviation 0.0
    foreach x $controls y $gains {
        set error [expr {abs($y - ($intercept + $slope * $x))}]
        if {$error > $deviation} {
            set deviation $error
        }
    }

    return [dict create range_db $range min_step_db $min_step phase_span_deg $phase_span \
        slope_db_per_v $slope lin_dev_db $deviation]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        fail "usage: ctrl_gain.tcl TABLE"
    }
    dict for {name value} [measure [read_table [lindex $argv 0] $header]] {
        puts [format "%s = %.6g" $name $value]
    }
}
