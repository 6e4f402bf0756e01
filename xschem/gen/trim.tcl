# types out xschem/lintock_trim.sch: the trim array is a regular chain of res_high_po units, each binary
# section shorted by its own switch
#   tclsh xschem/gen/trim.tcl xschem/lintock_trim.sch benches/trim_lengths.spice
# the second file gives the body sizes to the decks that build the typical code's path from kit bodies

set width 1.41
set unit_length 5.9
set base_length 48.38
set base_pieces 5

set lines {}
set label_count 0
set pins {}

proc put {text} { lappend ::lines $text }
# a wire; the first wire of an inner net carries its name
proc wire {x1 y1 x2 y2 {net ""}} {
  put "N $x1 $y1 $x2 $y2 {lab=$net}"
  if {$net ne "" && ![regexp {^(VDD|VSS|VREF|TRIM\d)$} $net] && ![info exists ::named($net)]} {
    set ::named($net) 1
    put "C {lab_wire.sym} [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] 0 0 {name=l[incr ::label_count] lab=$net}"
  }
}
proc label {x y net} { put "C {lab_pin.sym} $x $y 0 0 {name=l[incr ::label_count] lab=$net}" }
proc pin {kind x y rotation net} { dict set ::pins $net "C {$kind.sym} $x $y $rotation 0 {name=p%d lab=$net}" }
proc note {x y text} { put "T {$text} $x $y 0 0 0.3 0.3 {}" }

proc resistor {name x y} {
  put "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=$::width L=[set ::length] model=res_high_po spiceprefix=X mult=1}"
  label [expr {$x - 20}] $y VSS
}

proc mos {symbol name x y flip attributes} {
  put "C {sky130_fd_pr/$symbol.sym} $x $y 0 $flip {name=$name $attributes spiceprefix=X}"
}

# the chain runs down the sheet at x = 0, from VDD at the top to VREF at the bottom, with each
# section's switch and gate inverter on its left
pin iopin 0 -40 0 VDD
wire 0 -40 0 0 VDD
note 80 -40 "binary sections, the smallest at VDD so that every closed switch keeps its gate drive"
note 80 0 "res_high_po units W = 1.41 um: the unit sets the step, the base the typical code"

set ends {VDD t0 t1 t2 t3 t4}
set top 0
for {set bit 0} {$bit < 5} {incr bit} {
  set count [expr {1 << $bit}]
  set upper [lindex $ends $bit]
  set lower [lindex $ends [expr {$bit + 1}]]
  set pad [expr {max(0, 240 - (80 * $count + 20))}]

  # resistor units
  set ::length $unit_length
  set y [expr {$top + 20 + $pad}]
  wire 0 $top 0 $y $upper
  for {set index 0} {$index < $count} {incr index} {
    resistor Rtrim${bit}_$index 0 [expr {$y + 30}]
    set net [expr {$index == $count - 1 ? $lower : "s${bit}_[expr {$index + 1}]"}]
    wire 0 [expr {$y + 60}] 0 [expr {$y + 80}] $net
    set y [expr {$y + 80}]
  }
  set bottom $y

  # shorting switch across the section
  set middle [expr {($top + $bottom) / 2}]
  mos pfet_01v8_hvt Mswitch$bit -140 $middle 0 \
    "L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt"
  wire -120 [expr {$middle - 30}] -120 $top $upper
  wire -120 $top 0 $top $upper
  wire -120 [expr {$middle + 30}] -120 $bottom $lower
  wire -120 $bottom 0 $bottom $lower
  wire -120 $middle -80 $middle VDD
  label -80 $middle VDD

  # gate inverter
  mos pfet_01v8 Minvp$bit -320 [expr {$middle - 60}] 0 \
    "L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8"
  mos nfet_01v8 Minvn$bit -320 [expr {$middle + 60}] 0 \
    "L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8"
  label -300 [expr {$middle - 90}] VDD
  label -300 [expr {$middle + 90}] VSS
  wire -300 [expr {$middle - 60}] -280 [expr {$middle - 60}] VDD
  label -280 [expr {$middle - 60}] VDD
  wire -300 [expr {$middle + 60}] -280 [expr {$middle + 60}] VSS
  label -280 [expr {$middle + 60}] VSS
  wire -300 [expr {$middle - 30}] -300 [expr {$middle + 30}] trimb$bit
  wire -300 $middle -160 $middle trimb$bit
  wire -340 [expr {$middle - 60}] -340 [expr {$middle + 60}] TRIM$bit
  wire -420 $middle -340 $middle TRIM$bit
  pin ipin -420 $middle 0 TRIM$bit

  set top $bottom
}
note -1100 40 "hvt switches W = 200 um: about 19 ohm on, and little leakage at ff and 105 C"
note -1100 80 "inverters at L = 0.5 um keep their leakage out of the reference current"

# base section
set ::length $base_length
note 80 [expr {$top + 20}] "base in $base_pieces pieces of $base_length um, set with the unit so that the typical code is 18"
set y $top
for {set index 0} {$index < $base_pieces} {incr index} {
  set net [expr {$index == $base_pieces - 1 ? "VREF" : "b[expr {$index + 1}]"}]
  wire 0 $y 0 [expr {$y + 20}] [expr {$index == 0 ? "t4" : "b$index"}]
  resistor Rbase$index 0 [expr {$y + 50}]
  set y [expr {$y + 80}]
}
wire 0 $y 0 [expr {$y + 40}] VREF
pin iopin 0 [expr {$y + 40}] 0 VREF
pin iopin -420 [expr {$y + 40}] 0 VSS

set handle [open [lindex $argv 0] w]
puts $handle "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
# pins in the order of the cell's ports
set number 0
foreach net {VDD VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS} {
  puts $handle [format [dict get $pins $net] [incr number]]
}
puts $handle [join $::lines "\n"]
close $handle

set handle [open [lindex $argv 1] w]
puts $handle "* written by xschem/gen/trim.tcl: the trim array's body sizes in um"
puts $handle ".param trim_width=$width trim_unit_length=$unit_length trim_base_length=$base_length"
close $handle
