# Schematic writing helpers

# Write beside the writers, or into the folder given on the command line
set schematic_dir [file dirname [info script]]
if {$argc > 0} {
    set schematic_dir [lindex $argv 0]
}

proc emit {line} { puts $::schematic_out $line }

# Start one schematic with its header and ports in subcircuit order
proc begin {name writer ports} {
    set ::schematic_name $name
    set ::schematic_out [open [file join $::schematic_dir $name.sch] w]
    set ::labels 0
    set ::devices 0
    emit "v {xschem version=3.4.7 file_version=1.2}"
    foreach kind {G K V S E} { emit "$kind {}" }
    emit "T {Written by $writer. Edit the script and run it again, not this file.} -400 -1300 0 0 0.3 0.3 {}"
    set y -1200
    foreach net $ports {
        emit "C {devices/iopin.sym} -400 $y 0 0 {name=p_[string tolower $net] lab=$net}"
        incr y 40
    }
}

proc finish {} {
    close $::schematic_out
    puts "$::schematic_name.sch written with $::devices devices and $::labels labels"
}

# Place one net label on a pin point
proc label {x y net {rot 0}} {
    incr ::labels
    emit "C {devices/lab_pin.sym} $x $y $rot 0 {name=l$::labels sig_type=std_logic lab=$net}"
}

proc note {x y text} {
    if {$text eq ""} return
    emit "T {$text} $x $y 0 0 0.2 0.2 {}"
}

# MOS device with labels on its four pins; the NMOS drain is on top
proc mos {type name x y w l ng top g bottom b why} {
    incr ::devices
    emit "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_$type spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $top
    label [expr {$x - 20}] $y $g 2
    label [expr {$x + 20}] [expr {$y + 30}] $bottom
    label [expr {$x + 20}] $y $b
    note [expr {$x + 50}] [expr {$y - 60}] $why
}

proc nmos {name x y w l ng d g s b why} { mos nmos $name $x $y $w $l $ng $d $g $s $b $why }
proc pmos {name x y w l ng s g d b why} { mos pmos $name $x $y $w $l $ng $s $g $d $b $why }

# Two-terminal part with labels on its ends
proc two_terminal {symbol attributes x y top bottom why} {
    incr ::devices
    emit "C {sg13g2_pr/$symbol.sym} $x $y 0 0 {$attributes}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
    note [expr {$x + 20}] [expr {$y - 10}] $why
}

proc resistor {model name x y w l p m why} {
    two_terminal $model "name=$name w=$w l=$l model=$model spiceprefix=X b=0 m=1 body=VSS" $x $y $p $m $why
}

proc mim {name x y side c0 c1 why} {
    two_terminal cap_cmim "name=$name model=cap_cmim w=$side l=$side m=1 spiceprefix=X" $x $y $c0 $c1 $why
}

# Estimated wire load to VSS
proc wire_load {name x y value net why} {
    two_terminal cap_cpara "name=$name model=cparasitic C=$value spiceprefix=X" $x $y $net VSS $why
}
