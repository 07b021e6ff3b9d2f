#!/usr/bin/env tclsh
# Netlist forms of the extracted cascode unit

# Writes four subcircuits with the ports of the extraction: unit_c (every
# finger as extracted, with the wiring capacitors), unit_d (the fingers merged
# into one device of ng fingers, with the same capacitors), and unit_ec and
# unit_ed (the same two without capacitors). Fingers of unit_c are renamed
# XF1, XF2 and so on, in the extraction's order, so that the deck can probe
# them. Any line that is not a transistor, a capacitor or the subcircuit
# frame stops the script.

if {[llength $argv] != 2} {
    puts stderr "usage: unit_forms.tcl EXTRACTED.spice OUT.spice"
    exit 2
}
lassign $argv extracted target
if {[catch {open $extracted r} handle]} {
    puts stderr "unit_forms: cannot read $extracted"
    exit 1
}
set lines [split [read $handle] \n]
close $handle

# Convert a SPICE number with its scale suffix
proc value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $text -> number suffix]} {
        error "not a number: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "unknown scale in $text"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

proc fail {message} {
    puts stderr "unit_forms: $message"
    exit 1
}

# Read the extraction
set ports ""
set fingers {}
set capacitors {}
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string match {\**} $line] || [regexp -nocase {^\.ends} $line]} {
        continue
    }
    if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
        if {$ports ne ""} {
            fail "more than one subcircuit in $extracted"
        }
        set ports $names
        continue
    }
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> node_a node_b text]} {
        lappend capacitors [list $node_a $node_b [value $text]]
        continue
    }
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} \
            $line -> drain gate source bulk model parameters]} {
        set sizes [dict create]
        foreach pair $parameters {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key text]} {
                fail "unread parameter '$pair' in: $line"
            }
            dict set sizes $key $text
        }
        foreach key {w l as ad ps pd} {
            if {![dict exists $sizes $key]} {
                fail "no $key in: $line"
            }
        }
        if {[dict exists $sizes ng] && [dict get $sizes ng] != 1} {
            fail "a finger with ng other than 1: $line"
        }
        lappend fingers [list $drain $gate $source $bulk $model $sizes]
        continue
    }
    fail "unread line: $line"
}
if {$ports eq ""} {
    fail "no .subckt line in $extracted"
}
if {[llength $fingers] == 0} {
    fail "no transistor in $extracted"
}
puts "unit_forms: [llength $fingers] fingers and [llength $capacitors] capacitors in $extracted"

# Fingers as extracted
set finger_lines {}
set index 0
foreach finger $fingers {
    lassign $finger drain gate source bulk model sizes
    set text "XF[incr index] $drain $gate $source $bulk $model"
    dict for {key size} $sizes {
        append text " $key=$size"
    }
    lappend finger_lines $text
}

# Merged devices: a finger on the same nets as a group, but with drain and
# source exchanged, joins it turned round, its areas swapped with its ends
set groups [dict create]
set order {}
foreach finger $fingers {
    lassign $finger drain gate source bulk model sizes
    set as [value [dict get $sizes as]]
    set ad [value [dict get $sizes ad]]
    set ps [value [dict get $sizes ps]]
    set pd [value [dict get $sizes pd]]
    set length [dict get $sizes l]
    set key [list $model $drain $gate $source $bulk $length]
    set turned [list $model $source $gate $drain $bulk $length]
    if {![dict exists $groups $key] && [dict exists $groups $turned]} {
        set key $turned
        lassign [list $ad $as $pd $ps] as ad ps pd
    }
    if {![dict exists $groups $key]} {
        dict set groups $key [list 0.0 0 0.0 0.0 0.0 0.0]
        lappend order $key
    }
    lassign [dict get $groups $key] width count sum_as sum_ad sum_ps sum_pd
    dict set groups $key [list [expr {$width + [value [dict get $sizes w]]}] [incr count] \
        [expr {$sum_as + $as}] [expr {$sum_ad + $ad}] [expr {$sum_ps + $ps}] [expr {$sum_pd + $pd}]]
}
set merged_lines {}
set index 0
foreach key $order {
    lassign $key model drain gate source bulk length
    lassign [dict get $groups $key] width count sum_as sum_ad sum_ps sum_pd
    lappend merged_lines [format "XM%d %s %s %s %s %s w=%.6gu l=%s ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu pre_layout=0" \
        [incr index] $drain $gate $source $bulk $model [expr {$width * 1e6}] $length $count \
        [expr {$sum_as * 1e12}] [expr {$sum_ad * 1e12}] [expr {$sum_ps * 1e6}] [expr {$sum_pd * 1e6}]]
    puts "unit_forms: merged [lindex $merged_lines end]"
}

# Wiring capacitors
set capacitor_lines {}
set index 0
set total 0.0
foreach capacitor $capacitors {
    lassign $capacitor node_a node_b farads
    lappend capacitor_lines [format "CW%d %s %s %.6g" [incr index] $node_a $node_b $farads]
    set total [expr {$total + $farads}]
}
puts [format "unit_forms: %.3f fF of wiring capacitance" [expr {$total * 1e15}]]

# Write the four forms
set out [list "* Forms of the extracted cascode unit, written by benches/unit/unit_forms.tcl from $extracted"]
foreach {name devices with_wiring} [list unit_c $finger_lines 1 unit_d $merged_lines 1 \
        unit_ec $finger_lines 0 unit_ed $merged_lines 0] {
    lappend out "" ".subckt $name $ports" {*}$devices
    if {$with_wiring} {
        lappend out {*}$capacitor_lines
    }
    lappend out ".ends $name"
}
set handle [open $target w]
puts $handle [join $out \n]
close $handle
puts "unit_forms: wrote $target"
