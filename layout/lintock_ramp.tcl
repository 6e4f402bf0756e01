proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# one finger with its gate contact on top (up 1) or below (up -1) and the guard ring tapped on side l or r
proc mos {type name w l x y side up} {
    global dev
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params topc [expr {$up > 0}]
    dict set params botc [expr {$up < 0}]
    dict set params [expr {$side eq "l" ? "viagl" : "viagr"}] 100
    set pmos [string match p* $type]
    set halfx [expr {$l / 2 + 0.715}]
    set halfy [expr {$w / 2 + ($pmos ? 0.655 : 0.63)}]
    box [um [expr {$x - $halfx}]] [um [expr {$y - $halfy}]] [um [expr {$x - $halfx}]] [um [expr {$y - $halfy}]]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    set dev($name) [dict create x $x y $y w $w l $l side $side pmos $pmos up $up \
        yc [expr {$y - $up * ($pmos ? 0.18 : 0.155)}]]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc stripx {name which} {
    set offset [expr {[get $name l] / 2 + 0.145}]
    return [expr {$which eq "l" ? [get $name x] - $offset : [get $name x] + $offset}]
}

# end of the source and drain strips away from the gate contact
proc stripend {name} {
    return [expr {[get $name yc] - [get $name up] * [get $name w] / 2}]
}

proc pady {name} {
    return [expr {[get $name yc] + [get $name up] * ([get $name w] / 2 + ([get $name pmos] ? 0.32 : 0.275))}]
}

proc ringx {name} {
    set offset [expr {[get $name l] / 2 + 0.715}]
    return [expr {[get $name side] eq "l" ? [get $name x] - $offset : [get $name x] + $offset}]
}

proc m1v {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

proc track4 {y x1 x2} {
    rect metal4 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# source or drain strip to a track
proc drop {name which y} {
    set x [stripx $name $which]
    m1v $x $y [expr {[stripend $name] + [get $name up] * 0.2}]
    via1 $x $y
}

# gate to a track
proc lift {name y} {
    set x [get $name x]
    m1v $x [pady $name] $y
    via1 $x $y
}

# strip on the ring side bridged to the ring at the end of the channel
proc tie {name} {
    set end [stripend $name]
    set inner [expr {[get $name up] * 0.3}]
    set l [get $name l]
    if {[get $name side] eq "r"} {
        rect metal1 [expr {[get $name x] + $l / 2 + 0.03}] $end [expr {[get $name x] + $l / 2 + 0.83}] [expr {$end + $inner}]
    } else {
        rect metal1 [expr {[get $name x] - $l / 2 - 0.83}] $end [expr {[get $name x] - $l / 2 - 0.03}] [expr {$end + $inner}]
    }
}

proc ringto {name y {via 1}} {
    set x [ringx $name]
    m1v $x $y [get $name y]
    if {$via} {
        via1 $x $y
    }
}

# dummy with gate, source and drain on its own ring
proc dummy {name} {
    set x [get $name x]
    set l [get $name l]
    set end [stripend $name]
    set inner [expr {[get $name up] * 0.3}]
    set pad [pady $name]
    set near [expr {$l / 2 + 0.26}]
    set outer [expr {$l / 2 + 0.83}]
    if {[get $name side] eq "r"} {
        rect metal1 [expr {$x - $near}] $end [expr {$x + $outer}] [expr {$end + $inner}]
        rect metal1 $x [expr {$pad - 0.115}] [expr {$x + $outer}] [expr {$pad + 0.115}]
    } else {
        rect metal1 [expr {$x - $outer}] $end [expr {$x + $near}] [expr {$end + $inner}]
        rect metal1 [expr {$x - $outer}] [expr {$pad - 0.115}] $x [expr {$pad + 0.115}]
    }
}

# mim unit centred on its bottom plate; an active unit takes a narrow top-plate contact, because
# Magic counts metal4 over the bottom plate as wiring (46 fF a unit with the full contact) although
# the top plate beneath shields it
proc mim {name w l x y {coverage 100}} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params ccov $coverage
    box [um [expr {$x - $w / 2 - 0.93}]] [um [expr {$y - $l / 2 - 0.2}]] [um [expr {$x - $w / 2 - 0.93}]] [um [expr {$y - $l / 2 - 0.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
}

# dummy unit: top plate tied to the bottom plate strap
proc mimdummy {name w l x y} {
    mim $name $w $l $x $y
    rect metal4 [expr {$x + $w / 2 - 0.925}] [expr {$y - $l / 2 + 0.195}] [expr {$x + $w / 2 + 0.43}] [expr {$y + $l / 2 - 0.195}]
}

proc pin {name index x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c metal2
    port make $index
}

load lintock_ramp
cellname delete (UNNAMED)

set width 85.8
set height 62.8

# heights shared with lintock_comp, whose inputs sit at the same levels
set rampy 28.0
set refsy 33.5

# supplies
rect metal1 0.8 0.5 [expr {$width - 0.8}] 1.3
rect metal1 0.8 61.5 [expr {$width - 0.8}] 62.3

# C and Cref as a common-centroid quad of 22.14 um units (Cramp1 Cref1 over Cref2 Cramp2)
# inside a ring of narrower dummies
set unit 22.14
set side 5.0
set edge 3.0
set arrayleft 21.5
set colx [list [expr {$arrayleft + $side + 1.86 + $unit / 2 + 0.93}] [expr {$arrayleft + $side + 1.86 + 1.5 * $unit + 2.79}]]
set leftx [expr {$arrayleft + $side / 2 + 0.93}]
set rightx [expr {[lindex $colx 1] + $unit / 2 + 0.93 + $side / 2 + 0.93}]
set arrayright [expr {$rightx + $side / 2 + 0.93}]

# the rows clear the metal3 jumper between the tracks by 1.34 um (capm.11)
set lowery [expr {$rampy - 0.25 - 1.34 - $unit / 2}]
set uppery [expr {$refsy + 0.25 + 1.34 + $unit / 2}]
set bottomy [expr {$lowery - $unit / 2 - 0.2 - 0.5 - $edge / 2 - 0.2}]
set topy [expr {$uppery + $unit / 2 + 0.2 + 0.5 + $edge / 2 + 0.2}]

mim Cramp1 $unit $unit [lindex $colx 0] $uppery 5
mim Cref1 $unit $unit [lindex $colx 1] $uppery 5
mim Cref2 $unit $unit [lindex $colx 0] $lowery 5
mim Cramp2 $unit $unit [lindex $colx 1] $lowery 5
set index 0
foreach x $colx {
    mimdummy Cdummy[incr index] $unit $edge $x $bottomy
    mimdummy Cdummy[incr index] $unit $edge $x $topy
}
foreach x [list $leftx $rightx] {
    mimdummy Cdummy[incr index] $side $edge $x $bottomy
    mimdummy Cdummy[incr index] $side $unit $x $lowery
    mimdummy Cdummy[incr index] $side $unit $x $uppery
    mimdummy Cdummy[incr index] $side $edge $x $topy
}

# bottom plates joined and strapped to VSS on the left
rect metal3 $arrayleft [expr {$bottomy + $edge / 2 + 0.2}] $arrayright [expr {$lowery - $unit / 2 - 0.2}]
rect metal3 $arrayleft [expr {$uppery + $unit / 2 + 0.2}] $arrayright [expr {$topy - $edge / 2 - 0.2}]
rect metal3 20.8 0.6 21.6 [expr {$topy + $edge / 2 + 0.2}]
rect metal3 18.9 0.6 21.6 1.4
foreach x {19.3 20.3 21.1} {
    via2 $x 1.0
    via1 $x 1.0
}

# top plates into the gap between the rows
foreach x $colx {
    set middle [expr {$x - 0.73}]
    rect metal4 [expr {$middle - 0.3}] $refsy [expr {$middle + 0.3}] [expr {$uppery - $unit / 2 + 0.295}]
    rect metal4 [expr {$middle - 0.3}] [expr {$lowery + $unit / 2 - 0.295}] [expr {$middle + 0.3}] $rampy
}

# gap tracks: VRAMP runs upper left and lower right, VREFS the other way round,
# and they cross once at the middle of the quad with VRAMP on a metal3 jumper
set stackleft 19.9
set stackright [expr {$arrayright + 0.85}]
set middle [expr {[lindex $colx 0] + $unit / 2 + 0.93}]
track4 $refsy $stackleft [expr {$middle - 1.0}]
via3 [expr {$middle - 1.0}] $refsy
rect metal3 [expr {$middle - 1.25}] $rampy [expr {$middle - 0.75}] $refsy
rect metal3 [expr {$middle - 1.25}] [expr {$rampy - 0.25}] [expr {$middle + 1.25}] [expr {$rampy + 0.25}]
via3 [expr {$middle + 1.0}] $rampy
track4 $rampy [expr {$middle + 1.0}] $stackright

track4 $rampy $stackleft [expr {$middle + 0.2}]
rect metal4 [expr {$middle - 0.2}] $rampy [expr {$middle + 0.2}] $refsy
track4 $refsy [expr {$middle - 0.2}] $stackright

foreach x [list $stackleft $stackright] {
    foreach y [list $rampy $refsy] {
        via2 $x $y
        via3 $x $y
    }
}

# switches: Mramp and Msample alike between two dummies, gate contacts below
set switchy 25.77
foreach {name x} {Mdump 8.5 Mswitchdummy1 11.0 Mramp 13.5 Msample 16.0 Mswitchdummy2 18.5} {
    mos nfet_01v8_lvt $name 2 0.15 $x $switchy r -1
}
dummy Mswitchdummy1
dummy Mswitchdummy2

set irampy 34.5
set vrefy 35.3
set dumpy 36.1
drop Mramp l $refsy
drop Msample l $rampy
drop Mramp r $irampy
drop Mdump l $irampy
drop Msample r $vrefy
drop Mdump r $dumpy
track $refsy [stripx Mramp l] $stackleft
track $rampy [stripx Msample l] $stackleft
track $irampy 1.0 [stripx Mramp r]
track $vrefy 1.0 [stripx Msample r]

# switch gates and guard rings below the row, VSS through the bottom plate strap
set samplex 14.8
set dumponx 17.3
lift Mramp 23.5
lift Msample 23.5
lift Mdump 22.8
track 23.5 [get Mramp x] [get Msample x]
track 22.8 [get Mdump x] $dumponx
foreach name {Mdump Mswitchdummy1 Mramp Msample Mswitchdummy2} {
    ringto $name 22.1
}
track 22.1 [ringx Mdump] 21.2
via2 21.2 22.1

# reset switch above the ramp node
mos pfet_01v8 Mreset 5 0.15 13.5 39.38 r 1
tie Mreset
ringto Mreset 61.9 0
drop Mreset l $refsy
lift Mreset 43.3

# dump resistor: two 40 um segments joined at the bottom, the top of one on VDD
foreach {name x} {Rdump1 2.0 Rdump2 4.5} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l 40
    dict set params viagb 100
    box [um [expr {$x - 0.74}]] [um 2.5] [um [expr {$x - 0.74}]] [um 2.5]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
}
set resistormid [expr {2.5 + 22.645}]
rect metal1 1.87 [expr {$resistormid - 21.5}] 4.63 [expr {$resistormid - 21.1}]
m1v 4.5 [expr {$resistormid + 21.0}] 61.9
m1v 2.0 $dumpy [expr {$resistormid + 20.5}]
via1 2.0 $dumpy
track $dumpy 2.0 [stripx Mdump r]
foreach x {1.2 5.3} {
    rect metal1 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] 2.9
}

# hold logic: SAMPLE = NOR(HOLD, DUMPON), DUMPON = NOR(HOLDB, SAMPLE)
set nrow 4.18
foreach {name x} {Mholdn 8.0 Msamplena 10.5 Msamplenb 13.0 Mdumpnb 15.5 Mdumpna 18.0} {
    mos nfet_01v8 $name 0.5 0.15 $x $nrow r 1
    tie $name
    ringto $name 0.9 0
}
mos pfet_01v8 Mholdp 1 0.15 8.0 11.155 r 1
foreach {name x} {Msamplepa 10.5 Msamplepb 13.0 Mdumppb 15.5 Mdumppa 18.0} {
    mos pfet_01v8 $name 2 0.15 $x 11.655 r 1
}
rect nwell 6.9 9.7 19.1 13.6
foreach name {Mholdp Msamplepa Mdumppa} {
    tie $name
}
foreach name {Mholdp Msamplepa Msamplepb Mdumppb Mdumppa} {
    ringto $name 13.9
}
set vddx 6.9
track 13.9 $vddx [ringx Mdumppa]
m1v $vddx 13.9 61.9
via1 $vddx 13.9

set holdx 6.2
lift Mholdn 5.8
lift Msamplena 5.8
lift Mholdp 14.6
lift Msamplepa 14.6
track 5.8 $holdx [get Msamplena x]
track 14.6 $holdx [get Msamplepa x]
m1v $holdx 5.8 61.0
foreach y {5.8 14.6 61.0} {
    via1 $holdx $y
}

set holdbx 9.5
drop Mholdn l 2.0
drop Mholdp l 9.3
lift Mdumpna 7.2
lift Mdumppa 16.0
track 2.0 [stripx Mholdn l] $holdbx
track 9.3 [stripx Mholdp l] $holdbx
track 7.2 $holdbx [get Mdumpna x]
track 16.0 $holdbx [get Mdumppa x]
m1v $holdbx 2.0 16.0
foreach y {2.0 7.2 9.3 16.0} {
    via1 $holdbx $y
}

drop Msamplepa l 9.3
drop Msamplepb l 9.3
track 9.3 [stripx Msamplepa l] [stripx Msamplepb l]
drop Mdumppb r 9.3
drop Mdumppa l 9.3
track 9.3 [stripx Mdumppb r] [stripx Mdumppa l]

drop Msamplena l 2.0
drop Msamplenb l 2.0
drop Msamplepb r 8.6
lift Mdumpnb 5.8
lift Mdumppb 14.6
track 2.0 [stripx Msamplena l] $samplex
track 8.6 [stripx Msamplepb r] $samplex
track 5.8 $samplex [get Mdumpnb x]
track 14.6 $samplex [get Mdumppb x]
m1v $samplex 2.0 23.5
foreach y {2.0 5.8 8.6 14.6 23.5} {
    via1 $samplex $y
}

drop Mdumpnb l 2.7
drop Mdumpna l 2.7
drop Mdumppb l 8.6
lift Msamplenb 6.5
lift Msamplepb 15.3
track 2.7 [stripx Mdumpnb l] [stripx Mdumpna l]
track 8.6 [stripx Mdumppb l] $dumponx
track 6.5 [get Msamplenb x] $dumponx
track 15.3 [get Msamplepb x] $dumponx
m1v $dumponx 2.7 22.8
foreach y {2.7 6.5 8.6 15.3 22.8} {
    via1 $dumponx $y
}

# pins
pin IRAMP 1 0 [expr {$irampy - 0.3}] 1.5 [expr {$irampy + 0.3}]
pin VREF 2 0 [expr {$vrefy - 0.3}] 1.5 [expr {$vrefy + 0.3}]
pin VRAMP 3 [expr {$stackright - 0.2}] [expr {$rampy - 0.3}] $width [expr {$rampy + 0.3}]
pin VREFS 4 [expr {$stackright - 0.2}] [expr {$refsy - 0.3}] $width [expr {$refsy + 0.3}]
pin RSTB 5 13.2 43.15 13.8 $height
pin HOLD 6 [expr {$holdx - 0.3}] 60.85 [expr {$holdx + 0.3}] $height
pin VDD 7 9.0 61.3 12.0 $height
pin VSS 8 9.0 0 12.0 1.5
foreach x {9.5 10.5 11.5} {
    via1 $x 61.9
    via1 $x 0.9
}

# FIXED_BBOX is given in lambda (10 nm)
property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
save lintock_ramp
writeall force
quit -noprompt
