proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# wires of a given width centred on a line
proc hwire {layer x1 x2 y {width 0.6}} { rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}] }
proc vwire {layer x y1 y2 {width 0.6}} { rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2 }

# via stacks, from the kit's own procedures
proc via {kind x y {size 0.5}} {
    set half [expr {$size / 2}]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${kind}_draw
}

# pin rectangles and outlines of the leaves, in um from their origin, read from their .mag files, where
# every piece of a supply pin is listed
proc read_leaf {cell} {
    global pins outline
    set handle [open $cell.mag]
    set scale 100.0
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> lambda internal]} { set scale [expr {100.0 * $internal / $lambda}] }
        if {[regexp {^string FIXED_BBOX 0 0 (\d+) (\d+)} $line -> width height]} {
            set outline($cell) [list [expr {$width / $scale}] [expr {$height / $scale}]]
        }
        if {[regexp {^flabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> x1 y1 x2 y2 name]} {
            lappend pins($cell,$name) [lmap value [list $x1 $y1 $x2 $y2] { expr {$value / $scale} }]
        }
    }
    close $handle
    if {![info exists outline($cell)]} { error "$cell.mag has no outline" }
}

foreach cell {lintock_ref lintock_ramp lintock_comp lintock_pump} { read_leaf $cell }

load lintock_core

# placement: the pump along the bottom, the reference, ramp and comparator in a row above it
set margin 8.0
set gap 8.0
set channel 26.0
set rail 3.0
set origin(lintock_pump) [list $margin [expr {$rail + 3.0}]]
set row [expr {[lindex $origin(lintock_pump) 1] + [lindex $outline(lintock_pump) 1] + $channel}]
set origin(lintock_ref) [list $margin $row]
set origin(lintock_ramp) [list [expr {$margin + [lindex $outline(lintock_ref) 0] + $gap}] $row]
set origin(lintock_comp) [list [expr {[lindex $origin(lintock_ramp) 0] + [lindex $outline(lintock_ramp) 0] + $gap}] $row]

foreach {cell instance} {lintock_pump xpump lintock_ref xref lintock_ramp xramp lintock_comp xcomp} {
    lassign $origin($cell) x y
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $instance
}

set right [expr {max([lindex $origin(lintock_comp) 0] + [lindex $outline(lintock_comp) 0],
                     [lindex $origin(lintock_pump) 0] + [lindex $outline(lintock_pump) 0]) + $margin}]
set row_top 0.0
foreach cell {lintock_ref lintock_ramp lintock_comp} {
    set row_top [expr {max($row_top, $row + [lindex $outline($cell) 1])}]
}
set top [expr {$row_top + 3.0 + $rail + 3.0}]

# the rectangles of a pin, or the centre of its first, in the core's coordinates
proc pin_rects {cell name} {
    global pins origin
    lassign $origin($cell) x y
    if {![info exists pins($cell,$name)]} { error "$cell has no pin $name on metal2" }
    return [lmap piece $pins($cell,$name) {
        lassign $piece x1 y1 x2 y2
        list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }]
}
proc pin_rect {cell name} { return [lindex [pin_rects $cell $name] 0] }
proc pin_x {cell name} { lassign [pin_rect $cell $name] x1 y1 x2 y2; return [expr {($x1 + $x2) / 2}] }
proc pin_y {cell name} { lassign [pin_rect $cell $name] x1 y1 x2 y2; return [expr {($y1 + $y2) / 2}] }

# supply rails: VSS below the pump and in the channel, VDD in the channel and above the row
set track_vss [expr {$row - 3.0}]
set track_nbias [expr {$row - 6.0}]
set track_pbias [expr {$row - 8.5}]
set track_en [expr {$row - 11.0}]
set track_up [expr {$row - 13.5}]
set track_dn [expr {$row - 16.0}]
set track_vdd [expr {$row - 19.5}]
set track_range [expr {$row - 22.5}]
set rail_bottom [expr {1.0 + $rail / 2}]
set rail_top [expr {$row_top + 3.0 + $rail / 2}]
hwire metal3 1.0 [expr {$right - 1.0}] $rail_bottom $rail
hwire metal3 1.0 [expr {$right - 1.0}] $track_vss 2.0
hwire metal3 1.0 [lindex [pin_rect lintock_pump VDD] 2] $track_vdd 2.0
hwire metal3 1.0 [expr {$right - 1.0}] $rail_top $rail

# VDD joined on the left, VSS on the right, in metal4 over the channel tracks
vwire metal4 3.0 $track_vdd $rail_top 2.0
via 3 3.0 $track_vdd 1.2
via 3 3.0 $rail_top 1.2
vwire metal4 [expr {$right - 3.0}] $rail_bottom $track_vss 2.0
via 3 [expr {$right - 3.0}] $rail_bottom 1.2
via 3 [expr {$right - 3.0}] $track_vss 1.2

# a supply pin's pieces joined to a rail, with a row of vias every few um
proc strap {cell name y} {
    foreach piece [pin_rects $cell $name] {
        lassign $piece x1 y1 x2 y2
        set edge [expr {$y > $y2 ? $y2 : $y1}]
        rect metal2 $x1 $edge $x2 [expr {$y > $y2 ? $y + 0.6 : $y - 0.6}]
        for {set x [expr {$x1 + 0.6}]} {$x <= $x2 - 0.6} {set x [expr {$x + 2.0}]} { via 2 $x $y }
    }
}
strap lintock_pump VSS $rail_bottom
strap lintock_pump VDD $track_vdd
foreach cell {lintock_ref lintock_ramp lintock_comp} {
    strap $cell VSS $track_vss
    strap $cell VDD $rail_top
}

# a signal pin carried in metal2 to a metal3 track
proc drop {cell name y} {
    lassign [pin_rect $cell $name] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    vwire metal2 $x [expr {$y > $y2 ? $y2 : $y1}] [expr {$y > $y2 ? $y + 0.3 : $y - 0.3}]
    via 2 $x $y
    return $x
}

# bias, enable and pump lines in the channel; those that leave the core run to its right edge
foreach {name track} [list NBIAS $track_nbias PBIAS $track_pbias EN $track_en] {
    set xs [list [drop lintock_ref $name $track] [drop lintock_pump $name $track] [expr {$right - 0.5}]]
    hwire metal3 [expr {min([lindex $xs 0], [lindex $xs 1])}] [expr {$right - 0.5}] $track
}
foreach {name track} [list UP $track_up DN $track_dn RANGE $track_range] {
    hwire metal3 [drop lintock_pump $name $track] [expr {$right - 0.5}] $track
}

# VCTRL to the right edge
lassign [pin_rect lintock_pump VCTRL] x1 y1 x2 y2
hwire metal2 $x2 [expr {$right - 0.5}] [expr {($y1 + $y2) / 2}]

# VREF from the left edge
lassign [pin_rect lintock_ref VREF] x1 y1 x2 y2
hwire metal2 0.5 $x1 [expr {($y1 + $y2) / 2}]

# a pin on the right of one leaf joined to a pin on the left of the next: metal2 across, with a metal3
# jog at x where the heights differ
proc join_across {left right name x} {
    lassign [lindex [lsort -real -index 2 [pin_rects $left $name]] end] lx1 ly1 lx2 ly2
    lassign [lindex [lsort -real -index 0 [pin_rects $right $name]] 0] rx1 ry1 rx2 ry2
    set left_y [expr {($ly1 + $ly2) / 2}]
    set right_y [expr {($ry1 + $ry2) / 2}]
    if {abs($left_y - $right_y) < 0.01} {
        hwire metal2 $lx2 $rx1 $left_y
        return
    }
    hwire metal2 $lx2 [expr {$x + 0.3}] $left_y
    hwire metal2 [expr {$x - 0.3}] $rx1 $right_y
    via 2 $x $left_y
    via 2 $x $right_y
    vwire metal3 $x $left_y $right_y
}
set gap_start [expr {[lindex $origin(lintock_ramp) 0] - $gap}]
join_across lintock_ref lintock_ramp VREF [expr {$gap_start + 2.5}]
join_across lintock_ref lintock_ramp IRAMP [expr {$gap_start + 5.5}]
set gap_start [expr {[lindex $origin(lintock_comp) 0] - $gap}]
join_across lintock_ramp lintock_comp VRAMP [expr {$gap_start + 2.5}]
join_across lintock_ramp lintock_comp VREFS [expr {$gap_start + 5.5}]

# logic lines from the top edge
foreach {cell name} {lintock_ramp RSTB lintock_ramp HOLD lintock_comp CMP lintock_comp DEC} {
    lassign [pin_rect $cell $name] x1 y1 x2 y2
    vwire metal2 [expr {($x1 + $x2) / 2}] $y2 [expr {$top - 0.5}]
}

# ports of the core, on the metal at its edges
proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5um 0 0 0 c $layer
}
foreach {name track} [list NBIAS $track_nbias PBIAS $track_pbias EN $track_en UP $track_up DN $track_dn RANGE $track_range] {
    port_label $name metal3 [expr {$right - 1.5}] [expr {$track - 0.3}] [expr {$right - 0.5}] [expr {$track + 0.3}]
}
lassign [pin_rect lintock_pump VCTRL] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2}]
port_label VCTRL metal2 [expr {$right - 1.5}] [expr {$y - 0.3}] [expr {$right - 0.5}] [expr {$y + 0.3}]
lassign [pin_rect lintock_ref VREF] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2}]
port_label VREF metal2 0.5 [expr {$y - 0.3}] 1.5 [expr {$y + 0.3}]
foreach {cell name} {lintock_ramp RSTB lintock_ramp HOLD lintock_comp CMP lintock_comp DEC} {
    set x [pin_x $cell $name]
    port_label $name metal2 [expr {$x - 0.3}] [expr {$top - 1.5}] [expr {$x + 0.3}] [expr {$top - 0.5}]
}
port_label VDD metal3 1.0 [expr {$rail_top - 1.0}] 3.0 [expr {$rail_top + 1.0}]
port_label VSS metal3 1.0 [expr {$rail_bottom - 1.0}] 3.0 [expr {$rail_bottom + 1.0}]

# port order of the schematic
set order 0
foreach name {VREF VCTRL NBIAS PBIAS RSTB HOLD CMP UP DN DEC EN RANGE VDD VSS} {
    findlabel $name
    port make [incr order]
}

# outline, read in lambda (0.01 um)
property FIXED_BBOX "0 0 [expr {round($right * 100)}] [expr {round($top * 100)}]"
save lintock_core
quit -noprompt
