#!/usr/bin/env tclsh
# Datasheet generator

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set configurations {vga ota_core}
set script_name tools/datasheet.tcl

proc fail {message} {
    global written
    puts stderr "datasheet: $message"
    foreach file $written {
        file delete $file
    }
    exit 1
}

set written {}

proc say {message} {
    puts "datasheet: $message"
}

# Read the command line
set run_name ""
set run_dir build/signoff
set out_dir doc
set positional {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    switch -- $argument {
        --run - --out {
            if {$i + 1 >= [llength $argv]} {
                fail "$argument needs a value"
            }
            incr i
            if {$argument eq "--run"} {
                set run_name [lindex $argv $i]
            } else {
                set out_dir [lindex $argv $i]
            }
        }
        default {
            if {[string index $argument 0] eq "-"} {
                fail "unknown option $argument (usage: datasheet.tcl ?--run NAME? ?--out DIR? ?RUN_FOLDER?)"
            }
            lappend positional $argument
        }
    }
}
if {[llength $positional] > 1} {
    fail "one run folder at most, got: $positional"
}
if {[llength $positional] == 1} {
    set run_dir [lindex $positional 0]
}
set run_dir [file normalize $run_dir]
set out_dir [file normalize $out_dir]
if {$run_name eq ""} {
    set run_name "the sign-off run in $run_dir"
}
# Keep the name fit for an HTML comment and one line
if {[string match "*--*" $run_name] || [string first \n $run_name] >= 0} {
    fail "the run name may hold neither -- nor a line end: '$run_name'"
}
if {![file isdirectory $run_dir]} {
    fail "no run folder $run_dir"
}
say "run: $run_name"
say "reading $run_dir"

source [file join $root tools table.tcl]

set python /opt/eda/bin/python
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

proc read_file {path} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc read_report {path} {
    if {[catch {json::json2dict [read_file $path]} report]} {
        fail "$path: cannot read the JSON: $report"
    }
    return $report
}

proc report_get {report path where} {
    if {![dict exists $report {*}$path]} {
        fail "$where: no [join $path .]"
    }
    return [dict get $report {*}$path]
}

# Read a configuration with Python's TOML reader. Included files come first
# and add up, lists joined and tables merged, as signoff reads them.
set toml_to_json {
import json, os, sys, tomllib

def add(into, data):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            add(into[key], value)
        else:
            into[key] = value

def load(path):
    with open(os.path.join(sys.argv[1], path), "rb") as handle:
        data = tomllib.load(handle)
    included = data.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        add(merged, load(name))
    add(merged, data)
    return merged

print(json.dumps(load(sys.argv[2])))
}

proc read_configuration {path} {
    global python root toml_to_json
    if {![file isfile [file join $root $path]]} {
        fail "missing configuration $path"
    }
    if {[catch {exec $python -c $toml_to_json $root $path} text]
            || [catch {json::json2dict $text} config]} {
        fail "$path: cannot read the configuration: $text"
    }
    return $config
}

# Read signoff's values.csv into a list of dicts keyed by column
proc read_values {path} {
    set lines [split [string trimright [read_file $path] \n] \n]
    set columns [split [lindex $lines 0] ,]
    foreach needed {row where value unit netlist} {
        if {$needed ni $columns} {
            fail "$path: no column $needed in '[lindex $lines 0]'"
        }
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            fail "$path:$line_number: expected [llength $columns] fields, got [llength $fields]: '$line'"
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        dict set row value [number $path:$line_number [dict get $row value]]
        lappend rows $row
    }
    return $rows
}

# Three significant figures, plain decimals from 0.001 up
proc figure {value} {
    if {$value == 0} {
        return 0
    }
    set size [expr {abs($value)}]
    if {$size >= 1000} {
        set text [format %.0f $value]
        while {[regsub {^(-?[0-9]+)([0-9]{3})} $text {\1,\2} text]} {}
        return $text
    }
    if {$size >= 100} {
        return [format %.0f $value]
    }
    if {$size >= 0.001} {
        set digits [expr {2 - int(floor(log10($size)))}]
        return [format %.${digits}f $value]
    }
    regsub {e([-+])0*([0-9])} [format %.1e $value] {e\1\2} text
    return [string map {e+ e} $text]
}

proc limit_text {bounds} {
    set has_min [dict exists $bounds min]
    set has_max [dict exists $bounds max]
    if {$has_min && $has_max} {
        return "[dict get $bounds min] to [dict get $bounds max]"
    }
    if {$has_min} {
        return ">= [dict get $bounds min]"
    }
    if {$has_max} {
        return "<= [dict get $bounds max]"
    }
    return "none"
}

# Read the limit and the place of the worst figure from signoff's text for a
# row, "VALUE UNIT (LIMIT) at WHERE; N values from LOW to HIGH"
proc read_result {text where} {
    if {![regexp {^\S+(?: \S+)? \(([^()]*)\) at ([^;]+)(;.*)?$} $text -> limit at]} {
        fail "$where: cannot read the result '$text'"
    }
    set bounds {}
    if {$limit ne "no limit"} {
        foreach part [split $limit ,] {
            set part [string trim $part]
            if {[regexp {^at least (\S+)$} $part -> bound]} {
                number $where $bound
                dict set bounds min $bound
            } elseif {[regexp {^at most (\S+)$} $part -> bound]} {
                number $where $bound
                dict set bounds max $bound
            } else {
                fail "$where: cannot read the limit '$limit'"
            }
        }
    }
    return [list $bounds [string trim $at]]
}

# Find where a row's figure comes from
proc row_source {configuration spec values} {
    global run_dir
    set figure [dict get $spec figure]
    set bench [lindex [split $figure .] 0]
    set benches [dict get $configuration benches]
    set name [dict get $spec name]
    if {$bench eq "model"} {
        return model
    }
    if {![dict exists $benches $bench]} {
        if {$bench in [dict get $configuration cells]} {
            return layout
        }
        fail "row $name: its figure $figure names neither a testbench nor a cell"
    }
    set is_deck [dict exists $benches $bench deck]
    if {[llength $values] == 0} {
        if {!$is_deck} {
            return layout
        }
        return [expr {[llength [dict get $configuration extracted]] > 0 ? "extracted" : "schematic"}]
    }

    set netlists [lsort -unique [lmap value $values {dict get $value netlist}]]
    if {[llength $netlists] != 1} {
        fail "row $name: values.csv gives more than one netlist kind: $netlists"
    }
    switch -- [lindex $netlists 0] {
        layout {
            return [expr {$is_deck ? "extracted" : "layout"}]
        }
        configured {
            return method
        }
        schematic {
            # Tell from each run's cells whether a drawn cell was extracted
            set folders [glob -nocomplain -type d [file join $run_dir [dict get $configuration name] spec $bench *]]
            if {[llength $folders] == 0} {
                fail "row $name: no run folder under [file join $run_dir [dict get $configuration name] spec $bench]"
            }
            set kinds {}
            foreach folder $folders {
                set text [read_file [file join $folder cells.spice]]
                lappend kinds [expr {[regexp -line {^\* \S+, extracted by } $text] ? "extracted" : "schematic"}]
            }
            set kinds [lsort -unique $kinds]
            if {[llength $kinds] != 1} {
                fail "row $name: some runs of $bench hold an extracted cell and some do not"
            }
            return [lindex $kinds 0]
        }
        default {
            fail "row $name: unknown netlist kind '[lindex $netlists 0]' in values.csv"
        }
    }
}

# Find signoff's verdict on a row: the item of a gating row, or the note of
# a stretch row. Returns the word and the text after it.
proc row_verdict {report name stretch where} {
    if {$stretch} {
        foreach note [report_get $report {checks spec notes} $where] {
            if {[regexp {^stretch row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.*)$} \
                    $note -> noted word - text] && $noted eq $name} {
                set word [dict get {met met missed missed measured reported {not measured} {not run}} $word]
                return [list $word $text]
            }
        }
        fail "$where: no note on the stretch row $name"
    }
    foreach item [report_get $report {checks spec items} $where] {
        if {[dict exists $item name] && [dict get $item name] eq $name} {
            set status [report_get $item status "$where, item $name"]
            set text [report_get $item text "$where, item $name"]
            switch -- $status {
                pass { return [list met $text] }
                fail { return [list missed $text] }
                default { fail "$where: item $name has the status '$status'" }
            }
        }
    }
    fail "$where: no item for the row $name"
}

proc typical {values} {
    global corner_names
    set typical {}
    set samples {}
    set cornerless {}
    foreach value $values {
        set where [dict get $value where]
        set corner [lindex $where 0]
        if {[regexp { sample [0-9]+$} $where]} {
            lappend samples [dict get $value value]
        } elseif {$corner eq "tt"} {
            lappend typical [dict get $value value]
        } elseif {$corner ni $corner_names} {
            lappend cornerless [dict get $value value]
        }
    }
    if {[llength $samples] > 0} {
        return "[figure [tcl::mathfunc::min {*}$samples]] to [figure [tcl::mathfunc::max {*}$samples]] ([llength $samples] samples)"
    }
    if {[llength $typical] == 0} {
        set typical $cornerless
    }
    if {[llength $typical] == 0} {
        return "not at tt"
    }
    set low [figure [tcl::mathfunc::min {*}$typical]]
    set high [figure [tcl::mathfunc::max {*}$typical]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

# Gather one configuration's rows with signoff's verdicts and figures
proc read_run {name} {
    global run_dir corner_names

    set config_path signoff/$name.toml
    set config [read_configuration $config_path]
    set folder [file join $run_dir $name]
    set report_path [file join $folder report.json]
    set report [read_report $report_path]
    set values [read_values [file join $folder spec values.csv]]
    set figures [report_get $report figures $report_path]

    set configuration [dict create name $name report $report benches {} cells {} extracted {} corners {}]
    foreach key {spec corner} {
        if {![dict exists $config $key]} {
            fail "$config_path: no \[\[$key\]\]"
        }
    }
    if {[dict exists $config bench]} {
        foreach bench [dict get $config bench] {
            dict set configuration benches [dict get $bench name] $bench
        }
    }
    if {[dict exists $config library cells]} {
        dict set configuration cells [dict get $config library cells]
    }
    if {[dict exists $config cell]} {
        foreach cell [dict get $config cell] {
            if {[dict exists $cell extracted]} {
                dict lappend configuration extracted [dict get $cell name]
            }
        }
    }
    foreach corner [dict get $config corner] {
        dict lappend configuration corners $corner
        lappend corner_names [dict get $corner name]
    }

    set rows {}
    foreach spec [dict get $config spec] {
        foreach key {name figure about} {
            if {![dict exists $spec $key]} {
                fail "$config_path: a \[\[spec\]\] row has no $key"
            }
        }
        set row_name [dict get $spec name]
        set stretch [expr {[dict exists $spec stretch] && [string is true -strict [dict get $spec stretch]]}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set row_values {}
        foreach value $values {
            if {[dict get $value row] eq $row_name} {
                lappend row_values $value
            }
        }

        lassign [row_verdict $report $row_name $stretch $report_path] status text
        set row [dict create name $row_name about [dict get $spec about] unit $unit \
            figure [dict get $spec figure] values $row_values]
        if {[dict exists $figures spec.$row_name]} {
            lassign [read_result $text "$report_path, row $row_name"] bounds at
            set worst [number "$report_path, figure spec.$row_name" [dict get $figures spec.$row_name]]
            dict set row typical [typical $row_values]
            dict set row worst [figure $worst]
            dict set row at $at
        } elseif {$status eq "not run" || (!$stretch && $status eq "missed")} {
            # A row with no figure gives no limit in its text, so the
            # configuration's bounds are shown
            set status "not run"
            set bounds {}
            foreach side {min max} {
                if {[dict exists $spec $side]} {
                    dict set bounds $side [dict get $spec $side]
                }
            }
            dict set row reason [string trimright $text .]
            dict set row typical ""
            dict set row worst ""
            dict set row at ""
        } else {
            fail "$report_path: row $row_name is $status but has no figure spec.$row_name"
        }
        if {$stretch} {
            set status "stretch, $status"
        }
        dict set row status $status
        dict set row bounds $bounds
        dict set row limit [limit_text $bounds]
        dict set row source [row_source $configuration $spec $row_values]
        lappend rows $row
    }
    dict set configuration rows $rows
    say "$name: [llength $rows] rows, SIGNOFF [report_get $report verdict $report_path]"
    return $configuration
}

set corner_names {}
set runs {}
foreach name $configurations {
    dict set runs $name [read_run $name]
}

proc find_row {configuration name} {
    foreach row [dict get $configuration rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    fail "no row $name in the [dict get $configuration name] configuration"
}

# Bound of a row that a plot draws
proc row_bound {configuration name side} {
    set bounds [dict get [find_row $configuration $name] bounds]
    if {![dict exists $bounds $side]} {
        fail "row $name has no $side limit to draw"
    }
    return [dict get $bounds $side]
}

# Typical value of a row as a number, the largest where several are at tt
proc tt_value {configuration name} {
    set row [find_row $configuration $name]
    set found {}
    foreach value [dict get $row values] {
        set where [dict get $value where]
        if {[lindex $where 0] eq "tt" && ![regexp { sample } $where]} {
            lappend found [dict get $value value]
        }
    }
    if {[llength $found] == 0} {
        return ""
    }
    return [tcl::mathfunc::max {*}$found]
}

file mkdir [file join $out_dir plots]
set stamp "Generated by $script_name from $run_name"

# Write a tEXt chunk after IHDR, so the picture says where it comes from
proc png_stamp {path text} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
        fail "$path: not a PNG"
    }
    set body "tEXt[encoding convertto iso8859-1 Comment\x00$text]"
    set chunk [binary format I [expr {[string length $body] - 4}]]$body[binary format I [zlib crc32 $body]]
    set data "[string range $data 0 32]$chunk[string range $data 33 end]"
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

proc data_block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return "${text}EOD\n"
}

proc gnuplot {name script} {
    global out_dir stamp
    global written
    set path [file join $out_dir plots $name.png.new]
    file delete $path
    set preamble "set terminal pngcairo size 640,400 font 'DejaVu Sans,10' noenhanced\n"
    append preamble "set output '$path'\nset grid lc rgb '#dddddd'\nset key box opaque\n"
    if {[catch {exec gnuplot << "$preamble$script\nunset output\n" 2>@1} message] || $message ne ""} {
        fail "gnuplot failed on $name: $message"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        fail "gnuplot wrote no $path"
    }
    png_stamp $path $stamp
    lappend written $path
    say "plotted $name ([file size $path] bytes)"
    return plots/$name.png
}

set colors {tt #1f4e9c ss_hot #c0392b ss_cold #7d3c98 ff_cold #1e8449}
set vga [dict get $runs vga]
set vga_spec [file join $run_dir vga spec]

# Plot gain and phase against VCTRL at each corner
set script ""
set gain_plot {}
set phase_plot {}
set range_corners 0
foreach corner_entry [dict get $vga corners] {
    set corner [dict get $corner_entry name]
    set rows [read_table [file join $vga_spec ctrl $corner ctrl_table.txt] {vctrl_v gain_db phase_deg} -least 2]
    if {$corner eq "tt"} {
        set ctrl_tt $rows
    }

    # Fold the phase into (-360, 0] and remove jumps, as the stage inverts near -180 deg
    set previous ""
    set unwrapped {}
    foreach row $rows {
        set phase [lindex $row 2]
        while {$phase > 0} { set phase [expr {$phase - 360}] }
        while {$phase <= -360} { set phase [expr {$phase + 360}] }
        if {$previous ne ""} {
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}] }
        }
        set previous $phase
        lappend unwrapped [list [lindex $row 0] [lindex $row 1] $phase]
    }
    append script [data_block $corner $unwrapped]
    # Draw the corners kept from the range sweep thin and grey, under one title
    if {[dict exists $colors $corner]} {
        set style "pt 7 ps 0.4 lw 2 lc rgb '[dict get $colors $corner]'"
        set title "title '$corner'"
    } else {
        set style "pt 7 ps 0.2 lw 1 lc rgb '#9a9a9a'"
        set title [expr {[incr range_corners] == 1 ? "title 'range corners'" : "notitle"}]
    }
    lappend gain_plot "\$$corner using 1:2 with linespoints $style $title"
    lappend phase_plot "\$$corner using 1:3 with linespoints $style notitle"
}
append script "set multiplot layout 2,1\nset lmargin 10\nset tmargin 1\nset key bottom right\nset xrange \[0.3:0.9\]\n"
append script "set ylabel 'Gain at 2 GHz (dB)'\nset format x ''\n"
append script "plot [join $gain_plot ,]\n"
append script "unset key\nset xlabel 'VCTRL (V)'\nset format x '%.1f'\nset ylabel 'S21 phase at 2 GHz (deg)'\nset ytics 20\n"
append script "plot [join $phase_plot ,]\nunset multiplot\n"
set plot_ctrl [gnuplot gain_vs_vctrl $script]

# Plot S21, S11 and S22 from 0.5 to 4 GHz at both gain ends
set sparam_header {freq_hz s21_db s21_deg s11_db s22_db}
set script ""
set curves {}
set s11_limit [row_bound $vga s11 max]
set s22_limit [row_bound $vga s22 max]
foreach vctrl {0.9 0.3} dash {1 2} {
    set rows [read_table [file join $vga_spec sparam tt_vctrl_$vctrl sparam_wide.txt] $sparam_header -least 2]
    set block [string map {. _} v$vctrl]
    append script [data_block $block $rows]
    lappend curves "\$$block using (\$1/1e9):2 with lines lw 2 dt $dash lc rgb '#1f4e9c' title 'S21, $vctrl V'"
    lappend curves "\$$block using (\$1/1e9):4 with lines lw 2 dt $dash lc rgb '#c0392b' title 'S11, $vctrl V'"
    lappend curves "\$$block using (\$1/1e9):5 with lines lw 2 dt $dash lc rgb '#1e8449' title 'S22, $vctrl V'"
}
append script "set object 1 rect from 1,graph 0 to 2.5,graph 1 behind fc rgb '#f0f0f0' fs solid noborder\n"
append script "set arrow from 1,$s11_limit to 2.5,$s11_limit nohead dt 3 lw 1.5 lc rgb '#555555'\n"
append script "set label 'S11, S22 limit' at 2.55,$s11_limit left offset 0,0.6 tc rgb '#555555'\n"
append script "set xlabel 'Frequency (GHz)'\nset ylabel 'Magnitude (dB)'\nset xrange \[0.5:4\]\nset key outside right top\n"
append script "plot [join $curves ,]\n"
if {$s11_limit != $s22_limit} {
    fail "the plot draws one port-match limit, but s11 and s22 have $s11_limit and $s22_limit"
}
set plot_sparam [gnuplot sparam $script]

# Plot NF against frequency at maximum gain
set nf_rows [read_table [file join $vga_spec noise tt_vctrl_0.9 nf_wide.txt] {freq_hz nf_db} -least 2]
set nf_limit [row_bound $vga nf max]
set script [data_block nf $nf_rows]
append script "set object 1 rect from 1,graph 0 to 2.5,graph 1 behind fc rgb '#f0f0f0' fs solid noborder\n"
append script "set label 'limit at 2 GHz' at 2,$nf_limit point pt 9 ps 1.5 lc rgb '#555555' offset 1,0\n"
append script "set xlabel 'Frequency (GHz)'\nset ylabel 'Noise figure (dB)'\nset xrange \[0.5:4\]\nset key top left\n"
append script "plot \$nf using (\$1/1e9):2 with lines lw 2 lc rgb '#1f4e9c' title 'NF, VCTRL 0.9 V, tt'\n"
set plot_nf [gnuplot noise_figure $script]

# Plot output against input power at 2 GHz, transistors and model as found
set compress_dir [file join $vga_spec model tt]
set script ""
set curves {}
set compress_sources {}
foreach kind {transistor model} color {#c0392b #1f4e9c} style {{linespoints pt 7 ps 0.6} lines} {
    set path [file join $compress_dir compress_$kind.txt]
    if {[file exists $path]} {
        set rows [read_table $path {pin_dbm pout_dbm} -least 2]
        append script [data_block $kind $rows]
        lappend curves "\$$kind using 1:2 with $style lw 2 lc rgb '$color' title '[dict get {transistor {transistors, transient} model {model, power sweep}} $kind]'"
        lappend compress_sources $kind
    }
}
if {[llength $curves] == 0} {
    fail "no compression table: neither compress_transistor.txt nor compress_model.txt in $compress_dir"
}
set op1db_target [row_bound $vga op1db min]
append script "set arrow from graph 0,first $op1db_target to graph 1,first $op1db_target nohead dt 3 lw 1.5 lc rgb '#555555'\n"
append script "set label 'output P1dB target (stretch)' at graph 0.02,first $op1db_target offset 0,0.6 tc rgb '#555555'\n"
append script "set xlabel 'Input power (dBm)'\nset ylabel 'Output power (dBm)'\nset key bottom right\n"
append script "plot [join $curves ,]\n"
set plot_compress [gnuplot compression $script]

# Check the layout picture that make layout-png writes
set layout_png [file join $root doc ota_core_layout.png]
if {![file isfile $layout_png]} {
    fail "missing $layout_png; run make layout-png"
}
set handle [open $layout_png rb]
set signature [read $handle 8]
close $handle
if {$signature ne "\x89PNG\r\n\x1a\n"} {
    fail "$layout_png: not a PNG"
}

# Path of the layout picture as seen from the datasheet
proc relative {from to} {
    set from [file split $from]
    set to [file split $to]
    set common 0
    while {$common < [llength $from] && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [join [concat $parts [lrange $to $common end]] /]
}
set layout_link [relative $out_dir $layout_png]

# Check the pins against the top-level netlist
set pins {RFIN RFOUT VCTRL IBIAS VDD VSS}
set netlist [read_file [file join $root cells vga.spice]]
if {![regexp -line {^\.subckt vga (.*)$} $netlist -> ports]} {
    fail "cells/vga.spice: no .subckt vga"
}
if {[regexp -all -inline {\S+} $ports] ne $pins} {
    fail "cells/vga.spice: the ports of vga are '$ports', the datasheet lists '$pins'"
}

set ota_core [dict get $runs ota_core]
set lines {}
proc line {{text ""}} {
    global lines
    lappend lines $text
}

proc cell {text} {
    string map {| \\|} $text
}

proc figure_table {rows} {
    line "| Row | Limit | Typical (tt) | Worst | Where | Unit | Status | Source |"
    line "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set at [dict get $row at]
        line "| [cell [dict get $row about]] (`[dict get $row name]`) | [dict get $row limit] |\
            [dict get $row typical] | [dict get $row worst] | [cell $at] | [dict get $row unit] |\
            [dict get $row status] | [dict get $row source], `[dict get $row run]` |"
    }
}

# Sort the rows of both configurations into the three tables
set product_rows {}
set method_rows {}
set core_rows {}
foreach name $configurations {
    foreach row [dict get $runs $name rows] {
        dict set row run $name
        if {$name eq "ota_core"} {
            lappend core_rows $row
        } elseif {[dict get $row source] eq "method"} {
            lappend method_rows $row
        } else {
            lappend product_rows $row
        }
    }
}

proc verdict {configuration} {
    set verdict [report_get [dict get $configuration report] verdict "[dict get $configuration name]/report.json"]
    return "SIGNOFF $verdict"
}

line "<!-- Generated by $script_name (make datasheet) from $run_name. Edit the generator, not this file. -->"
line "# VGA datasheet"
line
line "The VGA is a variable-gain amplifier for 1 to 2.5 GHz, delivered as hard IP on IHP SG13G2 with sg13_lv devices.\
    You set its gain with one control voltage over more than 12 dB at 2 GHz, while the 50 ohm input and output stay matched.\
    A common-gate plus common-source balun splits the input into a differential pair, a single fully differential\
    feedforward-regulated cascode OTA in a static R-C feedback loop sets the gain through its transconductance,\
    and a common-drain plus common-source combiner drives the output.\
    The OTA core is a drawn macro, and the balun, combiner, bias and feedback network are schematic cells."
line
line "This datasheet was generated by $script_name from $run_name.\
    Every figure below comes from that run, and each says whether it comes from the model, the schematic or the extracted layout."
line
line "## Pins"
line
line "| Pin | Direction | Range | Meaning |"
line "|---|---|---|---|"
line "| RFIN | input | 1 to 2.5 GHz, 50 ohm | RF input. An on-chip DC block is in series, so you connect a 50 ohm source directly. |"
line "| RFOUT | output | 1 to 2.5 GHz, 50 ohm | RF output, DC blocked on chip, for a 50 ohm load. |"
line "| VCTRL | input | 0.3 to 0.9 V | Gain control: 0.3 V sets the minimum and 0.9 V the maximum gain. VCTRL drives a high-impedance resistive divider to an internal reference. At fast process the steering pair is not fully steered at 0.3 V, so the gain keeps falling below 0.3 V, and at slow process and 85 C it still rises a little above 0.9 V. |"
line "| IBIAS | input | 50 uA | Reference current into the pin. It biases the combiner, the OTA's common-mode amplifier and the voltage replicas, and starts the constant-gm cells. |"
line "| VDD | supply | 1.08 to 1.32 V | Positive supply. |"
line "| VSS | supply | 0 V | Ground. |"
line
line "Every testbench drives the RF pins from 50 ohm with 100 fF of estimated pad capacitance at each,\
    feeds IBIAS from an ideal 50 uA source and drives VCTRL through 10 kohm."
line
line "## Operating range"
line
line "The VGA works from a 1.08 to 1.32 V supply over -40 to 85 C. It is signed off at the [llength [dict get $vga corners]] corners below,\
    which combine the process corner of the sg13_lv devices with the supply, the temperature and the corner of the\
    resistors and capacitors. The first four are the specification's, and the others are the worst corners of the\
    whole range for the headroom and gain-step rows, from the corner sweep (doc/corners.md) and from the function\
    testbench at the wcs twins (doc/design_notes.md). The mismatch rows take 20 samples with fixed seeds at tt, and\
    the project's mismatch rows 20 at ss_cold and 100 at ff_v132_t85_bcs."
line
line "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors (PDK corner) |"
line "|---|---|---|---|---|"
foreach corner [dict get $vga corners] {
    set passives typical
    if {[dict exists $corner res]} {
        set passives [lsort -unique [list [dict get $corner res] [dict get $corner cap]]]
        if {[llength $passives] != 1} {
            set passives "[dict get $corner res] (resistors), [dict get $corner cap] (capacitors)"
        }
    }
    line "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | $passives |"
}
line
set core_corners [lmap corner [dict get $ota_core corners] {dict get $corner name}]
line "The ota_core configuration judges the drawn core alone at [join [lrange $core_corners 0 end-1] {, }] and [lindex $core_corners end]."
line
line "## Figures"
line
line "The vga configuration ended [verdict $vga] and the ota_core configuration [verdict $ota_core].\
    A row that is not met stands in signoff/pending with its reason, and a stretch row gates nothing.\
    The typical column is the tt corner (where a row holds at several control voltages, it gives their span),\
    and the worst column is the worst of every corner or mismatch sample, as signoff picked it, at the point that Where names."
line
figure_table $product_rows
line
line "In the Source column, extracted means that the OTA core was simulated from its drawn layout (Magic extraction\
    with wiring capacitance) inside a circuit whose balun, combiner, bias and feedback network stay schematic.\
    signoff's own table calls these rows \"on the schematic\" because not every cell is extracted.\
    Layout means a figure measured on the drawn geometry, and model means the Verilog-A model.\
    The name after the source (`vga` or `ota_core`) is the configuration of $run_name that holds the row."
set missing {}
foreach row [concat $product_rows $core_rows] {
    if {[string match "*not run" [dict get $row status]]} {
        lappend missing $row
    }
}
if {[llength $missing] > 0} {
    line
    line "These rows have no figure in this run:"
    line
    foreach row $missing {
        line "- `[dict get $row name]` ([dict get $row source]): [dict get $row reason]."
    }
}
line
line "### Checks of the measurement methods"
line
line "These rows hold no circuit. They feed the project's envelope, common-mode and noise-figure measurements\
    with inputs of known answer, and show that the methods behind the rows above read correctly."
line
figure_table $method_rows
line
line "### OTA core macro"
line
line "The ota_core configuration judges the drawn core on its own: its DRC, LVS and extraction,\
    the transconductance of the core with its network and bias, and the project's measure of two layout rules."
line
line "| Check | Status | Result |"
line "|---|---|---|"
foreach check {drc lvs pex} label {DRC {LVS against the schematic} {Extraction}} {
    set result [report_get [dict get $ota_core report] [list checks $check] ota_core/report.json]
    set texts [lmap item [dict get $result items] {dict get $item text}]
    line "| $label | [dict get $result status] | [cell [join $texts {; }]] |"
}
line
figure_table $core_rows
line
line "## Plots"
line
line "Each plot comes from the same run. The shaded band is 1 to 2.5 GHz."
line
line "!\[Gain and S21 phase at 2 GHz against VCTRL at each corner\]($plot_ctrl)"
line
line "The gain and S21 phase at 2 GHz over the 25-point control sweep of the ctrl testbench, at each corner."
line
line "!\[S21, S11 and S22 from 0.5 to 4 GHz at VCTRL 0.3 and 0.9 V\]($plot_sparam)"
line
line "S21, S11 and S22 at tt from the S-parameter testbench's 0.5 to 4 GHz sweep, at both gain ends."
line
line "!\[Noise figure against frequency at maximum gain\]($plot_nf)"
line
line "The noise figure at tt and VCTRL 0.9 V from the noise testbench's 0.5 to 4 GHz sweep."
line
line "!\[Output against input power at 2 GHz, maximum gain\]($plot_compress)"
line
if {[llength $compress_sources] == 2} {
    line "Output against input power at 2 GHz, tt and VCTRL 0.9 V: a transistor transient and the model's power sweep."
} elseif {$compress_sources eq "transistor"} {
    line "Output against input power at 2 GHz, tt and VCTRL 0.9 V, from a transistor transient. The run holds no model curve."
} else {
    line "Output against input power at 2 GHz, tt and VCTRL 0.9 V, from the model's power sweep. The run holds no transistor curve."
}
line
line "!\[OTA core layout\]($layout_link)"
line
line "The OTA core as drawn by layout/ota_core.tcl (`make layout-png`)."
line

# Compare with the paper's Table 1
proc tt_text {configuration name unit} {
    set value [tt_value $configuration $name]
    if {$value eq ""} {
        return "not run"
    }
    return "[figure $value] $unit"
}

set nf_band {}
foreach row $nf_rows {
    if {[lindex $row 0] >= 1e9 && [lindex $row 0] <= 2.5e9} {
        lappend nf_band [lindex $row 1]
    }
}
if {[llength $nf_band] == 0} {
    fail "nf_wide.txt: no point from 1 to 2.5 GHz"
}
set ctrl_low [lindex $ctrl_tt 0]
if {[lindex $ctrl_low 0] != 0.3} {
    fail "ctrl_table.txt at tt starts at VCTRL [lindex $ctrl_low 0], expected 0.3 V"
}
set area [tt_value $ota_core core_area]
if {$area eq ""} {
    set area [dict get [lindex [dict get [find_row $ota_core core_area] values] 0] value]
}

line "## Against the published design"
line
line "The topology follows You Zheng and Carlos E. Saavedra, \"A Variable Gain Amplifier Using a Very-High Speed OTA\",\
    Microwave and Optical Technology Letters 52 (2010). The paper's figures below are from its Table 1 and Section 3.\
    This IP's figures are typical (tt) values from $run_name."
line
line "| Figure | Paper | This IP |"
line "|---|---|---|"
line "| Technology and supply | 0.18 um CMOS, 2.1 V | IHP SG13G2 (sg13_lv), 1.2 V |"
line "| Frequency span | 1 to 3 GHz | 1 to 2.5 GHz |"
line "| Maximum gain at 2 GHz | 15 dB | [tt_text $vga gain_max dB] |"
line "| Minimum gain at 2 GHz | 0 dB | [figure [lindex $ctrl_low 1]] dB |"
line "| Gain range at 2 GHz | 15 dB | [tt_text $vga gain_range dB] |"
line "| Control voltage, minimum to maximum gain | 0.475 to 0.59 V | 0.3 to 0.9 V |"
line "| Noise figure at maximum gain | 6.6 to 7.8 dB (1 to 3 GHz) | [figure [tcl::mathfunc::min {*}$nf_band]] to [figure [tcl::mathfunc::max {*}$nf_band]] dB (1 to 2.5 GHz), [tt_text $vga nf dB] at 2 GHz |"
line "| Noise figure at minimum gain | 12 to 15.5 dB | not simulated |"
line "| S11 and S22 | below -10 dB and below -20 dB | [tt_text $vga s11 dB] and [tt_text $vga s22 dB] at worst (1 to 2.5 GHz, both gain ends) |"
line "| Output 1 dB compression at 2 GHz, maximum gain | +2.3 dBm (input -12.7 dBm) | [tt_text $vga op1db dBm] (model) |"
line "| DC power | 8.4 mW (minimum gain) to 12.6 mW (maximum gain) | [tt_text $vga power mW] at maximum gain |"
line "| Area | 0.25 mm2 with bonding pads | [figure [expr {$area / 1e6}]] mm2, OTA core alone |"
line
line "The two are not comparable figure for figure. The paper measured a fabricated chip on wafer with probes,\
    in another process and at a 2.1 V supply, while every figure here is an ngspice simulation of IHP SG13G2 devices\
    at 1.2 V with an estimated pad capacitance and no bond wires.\
    The paper's area holds every block and its pads, and this IP's holds the OTA core alone, because only the core is drawn.\
    The paper's DC power spans its gain states at 2.1 V, and the power row here is taken at maximum gain only.\
    Both designs share the stage gain of 1 - 2 Gm Zf (the paper's Section 2, Eq. 5), and this IP keeps 2 Gm Zf above 1\
    over the whole control range, so its gain rises with VCTRL and its phase never flips."

# Replace the old files only once everything has been read and drawn
set path [file join $out_dir datasheet.md]
set handle [open $path.new w]
puts $handle [join $lines \n]
close $handle
lappend written $path.new
foreach file $written {
    file rename -force $file [file rootname $file]
    say "wrote [file rootname $file]"
}
