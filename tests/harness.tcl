# Unit test harness

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed {}
set ran {}
set listed {}

# Take the tool, or another copy of it for mutation runs, and the listed misses
proc start_suite {suite tool_name default_tool} {
    global argv root tool prefix listed
    if {[llength $argv] > 1} {
        puts stderr "usage: $suite ?TOOL?"
        exit 2
    }
    set tool [file join $root $default_tool]
    if {[llength $argv] == 1} {
        set tool [file normalize [lindex $argv 0]]
    }
    if {![file exists $tool]} {
        puts stderr "[file rootname $suite]: no such tool: $tool"
        exit 2
    }
    set prefix $tool_name
    puts "tool $tool"

    # Read one name a line, with its reason after it
    set miss_file [file join $root tests known_misses.txt]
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
}

proc report {name ok detail} {
    global passed failed listed ran
    lappend ran $name
    if {$ok} {
        incr passed
        if {$detail eq ""} {
            puts "ok    $name"
        } else {
            puts "ok    $name ($detail)"
        }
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

# Run the tool and return its figures, or report the failure and return {}
proc tool_figures {name arguments names} {
    lassign [run_tool $arguments] code output message
    if {$code != 0 || $message ne ""} {
        report $name 0 "tool failed (exit $code): $message"
        return {}
    }
    set result {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> key value] || ![string is double -strict $value]} {
            report $name 0 "not a figure line: '$line'"
            return {}
        }
        dict set result $key $value
    }
    if {[dict keys $result] ne $names} {
        report $name 0 "figures [dict keys $result], expected $names"
        return {}
    }
    return $result
}

# Expect a bad input to fail with a message naming the fault, and to leave
# no file at the path absent names
proc expect_error {name arguments pattern {absent ""}} {
    global prefix
    if {$absent ne ""} {
        file delete $absent
    }
    lassign [run_tool $arguments] code output message
    if {$code == 0} {
        report $name 0 "tool passed a bad input: [string map {\n {, }} $output]"
    } elseif {$output ne ""} {
        report $name 0 "output printed before failing: [string map {\n {, }} $output]"
    } elseif {![regexp -- "^$prefix: $pattern\$" $message]} {
        set lines [split $message \n]
        if {[llength $lines] > 1} {
            set message "[lindex $lines 0] (and [expr {[llength $lines] - 1}] more lines)"
        }
        report $name 0 "unexpected message: $message"
    } elseif {$absent ne "" && [file exists $absent]} {
        report $name 0 "failed but wrote $absent"
    } else {
        report $name 1 ""
    }
}

proc expect_table_error {name table pattern} {
    global cases
    expect_error $name [list [file join $cases $table]] $pattern
}

# Sum up; a listed miss that now passes fails too, so that it leaves the list
proc finish_suite {} {
    global passed failed listed ran
    set unlisted {}
    set misses {}
    foreach name $failed {
        if {$name in $listed} {
            lappend misses $name
        } else {
            lappend unlisted $name
        }
    }
    set stale {}
    foreach name $listed {
        if {$name in $ran && $name ni $failed} {
            lappend stale $name
        }
    }
    if {[llength $misses]} {
        puts "listed misses ([llength $misses]): [join $misses { }]"
    }
    if {[llength $stale]} {
        puts "listed in known_misses.txt but passing: [join $stale { }]"
    }
    set count [expr {[llength $unlisted] + [llength $stale]}]
    puts "$passed passed, $count failed"
    exit [expr {$count > 0}]
}

# Run the suites named on the command line and add up their closing lines
if {[info script] eq $argv0} {
    if {[llength $argv] == 0} {
        puts stderr "usage: harness.tcl SUITE..."
        exit 2
    }
    set python python3
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set python $env(PYTHON_EXE)
    }
    set total_passed 0
    set total_failed 0
    set summary {}
    foreach suite $argv {
        puts "== $suite"
        set interpreter [expr {[file extension $suite] eq ".py" ? $python : "tclsh"}]
        if {[catch {open |[list $interpreter $suite 2>@1] r} pipe]} {
            puts "FAIL  $suite: cannot start: $pipe"
            incr total_failed
            lappend summary "$suite: did not start"
            continue
        }

        # Pass the suite's lines on as they come and keep its closing line
        set closing ""
        while {[gets $pipe line] >= 0} {
            if {[regexp {^([0-9]+) passed, ([0-9]+) failed$} $line -> suite_passed suite_failed]} {
                set closing [list $suite_passed $suite_failed]
                continue
            }
            puts $line
            flush stdout
        }
        set status [catch {close $pipe}]

        # A suite that ends without its closing line crashed, and counts as one failure
        if {$closing eq ""} {
            puts "FAIL  $suite: ended without its closing line"
            incr total_failed
            lappend summary "$suite: crashed"
            continue
        }
        lassign $closing suite_passed suite_failed
        if {$status && $suite_failed == 0} {
            puts "FAIL  $suite: exited non-zero with no failure counted"
            incr suite_failed
        }
        incr total_passed $suite_passed
        incr total_failed $suite_failed
        lappend summary "$suite: $suite_passed passed, $suite_failed failed"
    }
    puts ""
    foreach line $summary {
        puts $line
    }
    puts "$total_passed passed, $total_failed failed"
    exit [expr {$total_failed > 0}]
}
