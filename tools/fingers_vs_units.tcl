#!/usr/bin/env tclsh
# Drawn units against extracted fingers

# Runs the sparam testbench at one corner twice: with the core merged into
# one device a drawn unit (build/ota_core_extracted.spice, as sign-off
# simulates it) and with Magic's finger-by-finger netlist
# (build/extracted/ota_core.spice). The second run reuses the first run's
# deck and swaps the ota_core subcircuit in its cells file.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set corner [expr {[llength $argv] ? [lindex $argv 0] : "ss_cold"}]
set work build/representation
file delete -force $work
file mkdir $work

proc fail {message} {
    puts stderr "fingers_vs_units: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Run the drawn-unit form through signoff
puts "fingers_vs_units: sparam at $corner, one device a drawn unit"
set command [list signoff sim signoff/vga.toml sparam --corner $corner --samples 0 -j 1 --out $work/units]
if {[catch {exec {*}$command 2>@1} log] && ![regexp {row gain_max} $log]} {
    fail "signoff sim failed:\n$log"
}

# Write the finger form of each control point and run it
set pdk $::env(PDK_ROOT)
set init [string map [list {$PDK_ROOT/$PDK} $pdk/ihp-sg13g2 {$PDK_ROOT} $pdk] [slurp $pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit]]
set fingers [slurp build/extracted/ota_core.spice]
if {![regexp {(?s)(\.subckt ota_core .*?\.ends[^\n]*)} $fingers -> finger_core]} {
    fail "no ota_core subcircuit in build/extracted/ota_core.spice"
}
set rows {}
foreach vctrl {0.9 0.3} {
    set units_dir $work/units/spec/sparam/${corner}_vctrl_$vctrl
    set finger_dir $work/fingers_$vctrl
    file mkdir $finger_dir
    set cells [slurp $units_dir/cells.spice]
    if {![regsub {(?s)\.subckt ota_core .*?\.ends[^\n]*} $cells [string map {\\ \\\\ & \\&} $finger_core] cells]} {
        fail "no ota_core subcircuit in $units_dir/cells.spice"
    }
    foreach {name text} [list cells.spice $cells run.sp [slurp $units_dir/run.sp] .spiceinit $init] {
        set handle [open $finger_dir/$name w]
        puts -nonewline $handle $text
        close $handle
    }
    puts "fingers_vs_units: sparam at $corner, VCTRL $vctrl, finger by finger"
    catch {exec sh -c "cd $finger_dir && ngspice -b run.sp > run.log 2>&1"}
    foreach form {units fingers} dir [list $units_dir $finger_dir] {
        set text [slurp $dir/run.log]
        foreach figure {gain_db flat_db s11_db s22_db} {
            if {![regexp -line "^(?:ac\\d+\\.)?$figure\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
                fail "no $figure in $dir/run.log"
            }
            dict set rows $vctrl $form $figure $value
        }
    }
}

# Print both forms side by side
puts ""
puts [format "%-6s %-8s %10s %10s %10s %10s" VCTRL form gain_db flat_db s11_db s22_db]
dict for {vctrl forms} $rows {
    dict for {form figures} $forms {
        puts [format "%-6s %-8s %10.3f %10.3f %10.3f %10.3f" $vctrl $form \
            [dict get $figures gain_db] [dict get $figures flat_db] [dict get $figures s11_db] [dict get $figures s22_db]]
    }
}
