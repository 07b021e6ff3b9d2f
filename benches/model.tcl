#!/usr/bin/env tclsh
# VGA model bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set; run this bench through signoff"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
cd $dir

source [file join $root tools model_fit.tcl]

# Control points: the law's nodes and the five checked voltages
set law_controls {0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90}
set checked_controls {0.30 0.45 0.60 0.75 0.90}
set frequency 2e9
set compression_powers {-40 -34 -30 -27 -24 -21 -18 -15}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# Run one deck; any ngspice error, or a value the deck must print and did not, fails the bench
proc simulate {name text} {
    set deck [open $name.sp w]
    puts $deck $text
    close $deck
    puts "model: running $name"
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set handle [open $name.log r]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such vector|cannot open|unable to open} $line]} {
            fail "$name: ngspice: [string trim $line] (see $name.log)"
        }
    }
    if {$status} {
        fail "$name: ngspice exited with an error: $message (see $name.log)"
    }
    return $log
}

# Read a table that a deck wrote, checking its header
proc read_rows {path header count} {
    if {![file exists $path]} {
        fail "no table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne "# $header"} {
        fail "$path: expected the header '# $header'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path: garbled line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                fail "$path: not a number in '$line'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] != $count} {
        fail "$path: [llength $rows] rows, expected $count"
    }
    return $rows
}

# Write a deck from its template in benches/model and run it
proc run_template {name substitutions} {
    global root
    set handle [open [file join $root benches model $name.sp] r]
    set text [read $handle]
    close $handle
    set text [string map [list {$ROOT} $root {*}$substitutions] $text]
    return [simulate $name $text]
}

# Read one printed value from a log
proc printed {log name} {
    if {![regexp -line "^\\s*(?:\\w+\\.)?$name\\s*=\\s*(\\S+)" $log -> value]
            || ![string is double -strict $value]} {
        fail "no value '$name' was printed"
    }
    return $value
}

# Output 1 dB compression point of a power sweep, by the compression measurement
proc p1db {path} {
    global root
    if {[catch {exec tclsh [file join $root tools p1db.tcl] $path 2>@1} output]} {
        fail "p1db on $path: $output"
    }
    if {![regexp -line {^op1db_dbm = (\S+)$} $output -> value]} {
        fail "p1db printed no op1db_dbm for $path"
    }
    return $value
}
# Transistor runs at this corner
run_template law [list @CONTROLS@ $law_controls]
set law [read_rows law_table.txt {vctrl_v k_mag k_deg} [llength $law_controls]]
run_template gain [list @CONTROLS@ $law_controls]
set gains [read_rows gain_table.txt {vctrl_v gain_db phase_deg} [llength $law_controls]]
set ports [read_rows port_table.txt {vctrl_v g_in_s c_in_f g_out_s c_out_f s11_db s22_db} [llength $law_controls]]
set log [run_template noise {}]
set inoise [printed $log inoise_v]
run_template compress [list @POWERS@ $compression_powers]
set compression [read_rows compress_transistor.txt {pin_dbm pout_dbm} [llength $compression_powers]]

set op1db_transistor [p1db compress_transistor.txt]

# Fit the model at this corner
set first [model_fit::row_at $law 0.30]
set last [model_fit::row_at $law 0.90]
set port_row [model_fit::row_at $ports 0.90]
lassign $port_row - g_in c_in g_out c_out s11_transistor s22_transistor
set input_divider [model_fit::input_divider $frequency $g_in $c_in]
set output_divider [model_fit::output_divider $frequency $g_out $c_out]
set dividers_db [expr {20 * log10(2 * $input_divider * $output_divider)}]
set pins [read_rows pin_table.txt {vctrl_v i_vdd_a v_ibias_v i_vctrl_a} [llength $law_controls]]
set pins_low [model_fit::row_at $pins 0.30]
set pins_high [model_fit::row_at $pins 0.90]

# Control pin: a resistance to a reference, from the two ends through 10 kohm
set pin_low [expr {0.3 - 10e3 * [lindex $pins_low 3]}]
set pin_high [expr {0.9 - 10e3 * [lindex $pins_high 3]}]
set r_ctrl [expr {($pin_high - $pin_low) / ([lindex $pins_high 3] - [lindex $pins_low 3])}]
set v_ctrl_ref [expr {$pin_high - $r_ctrl * [lindex $pins_high 3]}]

set parameters [dict create \
    pass_low_db [expr {[lindex [model_fit::row_at $gains 0.30] 1] - $dividers_db
        - [model_fit::stage_db [lindex $first 1] [lindex $first 2]]}] \
    pass_high_db [expr {[lindex [model_fit::row_at $gains 0.90] 1] - $dividers_db
        - [model_fit::stage_db [lindex $last 1] [lindex $last 2]]}] \
    f_fit $frequency \
    g_in $g_in c_in $c_in g_out $g_out c_out $c_out \
    vn_in [expr {$inoise * $input_divider}] \
    v_limit [model_fit::limit_for $op1db_transistor $frequency $g_out $c_out] \
    i_dd_low [expr {[lindex $pins_low 1] - 50e-6}] \
    i_dd_high [expr {[lindex $pins_high 1] - 50e-6}] \
    r_ctrl $r_ctrl v_ctrl_ref $v_ctrl_ref \
    v_ibias [lindex $pins_high 2]]
set index 0
foreach row $law {
    dict set parameters k_$index [lindex $row 1]
    dict set parameters lag_$index [expr {-[lindex $row 2]}]
    incr index
}

# Write the parameter file
set handle [open vga_params.spice w]
puts $handle "* VGA model parameters at corner $env(SIGNOFF_CORNER), written by benches/model.tcl"
puts $handle ".model vga_fitted vga"
dict for {name value} $parameters {
    puts $handle [format "+ %s=%.8g" $name $value]
}
close $handle

# Compile the model afresh
puts "model: compiling model/vga.va"
if {[catch {exec openvaf [file join $root model vga.va] -o vga.osdi 2>@1} output]} {
    fail "openvaf: $output"
}

# Run the model in the transistors' testbench
set ctrl_controls {}
for {set i 0} {$i <= 24} {incr i} {
    lappend ctrl_controls [format %.3f [expr {0.3 + 0.025 * $i}]]
}
set log [run_template model [list @CONTROLS@ $ctrl_controls @POWERS@ $compression_powers \
    @TEMP@ $temp @VDD@ $vdd]]
set model_rows [read_rows model_ctrl_table.txt {vctrl_v gain_db phase_deg} [llength $ctrl_controls]]

# Gain against the transistors at the five control voltages
set gain_error 0.0
foreach control $checked_controls {
    set transistor [lindex [model_fit::row_at $gains $control] 1]
    set model [lindex [model_fit::row_at $model_rows $control] 1]
    set error [expr {$model - $transistor}]
    puts [format "model: %.2f V  transistors %.3f dB  model %.3f dB  error %+.3f dB" $control $transistor $model $error]
    if {abs($error) > abs($gain_error)} {
        set gain_error $error
    }
}

# Straight-line deviation of the model's law, by the control-to-gain measurement
if {[catch {exec tclsh [file join $root tools ctrl_gain.tcl] model_ctrl_table.txt 2>@1} output]} {
    fail "ctrl_gain on the model: $output"
}
if {![regexp -line {^lin_dev_db = (\S+)$} $output -> lin_dev]} {
    fail "ctrl_gain printed no lin_dev_db"
}

# Ports and noise against the transistors
set k_boltzmann 1.380649e-23
set nf_transistor [expr {10 * log10(1 + $inoise ** 2 / (4 * $k_boltzmann * 290 * 50))}]
set nf_model [expr {10 * log10(1 + [printed $log inoise_v] ** 2 / (4 * $k_boltzmann * 290 * 50))}]
set op1db_model [p1db compress_model.txt]

puts [format "gain_error_db = %.4f" [expr {abs($gain_error)}]]
puts [format "op1db_dbm = %.3f" $op1db_model]
puts [format "lin_dev_db = %.3f" $lin_dev]
puts [format "op1db_transistor_dbm = %.3f" $op1db_transistor]
puts [format "nf_model_db = %.3f" $nf_model]
puts [format "nf_transistor_db = %.3f" $nf_transistor]
puts [format "s11_model_db = %.3f" [printed $log s11_db]]
puts [format "s11_transistor_db = %.3f" $s11_transistor]
puts [format "s22_model_db = %.3f" [printed $log s22_db]]
puts [format "s22_transistor_db = %.3f" $s22_transistor]
