proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# one finger with its gate contact on top and the guard ring tapped on side l or r
proc mos {type name w l x y side} {
    global dev
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params botc 0
    dict set params [expr {$side eq "l" ? "viagl" : "viagr"}] 100
    set pmos [string match p* $type]
    set halfx [expr {$l / 2 + 0.715}]
    set halfy [expr {$w / 2 + ($pmos ? 0.655 : 0.63)}]
    box [um [expr {$x - $halfx}]] [um [expr {$y - $halfy}]] [um [expr {$x - $halfx}]] [um [expr {$y - $halfy}]]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    set dev($name) [dict create x $x y $y w $w l $l side $side pmos $pmos \
        yc [expr {$y - ($pmos ? 0.18 : 0.155)}]]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc stripx {name which} {
    set offset [expr {[get $name l] / 2 + 0.145}]
    return [expr {$which eq "l" ? [get $name x] - $offset : [get $name x] + $offset}]
}

proc stripbottom {name} {
    return [expr {[get $name yc] - [get $name w] / 2}]
}

proc pady {name} {
    return [expr {[get $name yc] + [get $name w] / 2 + ([get $name pmos] ? 0.32 : 0.275)}]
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

proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

# source or drain strip down to a track
proc drop {name which y} {
    set x [stripx $name $which]
    m1v $x $y [expr {[stripbottom $name] + 0.2}]
    via1 $x $y
}

# gate up to a track
proc lift {name y} {
    set x [get $name x]
    m1v $x [pady $name] $y
    via1 $x $y
}

# strip on the ring side bridged to the ring at the bottom of the channel
proc tie {name} {
    set bottom [stripbottom $name]
    set l [get $name l]
    if {[get $name side] eq "r"} {
        rect metal1 [expr {[get $name x] + $l / 2 + 0.03}] $bottom [expr {[get $name x] + $l / 2 + 0.83}] [expr {$bottom + 0.3}]
    } else {
        rect metal1 [expr {[get $name x] - $l / 2 - 0.83}] $bottom [expr {[get $name x] - $l / 2 - 0.03}] [expr {$bottom + 0.3}]
    }
}

# ring tap to a supply rail or track at y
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
    set bottom [stripbottom $name]
    set pad [pady $name]
    set inner [expr {$l / 2 + 0.26}]
    set outer [expr {$l / 2 + 0.83}]
    if {[get $name side] eq "r"} {
        rect metal1 [expr {$x - $inner}] $bottom [expr {$x + $outer}] [expr {$bottom + 0.3}]
        rect metal1 $x [expr {$pad - 0.115}] [expr {$x + $outer}] [expr {$pad + 0.115}]
    } else {
        rect metal1 [expr {$x - $outer}] $bottom [expr {$x + $inner}] [expr {$bottom + 0.3}]
        rect metal1 [expr {$x - $outer}] [expr {$pad - 0.115}] $x [expr {$pad + 0.115}]
    }
}

proc pin {name index x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c metal2
    port make $index
}

load lintock_comp
cellname delete (UNNAMED)

set width 39.0
set height 45.0
set center 14.0

# rows, bottom up: nmos, latch pmos, input quad (two rows), tail and clock pmos
set row5 4.1
set row4top 20.91
set row3 26.2
set row2 33.0
set row1 39.0

set nfets {
    Mclearrampmid 0.5 6.5 l   Mclearrampout 0.5 9.5 l   Mlatchnramp 3 12.5 l   Mlatchnref 3 15.5 r
    Mclearrefout 0.5 18.5 r   Mclearrefmid 0.5 21.5 r   Mclockn 1 25.5 r
    Mclearna 0.5 28.0 r   Mclearnb 0.5 30.5 r   Msetnb 0.5 33.0 r   Msetna 0.5 35.5 r
}
foreach {name w x side} $nfets {
    mos nfet_01v8 $name $w 0.15 $x [expr {$row5 + $w / 2.0 + 0.63}] $side
}

set pfets4 {
    Mlatchpramp 6 12.5 l   Mlatchpref 6 15.5 r
    Mclearpa 2 28.0 r   Mclearpb 2 30.5 r   Msetpb 2 33.0 r   Msetpa 2 35.5 r
}
foreach {name w x side} $pfets4 {
    mos pfet_01v8 $name $w 0.15 $x [expr {$row4top - $w / 2.0 - 0.655}] $side
}

# common-centroid quad with a dummy at each end of both rows
set quad {
    Mdummy1 9.5 l $row2   Minramp1 12.5 l $row2   Minref1 15.5 r $row2   Mdummy2 18.5 r $row2
    Mdummy3 9.5 l $row3   Minref2 12.5 l $row3   Minramp2 15.5 r $row3   Mdummy4 18.5 r $row3
}
foreach {name x side row} [subst $quad] {
    mos pfet_01v8_lvt $name 1.5 0.5 $x [expr {$row + 1.405}] $side
}

mos pfet_01v8 Mtail 2 0.15 14.22 [expr {$row1 + 1.655}] r
mos pfet_01v8 Mclockp 2 0.15 25.5 [expr {$row1 + 1.655}] r

# one well for every pmos
rect nwell 8.0 13.3 36.6 42.6

# supplies
rect metal1 0.8 0.5 [expr {$width - 0.8}] 1.3
rect metal1 0.8 43.5 [expr {$width - 0.8}] 44.3
foreach {name w x side} $nfets {
    tie $name
    ringto $name 0.9 0
}
foreach name {Mtail Mclockp} {
    tie $name
    ringto $name 43.9 0
}
foreach name {Mclearpa Msetpa} {
    tie $name
}
foreach name {Mdummy1 Mdummy2 Mdummy3 Mdummy4} {
    dummy $name
}

# well taps of the lower pmos rows, gathered by a strap on the left
set vddrow4 21.3
set vddrow3 30.2
set vddrow2 37.0
foreach name {Mlatchpramp Mlatchpref Mclearpa Mclearpb Msetpb Msetpa} {
    ringto $name $vddrow4
}
foreach name {Mdummy3 Minref2 Minramp2 Mdummy4} {
    ringto $name $vddrow3
}
foreach name {Mdummy1 Minramp1 Minref1 Mdummy2} {
    ringto $name $vddrow2
}
track $vddrow4 2.0 [ringx Msetpa]
track $vddrow3 2.0 [ringx Mdummy4]
track $vddrow2 2.0 [ringx Mdummy2]
m1v 2.0 $vddrow4 43.9
foreach y [list $vddrow4 $vddrow3 $vddrow2] {
    via1 2.0 $y
}

# inputs to the crossed gates of the quad, a VDD track between the VRAMP and VREFS tracks,
# pin heights equal to those of lintock_ramp
set rampx 6.7
set refsx 7.5
set rampy 28.0
set refsy 33.5
lift Minramp1 36.3
lift Minref1 37.7
lift Minref2 29.5
lift Minramp2 30.9
track 36.3 $rampx [get Minramp1 x]
track 30.9 $rampx [get Minramp2 x]
track 37.7 $refsx [get Minref1 x]
track 29.5 $refsx [get Minref2 x]
m1v $rampx $rampy 36.3
m1v $refsx 29.5 37.7
foreach {x y} [list $rampx $rampy $rampx 30.9 $rampx 36.3 $refsx 29.5 $refsx 37.7 $refsx $refsy] {
    via1 $x $y
}
track $rampy 1.0 $rampx
track $refsy 1.0 $refsx

# TAIL, straight down between the quad columns
m1v [stripx Mtail l] 25.5 [expr {[stripbottom Mtail] + 0.2}]
foreach name {Minramp1 Minref2} {
    drop $name l [expr {$name eq "Minramp1" ? 32.3 : 25.5}]
}
foreach name {Minref1 Minramp2} {
    drop $name r [expr {$name eq "Minref1" ? 32.3 : 25.5}]
}
track 32.3 [stripx Minramp1 l] [stripx Minref1 r]
track 25.5 [stripx Minref2 l] [stripx Minramp2 r]
via1 [stripx Mtail l] 32.3
via1 [stripx Mtail l] 25.5

# RAMPMID and REFMID
set rampmidx 5.0
set refmidx 23.0
drop Minramp1 r 31.6
drop Minref1 l 31.6
drop Minramp2 l 24.8
drop Minref2 r 24.1
drop Mlatchpramp l 11.6
drop Mlatchpref r 11.6
drop Mclearrampmid r 2.0
drop Mclearrefmid l 2.0
track 31.6 $rampmidx [stripx Minramp1 r]
track 31.6 [stripx Minref1 l] $refmidx
track 24.8 $rampmidx [stripx Minramp2 l]
track 24.1 [stripx Minref2 r] $refmidx
track 11.6 $rampmidx [stripx Mlatchpramp l]
track 11.6 [stripx Mlatchpref r] $refmidx
track 2.0 $rampmidx [stripx Mclearrampmid r]
track 2.0 [stripx Mclearrefmid l] $refmidx
foreach x [list $rampmidx $refmidx] {
    m1v $x 2.0 31.6
}
foreach y {31.6 11.6 2.0} {
    via1 $rampmidx $y
    via1 $refmidx $y
}
via1 $rampmidx 24.8
via1 $refmidx 24.1

# RAMPOUT and REFOUT
set rampoutx 11.0
set refoutx 17.0
drop Mlatchpramp r 12.3
drop Mlatchpref l 12.3
drop Mlatchnramp r 2.7
drop Mclearrampout r 2.7
drop Mlatchnref l 2.7
drop Mclearrefout l 2.7
lift Mlatchnref 9.5
lift Mclearna 9.5
lift Mlatchpref 22.0
lift Mclearpa 22.0
lift Mlatchnramp 10.2
lift Msetna 10.2
lift Mlatchpramp 22.7
lift Msetpa 22.7
track 12.3 $rampoutx [stripx Mlatchpramp r]
track 12.3 [stripx Mlatchpref l] $refoutx
track 2.7 [stripx Mclearrampout r] [stripx Mlatchnramp r]
track 2.7 [stripx Mlatchnref l] [stripx Mclearrefout l]
track 9.5 $rampoutx [get Mclearna x]
track 22.0 $rampoutx [get Mclearpa x]
track 10.2 [get Mlatchnramp x] [get Msetna x]
track 22.7 [get Mlatchpramp x] [get Msetpa x]
m1v $rampoutx 2.7 22.0
m1v $refoutx 2.7 22.7
foreach y {2.7 9.5 12.3 22.0} {
    via1 $rampoutx $y
}
foreach y {2.7 10.2 12.3 22.7} {
    via1 $refoutx $y
}

# CMPB
set cmpbx 24.2
lift Mtail 42.8
drop Mclockp l 38.4
drop Mclockn l 3.4
foreach name {Mclearrampmid Mclearrampout Mclearrefout Mclearrefmid} {
    lift $name 8.8
}
track 42.8 [get Mtail x] $cmpbx
track 38.4 $cmpbx [stripx Mclockp l]
track 3.4 $cmpbx [stripx Mclockn l]
track 8.8 [get Mclearrampmid x] $cmpbx
m1v $cmpbx 3.4 42.8
foreach y {3.4 8.8 38.4 42.8} {
    via1 $cmpbx $y
}

# CMP
set cmpx 26.9
lift Mclockp 42.8
lift Mclockn 10.9
track 42.8 [get Mclockp x] $cmpx
track 10.9 [get Mclockn x] $cmpx
m1v $cmpx 10.9 42.8
via1 $cmpx 10.9
via1 $cmpx 42.8

# output latch
drop Mclearpa l 11.6
drop Mclearpb l 11.6
track 11.6 [stripx Mclearpa l] [stripx Mclearpb l]
drop Msetpb r 11.6
drop Msetpa l 11.6
track 11.6 [stripx Msetpb r] [stripx Msetpa l]

set decbx 32.0
drop Mclearpb r 12.3
drop Mclearna l 2.7
drop Mclearnb l 2.7
lift Msetpb 23.4
lift Msetnb 8.8
track 12.3 [stripx Mclearpb r] $decbx
track 2.7 [stripx Mclearna l] $decbx
track 23.4 $decbx [get Msetpb x]
track 8.8 $decbx [get Msetnb x]
m1v $decbx 2.7 23.4
foreach y {2.7 8.8 12.3 23.4} {
    via1 $decbx $y
}

set decx 37.5
drop Msetpb l 12.3
drop Msetnb l 2.0
drop Msetna l 2.0
lift Mclearpb 22.0
lift Mclearnb 10.9
track 12.3 [stripx Msetpb l] $decx
track 2.0 [stripx Msetnb l] $decx
track 22.0 [get Mclearpb x] $decx
track 10.9 [get Mclearnb x] $decx
m1v $decx 2.0 42.6
foreach y {2.0 10.9 12.3 22.0 42.6} {
    via1 $decx $y
}

# pins
pin VRAMP 1 0 [expr {$rampy - 0.3}] 1.5 [expr {$rampy + 0.3}]
pin VREFS 2 0 [expr {$refsy - 0.3}] 1.5 [expr {$refsy + 0.3}]
pin CMP 3 [expr {$cmpx - 0.3}] 42.65 [expr {$cmpx + 0.3}] $height
pin DEC 4 [expr {$decx - 0.3}] 42.45 [expr {$decx + 0.3}] $height
pin VDD 5 2.5 43.5 5.0 $height
pin VSS 6 2.5 0 5.0 1.5
foreach x {2.9 3.7 4.5} {
    via1 $x 43.9
    via1 $x 0.9
}

# FIXED_BBOX is given in lambda (10 nm)
property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
save lintock_comp
writeall force
quit -noprompt
