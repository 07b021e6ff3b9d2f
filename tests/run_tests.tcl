#!/usr/bin/env tclsh
# Tests of the control-to-gain tool

source [file join [file dirname [file normalize [info script]]] harness.tcl]

start_suite run_tests.tcl ctrl_gain tools/ctrl_gain.tcl
set cases [file join $root tests cases]
set figure_names {range_db min_step_db phase_span_deg slope_db_per_v lin_dev_db}

# Compare every figure with its known answer
proc expect_figures {name table expected} {
    global cases figure_names
    set figures [tool_figures $name [list [file join $cases $table]] $figure_names]
    if {$figures eq ""} {
        return
    }

    # Allow for the six significant digits printed
    foreach {key value} $expected {
        set got [dict get $figures $key]
        if {abs($got - $value) > 1e-5 * abs($value) + 1e-9} {
            report $name 0 "$key = $got, expected $value"
            return
        }
    }
    report $name 1 ""
}

puts "ctrl_gain known answers"
expect_figures linear linear.txt {range_db 12 min_step_db 3 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 0}
expect_figures reversed_sweep reversed.txt {range_db 12 min_step_db 3 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 0}
expect_figures exponent_form exponent.txt {range_db 12 min_step_db 3 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 0}
expect_figures small_step_first small_step_first.txt {range_db 10 min_step_db 0.5 phase_span_deg 4 slope_db_per_v 17 lin_dev_db 1.2}
expect_figures small_step_last small_step_last.txt {range_db 10 min_step_db 0.5 phase_span_deg 4 slope_db_per_v 17 lin_dev_db 1.2}
expect_figures gain_dip dip.txt {range_db 12 min_step_db -1 phase_span_deg 0 slope_db_per_v 18.666667 lin_dev_db 2.8}
expect_figures tiny_dip tiny_dip.txt {range_db 8 min_step_db -3e-5 phase_span_deg 0 slope_db_per_v 11.999985 lin_dev_db 1.200021}
expect_figures peak_before_end peak_before_end.txt {range_db 10 min_step_db -2 phase_span_deg 7 slope_db_per_v 18.5 lin_dev_db 3.4}
expect_figures phase_wrap_up phase_wrap.txt {range_db 9 min_step_db 3 phase_span_deg 10 slope_db_per_v 20 lin_dev_db 0}
expect_figures phase_wrap_down phase_wrap_down.txt {range_db 12 min_step_db 3 phase_span_deg 17 slope_db_per_v 20 lin_dev_db 0}
expect_figures phase_mid_extremes phase_mid_extremes.txt {range_db 12 min_step_db 3 phase_span_deg 50 slope_db_per_v 20 lin_dev_db 0}
expect_figures curved_law curved.txt {range_db 12 min_step_db 3 phase_span_deg 0 slope_db_per_v 20 lin_dev_db 2}
expect_figures deviation_first deviation_first.txt {range_db 10 min_step_db -1 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 3}
expect_figures deviation_last deviation_last.txt {range_db 14 min_step_db -2 phase_span_deg 4 slope_db_per_v 20 lin_dev_db 3}
expect_figures bench_tt bench_tt.txt {range_db 16.11302 min_step_db 0.0282 phase_span_deg 67.773 slope_db_per_v 30.644704 lin_dev_db 3.5190785}

puts "ctrl_gain bad inputs"
expect_error usage {} {usage: ctrl_gain\.tcl TABLE}
expect_error missing_file [list [file join $cases no_such_table.txt]] {no such file: .*/no_such_table\.txt}
expect_table_error empty_file empty.txt {.*/empty\.txt: no header '# vctrl_v gain_db phase_deg'}
expect_table_error no_header no_header.txt {.*/no_header\.txt:1: expected the header '# vctrl_v gain_db phase_deg', got '0\.30 1\.0 0'}
expect_table_error phase_in_radians phase_rad.txt {.*/phase_rad\.txt:1: expected the header '# vctrl_v gain_db phase_deg', got '# vctrl_v gain_db phase_rad'}
expect_table_error header_order header_order.txt {.*/header_order\.txt:1: expected the header '# vctrl_v gain_db phase_deg', got '# vctrl_v phase_deg gain_db'}
expect_table_error header_only header_only.txt {.*/header_only\.txt: 0 rows, at least 3 are needed}
expect_table_error short_table short.txt {.*/short\.txt: 2 rows, at least 3 are needed}
expect_table_error non_numeric garbled.txt {.*/garbled\.txt:3: not a decimal number: 'abc'}
expect_table_error nan_field nan.txt {.*/nan\.txt:3: not a finite number: 'nan'}
expect_table_error inf_field inf.txt {.*/inf\.txt:3: not a finite number: 'inf'}
expect_table_error overflow_field overflow.txt {.*/overflow\.txt:3: not a finite number: '1e999'}
expect_table_error negative_overflow_field negative_overflow.txt \
    {.*/negative_overflow\.txt:3: not a finite number: '-1e999'}
expect_table_error hex_control hex_control.txt {.*/hex_control\.txt:4: not a decimal number: '0x1'}
expect_table_error octal_control octal_control.txt {.*/octal_control\.txt:4: not a decimal number: '010'}
expect_table_error octal_prefix_control octal_prefix_control.txt {.*/octal_prefix_control\.txt:4: not a decimal number: '0o1'}
expect_table_error binary_control binary_control.txt {.*/binary_control\.txt:4: not a decimal number: '0b1'}
expect_table_error missing_field missing_field.txt {.*/missing_field\.txt:3: expected 3 fields \(vctrl_v gain_db phase_deg\), got 2}
expect_table_error extra_field extra_field.txt {.*/extra_field\.txt:3: expected 3 fields \(vctrl_v gain_db phase_deg\), got 4}
expect_table_error repeated_control repeated_control.txt {control voltage 0\.6 appears twice}

finish_suite
