#!/usr/bin/env tclsh
# Tests of the measurement tools

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set figure_names {range_db min_step_db phase_span_deg slope_db_per_v lin_dev_db}
set passed 0
set failed {}

# Take another copy of the tool from the command line, as for mutation runs
if {[llength $argv] > 1} {
    puts stderr "usage: run_tests.tcl ?TOOL?"
    exit 2
}
set tool [file join $root tools ctrl_gain.tcl]
if {[llength $argv] == 1} {
    set tool [file normalize [lindex $argv 0]]
}
if {![file exists $tool]} {
    puts stderr "run_tests: no such tool: $tool"
    exit 2
}
puts "tool $tool"

# Read the listed misses, one name a line with its reason
set miss_file [file join $root tests known_misses.txt]
set listed {}
if {[file exists $miss_file]} {
    set handle [open $miss_file r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend listed [lindex [regexp -inline {\S+} $line] 0]
        }
    }
    close $handle
}

proc report {name ok detail} {
    global passed failed listed
    if {$ok} {
        incr passed
        puts "ok    $name"
    } elseif {$name in $listed} {
        lappend failed $name
        puts "MISS  $name: $detail (listed)"
    } else {
        lappend failed $name
        puts "FAIL  $name: $detail"
    }
}

# Run the tool and keep its exit code, stdout and stderr apart
proc run_tool {arguments} {
    global tool
    lassign [chan pipe] error_read error_write
    set status [catch {exec tclsh $tool {*}$arguments 2>@ $error_write} output options]
    close $error_write
    set message [string trim [read $error_read]]
    close $error_read
    set code 0
    if {$status} {
        set code 1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output $message]
}

# Compare every figure with its known answer
proc expect_figures {name table expected} {
    global cases figure_names
    lassign [run_tool [list [file join $cases $table]]] code output message
    if {$code != 0 || $message ne ""} {
        report $name 0 "tool failed (exit $code): $message"
        return
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> key value] || ![string is double -strict $value]} {
            report $name 0 "not a figure line: '$line'"
            return
        }
        dict set figures $key $value
    }
    if {[dict keys $figures] ne $figure_names} {
        report $name 0 "figures [dict keys $figures], expected $figure_names"
        return
    }

    # Allow for the six significant digits printed
    foreach {key value} $expected {
        set got [dict get $figures $key]
        if {abs($got - $value) > 1e-5 * abs($value) + 1e-9} {
            report $name 0 "$key = $got, expected $value"
            return
        }
    }
    report $name 1 ""
}

# Expect a bad input to fail with a message naming the fault
proc expect_error {name arguments pattern} {
    lassign [run_tool $arguments] code output message
    if {$code == 0} {
        report $name 0 "tool passed a bad input: [string map {\n {, }} $output]"
    } elseif {$output ne ""} {
        report $name 0 "figures printed before failing: [string map {\n {, }} $output]"
    } elseif {![regexp -- "^ctrl_gain: $pattern\$" $message]} {
        report $name 0 "unexpected message: $message"
    } else {
        report $name 1 ""
    }
}

proc expect_table_error {name table pattern} {
    global cases
    expect_error $name [list [file join $cases $table]] $pattern
}

puts "ctrl_gain known answers"
expect_figures linear linear.txt {range_db 12 min_step_db 3 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 0}
expect_figures reversed_sweep reversed.txt {range_db 12 min_step_db 3 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 0}
expect_figures exponent_form exponent.txt {range_db 12 min_step_db 3 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 0}
expect_figures small_step_first small_step_first.txt {range_db 10 min_step_db 0.5 phase_span_deg 4 slope_db_per_v 17 lin_dev_db 1.2}
expect_figures small_step_last small_step_last.txt {range_db 10 min_step_db 0.5 phase_span_deg 4 slope_db_per_v 17 lin_dev_db 1.2}
expect_figures gain_dip dip.txt {range_db 12 min_step_db -1 phase_span_deg 0 slope_db_per_v 18.666667 lin_dev_db 2.8}
expect_figures tiny_dip tiny_dip.txt {range_db 8 min_step_db -3e-5 phase_span_deg 0 slope_db_per_v 11.999985 lin_dev_db 1.200021}
expect_figures peak_before_end peak_before_end.txt {range_db 10 min_step_db -2 phase_span_deg 7 slope_db_per_v 18.5 lin_dev_db 3.4}
expect_figures phase_wrap_up phase_wrap.txt {range_db 9 min_step_db 3 phase_span_deg 10 slope_db_per_v 20 lin_dev_db 0}
expect_figures phase_wrap_down phase_wrap_down.txt {range_db 12 min_step_db 3 phase_span_deg 17 slope_db_per_v 20 lin_dev_db 0}
expect_figures phase_mid_extremes phase_mid_extremes.txt {range_db 12 min_step_db 3 phase_span_deg 50 slope_db_per_v 20 lin_dev_db 0}
expect_figures curved_law curved.txt {range_db 12 min_step_db 3 phase_span_deg 0 slope_db_per_v 20 lin_dev_db 2}
expect_figures deviation_first deviation_first.txt {range_db 10 min_step_db -1 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 3}
expect_figures deviation_last deviation_last.txt {range_db 14 min_step_db -2 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 3}
expect_figures bench_tt bench_tt.txt {range_db 16.11302 min_step_db 0.0282 phase_span_deg 67.773 slope_db_per_v 30.644704 lin_dev_db 3.5190785}

puts "ctrl_gain bad inputs"
expect_error usage {} {usage: ctrl_gain\.tcl TABLE}
expect_error missing_file [list [file join $cases no_such_table.txt]] {no such file: .*/no_such_table\.txt}
expect_table_error empty_file empty.txt {.*/empty\.txt: no header '# vctrl_v gain_db phase_deg'}
expect_table_error no_header no_header.txt {.*/no_header\.txt:1: expected the header '# vctrl_v gain_db phase_deg', got '0\.30 1\.0 0'}
expect_table_error phase_in_radians phase_rad.txt {.*/phase_rad\.txt:1: expected the header '# vctrl_v gain_db phase_deg', got '# vctrl_v gain_db phase_rad'}
expect_table_error header_order header_order.txt {.*/header_order\.txt:1: expected the header '# vctrl_v gain_db phase_deg', got '# vctrl_v phase_deg gain_db'}
expect_table_error header_only header_only.txt {.*/header_only\.txt: 0 rows, at least 3 are needed}
expect_table_error short_table short.txt {.*/short\.txt: 2 rows, at least 3 are needed}
expect_table_error non_numeric garbled.txt {.*/garbled\.txt:3: not a decimal number: 'abc'}
expect_table_error nan_field nan.txt {.*/nan\.txt:3: not a finite number: 'nan'}
expect_table_error inf_field inf.txt {.*/inf\.txt:3: not a finite number: 'inf'}
expect_table_error overflow_field overflow.txt {.*/overflow\.txt:3: not a finite number: '1e999'}
expect_table_error hex_control hex_control.txt {.*/hex_control\.txt:4: not a decimal number: '0x1'}
expect_table_error octal_control octal_control.txt {.*/octal_control\.txt:4: not a decimal number: '010'}
expect_table_error octal_prefix_control octal_prefix_control.txt {.*/octal_prefix_control\.txt:4: not a decimal number: '0o1'}
expect_table_error binary_control binary_control.txt {.*/binary_control\.txt:4: not a decimal number: '0b1'}
expect_table_error missing_field missing_field.txt {.*/missing_field\.txt:3: expected 3 fields \(vctrl_v gain_db phase_deg\), got 2}
expect_table_error extra_field extra_field.txt {.*/extra_field\.txt:3: expected 3 fields \(vctrl_v gain_db phase_deg\), got 4}
expect_table_error repeated_control repeated_control.txt {control voltage 0\.6 appears twice}

# Sum up; a listed miss that passes must be taken off the list
set unlisted {}
foreach name $failed {
    if {$name ni $listed} {
        lappend unlisted $name
    }
}
set stale {}
foreach name $listed {
    if {$name ni $failed} {
        lappend stale $name
    }
}
if {[llength $stale]} {
    puts "listed in known_misses.txt but not failing: [join $stale { }]"
}
puts "$passed passed, [llength $failed] failed, [expr {[llength $failed] - [llength $unlisted]}] of them listed"
exit [expr {[llength $unlisted] > 0 || [llength $stale] > 0}]
