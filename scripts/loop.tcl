# decks of the whole loop and its parts, written and run for the command benches
# every deck reads the corner's models and the cells from the files that signoff names

source [file join [file dirname [info script]] wave.tcl]

namespace eval loop {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable cosim [file join $root build cosim lintock_ctrl_cosim.so]
  variable sequencer [file join $root build bench lintock_bench_cosim.so]
  # the range that a deck runs in unless a plan changes it: 0 for 100 MHz, 1 for 25 MHz
  variable range 0
  # the typical trim code, from the trim bench at tt; the loop bench runs it at every corner
  variable typical_code 18
  # a ramp interval put off by the bench for the trim runs outside CI: none, long or short
  variable interval_error ""
  # the pump sink's diode gate in the core's extraction
  variable sink_gate xcore.xpump_ndiode
}

proc loop::need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set: run this bench through signoff" }
  return $::env($name)
}

# periods of an interval and of its ramp in a range
proc loop::periods {{range {}}} {
  if {$range eq {}} { set range $loop::range }
  return [expr {$range ? 8 : 20}]
}

proc loop::ramp_periods {{range {}}} {
  if {$range eq {}} { set range $loop::range }
  return [expr {$range ? 4 : 16}]
}

proc loop::code_bits {code} {
  if {![string is integer -strict $code] || $code < 0 || $code > 31} { error "trim code $code is not 0 to 31" }
  return [lmap bit {4 3 2 1 0} { expr {($code >> $bit) & 1} }]
}

# netlist lines common to every deck
proc loop::preamble {title} {
  variable root
  set header [need SIGNOFF_HEADER]
  set netlist [need SIGNOFF_NETLIST]
  return [join [list "* $title" ".include \"$header\"" ".include \"$netlist\"" \
    ".include \"[file join $root spice lintock.spice]\"" \
    "vdd vdd 0 {vdd}" "vss vss 0 0" "vddtb vddtb 0 {vdd}"] "\n"]
}

# the kit's standard cells, for the logic's drivers and loads
proc loop::kit_cells {} {
  return ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""
}

# trim pins as static levels, through the resistance of a pad and wire
proc loop::trim_pins {code} {
  set lines {}
  foreach bit [code_bits $code] name {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} {
    lappend lines "r[string tolower $name] [string tolower $name] [expr {$bit ? "vdd" : "vss"}] 100"
  }
  return [join $lines "\n"]
}

# RANGE as a static level through its buffer
proc loop::range_pin {{range {}}} {
  if {$range eq {}} { set range $loop::range }
  return [join [list "vrange range_in 0 [expr {$range ? "{vdd}" : 0}]" \
    "xdrive_range range_in vss vss vddtb vddtb range sky130_fd_sc_hd__buf_2"] "\n"]
}

# the logic with the bench's sequencer on RANGE, which watches RSTB and LOCK: it changes the range after
# a count of intervals in lock and raises done when the plan is through (benches/lintock_sequencer.v)
proc loop::sequenced {plan} {
  variable sequencer
  if {![file exists $sequencer]} { error "no $sequencer: run make first" }
  if {$plan ni {0 1 2 3 4}} { error "no sequencer plan '$plan': use 0 to 4" }
  set lines [list [library] [bench_library sequenced.spice]]
  foreach bit {2 1 0} {
    lappend lines "vplan$bit plan${bit}_in 0 [expr {($plan >> $bit) & 1 ? "{vdd}" : 0}]"
  }
  lappend lines "xlogic clk en dec plan2_in plan1_in plan0_in rstb hold cmp up dn lock range done vdd vss lintock_sequenced_logic"
  return [join $lines "\n"]
}

# the logic in d_cosim with its drivers and clock pins, read from the bench library with $ROOT filled in
proc loop::library {} {
  variable cosim
  if {![file exists $cosim]} { error "no $cosim: run make first" }
  return [bench_library logic.spice]
}

# a library of the benches, copied into the run's folder with $ROOT filled in
proc loop::bench_library {name} {
  variable root
  set handle [open [file join $root benches $name] r]
  set text [string map [list {$ROOT} $root] [read $handle]]
  close $handle
  set path [file join [need SIGNOFF_DIR] $name]
  set handle [open $path w]
  puts $handle $text
  close $handle
  return ".include \"$path\""
}

proc loop::logic {} {
  return [join [list [library] "xlogic clk en range dec rstb hold cmp up dn lock vdd vss lintock_logic"] "\n"]
}

# the synthesised logic as the kit's transistor-level cells, with the pin load on CLK
proc loop::logic_cells {} {
  variable root
  set netlist [file join $root build synth lintock_ctrl.spice]
  if {![file exists $netlist]} { error "no $netlist: run make first" }
  return [join [list ".include \"$netlist\"" \
    "xctrl clk en range dec rstb hold cmp up dn lock vdd vss lintock_ctrl" "cpin clk vss 50f"] "\n"]
}

proc loop::clock_pins {} {
  return [join [list [library] "xclockload clk vss lintock_clock_load"] "\n"]
}

# EN through its buffer: a short low pulse at the start clears the logic
proc loop::enable {low_until} {
  return [join [list \
    "ven en_in 0 pwl(0 0 $low_until 0 [expr {$low_until + 50e-12}] {vdd})" \
    "xdrive_en en_in vss vss vddtb vddtb en sky130_fd_sc_hd__buf_2"] "\n"]
}

# run ngspice on a deck in the bench's folder, and fail on any error it reports
proc loop::run {name text} {
  set folder [need SIGNOFF_DIR]
  set deck [file join $folder $name.sp]

  # one thread a run, where ngspice's own default is two; and SPICE's default bound on truncation error
  # (trtol 7), which ngspice otherwise cuts to 1 for the logic's d_cosim devices. The whole-loop decks'
  # 100 ps step bound sets their step: over 3 us of the loop at tt, trtol 7 moved the intervals of the
  # limit cycle near lock by under 0.01% and took 23% fewer iterations
  if {![regsub {\n\.control\n} $text "\n.control\nset num_threads=1\nset xtrtol=7\n" text]} { error "the deck $name has no control section" }
  set handle [open $deck w]
  puts $handle $text
  puts $handle ".end"
  close $handle
  set log [file join $folder $name.log]
  if {[catch {exec ngspice -b $deck >& $log} message]} {
    error "ngspice failed on $name: $message (see $log)"
  }
  set handle [open $log r]
  set output [read $handle]
  close $handle
  foreach line [split $output "\n"] {
    if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!} $line]} {
      error "ngspice on $name: [string trim $line] (see $log)"
    }
  }
  return $output
}

proc loop::value {output name} {
  if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
    error "no value of $name in the output"
  }
  return $value
}

# about 5% (long, short) or 1% (long1, short1) of ramp interval error, put in at the bench level: a
# diode copy on VREF takes part of the reference current (long), or a mirror copy adds to the ramp
# current (short); the sizes were set from the interval each gave on the extracted core, since the
# core's diode and mirror carry their enable switches and cascodes
proc loop::error_lines {vref iramp} {
  variable interval_error
  set device sky130_fd_pr__nfet_01v8
  switch -- $interval_error {
    "" { return "" }
    long { return "xerror $vref $vref vss vss $device l=4 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58" }
    short { return "xerror $iramp $vref vss vss $device l=4 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18" }
    long1 { return "xerror $vref $vref vss vss $device l=6.6 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42" }
    short1 { return "xerror $iramp $vref vss vss $device l=6.5 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42" }
    default { error "no ramp interval error '$interval_error': use long, short, long1 or short1" }
  }
}

# the kit's resistance of each trim body and capacitance of each ramp capacitor, each device alone at the corner
proc loop::passives {} {
  set netlist [need SIGNOFF_NETLIST]
  set handle [open $netlist r]
  set text [string map [list "\n+" " "] [read $handle]]
  close $handle
  set cell {}
  set bodies {}
  set capacitors {}
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { set cell [string tolower $name] }
    if {$cell eq "lintock_trim" && [regexp -nocase {^\s*(xrbase\S*|xrtrim[0-4]_\S*)\s.*sky130_fd_pr__res_high_po\S*\s+(.*)$} $line -> name values]} {
      lappend bodies [string tolower $name] $values
    }
    if {$cell eq "lintock_ramp" && [regexp -nocase {^\s*(xcramp\S*)\s.*sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> name values]} {
      lappend capacitors [string tolower $name] $values
    }
  }
  if {![llength $bodies]} { error "the trim array has no resistor bodies named rbase or rtrim<k>_" }
  if {![llength $capacitors]} { error "the ramp has no capacitors named cramp" }

  set lines [list "* passives alone" [lindex [split [preamble passives] "\n"] 1]]
  set resistor_prints {}
  set capacitor_prints {}
  foreach {name values} $bodies {
    set values [regsub -all -nocase {\m(mult|m)=\S+} $values ""]
    lappend lines "v$name n$name 0 1" "x$name n$name 0 0 sky130_fd_pr__res_high_po $values"
    lappend resistor_prints "let r_$name = -1 / i(v$name)" "print r_$name"
  }
  foreach {name values} $capacitors {
    set values [regsub -all -nocase {\m(mult|m|mf)=\S+} $values ""]
    lappend lines "v$name n$name 0 dc 0 ac 1" "x$name n$name 0 sky130_fd_pr__cap_mim_m3_1 $values"
    lappend capacitor_prints "let c_$name = -imag(i(v$name)) / (2 * pi * 1e6)" "print c_$name"
  }
  lappend lines ".control" "op" {*}$resistor_prints "ac lin 1 1e6 1e6" {*}$capacitor_prints ".endc"
  set output [run passives [join $lines "\n"]]

  set base 0.0
  set bits {0.0 0.0 0.0 0.0 0.0}
  foreach {name values} $bodies {
    set ohms [value $output r_$name]
    if {[regexp {^xrbase} $name]} {
      set base [expr {$base + $ohms}]
    } else {
      regexp {^xrtrim([0-4])_} $name -> bit
      lset bits $bit [expr {[lindex $bits $bit] + $ohms}]
    }
  }
  set farads 0.0
  foreach {name values} $capacitors {
    set farads [expr {$farads + [value $output c_$name]}]
  }
  return [dict create base $base bits $bits capacitance $farads]
}

# the kit's R at a code: the base and every section whose bit is low
proc loop::resistance {passives code} {
  set ohms [dict get $passives base]
  foreach bit {0 1 2 3 4} {
    if {!(($code >> $bit) & 1)} { set ohms [expr {$ohms + [lindex [dict get $passives bits] $bit]}] }
  }
  return $ohms
}

# the ramp interval at balance, from one ramp of a fixed length: the held ramp extended along its slope
# to the held reference. It sets the VCTRL preset, so that a loop run starts near lock. The run holds the
# core as drawn (its extraction once there is one), so that the ramp node carries the core's wiring.
# Conditions such as {vdd 1.8 temp 27} replace the corner's supply and temperature; a run under other
# conditions takes a name of its own, so that its deck and log are kept beside the corner's.
proc loop::balance_interval {code {conditions {}} {name balance}} {
  set start 500e-9
  set length 160e-9
  set hold [expr {$start + $length}]
  set lines [list [preamble "ramp at balance"] [kit_cells] [trim_pins $code]]
  if {[dict exists $conditions temp]} { lappend lines ".temp [dict get $conditions temp]" }
  if {[dict exists $conditions vdd]} { lappend lines ".param vdd=[dict get $conditions vdd]" }
  lappend lines \
    "ven en_in 0 pwl(0 0 10n 0 10.05n {vdd})" \
    "vrstb rstb_in 0 pwl(0 0 $start 0 [expr {$start + 50e-12}] {vdd})" \
    "vhold hold_in 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 300n 0 300.05n {vdd} $start {vdd} [expr {$start + 50e-12}] 0 $hold 0 [expr {$hold + 50e-12}] {vdd})" \
    "vcmp cmp_in 0 0" "vpump pump_in 0 0" \
    "xdrive_en en_in vss vss vddtb vddtb en sky130_fd_sc_hd__buf_2" \
    "xdrive_rstb rstb_in vss vss vddtb vddtb rstb sky130_fd_sc_hd__buf_2" \
    "xdrive_hold hold_in vss vss vddtb vddtb hold sky130_fd_sc_hd__buf_2" \
    "xdrive_cmp cmp_in vss vss vddtb vddtb cmp sky130_fd_sc_hd__buf_2" \
    "xdrive_up pump_in vss vss vddtb vddtb up sky130_fd_sc_hd__buf_2" \
    "xdrive_dn pump_in vss vss vddtb vddtb dn sky130_fd_sc_hd__buf_2" \
    "xtrim vdd vref trim4 trim3 trim2 trim1 trim0 vss lintock_trim" \
    "xcore vref vctrl nbias pbias rstb hold cmp up dn dec en range vdd vss lintock_core" [range_pin] \
    "cw_vref vref vss 12f" [error_lines vref xcore.iramp] \
    "xdecload dec vss vss vdd vdd decload sky130_fd_sc_hd__buf_1" \
    ".save v(xcore.vramp) v(xcore.vrefs)" ".control" "tran 50p [expr {$hold + 10e-9}] 0 100p" \
    "meas tran early find v(xcore.vramp) at=[expr {$start + 40e-9}]" \
    "meas tran late find v(xcore.vramp) at=[expr {$start + 140e-9}]" \
    "meas tran held find v(xcore.vramp) at=[expr {$hold + 8e-9}]" \
    "meas tran reference find v(xcore.vrefs) at=[expr {$hold + 8e-9}]" \
    "let slope = (early - late) / 100e-9" \
    "let balance = $length + (held - reference) / slope" "print slope balance" ".endc"
  set output [run $name [join $lines "\n"]]
  if {[value $output slope] <= 0} { error "the ramp does not fall" }
  return [value $output balance]
}

# the levels paired with the frequencies f1, f2 ... that a curve's deck printed
proc loop::curve_from {output levels} {
  set curve {}
  set index 0
  foreach level $levels {
    incr index
    lappend curve $level [value $output f$index]
  }
  return $curve
}

# the ring's frequency at fixed VCTRL levels, with the reference at the code; the bias lines take
# about 400 ns to settle from enable, and the ring runs fast while they do. Eight periods are read in
# the 100 MHz range and four in the 25 MHz range.
proc loop::vco_curve {code levels} {
  variable range
  lassign [expr {$range ? {4 1500n} : {8 700n}}] count stop
  set lines [list [preamble "vco curve"] [kit_cells] [trim_pins $code] [clock_pins] [enable 0.1e-9] [range_pin] \
    "xtrim vdd vref trim4 trim3 trim2 trim1 trim0 vss lintock_trim" \
    "xref vref iramp nbias pbias en vdd vss lintock_ref" \
    "xramp_load vdd iramp vss sky130_fd_pr__res_high_po w=0.69 l=20" \
    "xvco vctrl pbias en range clk vdd vss lintock_vco" \
    "vctrl vctrl_src 0 {vctrl}" "rctrl vctrl_src vctrl 10k" ".param vctrl=0" ".save v(clk)" ".control"]
  set index 0
  foreach level $levels {
    incr index
    lappend lines "alterparam vctrl=$level" "reset" "tran 20p $stop 0 100p" \
      "meas tran first when v(clk)=0.9 rise=1 td=400n" "meas tran last when v(clk)=0.9 rise=[expr {$count + 1}] td=400n" \
      "let f$index = $count / (last - first)" "print f$index"
  }
  lappend lines ".endc"
  set output [run vco_curve [join $lines "\n"]]
  return [curve_from $output $levels]
}

# VCTRL for a frequency, by linear interpolation on a rising curve
proc loop::vctrl_for {curve frequency} {
  set points [llength $curve]
  for {set index 0} {$index + 3 < $points} {incr index 2} {
    lassign [lrange $curve $index [expr {$index + 3}]] low f_low high f_high
    if {$frequency >= $f_low && $frequency <= $f_high} {
      return [expr {$low + ($frequency - $f_low) * ($high - $low) / ($f_high - $f_low)}]
    }
  }
  error "[format %.2f [expr {$frequency / 1e6}]] MHz lies outside the VCO curve $curve"
}

# the whole loop from VCTRL preset, for at most a count of intervals at the expected frequency. Options:
#   -logic logic or logic_cells, the logic in d_cosim or as the kit's transistor-level cells
#   -saved more vectors to save
#   -settled 1 starts from an operating point with EN high, then EN low for 0.5 ns to clear the logic
#     and stop the ring, so that every bias line, the pump sink's slow gate too, starts settled
#   -plan 0 to 3 hands RANGE to the bench's sequencer, which ends the run once its plan is through;
#     without a plan RANGE holds the namespace's range and the run lasts the whole count
proc loop::whole {name code preset intervals frequency args} {
  set options [dict merge {-logic logic -saved {} -settled 0 -plan {}} $args]
  dict for {key value} $options {
    if {$key ni {-logic -saved -settled -plan}} { error "unknown option $key of loop::whole" }
  }
  set plan [dict get $options -plan]
  set stop [expr {$intervals * [periods] / $frequency}]
  set saved [list v(rstb) v(lock) v(xdut.vctrl) {*}[dict get $options -saved]]

  if {[dict get $options -settled]} {
    set start [join [list \
      "ven en_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.5n 0 1.55n {vdd})" \
      "xdrive_en en_in vss vss vddtb vddtb en sky130_fd_sc_hd__buf_2"] "\n"]
    set analysis "tran 20p $stop 0 100p"
  } else {
    set start [enable 0.5e-9]
    set analysis "tran 20p $stop 0 100p uic"
  }
  if {$plan eq {}} {
    set logic [join [list [[dict get $options -logic]] [range_pin]] "\n"]
    set ending {}
  } else {
    if {[dict get $options -logic] ne "logic"} { error "a sequenced run takes the logic in d_cosim" }
    set logic [sequenced $plan]
    # the stop condition reads only saved vectors
    lappend saved v(range) v(done)
    set ending "stop when v(done) > 0.9"
  }
  set lines [list [preamble "whole loop"] [kit_cells] [trim_pins $code] $logic $start \
    "xdut en range trim4 trim3 trim2 trim1 trim0 clk dec rstb hold cmp up dn vdd vss lintock" \
    [error_lines xdut.vref xdut.xcore.iramp] \
    ".ic v(xdut.vctrl)=$preset" ".save $saved" \
    ".control" "set wr_singlescale" "set wr_vecnames" $ending $analysis \
    "wrdata [file join [need SIGNOFF_DIR] $name.txt] $saved" ".endc"]
  run $name [join $lines "\n"]
  return [wave::read_table [file join [need SIGNOFF_DIR] $name.txt]]
}

# interval frequencies and the figures in lock, between two times of a run in one range: the
# intervals that start at or after the first rise of LOCK in the window, at most a count of them
proc loop::locked {table {after_lock 8} {range {}} {from -Inf} {to Inf}} {
  set times [dict get $table time]
  set starts {}
  foreach start [wave::crossings $times [dict get $table v(rstb)] 0.9 rise] {
    if {$start >= $from && $start <= $to} { lappend starts $start }
  }
  set frequencies [wave::interval_frequencies $starts [periods $range]]
  set lock_edges {}
  foreach edge [wave::crossings $times [dict get $table v(lock)] 0.9 rise] {
    if {$edge >= $from && $edge <= $to} { lappend lock_edges $edge }
  }
  set locked [expr {[llength $lock_edges] > 0}]
  if {$locked} {
    set since [lindex $lock_edges 0]
    set whole {}
    set first {}
    set last {}
    foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] frequency $frequencies {
      if {$start < $since || [llength $whole] == $after_lock} continue
      if {$first eq {}} { set first $start }
      lappend whole $frequency
      set last $stop
    }
  }

  # with no LOCK, or LOCK in the last interval of the run, the figures come from the run's last intervals
  if {!$locked || [llength $whole] < 2} {
    set whole [lrange $frequencies end-[expr {$after_lock - 1}] end]
    set first [lindex $starts end-[llength $whole]]
    set last [lindex $starts end]
  }
  if {[llength $whole] < 2} { error "fewer than two whole intervals in the run" }
  set mean [expr {[tcl::mathop::+ {*}$whole] / double([llength $whole])}]
  set vctrl [wave::mean $times [dict get $table v(xdut.vctrl)] $first $last]
  return [dict create locked $locked f $mean spread [wave::spread_pct $whole] intervals [llength $whole] \
    all $frequencies since [expr {$locked ? [lindex $lock_edges 0] : {}}] vctrl $vctrl]
}

# the times at which RANGE changed in a sequenced run, and the intervals from each change to the rise of
# LOCK after it, counted as the ramp starts between the two (the count of the last one is empty if
# LOCK never rose again)
proc loop::changes {table} {
  set times [dict get $table time]
  set changes [lsort -real [concat [wave::crossings $times [dict get $table v(range)] 0.9 rise] \
    [wave::crossings $times [dict get $table v(range)] 0.9 fall]]]
  set starts [wave::crossings $times [dict get $table v(rstb)] 0.9 rise]
  set rises [wave::crossings $times [dict get $table v(lock)] 0.9 rise]
  set result {}
  foreach change $changes {
    set relock {}
    foreach rise $rises { if {$rise > $change} { set relock $rise; break } }
    set count {}
    if {$relock ne {}} {
      set count 0
      foreach start $starts { if {$start > $change && $start < $relock} { incr count } }
    }
    lappend result [dict create time $change relock $relock intervals $count]
  }
  return $result
}

# the loop at a code, preset from the ring's curve at the frequency that the ramp interval at balance
# gives; the options are those of loop::whole
proc loop::whole_at {name code intervals args} {
  set expected [expr {[ramp_periods] / [balance_interval $code]}]
  set curve [vco_curve $code {0.15 0.45 0.75}]

  # one more point at the first estimate, and the estimate again within the narrower bracket
  set first [vctrl_for $curve $expected]
  set points [dict merge $curve [vco_curve $code [list $first]]]
  set curve {}
  foreach level [lsort -real [dict keys $points]] { lappend curve $level [dict get $points $level] }
  set preset [vctrl_for $curve $expected]
  puts [format "%s: code %d, VCTRL preset %.4f V for %.3f MHz" $name $code $preset [expr {$expected / 1e6}]]
  return [whole $name $code $preset $intervals $expected {*}$args]
}

# the loop at a code from a settled start near lock, in the range that loop::range sets, ended 8 whole
# intervals after LOCK. short picks the sequencer's plan 4, which since both were cut to 8 intervals ends
# as plan 0 does
proc loop::lock_at {name code intervals {short 0}} {
  set plan [expr {$loop::range ? 3 : ($short ? 4 : 0)}]
  return [locked [whole_at $name $code $intervals -settled 1 -plan $plan] 8]
}

# the ring's curve in one run: VCTRL climbs a staircase of levels after the bias lines settle, and
# each level's frequency comes from four whole periods near the end of its step
proc loop::vco_staircase {code levels} {
  variable range
  set settle 400e-9
  set step [expr {$range ? 450e-9 : 150e-9}]
  set points "0 [lindex $levels 0]"
  set index 0
  foreach level $levels {
    set begin [expr {$settle + $index * $step}]
    if {$index} { lappend points $begin [lindex $levels [expr {$index - 1}]] [expr {$begin + 100e-12}] $level }
    incr index
  }
  set stop [expr {$settle + $index * $step}]
  set lines [list [preamble "vco staircase"] [kit_cells] [trim_pins $code] [clock_pins] [enable 0.1e-9] [range_pin] \
    "xtrim vdd vref trim4 trim3 trim2 trim1 trim0 vss lintock_trim" \
    "xref vref iramp nbias pbias en vdd vss lintock_ref" \
    "xramp_load vdd iramp vss sky130_fd_pr__res_high_po w=0.69 l=20" \
    "xvco vctrl pbias en range clk vdd vss lintock_vco" \
    "vctrl vctrl_src 0 pwl($points)" "rctrl vctrl_src vctrl 10k" ".save v(clk)" ".control" \
    "tran 20p $stop 0 100p"]
  set index 0
  foreach level $levels {
    set late [expr {$settle + $index * $step + 40e-9}]
    incr index
    lappend lines "meas tran first$index when v(clk)=0.9 rise=1 td=$late" \
      "meas tran last$index when v(clk)=0.9 rise=5 td=$late" \
      "let f$index = 4 / (last$index - first$index)" "print f$index"
  }
  lappend lines ".endc"
  set output [run vco_staircase [join $lines "\n"]]
  return [curve_from $output $levels]
}

# the pump's steps at a VCTRL: up and down pulses of one and two periods, each read as the change of
# VCTRL less the drift before it, give the charge per second of pulse and the charge of each edge pair.
# The sink's diode gate carries about 9 pF on a replica current of about 1 uA and takes 3.6 us from
# enable to settle at ss, so the pulses start after 5 us; its settled level is returned for other runs.
# At a quarter of the current it would take 12 us from enable, so in the 25 MHz range RANGE rises at
# 3 us, from the settled gate, which then settles within 6 us, and the pulses start at 10 us.
proc loop::pump_steps {code vctrl period} {
  variable sink_gate
  variable range
  set settle [expr {$range ? 10e-6 : 5e-6}]
  set gap [expr {$range ? 200e-9 : 100e-9}]
  set widths [list $period [expr {2 * $period}]]
  set pulses {}
  set time $settle
  foreach width $widths {
    foreach direction {up dn} {
      lappend pulses $direction $time $width
      set time [expr {$time + $gap}]
    }
  }
  set stop $time

  set sources {}
  foreach direction {up dn} {
    set points "0 0"
    foreach {name start width} $pulses {
      if {$name ne $direction} continue
      lappend points $start 0 [expr {$start + 50e-12}] {{vdd}} [expr {$start + $width}] {{vdd}} [expr {$start + $width + 50e-12}] 0
    }
    lappend sources "v$direction ${direction}_in 0 pwl([join $points])" \
      "xdrive_$direction ${direction}_in vss vss vddtb vddtb $direction sky130_fd_sc_hd__buf_2"
  }
  if {$range} {
    lappend sources "vrange range_in 0 pwl(0 0 3u 0 3.05u {vdd})" \
      "xdrive_range range_in vss vss vddtb vddtb range sky130_fd_sc_hd__buf_2"
  } else {
    lappend sources [range_pin]
  }
  set lines [list [preamble "pump steps"] [kit_cells] [trim_pins $code] [enable 0.5e-9] {*}$sources \
    "vrstb rstb vss 0" "vhold hold vddtb 0" "vcmp cmp vss 0" \
    "xtrim vdd vref trim4 trim3 trim2 trim1 trim0 vss lintock_trim" \
    "xcore vref vctrl nbias pbias rstb hold cmp up dn dec en range vdd vss lintock_core" \
    "cw_vref vref vss 12f" "cw_vctrl vctrl vss 10f" \
    "xdecload dec vss vss vdd vdd decload sky130_fd_sc_hd__buf_1" \
    ".ic v(vctrl)=$vctrl" ".save v(vctrl) v($sink_gate)" ".control" "tran 50p $stop 0 1n uic" \
    "meas tran sink_gate find v($sink_gate) at=[expr {$settle - 5e-9}]" \
    "meas tran drift_from find v(vctrl) at=[expr {$settle - 50e-9}]" \
    "meas tran drift_to find v(vctrl) at=[expr {$settle - 5e-9}]" \
    "let drift = (drift_to - drift_from) / 45e-9" "print drift"]
  set index 0
  foreach {name start width} $pulses {
    incr index
    set after [expr {$start + $gap - 5e-9}]
    lappend lines "meas tran before$index find v(vctrl) at=[expr {$start - 5e-9}]" \
      "meas tran after$index find v(vctrl) at=$after" \
      "let step$index = after$index - before$index - drift * [expr {$gap}]" "print step$index"
  }
  lappend lines ".endc"
  set output [run pump_steps [join $lines "\n"]]
  lassign [lmap index {1 2 3 4} { value $output step$index }] up_short dn_short up_long dn_long
  if {$up_short <= 0 || $up_long <= $up_short || $dn_short >= 0 || $dn_long >= $dn_short} {
    error "the pump's steps do not grow with the pulse: up $up_short $up_long, down $dn_short $dn_long"
  }
  set span [expr {[lindex $widths 1] - [lindex $widths 0]}]
  set up_rate [expr {($up_long - $up_short) / $span}]
  set down_rate [expr {($dn_short - $dn_long) / $span}]
  return [dict create sink_gate [value $output sink_gate] up_rate $up_rate up_offset [expr {$up_short - $up_rate * $period}] \
    down_rate $down_rate down_offset [expr {-$dn_short - $down_rate * $period}] \
    up_step $up_short down_step [expr {-$dn_short}]]
}

# the ramp interval at balance in the loop's own surroundings: the ring and the logic run and the
# comparator decides every interval, but VCTRL is driven through a small resistor along a slow sweep
# in place of the pump, so the ramp shortens by a fixed fraction each interval; the balance lies
# between the last interval decided long (pump up) and the first decided short
proc loop::balance_swept {code curve estimate span intervals} {
  set periods [periods]
  set ramp [ramp_periods]
  set settle 500e-9
  set slow [expr {$ramp / ($estimate * (1 + $span))}]
  set fast [expr {$ramp / ($estimate * (1 - $span))}]
  set from [vctrl_for $curve $slow]
  set to [vctrl_for $curve $fast]
  set sweep_start [expr {$settle + $periods / $slow}]
  set stop [expr {$sweep_start + $intervals * $periods * $estimate / $ramp}]
  set saved {v(rstb) v(hold) v(up) v(dn)}
  set lines [list [preamble "ramp interval at balance, swept"] [kit_cells] [trim_pins $code] [logic] [enable 0.5e-9] [range_pin] \
    "xdut en range trim4 trim3 trim2 trim1 trim0 clk dec rstb hold cmp up dn vdd vss lintock" \
    [error_lines xdut.vref xdut.xcore.iramp] \
    "vsweep sweep 0 pwl(0 $from $sweep_start $from $stop $to)" "rsweep sweep xdut.vctrl 100" \
    ".save $saved" ".control" "set wr_singlescale" "set wr_vecnames" \
    "tran 20p $stop 0 100p" "wrdata [file join [need SIGNOFF_DIR] balance_swept.txt] $saved" ".endc"]
  run balance_swept [join $lines "\n"]
  set table [wave::read_table [file join [need SIGNOFF_DIR] balance_swept.txt]]
  set times [dict get $table time]
  set starts [wave::crossings $times [dict get $table v(rstb)] 0.9 rise]
  set holds [wave::crossings $times [dict get $table v(hold)] 0.9 rise]
  set ups [wave::crossings $times [dict get $table v(up)] 0.9 rise]
  set downs [wave::crossings $times [dict get $table v(dn)] 0.9 rise]

  # each interval's ramp, from RSTB rising to HOLD rising, and its decision, the pump pulse after it
  set ramps {}
  foreach start $starts {
    if {$start < $sweep_start} continue
    set hold [lsearch -inline -real -sorted -bisect $holds [expr {$start + $estimate * 1.2}]]
    set pulse {}
    foreach kind {up down} edges [list $ups $downs] {
      foreach edge $edges { if {$edge > $hold && $edge < $hold + 4 * $estimate / $ramp} { set pulse $kind } }
    }
    if {$hold eq {} || $hold <= $start || $pulse eq {}} continue
    lappend ramps [expr {$hold - $start}] $pulse
  }
  set last_up {}
  set first_down {}
  foreach {ramp pulse} $ramps {
    if {$pulse eq "up"} { set last_up $ramp; set first_down {} }
    if {$pulse eq "down" && $first_down eq {} && $last_up ne {}} { set first_down $ramp }
  }
  if {$last_up eq {} || $first_down eq {}} { error "the decision does not turn from up to down in the sweep: $ramps" }
  puts [format "swept ramps and decisions: %s" [join [lmap {ramp pulse} $ramps { format "%.3f %s" [expr {$ramp * 1e9}] $pulse }] ", "]]
  return [expr {($last_up + $first_down) / 2.0}]
}

# the comparator's input-referred noise, an estimate: the input pair integrates its own channel noise
# (4kT·gamma·gm, gamma taken as 1) on the integrating nodes from the moment the tail turns on until the
# latch takes over, here when the outputs' common mode reaches a tenth of VDD. Over that window a side of
# gm(t) gives a variance of 4kT·gamma / integral(gm dt) at the input, from a transient of the comparator
# alone with both inputs at VREF; ngspice cannot give a latch's noise by .noise.
proc loop::comparator_noise {vref} {
  set boltzmann 1.380649e-23
  set kelvin [expr {[need SIGNOFF_TEMP] + 273.15}]
  set device msky130_fd_pr__pfet_01v8_lvt
  set vdd [need SIGNOFF_VDD]
  set lines [list [preamble "comparator noise"] [kit_cells] \
    "vramp vramp 0 $vref" "vrefs vrefs 0 $vref" \
    "vcmp cmp_in 0 pwl(0 0 2n 0 2.05n {vdd})" \
    "xdrive_cmp cmp_in vss vss vddtb vddtb cmp sky130_fd_sc_hd__buf_2" \
    "xcomp vramp vrefs cmp dec vdd vss lintock_comp" \
    "xdecload dec vss vss vdd vdd decload sky130_fd_sc_hd__buf_1" \
    ".save v(xcomp.cmpb) v(xcomp.rampout) v(xcomp.refout) @m.xcomp.xminramp1.$device\[gm\] @m.xcomp.xminramp2.$device\[gm\]" \
    ".control" "tran 1p 6n" \
    "let side = @m.xcomp.xminramp1.$device\[gm\] + @m.xcomp.xminramp2.$device\[gm\]" \
    "let outputs = (v(xcomp.rampout) + v(xcomp.refout)) / 2" \
    "meas tran tail_on when v(xcomp.cmpb)=[expr {0.5 * $vdd}] fall=1" \
    "meas tran handover when outputs=[expr {0.1 * $vdd}] rise=1" \
    "meas tran integrated integ side from=tail_on to=handover" \
    "let window = handover - tail_on" "print window integrated" ".endc"]
  set output [run comparator_noise [join $lines "\n"]]
  set integrated [value $output integrated]
  set window [value $output window]
  if {$integrated <= 0 || $window <= 0} { error "the comparator's integration window is empty" }
  set sigma [expr {sqrt(4 * $boltzmann * $kelvin / $integrated)}]
  puts [format "comparator: integration %.3f ns, mean gm of a side %.3f mS, %.1f uV at the input (estimate)" \
    [expr {$window * 1e9}] [expr {$integrated / $window * 1e3}] [expr {$sigma * 1e6}]]
  return $sigma
}

# the decision noise as rms ramp interval, an estimate, because ngspice has no periodic noise analysis:
# from .noise, the ramp current's noise integrated over the ramp and the noise on VREF that the sample
# holds, both with the trim array's thermal noise (the kit's res_high_po makes it in these models); by
# hand, the kT/C of the reset and the sample and the comparator's own noise (above); all over the
# ramp's slope at the end. The band starts at the rate of a record of 2,000 intervals; the slower
# part of it, which the loop follows as a wander of the locked frequency, is counted as decision noise
# too. The correlation of the ramp current and VREF is left out.
proc loop::decision_noise {code interval} {
  set boltzmann 1.380649e-23
  set lowest [expr {[ramp_periods] / $interval / [periods] / 2000}]
  set capacitance [dict get [passives] capacitance]
  set kelvin [expr {[need SIGNOFF_TEMP] + 273.15}]
  set lines [list [preamble "decision noise"] [trim_pins $code] \
    "ven en 0 {vdd}" \
    "xtrim vdd vref trim4 trim3 trim2 trim1 trim0 vss lintock_trim" \
    "xref vref iramp nbias pbias en vdd vss lintock_ref" \
    "cw_vref vref vss 12f" \
    "vmid mid 0 {0.5 * vdd}" "vsense mid iramp 0" "hsense current 0 vsense 1" \
    "vinput input 0 dc 0 ac 1" "rinput input 0 1k" \
    ".control" "op" "let ramp_current = i(vsense)" "let reference = v(vref)" "print ramp_current reference" \
    "noise v(current) vinput dec 20 $lowest 10g" "setplot noise1" \
    "let window = (sin(pi * frequency * $interval) / (pi * frequency))^2" \
    "let current_part = onoise_spectrum^2 * window" \
    "let current_variance = integ(current_part)" \
    "let current_rms = sqrt(current_variance\[length(current_variance) - 1\])" "print current_rms" \
    "setplot const" "noise v(vref) vinput dec 20 $lowest 10g" "setplot noise3" \
    "let vref_variance = integ(onoise_spectrum^2)" \
    "let vref_rms = sqrt(vref_variance\[length(vref_variance) - 1\])" "print vref_rms" ".endc"]
  set output [run decision_noise [join $lines "\n"]]
  set current [value $output current_rms]
  set reference [value $output vref_rms]
  set ramp [expr {$current / $capacitance}]
  set switches [expr {sqrt(2 * $boltzmann * $kelvin / $capacitance)}]
  set comparator [comparator_noise [value $output reference]]
  set total [expr {sqrt($ramp ** 2 + $reference ** 2 + $switches ** 2 + $comparator ** 2)}]
  set slope [expr {abs([value $output ramp_current]) / $capacitance}]
  puts [format "decision noise: ramp current %.1f uV, VREF %.1f uV, reset and sample kT/C %.1f uV, comparator %.1f uV, %.1f uV in all over %.3f mV/ns" \
    [expr {$ramp * 1e6}] [expr {$reference * 1e6}] [expr {$switches * 1e6}] \
    [expr {$comparator * 1e6}] [expr {$total * 1e6}] [expr {$slope * 1e-6}]]
  return [expr {$total / $slope}]
}

# the ring's own frequency noise, an estimate from .noise, as the one-sided spectrum of y = df/f. A stage
# with equal rise and fall has T ~ 1/Ip + 1/In, and the ring follows its starve currents to a power
# taken from its curve against copies of the first stage's starve devices 50 mV of VCTRL either side.
# Two parts: the noise of the bias lines nb and pb (their mirrors, the floor source, the transconductor
# and the reference behind them) at VCTRL held, weighted by gm/Id of the copies, and the starve devices'
# own noise, from lone copies biased at nb and pb, ten of them independent in five stages, so
# y = power * sum(dIn/In + dIp/Ip) / 10 over the stages. Returns pairs of frequency and density.
proc loop::ring_noise {code vctrl lowest curve} {
  set handle [open [need SIGNOFF_NETLIST] r]
  set text [string map [list "\n+" " "] [read $handle]]
  close $handle
  set cell {}
  set devices {}
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { set cell [string tolower $name] }
    if {$cell eq "lintock_vco" && [regexp -nocase {^\s*xmstarve([np])1\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130\S+)\s+(.*)$} $line -> side model values]} {
      dict set devices [string tolower $side] [list $model $values]
    }
  }
  if {[dict size $devices] != 2} { error "the ring has no starve devices named Mstarven1 and Mstarvep1" }
  lassign [dict get $devices n] model_n values_n
  lassign [dict get $devices p] model_p values_p
  set circuit [list [kit_cells] [trim_pins $code] [range_pin] \
    "ven en 0 {vdd}" \
    "xtrim vdd vref trim4 trim3 trim2 trim1 trim0 vss lintock_trim" \
    "xref vref iramp nbias pbias en vdd vss lintock_ref" \
    "xramp_load vdd iramp vss sky130_fd_pr__res_high_po w=0.69 l=20" \
    "xvco vctrl pbias en range clk vdd vss lintock_vco" \
    "vctrl vctrl 0 $vctrl" "vmid mid 0 {0.5 * vdd}" \
    "vsensen mid drainn 0" "xcopyn drainn xvco.nb vss vss $model_n $values_n" \
    "vsensep drainp mid 0" "xcopyp drainp xvco.pb vdd vdd $model_p $values_p"]
  set id_n "@m.xcopyn.m$model_n\[id\]"
  set id_p "@m.xcopyp.m$model_p\[id\]"

  # the copies' currents 50 mV either side and at VCTRL, with gm/Id and the bias lines there
  set lines [list [preamble "ring bias"] {*}$circuit ".control"]
  foreach step {-1 1 0} name {below above at} {
    lappend lines "alter vctrl dc = [expr {$vctrl + 0.05 * $step}]" "op" \
      "let current_n_$name = $id_n" "let current_p_$name = abs($id_p)" "print current_n_$name current_p_$name"
  }
  lappend lines "let weight_n = @m.xcopyn.m$model_n\[gm\] / $id_n" "let weight_p = @m.xcopyp.m$model_p\[gm\] / abs($id_p)" \
    "let line_n = v(xvco.nb)" "let line_p = v(xvco.pb)" "print weight_n weight_p line_n line_p" ".endc"
  set output [run ring_bias [join $lines "\n"]]
  set stage {}
  foreach name {below above} step {-1 1} {
    set current_n [value $output current_n_$name]
    set current_p [value $output current_p_$name]
    dict set stage $name [expr {2.0 / (1.0 / $current_n + 1.0 / $current_p)}]
    dict set ring $name [interpolate $curve [expr {$vctrl + 0.05 * $step}]]
  }
  set power [expr {log([dict get $ring above] / [dict get $ring below]) / log([dict get $stage above] / [dict get $stage below])}]
  set weight_n [expr {0.5 * $power * [value $output weight_n]}]
  set weight_p [expr {0.5 * $power * [value $output weight_p]}]
  set current_n [value $output current_n_at]
  set current_p [value $output current_p_at]
  puts [format "ring noise: frequency as the starve current to the power %.3f, so %.2f per volt on nb and %.2f on pb" \
    $power $weight_n $weight_p]

  # the bias lines' part, then the lone starve devices' own current noise
  set folder [need SIGNOFF_DIR]
  set lines [list [preamble "ring noise"] {*}$circuit \
    "bfrequency y 0 v = $weight_n * v(xvco.nb) - $weight_p * v(xvco.pb)" \
    "vlinen linen 0 [value $output line_n]" "vlinep linep 0 [value $output line_p]" \
    "vlonen mid lonen 0" "xlonen lonen linen vss vss $model_n $values_n" \
    "vlonep lonep mid 0" "xlonep lonep linep vdd vdd $model_p $values_p" \
    "hlonen currentn 0 vlonen 1" "hlonep currentp 0 vlonep 1" \
    "vinput input 0 dc 0 ac 1" "rinput input 0 1k" \
    ".control" "op" "set wr_singlescale" "set wr_vecnames"]
  set plot 1
  foreach name {y currentn currentp} {
    lappend lines "noise v($name) vinput dec 10 $lowest 10g" "setplot noise$plot" "let spectrum_$name = onoise_spectrum^2" \
      "wrdata [file join $folder ring_noise_$name.txt] spectrum_$name" "setplot const"
    incr plot 2
  }
  lappend lines ".endc"
  run ring_noise [join $lines "\n"]
  foreach name {y currentn currentp} {
    set table [wave::read_table [file join $folder ring_noise_$name.txt]]
    dict set spectra $name [dict get $table spectrum_$name]
    set frequencies [dict get $table frequency]
  }
  set stage_scale [expr {$power ** 2 / 20.0}]
  set pairs {}
  foreach frequency $frequencies lines_part [dict get $spectra y] n [dict get $spectra currentn] p [dict get $spectra currentp] {
    lappend pairs $frequency [expr {$lines_part + $stage_scale * ($n / $current_n ** 2 + $p / $current_p ** 2)}]
  }
  if {[llength $pairs] < 20} { error "the ring's noise spectrum has [expr {[llength $pairs] / 2}] points" }
  return $pairs
}

# a curve's frequency at a VCTRL, by linear interpolation between its points
proc loop::interpolate {curve level} {
  set points [llength $curve]
  for {set index 0} {$index + 3 < $points} {incr index 2} {
    lassign [lrange $curve $index [expr {$index + 3}]] low f_low high f_high
    if {$level >= $low && $level <= $high} {
      return [expr {$f_low + ($level - $low) * ($f_high - $f_low) / ($high - $low)}]
    }
  }
  error "VCTRL $level lies outside the curve $curve"
}

# the ring's frequency noise for the model, from its spectrum: one first-order term a decade from the
# rate of a record of 2,000 intervals up to half the interval rate, each with the variance of its decade
# and its corner at the decade's middle, and one term far faster than an interval for the rest, each
# variance weighted by the average over one interval. Returns pairs of a time constant and an rms.
proc loop::ring_terms {pairs interval} {
  set pi 3.141592653589793
  set top [expr {0.5 / $interval}]
  set bands {}
  for {set low [expr {1.0 / (2000 * $interval)}]} {$low < 0.999 * $top} {set low [expr {$low * 10}]} {
    lappend bands $low [expr {min($low * 10, $top)}]
  }
  lappend bands $top Inf

  set terms {}
  foreach {low high} $bands {
    set variance 0.0
    set previous {}
    foreach {frequency density} $pairs {
      set weight [expr {(sin($pi * $frequency * $interval) / ($pi * $frequency * $interval)) ** 2}]
      set value [expr {$density * $weight}]
      if {$previous ne {} && $frequency > $low && [lindex $previous 0] < $high} {
        lassign $previous from from_value
        set start [expr {max($from, $low)}]
        set stop [expr {$high eq "Inf" ? $frequency : min($frequency, $high)}]
        set slope [expr {($value - $from_value) / ($frequency - $from)}]
        set left [expr {$from_value + $slope * ($start - $from)}]
        set right [expr {$from_value + $slope * ($stop - $from)}]
        set variance [expr {$variance + 0.5 * ($left + $right) * ($stop - $start)}]
      }
      set previous [list $frequency $value]
    }
    set time [expr {$high eq "Inf" ? $interval / 100.0 : 1.0 / (2 * $pi * sqrt($low * $high))}]
    lappend terms $time [expr {sqrt($variance)}]
  }
  return $terms
}
