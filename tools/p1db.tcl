#!/usr/bin/env tclsh
# Output 1 dB compression point

source [file join [file dirname [file normalize [info script]]] table.tcl]

set header {pin_dbm pout_dbm}

proc fail {message} {
    puts stderr "p1db: $message"
    exit 1
}

# The reference is the gain at the lowest input power, not the peak, so a
# stage that expands first is read where its gain has come back to 1 dB below
# the small-signal gain. The first fall along rising power is taken even if the
# gain recovers and falls again, because the output is already compressed there.
proc measure {path rows} {
    set pins {}
    set gains {}
    foreach row $rows {
        lassign $row pin pout
        lappend pins $pin
        lappend gains [expr {$pout - $pin}]
    }
    set small_signal [lindex $gains 0]
    set target [expr {$small_signal - 1.0}]

    # Find the first row at or below the target
    set crossing 0
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $gains $i] <= $target} {
            set crossing $i
            break
        }
    }

    # Name the largest fall when the gain never reaches the target
    if {!$crossing} {
        set largest 0.0
        set largest_pin [lindex $pins 0]
        foreach pin $pins gain $gains {
            if {$small_signal - $gain > $largest} {
                set largest [expr {$small_signal - $gain}]
                set largest_pin $pin
            }
        }
        fail [format "%s: the gain never falls 1 dB below the small-signal gain of %.6g dB (largest fall %.4g dB at %.6g dBm)" \
            $path $small_signal $largest $largest_pin]
    }

    # Interpolate between the rows either side of the fall
    set pin_below [lindex $pins $crossing-1]
    set gain_below [lindex $gains $crossing-1]
    set pin_above [lindex $pins $crossing]
    set gain_above [lindex $gains $crossing]
    set input_point [expr {$pin_below + ($target - $gain_below)
        * ($pin_above - $pin_below) / ($gain_above - $gain_below)}]

    return [dict create gain_db $small_signal ip1db_dbm $input_point \
        op1db_dbm [expr {$input_point + $small_signal - 1.0}]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        fail "usage: p1db.tcl TABLE"
    }
    set path [lindex $argv 0]
    set rows [read_table $path $header -unique {input power %s dBm}]
    dict for {name value} [measure $path $rows] {
        puts [format "%s = %.6g" $name $value]
    }
}
