#!/usr/bin/env tclsh
# Tests of the finger merge

source [file join [file dirname [file normalize [info script]]] harness.tcl]

start_suite merge_tests.tcl merge_fingers tools/merge_fingers.tcl
set cases [file join $root tests cases merge]
set scratch [file join $root build tests merge]
file mkdir $scratch
set sizes {w l ng as ad ps pd}

# Read a SPICE number with its scale suffix, or return {}
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkg]?)$} \
            $text -> mantissa suffix]} {
        return {}
    }
    set scale [dict get {{} 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} \
        [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

proc read_lines {path} {
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}

# Compare one written device with its known answer: nets, model, sizes by
# value and every other parameter as text
proc device_difference {line expected} {
    global sizes
    lassign $expected nets model parameters
    set words [regexp -all -inline {\S+} $line]
    if {[lrange $words 1 4] ne $nets || [lindex $words 5] ne $model} {
        return "'$line' is not on $nets as $model"
    }
    set written {}
    foreach pair [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key text]} {
            return "unread parameter '$pair' in '$line'"
        }
        dict set written $key $text
    }
    if {[lsort [dict keys $written]] ne [lsort [dict keys $parameters]]} {
        return "parameters [dict keys $written] in '$line', expected [dict keys $parameters]"
    }
    dict for {key text} $parameters {
        set got [dict get $written $key]
        if {$key in $sizes} {
            set value [spice_number $got]
            set answer [spice_number $text]
            if {$value eq "" || abs($value - $answer) > 1e-5 * abs($answer)} {
                return "$key=$got in '$line', expected $text"
            }
        } elseif {$got ne $text} {
            return "$key=$got in '$line', expected $text"
        }
    }
    return ""
}

# Merge a case and compare the devices in order; every line that is no
# transistor must be kept in place, with the devices right after .subckt
proc expect_merge {name case fingers devices} {
    global cases scratch
    set source [file join $cases $case]
    set target [file join $scratch [file rootname $case].spice]
    file delete $target
    lassign [run_tool [list $source $target]] code output message
    if {$code != 0 || $message ne ""} {
        report $name 0 "tool failed (exit $code): $message"
        return
    }
    set units [llength $devices]
    set expected_output "merge_fingers: $fingers fingers merged into $units units in $target"
    if {$output ne $expected_output} {
        report $name 0 "printed '$output', expected '$expected_output'"
        return
    }
    if {![file exists $target]} {
        report $name 0 "no $target written"
        return
    }
    set lines [read_lines $target]
    if {![string match "\\* ota_core, fingers merged *" [lindex $lines 0]]} {
        report $name 0 "first line '[lindex $lines 0]' is not the merge comment"
        return
    }

    # Split the written lines into devices and kept lines
    set written_devices {}
    set kept {}
    set after_subckt -1
    foreach line [lrange $lines 1 end] {
        if {[string match XMF* $line]} {
            if {$after_subckt != [llength $kept]} {
                report $name 0 "device '$line' is not right after the .subckt line"
                return
            }
            lappend written_devices $line
        } else {
            lappend kept $line
            if {$after_subckt < 0 && [string match -nocase .subckt* $line]} {
                set after_subckt [llength $kept]
            }
        }
    }
    set expected_kept {}
    foreach line [read_lines $source] {
        if {![regexp {sg13_lv_[np]mos} $line]} {
            lappend expected_kept $line
        }
    }
    if {$kept ne $expected_kept} {
        report $name 0 "kept lines [list $kept], expected [list $expected_kept]"
        return
    }
    if {[llength $written_devices] != $units} {
        report $name 0 "[llength $written_devices] devices written, expected $units:\
            [join $written_devices {; }]"
        return
    }
    foreach line $written_devices answer $devices {
        set difference [device_difference $line $answer]
        if {$difference ne ""} {
            report $name 0 $difference
            return
        }
    }
    report $name 1 ""
}

proc expect_refusal {name case pattern} {
    global cases scratch
    set target [file join $scratch [file rootname [file tail $case]].spice]
    expect_error $name [list [file join $cases $case] $target] $pattern $target
}

# Write a copy of the one-finger case without one size parameter
proc without_parameter {key} {
    global cases scratch
    set path [file join $scratch single_no_$key.in]
    set handle [open $path w]
    foreach line [read_lines [file join $cases single.spice]] {
        if {[regexp {sg13_lv_nmos} $line]} {
            regsub " $key=\\S+" $line "" line
        }
        puts $handle $line
    }
    close $handle
    return $path
}

set five_finger_unit {{OUTN CGP XP VSS} sg13_lv_nmos
    {w 20u l 0.13u ng 5 as 4.4p ad 4.4p ps 26.2u pd 26.2u pre_layout 0}}
set load_finger {sg13_lv_pmos {w 4u l 0.3u ng 1 as 1.36p ad 1.36p ps 8.68u pd 8.68u pre_layout 0}}
set tail_finger {w 4u ng 1 as 1.36p ad 1.36p ps 8.68u pd 8.68u pre_layout 0}

puts "merge_fingers known answers"

# Ten fingers with four outer terminals (0.34 um of diffusion over width)
# are two units of five. A unit holds two inner strips (1.52 um2) and one
# outer strip (1.36 um2) of each net, 4.4 um2 in all.
expect_merge merge_two_units two_units.spice 10 [list $five_finger_unit $five_finger_unit]

# Drain and source are put in name order and their areas go with them, so
# the outer diffusion of XN stays on the source in either orientation
expect_merge merge_orientation_one_group orientation.spice 4 {
    {{OUTP CGN XN VSS} sg13_lv_nmos {w 16u l 0.13u ng 4 as 4.24p ad 3.04p ps 26.12u pd 17.52u pre_layout 0}}
}
expect_merge merge_single_finger_unit single.spice 1 [list \
    [list {VDD TAIL tg VSS} sg13_lv_nmos [dict merge $tail_finger {l 0.13u}]]]
expect_merge merge_bulk_apart bulk.spice 2 [list \
    [list {OUTN load VDD VDD} {*}$load_finger] \
    [list {OUTN load VDD nwell2} {*}$load_finger]]
expect_merge merge_length_apart length.spice 2 [list \
    [list {VSS tg s VSS} sg13_lv_nmos [dict merge $tail_finger {l 0.13u}]] \
    [list {VSS tg s VSS} sg13_lv_nmos [dict merge $tail_finger {l 0.26u}]]]
expect_merge merge_milli_micro_suffixes suffix.spice 1 {
    {{a g b VSS} sg13_lv_nmos {w 4u l 0.13u ng 1 as 1.36p ad 1.36p ps 8.68u pd 8.68u pre_layout 0}}
}

puts "merge_fingers bad inputs"
lassign [run_tool {}] code output message
if {$code == 2 && $output eq "" && $message eq "usage: merge_fingers.tcl EXTRACTED.spice OUT.spice"} {
    report merge_usage 1 ""
} else {
    report merge_usage 0 "exit $code, message '$message'"
}
expect_error merge_missing_file [list [file join $cases no_such.spice] [file join $scratch no_such.spice]] \
    {cannot read .*/no_such\.spice} [file join $scratch no_such.spice]
expect_refusal merge_garbled_device garbled_device.spice {unread device line: X3 OUTN CGP VSS sg13_lv_nmos .*}
expect_refusal merge_garbled_parameter garbled_parameter.spice {unread parameter 'l' in: X3 OUTN .*}
expect_refusal merge_garbled_number garbled_number.spice {.*4x.*}
expect_refusal merge_ng_two ng_two.spice {a finger with ng other than 1: X3 .* ng=2 .*}
expect_refusal merge_m_two m_two.spice {a finger with m other than 1: X3 .* m=2 .*}
expect_refusal merge_no_transistor no_transistor.spice {no transistor found in .*/no_transistor\.spice}
expect_refusal merge_no_subckt no_subckt.spice {no \.subckt line in .*/no_subckt\.spice}
foreach key {w l as ad ps pd} {
    set path [without_parameter $key]
    expect_error merge_missing_$key [list $path [file join $scratch single_no_$key.spice]] \
        "no $key in: X7 tg TAIL VDD VSS sg13_lv_nmos .*" [file join $scratch single_no_$key.spice]
}

finish_suite
