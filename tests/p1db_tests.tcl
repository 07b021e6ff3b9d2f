#!/usr/bin/env tclsh
# Tests of the 1 dB compression tool

source [file join [file dirname [file normalize [info script]]] harness.tcl]

start_suite p1db_tests.tcl p1db tools/p1db.tcl
set cases [file join $root tests cases p1db]
set figure_names {gain_db ip1db_dbm op1db_dbm}
set pi [expr {acos(-1.0)}]

# Compare every figure with its known answer, each within its own tolerance
proc expect_figures {name table expected} {
    global cases figure_names
    set result [tool_figures $name [list [file join $cases $table]] $figure_names]
    if {$result eq ""} {
        return
    }
    foreach {key value tolerance} $expected {
        set got [dict get $result $key]
        if {abs($got - $value) > $tolerance} {
            report $name 0 [format "%s = %s, expected %.6g within %g" $key $got $value $tolerance]
            return
        }
        set offsets($key) [expr {$got - $value}]
        set tolerances($key) $tolerance
    }

    # Show how far an approximate point lies from its answer
    if {$tolerances(ip1db_dbm) >= 0.001} {
        report $name 1 [format "ip1db_dbm off by %.3f dB" $offsets(ip1db_dbm)]
    } else {
        report $name 1 ""
    }
}

# Compare every figure with an exact answer, allowing for the six digits printed
proc expect_exact {name table gain input_point output_point} {
    set expected {}
    foreach {key value} [list gain_db $gain ip1db_dbm $input_point op1db_dbm $output_point] {
        lappend expected $key $value [expr {1e-5 * abs($value) + 1e-9}]
    }
    expect_figures $name $table $expected
}

# Convert between sine amplitude in volts and power in dBm, 50 ohm
proc power {amplitude} {
    expr {10.0 * log10($amplitude ** 2 / (2.0 * 50.0) / 1e-3)}
}

proc amplitude {power_dbm} {
    expr {sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($power_dbm / 10.0))}
}

# Find the limiter's 1 dB point by bisection on its describing function,
# which rises with the clip ratio r = clip / amplitude from 0 to 1
proc limiter_point {clip} {
    global pi
    set compressed [expr {10.0 ** (-1.0 / 20.0)}]
    set low 0.0
    set high 1.0
    for {set i 0} {$i < 100} {incr i} {
        set ratio [expr {($low + $high) / 2.0}]
        set relative [expr {2.0 / $pi * (asin($ratio) + $ratio * sqrt(1.0 - $ratio ** 2))}]
        if {$relative < $compressed} {
            set low $ratio
        } else {
            set high $ratio
        }
    }
    return [power [expr {$clip / $ratio}]]
}

# Solve the cubic's 1 dB point in closed form
proc cubic_point {linear cubic} {
    power [expr {sqrt(4.0 / 3.0 * (1.0 - 10.0 ** (-1.0 / 20.0)) * $linear / $cubic)}]
}

# Read a table's rows, sorted by input power, for the fault models
proc table_rows {table} {
    global cases
    set handle [open [file join $cases $table] r]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend rows $line
        }
    }
    close $handle
    lsort -real -index 0 $rows
}

# Read the input 1 dB point as a tool with the named fault would, or return {}
# where that tool finds no point and fails. Any other name reads it correctly.
proc faulty_reading {rows fault} {
    set pins {}
    set gains {}
    foreach row $rows {
        lassign $row pin pout
        lappend pins $pin
        if {$fault eq "gain_sign"} {
            lappend gains [expr {$pin - $pout}]
        } else {
            lappend gains [expr {$pout - $pin}]
        }
    }
    set direction [expr {$fault eq "rise_for_fall" ? 1.0 : -1.0}]
    set target [expr {[lindex $gains 0] + $direction}]

    # Find the first row past the target
    set crossing 0
    for {set i 1} {$i < [llength $gains]} {incr i} {
        if {$direction * ([lindex $gains $i] - $target) >= 0.0} {
            set crossing $i
            break
        }
    }
    if {!$crossing} {
        return {}
    }

    # Pick the pair of rows for the fault
    switch -- $fault {
        next_neighbour {set first $crossing}
        previous_neighbour {set first [expr {$crossing - 2}]}
        default {set first [expr {$crossing - 1}]}
    }
    set second [expr {$first + 1}]
    if {$first < 0 || $second >= [llength $gains]} {
        return {}
    }
    set pin_first [lindex $pins $first]
    set gain_first [lindex $gains $first]
    set reading [expr {$pin_first + ($target - $gain_first)
        * ([lindex $pins $second] - $pin_first) / ([lindex $gains $second] - $gain_first)}]
    if {$fault eq "power_factor_2"} {
        set reading [expr {$reading + 10.0 * log10(2.0)}]
    }
    return $reading
}

# Check that a faulty tool's reading of a table misses the known answer by
# more than the tolerance, so that the known-answer test catches that fault
proc expect_caught {name table fault truth tolerance} {
    set reading [faulty_reading [table_rows $table] $fault]
    if {$reading eq ""} {
        report $name 1 "a tool with this fault finds no point and fails"
    } elseif {abs($reading - $truth) > $tolerance} {
        report $name 1 [format "off by %.3f dB, tolerance %g dB" [expr {$reading - $truth}] $tolerance]
    } else {
        report $name 0 [format "off by only %.3f dB, tolerance %g dB" [expr {$reading - $truth}] $tolerance]
    }
}

# Check a closed-form table in both orders, then that its step and tolerance
# catch each fault
proc expect_closed_form {name truth gain tolerance} {
    set gain_tolerance 0.001
    set output_point [expr {$truth + $gain - 1.0}]
    foreach order {rising falling} {
        expect_figures p1db_${name}_$order ${name}_$order.txt [list gain_db $gain $gain_tolerance \
            ip1db_dbm $truth $tolerance op1db_dbm $output_point $tolerance]
    }
    foreach fault {power_factor_2 gain_sign rise_for_fall next_neighbour previous_neighbour} {
        expect_caught p1db_${name}_catches_$fault ${name}_rising.txt $fault $truth $tolerance
    }
}

# Check that the committed tables are the generator's output
proc expect_generated {name} {
    global root cases
    set folder [file join $root build tests p1db]
    file mkdir $folder
    if {[catch {exec tclsh [file join $cases generate.tcl] $folder} message]} {
        report $name 0 "generator failed: $message"
        return
    }
    foreach path [lsort [glob -directory $folder *.txt]] {
        set table [file tail $path]
        set committed [file join $cases $table]
        if {![file exists $committed]} {
            report $name 0 "$table is not committed"
            return
        }
        set texts {}
        foreach file [list $path $committed] {
            set handle [open $file r]
            lappend texts [read $handle]
            close $handle
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            report $name 0 "$table differs from the generator's output"
            return
        }
    }
    report $name 1 ""
}

puts "p1db generated tables"
expect_generated p1db_tables_match_generator

puts "p1db hard limiter at 0.05 V, gain 20 dB, 2 dB steps, tolerance 0.06 dB"
expect_closed_form limiter [limiter_point 0.05] 20.0 0.06

puts "p1db cubic 10 x - 150 x^3, gain 20 dB, 1 dB steps, tolerance 0.06 dB"
expect_closed_form cubic [cubic_point 10.0 150.0] 20.0 0.06

puts "p1db exact answers"
expect_exact p1db_two_falls_first_wins_rising two_falls_rising.txt 15 -17.5 -3.5
expect_exact p1db_two_falls_first_wins_falling two_falls_falling.txt 15 -17.5 -3.5
expect_exact p1db_two_falls_unsorted unsorted.txt 15 -17.5 -3.5
expect_exact p1db_expansion_fall_not_rise_rising expansion_rising.txt 15 -11.25 2.75
expect_exact p1db_expansion_fall_not_rise_falling expansion_falling.txt 15 -11.25 2.75
expect_caught p1db_two_falls_catches_next_neighbour two_falls_rising.txt next_neighbour -17.5 0.001
expect_caught p1db_two_falls_catches_previous_neighbour two_falls_rising.txt previous_neighbour -17.5 0.001
expect_caught p1db_expansion_catches_rise_for_fall expansion_rising.txt rise_for_fall -11.25 0.001
expect_caught p1db_expansion_catches_gain_sign expansion_rising.txt gain_sign -11.25 0.001
expect_exact p1db_fall_in_first_interval first_interval.txt 10 0.5 9.5
expect_exact p1db_exponent_form exponent.txt 10 0.5 9.5

puts "p1db bad inputs"
expect_error p1db_usage {} {usage: p1db\.tcl TABLE}
expect_error p1db_two_tables [list [file join $cases first_interval.txt] [file join $cases first_interval.txt]] \
    {usage: p1db\.tcl TABLE}
expect_error p1db_missing_file [list [file join $cases no_such_table.txt]] {no such file: .*/no_such_table\.txt}
expect_table_error p1db_never_compresses never_compresses.txt \
    {.*/never_compresses\.txt: the gain never falls 1 dB below the small-signal gain of 15 dB \(largest fall 0\.72 dB at -15 dBm\)}
expect_table_error p1db_expands_only expands_only.txt \
    {.*/expands_only\.txt: the gain never falls 1 dB below the small-signal gain of 15 dB \(largest fall 0 dB at -30 dBm\)}
expect_table_error p1db_empty_file empty.txt {.*/empty\.txt: no header '# pin_dbm pout_dbm'}
expect_table_error p1db_no_header no_header.txt \
    {.*/no_header\.txt:1: expected the header '# pin_dbm pout_dbm', got '-30 -15\.0'}
expect_table_error p1db_header_order header_order.txt \
    {.*/header_order\.txt:1: expected the header '# pin_dbm pout_dbm', got '# pout_dbm pin_dbm'}
expect_table_error p1db_gain_header gain_header.txt \
    {.*/gain_header\.txt:1: expected the header '# pin_dbm pout_dbm', got '# pin_dbm gain_db'}
expect_table_error p1db_header_only header_only.txt {.*/header_only\.txt: 0 rows, at least 3 are needed}
expect_table_error p1db_short_table short.txt {.*/short\.txt: 2 rows, at least 3 are needed}
expect_table_error p1db_non_numeric garbled.txt {.*/garbled\.txt:3: not a decimal number: 'abc'}
expect_table_error p1db_nan_field nan.txt {.*/nan\.txt:3: not a finite number: 'NaN'}
expect_table_error p1db_inf_field inf.txt {.*/inf\.txt:4: not a finite number: '-Inf'}
expect_table_error p1db_overflow_field overflow.txt {.*/overflow\.txt:3: not a finite number: '1e999'}
expect_table_error p1db_negative_overflow_field negative_overflow.txt \
    {.*/negative_overflow\.txt:3: not a finite number: '-1e999'}
expect_table_error p1db_hex_power hex.txt {.*/hex\.txt:5: not a decimal number: '0x1'}
expect_table_error p1db_octal_power octal.txt {.*/octal\.txt:5: not a decimal number: '010'}
expect_table_error p1db_octal_prefix_power octal_prefix.txt {.*/octal_prefix\.txt:5: not a decimal number: '0o1'}
expect_table_error p1db_binary_power binary.txt {.*/binary\.txt:5: not a decimal number: '0b1'}
expect_table_error p1db_missing_field missing_field.txt \
    {.*/missing_field\.txt:3: expected 2 fields \(pin_dbm pout_dbm\), got 1}
expect_table_error p1db_extra_field extra_field.txt \
    {.*/extra_field\.txt:3: expected 2 fields \(pin_dbm pout_dbm\), got 3}
expect_table_error p1db_repeated_power repeated_pin.txt \
    {.*/repeated_pin\.txt:5: input power -20\.0 dBm repeats line 3}
expect_table_error p1db_repeated_zero repeated_zero.txt \
    {.*/repeated_zero\.txt:5: input power -0\.0 dBm repeats line 3}

finish_suite
