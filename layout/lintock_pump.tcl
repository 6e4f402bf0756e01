set width 226.0
set height 94.0

cellname rename (UNNAMED) lintock_pump

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {size 0.26}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# via1 metal runs along the column (v) or along the pad or track (h); the kit's own procs do via2 and via3
proc via {kind x y {dir h}} {
    if {$kind == 1} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        if {$dir eq "v"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
        return
    }
    set half [dict get {2 0.14 3 0.16} $kind]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${kind}_draw
}

# met2 drop from a via1 at the device to a via1 on a met1 track
proc drop {x y1 y2 {dir h}} {
    via 1 $x $y1 $dir
    vwire metal2 $x $y1 $y2
    via 1 $x $y2
}

# same, from a column
proc col_drop {name j y1 y2} {
    drop [col $name $j] $y1 $y2 v
}

# devices

# Gate contacts sit on one side only (pfet below, nfet above), so that supply columns can run
# straight into the guard ring. That moves the channel off the ring centre by the shift below.
proc mos {name type x y w l nf} {
    global dev
    set params [sky130::${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    if {[string match *pfet* $type]} {
        dict set params topc 0
        dict set params botc 1
        dict set params viagt 100
        set side -1
        set shift 0.18
        set reach 0.32
    } else {
        dict set params topc 1
        dict set params botc 0
        dict set params viagb 100
        set side 1
        set shift -0.155
        set reach 0.275
    }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$params
    load lintock_pump
    select cell $name
    set scale [magic::i2u 1]
    lassign [box values] x1 y1 x2 y2
    select clear

    # the cell box reaches 0.265 um past the guard ring centre line (well or pwell)
    set centre [expr {($y1 + $y2) * $scale / 2.0}]
    set ring [expr {($y2 - $y1) * $scale - 0.53}]
    set dev($name,x) [expr {($x1 + $x2) * $scale / 2.0}]
    set dev($name,y) [expr {$centre + $shift}]
    set dev($name,w) $w
    set dev($name,nf) $nf
    set dev($name,pitch) [expr {$l + 0.29}]
    set dev($name,pad) [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]
    set dev($name,gate) [expr {$centre + $shift + $side * ($w / 2.0 + $reach)}]
    set dev($name,ring) [expr {$centre - $side * $ring / 2.0}]
    set dev($name,side) $side
}

proc col {name j} {
    global dev
    return [expr {$dev($name,x) + ($j - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}

proc finger {name k} {
    global dev
    return [expr {$dev($name,x) + ($k - ($dev($name,nf) - 1) / 2.0) * $dev($name,pitch)}]
}

proc gate {name} {
    global dev
    return $dev($name,gate)
}

proc centre {name} {
    global dev
    return $dev($name,y)
}

# column run straight into the metal side of the guard ring (VSS for nfet, VDD for pfet)
proc to_ring {name j} {
    global dev
    set x [col $name $j]
    set end [expr {$dev($name,y) - $dev($name,side) * ($dev($name,w) / 2.0 - 0.1)}]
    vwire metal1 $x $end $dev($name,ring) 0.23
}

proc gate_bar {name} {
    global dev
    set x1 [expr {[finger $name 0] - $dev($name,pad)}]
    set x2 [expr {[finger $name [expr {$dev($name,nf) - 1}]] + $dev($name,pad)}]
    hwire metal1 $x1 $x2 [gate $name] 0.23
}

# gate pad joined to the end of column j (dummies and the diode of the sink)
proc tie_gate {name j} {
    global dev
    set x [col $name $j]
    set k [expr {min($j, $dev($name,nf) - 1)}]
    set pad_x [finger $name $k]
    if {$x < $pad_x} {
        set x1 [expr {$x - 0.115}]
        set x2 [expr {$pad_x - $dev($name,pad) + 0.1}]
    } else {
        set x1 [expr {$pad_x + $dev($name,pad) - 0.1}]
        set x2 [expr {$x + 0.115}]
    }
    set end [expr {$dev($name,y) + $dev($name,side) * ($dev($name,w) / 2.0 - 0.1)}]
    set far [expr {[gate $name] + $dev($name,side) * 0.115}]
    rect metal1 $x1 [expr {min($end, $far)}] $x2 [expr {max($end, $far)}]
}

# small switch: gate stub to a via right of the device, so that the column vias keep their room
proc gate_stub {name} {
    global dev
    set x $dev($name,x)
    set y [gate $name]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.88}] [expr {$y + 0.115}]
    via 1 [expr {$x + 0.75}] $y
    return [expr {$x + 0.75}]
}

proc dummy {name} {
    global dev
    to_ring $name 0
    to_ring $name $dev($name,nf)
    tie_gate $name 0
}

# tracks and rails
set r0_y 60.0
set vdd_y 92.6
set nbias_y 89.2
set en_y 90.0
set pbias_y 90.8
set up_y 90.8
set dn_y 91.6
set ndiode_y 78.0
set nshift_y 78.8
set nsink_y 79.6
set ndn_y 77.2
set nup_y 78.8
set slice_nup_y 80.4
set pslice_y 81.2
set jumper_y 87.6
set vctrl_y 72.7
set dump_y 73.5
set pb_y 70.3
set mirror_y 71.1

# pump capacitor: sixteen 25 um units in two rows, top plates on a met4 bus between the rows
set cap_pitch 27.3
set row_a 2.5
set row_b 30.9
# a narrow top-plate contact: Magic counts metal4 over the bottom plate as wiring, about 55 fF a unit
# with the generator's full contact, although the plate beneath shields it
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 25
dict set params l 25
dict set params ccov 10
for {set i 0} {$i < 16} {incr i} {
    set x [expr {2.0 + $cap_pitch * ($i % 8)}]
    set y [expr {$i < 8 ? $row_a : $row_b}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cpump$i {*}$params
    load lintock_pump
    if {$i < 8} {
        rect metal4 [expr {$x + 2.0}] [expr {$y + 24.5}] [expr {$x + 23.0}] 28.4
    } else {
        rect metal4 [expr {$x + 2.0}] 30.4 [expr {$x + 23.0}] [expr {$y + 0.9}]
    }
}
rect metal4 2.4 28.3 223.4 30.5

# bottom plates: one VSS sheet, tied to the VSS pin below and to the rail above
set sheet_end [expr {2.0 + 7 * $cap_pitch + 26.86}]
rect metal3 2.0 0.6 $sheet_end 27.9
rect metal3 2.0 30.9 $sheet_end 59.9
rect metal3 0.6 0.6 2.0 59.9
for {set x 22.0} {$x < 200.0} {set x [expr {$x + 8.0}]} {
    via 2 $x 1.1
}
hwire metal2 0.6 220.5 $r0_y 1.4
for {set x 1.3} {$x < 219.0} {set x [expr {$x + 10.0}]} {
    via 2 $x 59.55
}

# VCTRL off the bus at the right end, to the pin and up the right side
rect metal3 220.6 28.3 223.6 30.5
via 3 221.0 29.0
via 3 221.0 29.8
via 2 222.6 29.4
vwire metal2 222.6 29.4 $vctrl_y 0.8
via 1 222.6 $vctrl_y

# sink: Mshift, eight 16 um units of Msinkdiode (a) and Msink (b) as abbaabba between dummies,
# then Msinkcascode, drawn like Mshift
mos Mshift sky130_fd_pr__nfet_01v8_lvt 1.9 60.0 8 1 1
set units {dummy_sink_left Msinkdiode_a Msink_a Msink_b Msinkdiode_b Msinkdiode_c Msink_c Msink_d Msinkdiode_d dummy_sink_right}
set k 0
foreach unit $units {
    mos $unit sky130_fd_pr__nfet_01v8 [expr {4.93 + 9.43 * $k}] 60.0 16 8 1
    incr k
}
mos Msinkcascode sky130_fd_pr__nfet_01v8_lvt 99.83 60.0 8 1 1
hwire metal1 1.9 102.26 $r0_y 0.3
for {set x 4.0} {$x < 101.0} {set x [expr {$x + 5.0}]} {
    via 1 $x $r0_y
}

foreach unit $units {
    if {[string match dummy* $unit]} {
        dummy $unit
        continue
    }
    to_ring $unit 1
    set track [expr {[string match Msinkdiode* $unit] ? $nshift_y : $nsink_y}]
    col_drop $unit 0 75.975 $track
}
hwire metal1 [expr {[finger Msinkdiode_a 0] - $dev(Msinkdiode_a,pad)}] \
    [expr {[finger Msinkdiode_d 0] + $dev(Msinkdiode_d,pad)}] [gate Msinkdiode_a] 0.23
foreach x {40.0 68.0} {
    rect metal1 $x [expr {[gate Msinkdiode_a] - 0.115}] [expr {$x + 0.6}] [expr {$ndiode_y + 0.2}]
}

tie_gate Mshift 1
foreach name {Mshift Msinkcascode} {
    set x [finger $name 0]
    rect metal1 [expr {$x - 0.25}] [expr {[gate $name] - 0.115}] [expr {$x + 0.25}] [expr {$ndiode_y + 0.2}]
}
col_drop Mshift 0 66.0 $nshift_y
col_drop Msinkcascode 0 66.0 $nsink_y
col_drop Msinkcascode 1 65.0 $ndn_y

hwire metal1 [expr {[finger Mshift 0] - 0.25}] [expr {[finger Msinkcascode 0] + 0.25}] $ndiode_y
hwire metal1 [expr {[col Mshift 0] - 0.18}] [expr {[col Msinkdiode_d 0] + 0.18}] $nshift_y
hwire metal1 [expr {[col Msink_a 0] - 0.18}] [expr {[col Msinkcascode 0] + 0.18}] $nsink_y

# up source and replica, four slices each in one row between dummies: the pair left on with RANGE high
# sits in the middle, and the two sets share one centroid
set slots {dummy_slice_left Mup2 Mreplica2 Mreplica3 Mup1 Mreplica1 Mup3 Mup4 Mreplica4 dummy_slice_right}
set k 0
foreach slot $slots {
    mos $slot sky130_fd_pr__pfet_01v8_lvt [expr {0.615 + 9.43 * $k}] 82.065 1.05 7.88 1
    incr k
}
foreach slot $slots {
    if {[string match dummy* $slot]} {
        dummy $slot
        continue
    }
    to_ring $slot 1
    col_drop $slot 0 [centre $slot] [expr {[string match Mup* $slot] ? $slice_nup_y : $ndiode_y}]
    set gate_track [expr {[string index $slot end] == 1 ? $pbias_y : $pslice_y}]
    drop $dev($slot,x) [gate $slot] $gate_track
}
hwire metal1 [expr {$dev(dummy_slice_left,x) - 4.0}] [expr {$dev(dummy_slice_right,x) + 4.0}] $dev(Mup1,ring) 0.3
foreach x {5.0 35.0 60.0 88.0} {
    drop $x $dev(Mup1,ring) $vdd_y
}
hwire metal1 [expr {[col Mup2 0] - 0.18}] 95.38 $slice_nup_y
hwire metal1 [expr {$dev(Mup2,x) - 0.18}] 94.88 $pslice_y
drop 95.2 $slice_nup_y $nup_y

# RANGE: its complement, the transmission gate from PBIAS to the gated slices and the clamp that holds
# them at VDD, nfets below and pfets above, with the gates joined on lanes between the rows
foreach {name type x y w} {
    Minvn_rangeb sky130_fd_pr__nfet_01v8 96.0 80.6 0.42
    Mpassn sky130_fd_pr__nfet_01v8_lvt 99.4 80.6 0.42
    Minvp_rangeb sky130_fd_pr__pfet_01v8 96.0 84.3 0.84
    Mpassp sky130_fd_pr__pfet_01v8 99.4 84.3 0.42
    Mclampslice sky130_fd_pr__pfet_01v8 102.3 84.3 0.42
} {
    mos $name $type $x $y $w 0.15 1
}
rect nwell 94.9 83.85 104.2 86.715
foreach name {Minvn_rangeb Minvp_rangeb Mclampslice} {
    to_ring $name 0
}
set lane_rangeb 83.75
set lane_range [gate Minvp_rangeb]

# complement: gates joined as in the other complements, output on a met2 column
set x [col Minvn_rangeb 1]
via 1 $x [centre Minvn_rangeb] v
via 1 $x [centre Minvp_rangeb] v
vwire metal2 $x [centre Minvn_rangeb] [centre Minvp_rangeb]
set x_gate $dev(Minvn_rangeb,x)
rect metal1 [expr {$x_gate - 0.145}] [expr {[gate Minvn_rangeb] - 0.115}] \
    [expr {$x_gate + 0.145}] [expr {[gate Minvp_rangeb] + 0.115}]

# RANGE from its pin to the complement and to the pass pfet
vwire metal2 95.35 82.75 $height
via 1 95.35 82.75
hwire metal1 95.17 $x_gate 82.75 0.23
hwire metal1 $x_gate [expr {$dev(Mpassp,x) + 0.145}] $lane_range 0.23

# rangeb to the pass nfet and the clamp
rect metal2 [expr {$x - 0.13}] [expr {$lane_rangeb - 0.13}] 97.73 [expr {$lane_rangeb + 0.13}]
via 1 97.6 $lane_rangeb
hwire metal1 97.42 [expr {$dev(Mclampslice,x) + 0.145}] $lane_rangeb 0.23
set y [gate Mpassn]
hwire metal1 99.335 [expr {$dev(Mpassn,x) + 0.145}] $y 0.23
vwire metal1 99.45 [expr {$y - 0.115}] [expr {$lane_rangeb + 0.115}] 0.23
vwire metal1 $dev(Mclampslice,x) [expr {$lane_rangeb - 0.115}] [expr {$lane_range + 0.115}] 0.29

# PBIAS into the pass gate from the top track, pslice out over the pfets to the slices' track
set x [col Mpassn 0]
via 1 $x [centre Mpassn] v
via 1 $x [centre Mpassp] v
vwire metal2 $x [centre Mpassn] $pbias_y
via 1 $x $pbias_y
foreach name {Mpassn Mpassp Mclampslice} {
    via 1 [col $name 1] [centre $name] v
}
vwire metal2 [col Mpassn 1] [centre Mpassn] $jumper_y
vwire metal2 [col Mclampslice 1] [centre Mclampslice] $jumper_y
via 1 [col Mpassn 1] $jumper_y
via 1 [col Mclampslice 1] $jumper_y
drop 94.7 $jumper_y $pslice_y
hwire metal1 94.52 [expr {[col Mclampslice 1] + 0.18}] $jumper_y

# supplies of the RANGE devices: nfet rings to the VSS rail, pfet rings to the VDD track
hwire metal1 95.79 101.3 $dev(Minvn_rangeb,ring) 0.3
via 1 98.2 $dev(Minvn_rangeb,ring)
vwire metal2 98.2 $dev(Minvn_rangeb,ring) $r0_y 0.4
foreach {name x} {Minvp_rangeb 95.95 Mpassp 101.0 Mclampslice 103.9} {
    drop $x $dev($name,ring) $vdd_y
}

# steering switches, the up pair drawn like the down pair
set k 0
foreach name {Mupctrl Mupdump Mdnctrl Mdndump} {
    mos $name sky130_fd_pr__nfet_01v8_lvt [expr {104.0 + 1.58 * $k}] 74.9 0.42 0.15 1
    incr k
}
mos Mclamp sky130_fd_pr__nfet_01v8 113.0 74.9 1 1 1
hwire metal1 104.0 116.2 $dev(Mclamp,ring) 0.3
foreach {name source drain} {Mupctrl nup vctrl Mupdump nup dump Mdnctrl ndn vctrl Mdndump ndn dump} {
    col_drop $name 0 [centre $name] [set ${source}_y]
    col_drop $name 1 [centre $name] [set ${drain}_y]
    set gate_via($name) [gate_stub $name]
}
to_ring Mclamp 1
col_drop Mclamp 0 [centre Mclamp] $vctrl_y
via 1 $dev(Mclamp,x) [gate Mclamp]
hwire metal1 [expr {[col Msinkcascode 1] - 0.18}] [expr {[col Mdndump 0] + 0.18}] $ndn_y
hwire metal1 95.02 [expr {[col Mupdump 0] + 0.18}] $nup_y

# complements of UP, DN and EN, each output straight above the gate it drives
foreach {in out x} {upb Mupdump 106.11 dnb Mdndump 109.27 enb Mclamp 113.205} {
    mos Minvn_$in sky130_fd_pr__nfet_01v8 $x 79.7 0.42 0.15 1
    mos Minvp_$in sky130_fd_pr__pfet_01v8 $x 82.2 0.84 0.15 1
    to_ring Minvn_$in 0
    to_ring Minvp_$in 0
    set x_out [col Minvn_$in 1]
    via 1 $x_out [centre Minvp_$in] v
    via 1 $x_out [centre Minvn_$in] v
    vwire metal2 $x_out [centre Minvp_$in] [gate $out]
    set x_gate $dev(Minvn_$in,x)
    rect metal1 [expr {$x_gate - 0.145}] [expr {[gate Minvn_$in] - 0.115}] \
        [expr {$x_gate + 0.145}] [expr {[gate Minvp_$in] + 0.115}]
}
rect nwell 105.845 81.935 115.05 84.615
hwire metal1 106.0 116.2 $dev(Minvn_upb,ring) 0.3
hwire metal1 106.0 115.0 $dev(Minvp_upb,ring) 0.3
via 1 116.0 $dev(Minvn_upb,ring)
via 1 116.0 $dev(Mclamp,ring)
vwire metal2 116.0 $dev(Minvn_upb,ring) $r0_y 0.4
drop 111.9 $dev(Minvp_upb,ring) $vdd_y

# inputs of the complements
foreach {in x_in} [list upb $gate_via(Mupctrl) dnb $gate_via(Mdnctrl) enb 112.5] {
    set y [gate Minvn_$in]
    rect metal1 [expr {$x_in - 0.18}] [expr {$y - 0.115}] [expr {$dev(Minvn_$in,x) + 0.145}] [expr {$y + 0.115}]
    via 1 $x_in $y
}
vwire metal2 $gate_via(Mupctrl) [gate Mupctrl] $up_y
via 1 $gate_via(Mupctrl) $up_y
hwire metal1 [expr {$gate_via(Mupctrl) - 0.18}] 140.18 $up_y
vwire metal2 $gate_via(Mdnctrl) [gate Mdnctrl] $dn_y
via 1 $gate_via(Mdnctrl) $dn_y
hwire metal1 [expr {$gate_via(Mdnctrl) - 0.18}] 146.18 $dn_y
drop 112.5 [gate Minvn_enb] $en_y

# buffer: pfet row under the VDD side, nfet row on the VSS rail
set p_top 84.3
# Moff and Mbias keep a gap to their taller neighbours, whose ring contacts fall on another pitch
mos Moff sky130_fd_pr__pfet_01v8 120.4 [expr {$p_top - 2.31}] 1 0.15 1
rect nwell 121.9 [expr {$p_top - 2.575}] 122.7 [expr {$p_top + 0.265}]
set x 122.58
foreach {name type l nf} {
    Mpdiode sky130_fd_pr__pfet_01v8 1 2
    Mtail sky130_fd_pr__pfet_01v8 1 2
    dummy_pair_left sky130_fd_pr__pfet_01v8_lvt 2 1
    Minp sky130_fd_pr__pfet_01v8_lvt 2 4
    Minn sky130_fd_pr__pfet_01v8_lvt 2 4
    dummy_pair_right sky130_fd_pr__pfet_01v8_lvt 2 1
} {
    mos $name $type $x [expr {$p_top - 9.31}] 8 $l $nf
    set x [expr {$x + ($l + 0.29) * ($nf - 1) + $l + 1.43}]
}
mos Mbias sky130_fd_pr__nfet_01v8 122.28 60.0 2 4 1
set x 128.31
foreach {name type w l nf} {
    dummy_load_left sky130_fd_pr__nfet_01v8_lvt 8 4 1
    Mloaddiode sky130_fd_pr__nfet_01v8_lvt 8 4 2
    Mload sky130_fd_pr__nfet_01v8_lvt 8 4 2
    dummy_load_right sky130_fd_pr__nfet_01v8_lvt 8 4 1
} {
    mos $name $type $x 60.0 $w $l $nf
    set x [expr {$x + ($l + 0.29) * ($nf - 1) + $l + 1.43}]
}
hwire metal1 120.4 157.48 $dev(Minp,ring) 0.3
foreach x {131.0 136.0 152.0 156.0} {
    drop $x $dev(Minp,ring) $vdd_y
}
hwire metal1 122.28 158.61 $dev(Mload,ring) 0.3
for {set x 124.0} {$x < 158.0} {set x [expr {$x + 5.0}]} {
    via 1 $x $r0_y
}

# supply columns and dummies
to_ring Moff 1
foreach name {Mpdiode Mtail} {
    to_ring $name 0
    to_ring $name 2
}
foreach name {Mloaddiode Mload} {
    to_ring $name 0
    to_ring $name 2
}
to_ring Mbias 1
foreach name {dummy_pair_left dummy_pair_right dummy_load_left dummy_load_right} {
    dummy $name
}
foreach name {Mpdiode Mtail Minp Minn Mloaddiode Mload} {
    gate_bar $name
}

# pb: Mbias into the diode, Mtail and Moff
col_drop Moff 0 [centre Moff] $pb_y
col_drop Mpdiode 1 78.0 $pb_y
via 1 [col Mpdiode 1] [gate Mpdiode]
drop [finger Mtail 0] [gate Mtail] $pb_y
col_drop Mbias 0 [centre Mbias] $pb_y
hwire metal1 [expr {[col Moff 0] - 0.18}] [expr {[finger Mtail 0] + 0.18}] $pb_y

# tail across Mtail, Minp and Minn
foreach {name j} {Mtail 1 Minp 0 Minp 2 Minp 4 Minn 0 Minn 2 Minn 4} {
    via 1 [col $name $j] 82.0 v
}
hwire metal2 128.0 153.61 82.0 0.6

# mirror and dump: drains of the pair on a bar below the tail, load drains straight up
foreach {name net} {Minp mirror Minn dump} {
    via 1 [col $name 1] 77.5 v
    via 1 [col $name 3] 77.5 v
    hwire metal2 [expr {[col $name 1] - 0.13}] [expr {[col $name 3] + 0.13}] 77.5 0.6
    col_drop $name 1 77.5 [set ${net}_y]
}
via 1 [col Minn 1] [gate Minn]
drop [finger Minp 3] [gate Minp] $vctrl_y
col_drop Mloaddiode 1 66.0 $mirror_y
via 1 [col Mloaddiode 1] [gate Mloaddiode]
col_drop Mload 1 66.0 $dump_y
drop [finger Mload 1] [gate Mload] $mirror_y
hwire metal1 136.1 150.65 $mirror_y

# NBIAS and EN down from the top tracks
drop 126.0 [gate Mbias] $nbias_y
set y [gate Moff]
rect metal1 120.07 [expr {$y - 0.115}] [expr {$dev(Moff,x) + 0.145}] [expr {$y + 0.115}]
drop 120.25 $y $en_y

# compensation capacitor, top plate to dump through a met3 island on its left
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 22
dict set params l 22
box [um 163.0] [um 60.0] [um 163.0] [um 60.0]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Ccomp {*}$params
load lintock_pump
rect metal3 163.0 59.5 186.86 60.5
rect metal4 159.9 70.0 164.0 72.0
rect metal3 159.8 70.4 161.4 71.6
via 3 160.3 71.0
via 2 160.95 71.0
vwire metal2 160.95 71.0 $dump_y
via 1 160.95 $dump_y

# VCTRL and dump along the channel
hwire metal1 104.8 222.9 $vctrl_y
hwire metal1 106.4 161.15 $dump_y

# top tracks from the pins on the left
hwire metal1 11.7 126.2 $nbias_y
hwire metal1 27.82 120.43 $en_y
hwire metal1 19.82 [expr {[col Mpassn 0] + 0.18}] $pbias_y
hwire metal1 0.6 225.4 $vdd_y 1.2

# pins
proc pin {name index x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c metal2
    port make $index
}
pin UP 1 139.7 90.5 140.3 $height
via 1 140.0 $up_y
pin DN 2 145.7 91.3 146.3 $height
via 1 146.0 $dn_y
pin VCTRL 3 222.2 28.6 $width 30.2
pin NBIAS 4 11.7 88.9 12.3 $height
via 1 12.0 $nbias_y
pin PBIAS 5 19.7 90.5 20.3 $height
via 1 20.0 $pbias_y
pin EN 6 27.7 89.7 28.3 $height
via 1 28.0 $en_y
pin RANGE 7 95.05 92.6 95.65 $height
pin VDD 8 50.0 92.0 80.0 $height
for {set x 51.0} {$x < 80.0} {set x [expr {$x + 2.0}]} {
    via 1 $x $vdd_y
}
port use power
pin VSS 9 20.0 0.0 200.0 2.0
port use ground

snap internal
box 0um 0um [um $width] [um $height]
property FIXED_BBOX [box values]
writeall force
quit -noprompt
