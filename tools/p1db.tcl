#!/usr/bin/env tclsh
# Output 1 dB compression point

set header {pin_dbm pout_dbm}

proc fail {message} {
    puts stderr "p1db: $message"
    exit 1
}

# Read one field as a finite decimal number
proc number {where field} {
    if {[string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
        fail "$where: not a finite number: '$field'"
    }

    # Tcl also takes 0x1, 0b1 and 0o7 as numbers and reads 010 as octal 8, so
    # only plain decimals without a leading zero are let through.
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
            || [regexp {^[-+]?0[0-9]} $field]} {
        fail "$where: not a decimal number: '$field'"
    }

    scan $field %g value
    if {abs($value) == Inf} {
        fail "$where: not a finite number: '$field'"
    }
    return $value
}

# Read rows of input and output power in dBm, sorted by input power
proc read_table {path} {
    global header
    if {![file exists $path]} {
        fail "no such file: $path"
    }
    set handle [open $path r]
    set rows {}
    set first_line {}
    set line_number 0
    set header_seen 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # Check the header, which declares the units
        if {!$header_seen} {
            set columns [regexp -all -inline {\S+} [string range $line 1 end]]
            if {[string index $line 0] ne "#" || $columns ne $header} {
                close $handle
                fail "$path:$line_number: expected the header '# $header', got '$line'"
            }
            set header_seen 1
            continue
        }
        if {[string index $line 0] eq "#"} {
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            close $handle
            fail "$path:$line_number: expected 2 fields ($header), got [llength $fields]"
        }
        set pin [number $path:$line_number [lindex $fields 0]]
        set pout [number $path:$line_number [lindex $fields 1]]

        # Compare input powers by value, so that -20.0 repeats -20 and -0 repeats 0
        set key [expr {$pin + 0.0}]
        if {[dict exists $first_line $key]} {
            close $handle
            fail "$path:$line_number: input power [lindex $fields 0] dBm repeats line [dict get $first_line $key]"
        }
        dict set first_line $key $line_number
        lappend rows [list $pin $pout]
    }
    close $handle
    if {!$header_seen} {
        fail "$path: no header '# $header'"
    }
    if {[llength $rows] < 3} {
        fail "$path: [llength $rows] rows, at least 3 are needed"
    }
    return [lsort -real -index 0 $rows]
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
    dict for {name value} [measure $path [read_table $path]] {
        puts [format "%s = %.6g" $name $value]
    }
}
