# Cascode test unit

# One unit of the core's cascodes M3 and M4 (4 um fingers, L = 0.13 um), drawn
# with five fingers instead of four, in its guard ring, with the core's straps
# and drops. Each drop ends on a Metal5 track of its own net above the unit,
# and the tracks carry the ports. Magic runs in batch from the project root and
# writes build/layout/unit_cascode.gds.

drc off
snap internal
set out_dir build/layout
file mkdir $out_dir
load unit_cascode -silent

# Geometry and device units
source layout/units.tcl
set drops {}
set unit_count 0

# Device: even strips are the source, odd strips the drain
puts "unit_cascode: drawing M3 n 4 0.13 5"
set y 0.0
lassign [mos_unit unit {M3 n 4 0.13 5 G S D} 0.0 $y 0] right top

# Ring tie just outside the right ring edge, to the bulk
rect metal1 [expr {$right - 0.08}] [expr {$y + 1.05}] [expr {$right + 0.75}] [expr {$y + 1.45}]
set tie_x [expr {$right + 0.55}]
set drop_y [stack $tie_x [expr {$y + 1.25}] 1 4]
drop unit B $tie_x [expr {$drop_y - 0.15}]

# Tracks, bottom up, 0.4 um apart, as wide as the unit with its tie. As in
# the core's cascode rows, 1 um of space is left between the source and
# drain tracks.
set track_y [expr {$top + 0.8}]
set tracks {}
foreach {net width} {B 0.6 G 0.4 S 1.2 - 1.0 D 1.2} {
    if {$net eq "-"} {
        set track_y [expr {$track_y + $width}]
        continue
    }
    dict set tracks $net [expr {$track_y + $width / 2.0}] $width
    set track_y [expr {$track_y + $width + 0.4}]
}
dict for {net track} $tracks {
    lassign $track yc width
    rect metal5 -0.2 [expr {$yc - $width / 2.0}] [expr {$right + 0.75}] [expr {$yc + $width / 2.0}]
}

# Drops, Metal4, each ending on its track with a Via4
foreach item $drops {
    lassign $item row net x y_low drop_width
    lassign [dict get $tracks $net] yc width
    rect metal4 [expr {$x - $drop_width / 2.0}] $y_low [expr {$x + $drop_width / 2.0}] [expr {$yc + 0.15}]
    cut via4 $x $yc
}

# Ports, labelled on their tracks at the middle of the unit
set index 0
foreach port {D G S B} {
    lassign [dict get $tracks $port] yc width
    set xc [grid [expr {$right / 2.0}]]
    box ${xc}um [grid $yc]um ${xc}um [grid $yc]um
    label $port c metal5
    port $port make [incr index]
}
puts "unit_cascode: [llength $drops] drops on [dict size $tracks] tracks"

# Write the layout
select top cell
if {[info exists env(LAYOUT_DRC)]} {
    drc on
    drc check
    drc catchup
    puts "magic drc count: [drc list count total]"
}
gds write $out_dir/unit_cascode.gds
quit -noprompt
