#!/usr/bin/env tclsh
# Corner sweep

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work build/corners
set config $work/vga-corners.toml
# Simulations at once: CORNERS_JOBS, four by default
set parallel 4
if {[info exists env(CORNERS_JOBS)]} {
    set parallel $env(CORNERS_JOBS)
}
set started [clock seconds]

set processes {tt ss ff sf fs}
set supplies {1.08 1.2 1.32}
set temperatures {-40 27 85}
set controls {0.3 0.9}
set figures(power) {margin_min ota_vcm pdc_mw}
set figures(function) {range_db cm_min cm_max cm_dev_up cm_dev_down dip_up_db dip_down_db settle_up_ns settle_down_ns}

# Rows in the summary: row, bench, figure, worse end, judged at 1.08 V only
set summary {
    {ota_headroom power margin_min lowest 0}
    {ota_output_cm power ota_vcm lowest 1}
    {ota_output_cm power ota_vcm highest 1}
    {function function range_db lowest 0}
    {step_cm_low function cm_min lowest 1}
    {step_cm_high function cm_max highest 1}
    {step_cm_swing_up function cm_dev_up highest 0}
    {step_cm_swing_down function cm_dev_down highest 0}
    {step_settle_up function settle_up_ns highest 0}
    {step_settle_down function settle_down_ns highest 0}
    {step_dip_up function dip_up_db lowest 0}
    {step_dip_down function dip_down_db lowest 0}
}
set low_supply 1.08
set twin_count 5

proc corner_name {process vdd temp passives} {
    set name ${process}_v[string map {. {}} [format %.2f $vdd]]_t[string map {- m} $temp]
    if {$passives ne "typ"} { append name _$passives }
    return $name
}

proc finite {value} {
    if {[catch {expr {double($value)}} number]} { return 0 }
    return [expr {abs($number) < 1e300}]
}

# List the corners
set typical {}
set all_corners {}
foreach process $processes {
    foreach vdd $supplies {
        foreach temp $temperatures {
            foreach passives {typ bcs wcs} {
                set name [corner_name $process $vdd $temp $passives]
                set corner($name) [list $process $vdd $temp $passives]
                lappend all_corners $name
                if {$passives eq "typ"} { lappend typical $name }
            }
        }
    }
}

# Find the corners that signoff/vga.toml already keeps for CI under the same
# names; the included file defines them, and defining them again is an error
set kept {}
set handle [open signoff/vga.toml r]
set in_corner 0
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "\[\[corner\]\]"} { set in_corner 1; continue }
    if {$in_corner && [regexp {^name\s*=\s*"([^"]+)"} $line -> kept_name]} {
        lappend kept $kept_name
        set in_corner 0
    }
}
close $handle

# Write the configuration
file delete -force $work
file mkdir $work/runs $work/logs
set handle [open $config w]
puts $handle "# Corners of make corners, written by tools/corners.tcl"
puts $handle "include = \"signoff/vga.toml\""
puts $handle "name = \"vga-corners\""
foreach name $all_corners {
    if {$name in $kept} { continue }
    lassign $corner($name) process vdd temp passives
    puts $handle ""
    puts $handle "\[\[corner\]\]"
    puts $handle "name = \"$name\""
    puts $handle "process = \"$process\""
    puts $handle "vdd = $vdd"
    puts $handle "temp = $temp"
    if {$passives ne "typ"} {
        foreach key {res cap hbt} { puts $handle "$key = \"$passives\"" }
    }
}
close $handle

# Run one signoff sim in the background. It is given -j 1 because it would
# otherwise run the power testbench's two control points at once, and the
# number of jobs must stay the number of simulations.
proc start {bench name} {
    global config work running total count
    incr count
    puts "corners: $bench at $name ($count of $total)"
    set command [list signoff sim $config $bench --corner $name --samples 0 -j 1 --out $work/runs/$bench.$name]
    set ::command($bench,$name) $command
    set ::output($bench,$name) ""
    set channel [open |[concat $command [list < /dev/null 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $bench $name]
    incr running
}

# Gather its output and read its figures when it ends
proc collect {channel bench name} {
    global work running
    append ::output($bench,$name) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        if {$code == -1} { append ::output($bench,$name) "\n$message\n" }
    }
    set handle [open $work/logs/$bench.$name.log w]
    puts $handle "\$ $::command($bench,$name)"
    puts -nonewline $handle $::output($bench,$name)
    puts $handle "exit $code"
    close $handle
    read_run $bench $name $code
    incr running -1
    set ::finished 1
}

# Run a fixed list of jobs, a few at a time
proc run_jobs {jobs} {
    global running parallel
    foreach job $jobs {
        while {$running >= $parallel} { vwait ::finished }
        start {*}$job
    }
    while {$running > 0} { vwait ::finished }
}

# Read a figure from a run log, the last line that prints it
proc figure {text quantity} {
    set found [regexp -all -inline -line -- "^\\s*(?:\\w+\\.)?$quantity\\s*=\\s*(\\S+)" $text]
    if {$found eq ""} { return "" }
    set value [lindex $found end]
    return [expr {[finite $value] ? $value : ""}]
}

# Collect figures, verdicts and faults of one run
proc read_run {bench name code} {
    global work figures controls
    set faults {}
    set text $::output($bench,$name)
    if {$code ni {0 1}} { lappend faults "signoff sim exited $code" }
    foreach {line row status detail} [regexp -all -inline -line {^row (\w+), ([^:]+): (.*)$} $text] {
        set ::verdict($bench,$name,$row) [lindex $status 0]
        set ::detail($bench,$name,$row) $detail
        if {[regexp {\((at [^)]*)\)} $detail -> limit]} { set ::limit($row) $limit }
        if {[lindex $status 0] ni {met missed}} { lappend faults "row $row $status: $detail" }
    }
    if {[array names ::verdict $bench,$name,*] eq ""} { lappend faults "signoff printed no row verdict" }
    set points [expr {$bench eq "power" ? $controls : {""}}]
    foreach control $points {
        set folder [expr {$control eq "" ? $name : "${name}_vctrl_$control"}]
        set log $work/runs/$bench.$name/spec/$bench/$folder/run.log
        if {![file exists $log]} {
            lappend faults "no log $log"
            continue
        }
        set handle [open $log r]
        set deck_log [read $handle]
        close $handle
        foreach quantity $figures($bench) {
            set value [figure $deck_log $quantity]
            if {$value eq ""} { lappend faults "no figure $quantity in $log" }
            set ::value($bench,$name,$control,$quantity) $value
        }
        if {$bench eq "power"} {
            set device ""
            set least ""
            foreach {line which margin} [regexp -all -inline -line {^margin_(m\d+)\s*=\s*(\S+)} $deck_log] {
                if {[finite $margin] && ($least eq "" || $margin < $least)} {
                    set least $margin
                    set device [string toupper $which]
                }
            }
            set ::value($bench,$name,$control,device) $device
        }
    }
    set ::faults($bench,$name) $faults
    if {$faults ne ""} { puts "corners: $bench at $name failed: [lindex $faults 0]" }
}

# Worst of a figure over a run's control points
proc worst {bench name quantity end} {
    set found {}
    foreach key [array names ::value $bench,$name,*,$quantity] {
        if {$::value($key) ne ""} { lappend found $::value($key) }
    }
    if {$found eq ""} { return "" }
    set sorted [lsort -real $found]
    return [expr {$end eq "lowest" ? [lindex $sorted 0] : [lindex $sorted end]}]
}

# Margin of a figure to its row's limits, as a fraction of the limit
proc margin {row value} {
    if {![info exists ::limit($row)]} { return "" }
    set least ""
    foreach {word bar} [regsub -all {,} [string map {"at least" least "at most" most} $::limit($row)] { }] {
        set scale [expr {abs($bar) > 0 ? abs($bar) : 1.0}]
        set this [expr {($word eq "least" ? $value - $bar : $bar - $value) / $scale}]
        if {$least eq "" || $this < $least} { set least $this }
    }
    return $least
}

# Sweep the typical corners and the power bench with every passive set
set jobs {}
foreach name $typical { lappend jobs [list function $name] }
foreach name $all_corners { lappend jobs [list power $name] }
set total [expr {[llength $jobs] + 2 * $twin_count}]
set count 0
set running 0
run_jobs $jobs

# Rank the typical corners by their least function margin
set ranked {}
foreach name $typical {
    if {$faults(function,$name) ne ""} {
        lappend ranked [list $name -1e9]
        continue
    }
    set least ""
    foreach entry $summary {
        lassign $entry row bench quantity end low_only
        if {$bench ne "function" || ($low_only && [lindex $corner($name) 1] != $low_supply)} { continue }
        set this [margin $row [worst function $name $quantity $end]]
        if {$this ne "" && ($least eq "" || $this < $least)} { set least $this }
    }
    lappend ranked [list $name [expr {$least eq "" ? 1e9 : $least}]]
}
set worst_typical {}
foreach entry [lrange [lsort -real -index 1 $ranked] 0 [expr {$twin_count - 1}]] {
    lappend worst_typical [lindex $entry 0]
}

# Run the function bench at both passive twins of the worst corners
set twins {}
set jobs {}
foreach name $worst_typical {
    foreach passives {bcs wcs} {
        lappend twins ${name}_$passives
        lappend jobs [list function ${name}_$passives]
    }
}
run_jobs $jobs
set minutes [expr {round(([clock seconds] - $started) / 60.0)}]

proc cell {bench name control quantity format} {
    if {$::faults($bench,$name) ne ""} { return failed }
    set text [format $format $::value($bench,$name,$control,$quantity)]
    if {$quantity eq "margin_min" && $::value($bench,$name,$control,device) ne ""} {
        append text " ($::value($bench,$name,$control,device))"
    }
    return $text
}

# Write the document
set commit [string trim [exec git rev-parse --short HEAD]]
set form "signoff sim $config BENCH --corner NAME --samples 0 -j 1 --out $work/runs/BENCH.NAME"
set out [open doc/corners.md w]
puts $out "# Corner sweep"
puts $out ""
puts $out "Generated by tools/corners.tcl (`make corners`) on commit $commit; edit the script, not this file."
puts $out ""
puts $out "These are the figures of the VGA's power and function testbenches over the whole operating range: processes [join $processes {, }], supplies [join $supplies {, }] V and [join $temperatures {, }] C, [llength $typical] corners with the resistors, capacitors and HBTs at their typical values."
puts $out "The power testbench runs at every corner again with bcs and with wcs passives, at VCTRL [join $controls { and }] V."
puts $out "The function testbench runs at the [llength $typical] typical corners, then at both passive twins of the $twin_count corners with the least margin to a function row, as a fraction of its limit ([join $worst_typical {, }])."
puts $out "The OTA core is the extracted layout with its fingers merged, and the balun, the OTA network, the combiner and the bias are schematics."
puts $out "`make corners` writes $config, which includes signoff/vga.toml and adds the corners that it does not already keep for CI, and runs `$form` for each point, $parallel at a time."
puts $out "A corner is named after its process, supply and temperature (tt_v108_tm40 is tt at 1.08 V and -40 C), and a suffix _bcs or _wcs sets res, cap and hbt to that corner."
puts $out "The sweep took $minutes minutes."
puts $out ""
puts $out "The met and missed verdicts are those that signoff sim prints for each run."
puts $out "The OTA output common-mode window (ota_output_cm, step_cm_low and step_cm_high) is set at the lowest supply, so it is judged at $low_supply V only, as in signoff/vga.toml."
puts $out "Supply power is judged at tt only and is listed here for reference."

puts $out ""
puts $out "## Power testbench"
puts $out ""
puts $out "The margin is the smallest V_DS - V_dsat over the OTA devices, with the device that sets it."
puts $out ""
puts $out "| Corner | Margin at 0.3 V (V) | Margin at 0.9 V (V) | Output CM at 0.3 V (V) | Output CM at 0.9 V (V) | Power at 0.3 V (mW) | Power at 0.9 V (mW) |"
puts $out "|---|---|---|---|---|---|---|"
foreach name $all_corners {
    set cells [list $name]
    foreach quantity {margin_min ota_vcm pdc_mw} format {%.4f %.3f %.2f} {
        foreach control $controls { lappend cells [cell power $name $control $quantity $format] }
    }
    puts $out "| [join $cells { | }] |"
}

puts $out ""
puts $out "## Function testbench"
puts $out ""
puts $out "The control steps from 0.3 to 0.9 V and back on a 2 GHz tone at -30 dBm. The common mode is that of the OTA outputs, and its swing is the largest excursion from its final value after each step."
puts $out ""
puts $out "| Corner | Range (dB) | CM lowest (V) | CM highest (V) | CM swing up (V) | CM swing down (V) | Dip up (dB) | Dip down (dB) | Settling up (ns) | Settling down (ns) |"
puts $out "|---|---|---|---|---|---|---|---|---|---|"
foreach name [concat $typical $twins] {
    set cells [list $name]
    foreach quantity $figures(function) format {%.2f %.3f %.3f %.3f %.3f %.3f %.3f %.1f %.1f} {
        lappend cells [cell function $name "" $quantity $format]
    }
    puts $out "| [join $cells { | }] |"
}

# Find the worst corner of each row
puts $out ""
puts $out "## Worst corner for each row"
puts $out ""
puts $out "| Row | Limit | Worst corner | Figure | Status |"
puts $out "|---|---|---|---|---|"
set runs(power) $all_corners
set runs(function) [concat $typical $twins]
foreach entry $summary {
    lassign $entry row bench quantity end low_only
    set best ""
    set lost 0
    foreach name $runs($bench) {
        if {$low_only && [lindex $corner($name) 1] != $low_supply} { continue }
        if {$faults($bench,$name) ne ""} {
            incr lost
            continue
        }
        set found [worst $bench $name $quantity $end]
        if {$found eq ""} { continue }
        if {$best eq "" || ($end eq "lowest" ? $found < $best : $found > $best)} {
            set best $found
            set place $name
        }
    }
    set label [expr {$row eq "ota_output_cm" ? "$row, $end" : $row}]
    set bound [expr {[info exists limit($row)] ? $limit($row) : "unread"}]
    if {$best eq ""} {
        puts $out "| $label | $bound | none | no figure | failed |"
        continue
    }
    set status [expr {[info exists verdict($bench,$place,$row)] ? $verdict($bench,$place,$row) : "unread"}]
    if {$lost} { append status ", $lost runs failed" }
    set text [format %.4g $best]
    if {$quantity eq "margin_min"} {
        foreach control $controls {
            if {$value($bench,$place,$control,$quantity) == $best} { append text " ($value($bench,$place,$control,device), VCTRL $control V)" }
        }
    }
    puts $out "| $label | $bound | $place | $text | $status |"
}

# List every miss and every failed run
set failed {}
foreach bench {function power} {
    foreach name $runs($bench) {
        if {$faults($bench,$name) ne ""} { lappend failed [list $bench $name [lindex $faults($bench,$name) 0]] }
    }
}
set misses 0
set missed_rows {}
foreach entry $summary {
    lassign $entry row bench quantity end low_only
    if {[lsearch -exact $missed_rows $row] >= 0} { continue }
    set places {}
    foreach name $runs($bench) {
        if {$low_only && [lindex $corner($name) 1] != $low_supply} { continue }
        if {[info exists verdict($bench,$name,$row)] && $verdict($bench,$name,$row) eq "missed"} { lappend places $name }
    }
    if {$places eq ""} { continue }
    lappend missed_rows $row
    set where($row) $places
    incr misses [llength $places]
}
puts $out ""
puts $out "## Misses"
puts $out ""
if {$missed_rows eq "" && $failed eq ""} {
    puts $out "Every row of the summary is met at every corner where it is judged."
} elseif {$missed_rows eq ""} {
    puts $out "No run that ended with its figures missed a row of the summary."
} else {
    puts $out "These are the corners where signoff sim reports a row as missed. Their figures are in the tables above."
    puts $out ""
    puts $out "| Row | Runs | Corners |"
    puts $out "|---|---|---|"
    foreach row $missed_rows { puts $out "| $row | [llength $where($row)] | [join $where($row) {, }] |" }
}

if {$failed ne ""} {
    puts $out ""
    puts $out "## Failed runs"
    puts $out ""
    puts $out "| Testbench | Corner | First fault |"
    puts $out "|---|---|---|"
    foreach run $failed { puts $out "| [join $run { | }] |" }
}
close $out

puts "corners: doc/corners.md written, $misses misses, [llength $failed] failed runs, $minutes minutes"
exit [expr {$failed ne ""}]
