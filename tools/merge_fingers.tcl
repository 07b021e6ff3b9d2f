#!/usr/bin/env tclsh
# Parallel fingers of the extracted OTA core, merged

# Magic extracts every finger of the core as a device of its own, about 700
# in all, which makes the transient testbenches of the VGA many times slower.
# Fingers on the same four nets with the same model and length are merged
# into one device: widths, junction areas and perimeters add up and ng counts
# the fingers, as in the schematic. Every capacitor and resistor is kept.

if {[llength $argv] != 2} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED.spice OUT.spice"
    exit 2
}
lassign $argv extracted target
if {[catch {open $extracted r} handle]} {
    puts stderr "merge_fingers: cannot read $extracted"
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

# Group the transistor fingers
set kept {}
set groups [dict create]
set order {}
set fingers 0
foreach line $lines {
    if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} \
            $line -> drain gate source bulk model parameters]} {
        lappend kept $line
        continue
    }
    set sizes [dict create]
    foreach pair $parameters {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key text]} {
            puts stderr "merge_fingers: unread parameter '$pair' in: $line"
            exit 1
        }
        dict set sizes $key $text
    }
    foreach key {w l as ad ps pd} {
        if {![dict exists $sizes $key]} {
            puts stderr "merge_fingers: no $key in: $line"
            exit 1
        }
    }

    # Drain and source in a fixed order, their areas swapped with them
    set as [value [dict get $sizes as]]
    set ad [value [dict get $sizes ad]]
    set ps [value [dict get $sizes ps]]
    set pd [value [dict get $sizes pd]]
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain $ad $as $pd $ps] drain source as ad ps pd
    }
    set length [dict get $sizes l]
    set key [list $model $drain $gate $source $bulk $length]
    if {![dict exists $groups $key]} {
        dict set groups $key [list 0.0 0 0.0 0.0 0.0 0.0]
        lappend order $key
    }
    lassign [dict get $groups $key] width count sum_as sum_ad sum_ps sum_pd
    dict set groups $key [list [expr {$width + [value [dict get $sizes w]]}] [incr count] \
        [expr {$sum_as + $as}] [expr {$sum_ad + $ad}] [expr {$sum_ps + $ps}] [expr {$sum_pd + $pd}]]
    incr fingers
}
if {$fingers == 0} {
    puts stderr "merge_fingers: no transistor found in $extracted"
    exit 1
}

# Write the merged devices after the subcircuit line
set merged {}
set index 0
foreach key $order {
    lassign $key model drain gate source bulk length
    lassign [dict get $groups $key] width count sum_as sum_ad sum_ps sum_pd
    lappend merged [format "XMF%d %s %s %s %s %s w=%.6gu l=%s ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu" \
        [incr index] $drain $gate $source $bulk $model [expr {$width * 1e6}] $length $count \
        [expr {$sum_as * 1e12}] [expr {$sum_ad * 1e12}] [expr {$sum_ps * 1e6}] [expr {$sum_pd * 1e6}]]
}
set out [list "* ota_core, fingers merged by tools/merge_fingers.tcl from $extracted"]
set placed 0
foreach line $kept {
    lappend out $line
    if {!$placed && [regexp -nocase {^\.subckt\s} $line]} {
        lappend out {*}$merged
        set placed 1
    }
}
if {!$placed} {
    puts stderr "merge_fingers: no .subckt line in $extracted"
    exit 1
}
set handle [open $target w]
puts $handle [join $out \n]
close $handle
puts "merge_fingers: $fingers fingers merged into [llength $merged] devices in $target"
