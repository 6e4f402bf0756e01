load lintock_ref

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# cut with metal pads of w by h on both sides
proc via {cut lower upper x y {w 0.32} {h 0.32} {size 0.26}} {
    set a [expr {$w / 2.0}]
    set b [expr {$h / 2.0}]
    rect $lower [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect $upper [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    set c [expr {$size / 2.0}]
    rect $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}
proc via1 {x y {w 0.32} {h 0.32}} {via via1 metal1 metal2 $x $y $w $h 0.26}
proc via2 {x y} {via via2 metal2 metal3 $x $y 0.5 0.5 0.28}

# kit device with its origin at x y, turned clockwise by orient degrees
proc place {name device x y {orient 0} {params {}}} {
    set p [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $params {dict set p $key $value}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$p
    select cell $name
    if {$orient != 0} {rotate $orient}
    select cell $name
    set b [box values]
    move e [expr {round($x * 200 - ([lindex $b 0] + [lindex $b 2]) / 2.0)}]i
    move n [expr {round($y * 200 - ([lindex $b 1] + [lindex $b 3]) / 2.0)}]i
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

set W 124.0
set H 41.7
set xc 100.5
set yS 3.3
set yM 10.6
set yC 18.4
set pitch 5.43
set unit {w 10 l 4}

# supply rails
rect metal1 0.5 0.5 [expr {$W - 0.5}] 2.5
rect metal1 0.5 39.2 [expr {$W - 0.5}] 41.2
rect metal2 0.5 39.2 [expr {$W - 0.5}] 41.2
for {set x 74.0} {$x < $W - 2} {set x [expr {$x + 3.0}]} {
    rect via1 $x 39.8 [expr {$x + 1.2}] 40.6
}

# mirror row, common centroid with a dummy at each end
set names {Mdummy1 Mcopy1 Mdiode1 Mout1 Mout2 Mdiode2 Mcopy2 Mdummy2}
for {set i 0} {$i < 8} {incr i} {
    set u($i) [expr {$xc + ($i - 3.5) * $pitch}]
    place [lindex $names $i] nfet_01v8 $u($i) $yM 0 $unit
}

# dummies tied to the ring
foreach i {0 7} {
    rect locali [expr {$u($i) - 2.80}] [expr {$yM - 4.0}] [expr {$u($i) - 2.06}] [expr {$yM + 4.0}]
    rect locali [expr {$u($i) + 2.06}] [expr {$yM - 4.0}] [expr {$u($i) + 2.80}] [expr {$yM + 4.0}]
    rect locali [expr {$u($i) - 1.0}] [expr {$yM + 5.19}] [expr {$u($i) + 1.0}] [expr {$yM + 5.87}]
}

# gates to VREF, on a met2 track from the left channel to the right side
for {set i 1} {$i < 7} {incr i} {
    via1 $u($i) [expr {$yM + 5.275}] 0.32 0.26
}
rect metal2 75.8 [expr {$yM + 5.075}] $W [expr {$yM + 5.475}]

# buses over the row: source halves face outward, drains inward
set sx(l) -2.145
set sx(r) 2.145
foreach {i side y} {
    1 l 6.6 6 r 6.6
    2 l 7.8 5 r 7.8
    3 l 9.0 4 r 9.0
    1 r 14.6 6 l 14.6
    2 r 13.4 5 l 13.4
    3 r 12.2 4 l 12.2
} {
    via1 [expr {$u($i) + $sx($side)}] $y 0.26 0.32
}
foreach {y x1 x2} [list \
        6.6 [expr {$xc - 23.2}] [expr {$xc + 15.92}] \
        7.8 [expr {$xc - 11.06}] [expr {$xc + 10.49}] \
        9.0 [expr {$xc - 5.06}] [expr {$xc + 11.06}] \
        12.2 [expr {$xc - 6.2}] [expr {$xc + 6.2}] \
        13.4 [expr {$xc - 6.2}] [expr {$xc + 6.2}] \
        14.6 75.1 [expr {$xc + 11.63}]] {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# enable switches, turned on their side below the row, and their cascodes above it
place Mendiode nfet_01v8 [expr {$xc - 10.785}] $yS 90 {w 20 l 0.15 viagr 100}
place Menout nfet_01v8 [expr {$xc + 10.785}] $yS 90 {w 20 l 0.15 viagr 100}
place Mcasdiode nfet_01v8 [expr {$xc - 10.785}] $yC 90 {w 20 l 1 viagl 100}
place Mcasout nfet_01v8 [expr {$xc + 10.785}] $yC 90 {w 20 l 1 viagl 100}

# switch sources to the rail, drains up to the buses through the gaps between units
foreach x [list [expr {$xc - 10.785}] [expr {$xc + 10.785}]] {
    rect metal1 [expr {$x - 9.9}] 2.4 [expr {$x + 9.9}] [expr {$yS - 0.105}]
}
rect metal1 [expr {$xc - 1.0}] 2.35 [expr {$xc + 1.0}] 2.65
rect metal1 [expr {$xc - 11.01}] [expr {$yS + 0.105}] [expr {$xc - 10.71}] 7.96
via1 [expr {$xc - 10.86}] 7.8 0.3 0.32
rect metal1 [expr {$xc + 10.71}] [expr {$yS + 0.105}] [expr {$xc + 11.01}] 9.16
via1 [expr {$xc + 10.86}] 9.0 0.3 0.32

# cascode sources down to the drain buses, mirror images of each other
rect metal1 [expr {$xc - 5.58}] 13.24 [expr {$xc - 5.28}] [expr {$yC - 0.53}]
via1 [expr {$xc - 5.43}] 13.4 0.3 0.32
rect metal1 [expr {$xc + 5.28}] 12.04 [expr {$xc + 5.58}] [expr {$yC - 0.53}]
via1 [expr {$xc + 5.43}] 12.2 0.3 0.32

# VCAS line over the cascode gates
rect metal1 [expr {$xc - 21.25}] [expr {$yC - 0.2}] [expr {$xc + 21.25}] [expr {$yC + 0.2}]

# cascode drains: VREF down to the gate track, IRAMP out to the right side
via1 [expr {$xc - 20.4}] [expr {$yC + 0.645}] 0.32 0.26
rect metal2 [expr {$xc - 20.6}] [expr {$yM + 5.075}] [expr {$xc - 20.2}] [expr {$yC + 0.805}]
via1 [expr {$xc + 20.4}] [expr {$yC + 0.645}] 0.32 0.26

# body ties between the rings
foreach x [list [expr {$xc - 19.0}] $xc [expr {$xc + 19.0}]] {
    rect locali [expr {$x - 0.25}] 4.0 [expr {$x + 0.25}] 4.9
    rect locali [expr {$x - 0.25}] 16.3 [expr {$x + 0.25}] 17.27
}

# EN to the switch gates
foreach x [list [expr {$xc - 21.06}] [expr {$xc - 0.51}] [expr {$xc + 0.51}] [expr {$xc + 21.06}]] {
    via1 $x $yS 0.26 0.32
}

# PBIAS copy switch, standing west of the row
set xe [expr {$xc - 23.25}]
place Mencopy nfet_01v8 $xe 13.575 0 {w 20 l 0.15 viagl 100}
rect locali [expr {$xe - 0.875}] 4.0 [expr {$xe - 0.135}] 23.1
rect metal1 [expr {$xe - 0.92}] 2.4 [expr {$xe - 0.66}] 3.6
rect metal1 [expr {$xe - 0.2}] 23.735 [expr {$xe + 0.2}] 24.0
via1 $xe $yS 0.32 0.26
via1 [expr {$xe + 0.22}] 6.6 0.26 0.32
rect metal2 75.8 [expr {$yS - 0.2}] [expr {$xc + 21.2}] [expr {$yS + 0.2}]

# bias cells above the cascodes: ground strap and its spine to the rail
rect metal1 [expr {$xc - 21.8}] 19.5 [expr {$xc + 22.8}] 20.4
rect metal1 [expr {$xc + 21.9}] 0.5 [expr {$xc + 22.8}] 20.4

# pbias, nbias and cascode bias devices
set xnb 82.0
set xpb 84.9
set xcb 92.0
set xpc 93.5
set xnoff 85.5
set xcoff 97.0
set xpoff 100.0
set xinv 106.0
place Mpnbias pfet_01v8_lvt $xnb 34.34 0 {w 8 l 1 topc 0 viagt 100}
place Mpbias pfet_01v8_lvt $xpb 34.34 0 {w 8 l 1 topc 0 viagt 100}
place Mpcas pfet_01v8_lvt $xpc 32.34 0 {w 4 l 1 topc 0 viagt 100}
place Mpboff pfet_01v8 $xpoff 30.84 0 {w 1 l 0.15 topc 0 viagt 100}
place Menbp pfet_01v8 $xinv 30.84 0 {w 1 l 0.15 topc 0 viagt 100}
place Mnbias nfet_01v8 $xnb 22.815 0 {w 4 l 1 botc 0 viagb 100}
place Mnboff nfet_01v8 $xnoff 21.315 0 {w 1 l 0.15 botc 0 viagb 100}
place Mcasbias nfet_01v8 $xcb 21.815 0 {w 2 l 4 botc 0 viagb 100}
place Mcasoff nfet_01v8 $xcoff 21.315 0 {w 1 l 0.15 botc 0 viagb 100}
place Menbn nfet_01v8 $xinv 21.065 0 {w 0.5 l 0.15 botc 0 viagb 100}

# p sources up to VDD, n sources down to the strap
rect metal1 [expr {$xnb - 1.3}] 38.85 [expr {$xpb + 1.3}] 39.3
foreach x [list [expr {$xnb - 0.645}] [expr {$xpb - 0.645}]] {
    rect metal1 [expr {$x - 0.115}] 38.4 [expr {$x + 0.115}] 39.3
}
foreach {x y} [list [expr {$xpc - 0.645}] 34.4 [expr {$xpoff + 0.22}] 31.4 [expr {$xinv - 0.22}] 31.4] {
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 39.3
}
foreach x [list [expr {$xnb - 0.645}] [expr {$xnoff - 0.22}] [expr {$xcb - 2.145}] \
        [expr {$xcoff + 0.22}] [expr {$xinv - 0.22}]] {
    rect metal1 [expr {$x - 0.115}] 20.3 [expr {$x + 0.115}] 20.8
}

# PBIAS gate line, with the pbias diode tie
rect metal1 80.45 30.085 [expr {$xpc + 0.48}] 30.315
rect metal1 [expr {$xpb + 0.4}] 30.085 [expr {$xpb + 0.76}] 30.6
via1 80.6 30.2 0.32 0.26
rect metal2 80.4 27.0 80.8 30.36

# NBIAS diode, mirror drain and off switch
rect metal1 [expr {$xnb + 0.4}] 24.5 [expr {$xnb + 0.76}] 25.05
via1 [expr {$xnb + 0.645}] 24.0 0.26 0.32
via1 [expr {$xnb + 0.645}] 31.0 0.26 0.32
rect metal2 [expr {$xnb + 0.515}] 24.0 [expr {$xnb + 0.775}] 31.0
via1 [expr {$xnoff + 0.22}] 21.2 0.26 0.32
rect metal2 [expr {$xnoff + 0.09}] 21.2 [expr {$xnoff + 0.35}] 26.2
rect metal2 76.05 25.8 [expr {$xnoff + 0.35}] 26.2

# VCAS diode, mirror drain, off switch, and down to the cascode gates
set xv [expr {$xpc + 0.645}]
rect metal1 [expr {$xcb + 1.9}] 22.5 [expr {$xcb + 2.26}] 23.05
via1 $xv 31.0 0.26 0.32
via1 $xv 22.0 0.26 0.32
via1 $xv $yC 0.26 0.32
rect metal2 [expr {$xv - 0.13}] $yC [expr {$xv + 0.13}] 31.0
via1 [expr {$xcoff - 0.22}] 21.3 0.26 0.32
rect metal2 $xv 21.17 [expr {$xcoff - 0.22}] 21.43

# PBIAS to its off switch
via1 [expr {$xpb + 0.645}] 36.0 0.26 0.32
via1 [expr {$xpoff - 0.22}] 31.2 0.26 0.32
rect metal2 [expr {$xpb + 0.515}] 35.8 [expr {$xpoff - 0.09}] 36.2
rect metal2 [expr {$xpoff - 0.35}] 31.2 [expr {$xpoff - 0.09}] 36.2

# EN inverter and ENB to the off switches
rect metal1 [expr {$xpoff - 0.145}] 30.085 [expr {$xinv + 0.145}] 30.315
rect metal1 [expr {$xinv - 1.03}] 21.32 [expr {$xinv + 0.145}] 21.55
via1 [expr {$xinv - 0.9}] 21.435 0.32 0.26
via1 [expr {$xinv - 0.9}] 28.5 0.32 0.32
rect metal2 [expr {$xinv - 1.03}] 21.435 [expr {$xinv - 0.77}] 28.5
rect metal1 79.35 28.35 [expr {$xinv - 0.74}] 28.65
rect metal1 102.85 28.35 103.15 30.315
via1 [expr {$xinv + 0.22}] 20.91 0.26 0.32
via1 [expr {$xinv + 0.22}] 31.0 0.26 0.32
via1 [expr {$xinv + 0.22}] 27.5 0.26 0.32
rect metal2 [expr {$xinv + 0.09}] 20.91 [expr {$xinv + 0.35}] 31.0
rect metal1 [expr {$xnoff - 0.15}] 27.35 [expr {$xinv + 0.35}] 27.65
rect metal1 [expr {$xnoff - 0.15}] 21.9 [expr {$xnoff + 0.15}] 27.65
rect metal1 [expr {$xcoff - 0.15}] 21.9 [expr {$xcoff + 0.15}] 27.65

# bias filter capacitors: Cnbias below, Cpbias above, four 15.93 um units each.
# The rows sit 17.5 um apart because capm must keep 1.34 um from unrelated met3.
set cap {w 15.93 l 15.93}
for {set k 0} {$k < 4} {incr k} {
    set cx($k) [expr {9.395 + 17.99 * $k}]
    place Cnbias[expr {$k + 1}] cap_mim_m3_1 $cx($k) 13.0 0 $cap
    place Cpbias[expr {$k + 1}] cap_mim_m3_1 $cx($k) 30.5 0 $cap
}
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$cx($k) + 8.8}]
    rect metal3 $x 4.835 [expr {$x + 0.4}] 21.165
    rect metal3 $x 22.335 [expr {$x + 0.4}] 38.665
}

# top plates: Cpbias to VDD, Cnbias to the NBIAS bar
for {set k 0} {$k < 4} {incr k} {
    set x $cx($k)
    rect metal4 [expr {$x - 6.0}] 37.2 [expr {$x + 4.0}] 40.6
    rect via3 [expr {$x - 5.5}] 40.05 [expr {$x + 3.5}] 40.45
    rect metal4 [expr {$x - 6.0}] 2.85 [expr {$x + 4.0}] 5.4
    rect via3 [expr {$x - 5.5}] 3.0 [expr {$x + 3.5}] 3.4
}
rect metal3 0.5 39.85 72.26 40.65
foreach x {17.0 35.0 53.0 70.5} {
    via2 $x 40.25
}
rect metal3 2.1 2.8 73.8 3.6

# Cnbias bottom plate to the rail
rect metal3 0.5 0.7 1.7 5.0
via2 1.1 4.2
rect metal2 0.85 1.2 1.35 4.2
via1 1.1 1.5 0.5 0.5

# channel: PBIAS from its pin up to the bias cells, crossed in met1 by EN and NBIAS
rect metal2 75.1 0 75.5 27.2
rect metal2 75.3 26.8 80.8 27.2
rect metal3 72.26 22.4 75.55 23.4
via2 75.3 22.9
via1 75.95 $yS
rect metal1 74.25 [expr {$yS - 0.15}] 76.1 [expr {$yS + 0.15}]
via1 74.4 $yS
rect metal2 74.2 [expr {$yS - 0.2}] 74.6 25.15
via1 74.4 25.0 0.4 0.4
rect metal1 74.2 24.85 79.65 25.15
rect metal1 79.35 24.85 79.65 28.65
via2 73.4 3.2
rect metal2 73.2 3.2 73.6 26.15
via1 73.4 26.0
rect metal1 73.25 25.85 76.35 26.15
via1 76.2 26.0

# VREF west to the left side, under the grounded Cnbias plate
via1 75.95 [expr {$yM + 5.275}]
rect metal1 0.8 [expr {$yM + 5.125}] 76.15 [expr {$yM + 5.425}]
via1 1.0 [expr {$yM + 5.275}]

# pins
pin VREF metal2 0 [expr {$yM + 4.975}] 1.6 [expr {$yM + 5.575}]
pin VREF metal2 [expr {$W - 1.6}] [expr {$yM + 4.975}] $W [expr {$yM + 5.575}]
pin IRAMP metal2 [expr {$xc + 20.27}] [expr {$yC + 0.345}] $W [expr {$yC + 0.945}]
pin NBIAS metal2 35.7 0 36.3 3.45
via2 36.0 3.2
pin PBIAS metal2 75.0 0 75.6 1.75
pin EN metal2 [expr {$xc - 0.3}] 0 [expr {$xc + 0.3}] [expr {$yS + 0.15}]
foreach x [list 10.0 55.0 [expr {$xc + 14.0}]] {
    pin VSS metal2 $x 0 [expr {$x + 2.5}] 2.3
    for {set v [expr {$x + 0.3}]} {$v < $x + 2.3} {set v [expr {$v + 0.6}]} {
        rect via1 $v 0.8 [expr {$v + 0.3}] 1.6
    }
}
foreach x [list 20.0 60.0 [expr {$xc + 8.0}]] {
    pin VDD metal2 $x 40.2 [expr {$x + 2.5}] $H
}

# FIXED_BBOX is read in lambda (0.01 um), whatever the internal grid
property FIXED_BBOX "0 0 [expr {round($W * 100)}] [expr {round($H * 100)}]"
save lintock_ref

# the start-up cell would otherwise fail to write
cellname delete (UNNAMED)
writeall force
quit -noprompt
