# Whitespace tables with a '#' header

# The tool that sources this file defines fail, which prints its own name
# and exits 1.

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

    # Out-of-range fields such as 1e999 and -1e999 scan as infinities
    scan $field %g value
    if {abs($value) == Inf} {
        fail "$where: not a finite number: '$field'"
    }
    return $value
}

# Read the rows of a table whose first line is '# HEADER', sorted by the
# first column. -least sets the rows needed, and -unique names the first
# field in the message for a value that repeats (a format with one %s).
proc read_table {path header args} {
    set options [dict merge {-least 3 -unique ""} $args]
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
        if {[llength $fields] != [llength $header]} {
            close $handle
            fail "$path:$line_number: expected [llength $header] fields ($header), got [llength $fields]"
        }
        set row {}
        foreach field $fields {
            lappend row [number $path:$line_number $field]
        }

        # Compare first fields by value, so that -20.0 repeats -20 and -0 repeats 0
        if {[dict get $options -unique] ne ""} {
            set key [expr {[lindex $row 0] + 0.0}]
            if {[dict exists $first_line $key]} {
                close $handle
                fail "$path:$line_number: [format [dict get $options -unique] [lindex $fields 0]]\
                    repeats line [dict get $first_line $key]"
            }
            dict set first_line $key $line_number
        }
        lappend rows $row
    }
    close $handle
    if {!$header_seen} {
        fail "$path: no header '# $header'"
    }
    set least [dict get $options -least]
    if {[llength $rows] < $least} {
        fail "$path: [llength $rows] rows, at least $least are needed"
    }
    return [lsort -real -index 0 $rows]
}
