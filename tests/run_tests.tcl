#!/usr/bin/env tclsh
# Tests of the measurement tools

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tool [file join $root tools ctrl_gain.tcl]
set passed 0
set failed 0
set misses {}

# Failing cases that stay listed until mended, one name a line
set miss_file [file join $root tests known_misses.txt]
set listed {}
if {[file exists $miss_file]} {
    set handle [open $miss_file r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend listed [lindex $line 0]
        }
    }
    close $handle
}

proc report {name ok detail} {
    global passed failed misses listed
    if {$ok} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL  $name: $detail"
    }
}

proc run_tool {table} {
    global tool cases
    set status [catch {exec tclsh $tool [file join $cases $table] 2>@1} output]
    return [list $status $output]
}

# Compare each named figure with its known answer
proc expect_figures {name table expected} {
    lassign [run_tool $table] status output
    if {$status} {
        report $name 0 "tool failed: $output"
        return
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach {key value} $expected {
        if {![dict exists $figures $key]} {
            report $name 0 "no $key in output"
            return
        }
        set got [dict get $figures $key]
        if {abs($got - $value) > 1e-3} {
            report $name 0 "$key = $got, expected $value"
            return
        }
    }
    report $name 1 ""
}

# A garbled input must fail with a message naming the fault
proc expect_error {name table pattern} {
    lassign [run_tool $table] status output
    if {!$status} {
        report $name 0 "tool passed a bad input: $output"
    } elseif {![regexp -nocase -- $pattern $output]} {
        report $name 0 "unexpected message: $output"
    } else {
        report $name 1 ""
    }
}

puts "ctrl_gain known answers"
expect_figures linear linear.txt {range_db 12 min_step_db 3 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 0}
expect_figures reversed_sweep reversed.txt {range_db 12 min_step_db 3 phase_span_deg 4 slope_db_per_v 20}
expect_figures small_step_first small_step_first.txt {range_db 10 min_step_db 0.5}
expect_figures small_step_last small_step_last.txt {range_db 10 min_step_db 0.5}
expect_figures gain_dip dip.txt {range_db 12 min_step_db -1}
expect_figures phase_wrap phase_wrap.txt {phase_span_deg 10}
expect_figures curved_law curved.txt {range_db 12 slope_db_per_v 20 lin_dev_db 2}

puts "ctrl_gain bad inputs"
expect_error missing_file no_such_table.txt {no such file}
expect_error short_table short.txt {at least 3}
expect_error non_numeric garbled.txt {not a finite number: 'abc'}
expect_error nan_field nan.txt {not a finite number: 'nan'}
expect_error missing_field missing_field.txt {expected 3 fields}

set unlisted {}
foreach name $misses {
    if {$name ni $listed} {
        lappend unlisted $name
    }
}
if {[llength $misses]} {
    puts "listed misses: [join $misses { }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
