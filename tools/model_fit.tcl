# VGA model parameter fit

namespace eval model_fit {
    variable pi 3.14159265358979
    variable pad 100e-15
    variable port 50.0
}

# Magnitude of a complex number given as {real imaginary}
proc model_fit::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

# |1 - k| for k of magnitude k_mag lagging by lag_deg
proc model_fit::stage_db {k_mag lag_deg} {
    variable pi
    set lag [expr {$lag_deg * $pi / 180}]
    set re [expr {1 - $k_mag * cos($lag)}]
    set im [expr {$k_mag * sin($lag)}]
    return [expr {20 * log10(hypot($re, $im))}]
}

# Voltage divider from the source EMF to RFIN: 50 ohm into pad and model input
proc model_fit::input_divider {frequency g_in c_in} {
    variable pi
    variable pad
    variable port
    set omega [expr {2 * $pi * $frequency}]
    set re [expr {1 + $port * $g_in}]
    set im [expr {$port * $omega * ($c_in + $pad)}]
    return [expr {1 / hypot($re, $im)}]
}

# Voltage divider from the model's output source to RFOUT: output
# admittance against the 50 ohm load and its pad
proc model_fit::output_divider {frequency g_out c_out} {
    variable pi
    variable pad
    variable port
    set omega [expr {2 * $pi * $frequency}]
    set re [expr {$g_out + 1 / $port}]
    set im [expr {$omega * ($c_out + $pad)}]
    return [expr {$g_out / hypot($re, $im)}]
}

# Fundamental of tanh(a sin x) over a period, by the midpoint rule
proc model_fit::tanh_fundamental {amplitude} {
    variable pi
    set steps 2000
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set x [expr {($i + 0.5) * $pi / $steps}]
        set sum [expr {$sum + tanh($amplitude * sin($x)) * sin($x)}]
    }
    return [expr {2.0 / $steps * $sum}]
}

# Drive of a tanh limiter, in units of its limit, at its 1 dB compression
# point, and the fundamental it then gives; bisection on the gain fall
proc model_fit::tanh_1db {} {
    set target [expr {pow(10, -1 / 20.0)}]
    set low 0.01
    set high 10.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[tanh_fundamental $middle] / $middle > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $middle [tanh_fundamental $middle]]
}

# Limit of the output source that puts the model's output 1 dB point at op1db_dbm
proc model_fit::limit_for {op1db_dbm frequency g_out c_out} {
    variable port
    set power [expr {pow(10, ($op1db_dbm - 30) / 10.0)}]
    set load_amplitude [expr {sqrt(2 * $port * $power)}]
    set source_amplitude [expr {$load_amplitude / [output_divider $frequency $g_out $c_out]}]
    lassign [tanh_1db] drive fundamental
    return [expr {$source_amplitude / $fundamental}]
}

# Row of a table whose first column equals the control voltage
proc model_fit::row_at {rows control} {
    foreach row $rows {
        if {abs([lindex $row 0] - $control) < 1e-6} {
            return $row
        }
    }
    error "no row at $control V"
}
