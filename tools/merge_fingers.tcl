#!/usr/bin/env tclsh
# Extracted fingers, merged into drawn units

# Magic extracts every finger of the core as a device of its own (ng=1). The
# kit's sg13_lv model describes a drawn multi-finger device as one instance
# with ng fingers: its outer fringe (cfrw/ng) belongs to the two outer edges
# of the finger array, so ng one-finger devices would carry it ng times.
# Fingers are therefore merged back into one device per drawn unit. A unit is
# an island of diffusion, and Magic gives each of its two outer terminals the
# whole outer diffusion (z1 = 0.34 um of width) and each shared terminal half
# of the inner one (z2/2 = 0.19 um), so the outer terminals of a set of
# fingers on the same nets count its units. Widths, junction areas and
# perimeters add up, and every other instance parameter is kept as written.

if {[llength $argv] != 2} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED.spice OUT.spice"
    exit 2
}
lassign $argv extracted target

# Outer terminal: diffusion area over width above the mean of z1 and z2/2
set outer_depth 0.265e-6

# Convert a SPICE number with its scale suffix
proc value {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        fail "not a number: $text"
    }
    set scale [dict create "" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        fail "unknown scale in $text"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

if {[catch {open $extracted r} handle]} {
    fail "cannot read $extracted"
}
set lines [split [read $handle] \n]
close $handle

# Group the transistor fingers
set kept {}
set groups [dict create]
set order {}
set fingers 0
foreach line $lines {
    if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} \
            $line -> drain gate source bulk model parameters]} {
        if {[regexp -nocase {sg13_lv_[np]mos} $line]} {
            fail "unread device line: $line"
        }
        lappend kept $line
        continue
    }
    set sizes [dict create]
    foreach pair $parameters {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key text]} {
            fail "unread parameter '$pair' in: $line"
        }
        dict set sizes [string tolower $key] $text
    }
    foreach key {w l as ad ps pd} {
        if {![dict exists $sizes $key]} {
            fail "no $key in: $line"
        }
    }
    if {[dict exists $sizes ng] && [dict get $sizes ng] != 1} {
        fail "a finger with ng other than 1: $line"
    }
    if {[dict exists $sizes m] && [dict get $sizes m] != 1} {
        fail "a finger with m other than 1: $line"
    }
    set width [value [dict get $sizes w]]
    if {$width <= 0} {
        fail "no width in: $line"
    }

    # Drain and source in a fixed order, their areas swapped with them
    set as [value [dict get $sizes as]]
    set ad [value [dict get $sizes ad]]
    set ps [value [dict get $sizes ps]]
    set pd [value [dict get $sizes pd]]
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain $ad $as $pd $ps] drain source as ad ps pd
    }
    set outer [expr {($as > $outer_depth * $width) + ($ad > $outer_depth * $width)}]

    # The rest of the parameters must agree within a group
    set others [dict remove $sizes w l as ad ps pd ng m]
    set key [list $model $drain $gate $source $bulk [dict get $sizes l] $width $others]
    if {![dict exists $groups $key]} {
        dict set groups $key [list 0 0 0.0 0.0 0.0 0.0]
        lappend order $key
    }
    lassign [dict get $groups $key] count ends sum_as sum_ad sum_ps sum_pd
    dict set groups $key [list [incr count] [expr {$ends + $outer}] \
        [expr {$sum_as + $as}] [expr {$sum_ad + $ad}] [expr {$sum_ps + $ps}] [expr {$sum_pd + $pd}]]
    incr fingers
}
if {$fingers == 0} {
    fail "no transistor found in $extracted"
}

# Write one device a unit, the fingers shared out as evenly as they go
set merged {}
set index 0
foreach key $order {
    lassign $key model drain gate source bulk length width others
    lassign [dict get $groups $key] count ends sum_as sum_ad sum_ps sum_pd
    set units [expr {max(1, min($count, $ends / 2))}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set ng [expr {$count / $units + ($unit < $count % $units)}]
        set share [expr {double($ng) / $count}]
        set device [format "XMF%d %s %s %s %s %s w=%.6gu l=%s ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu" \
            [incr index] $drain $gate $source $bulk $model [expr {$width * $ng * 1e6}] $length $ng \
            [expr {$sum_as * $share * 1e12}] [expr {$sum_ad * $share * 1e12}] \
            [expr {$sum_ps * $share * 1e6}] [expr {$sum_pd * $share * 1e6}]]
        dict for {name text} $others {
            append device " $name=$text"
        }
        lappend merged $device
    }
}
set out [list "* ota_core, fingers merged into drawn units by tools/merge_fingers.tcl from $extracted"]
set placed 0
foreach line $kept {
    lappend out $line
    if {!$placed && [regexp -nocase {^\.subckt\s} $line]} {
        lappend out {*}$merged
        set placed 1
    }
}
if {!$placed} {
    fail "no .subckt line in $extracted"
}
set handle [open $target w]
puts $handle [join $out \n]
close $handle
puts "merge_fingers: $fingers fingers merged into [llength $merged] units in $target"
