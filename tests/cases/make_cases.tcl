#!/usr/bin/env tclsh
# writes the waveform cases of wave.test and trim.test: run from this folder

proc clock_table {path frequency duty stop step {cut 0}} {
  set handle [open $path w]
  puts $handle "time v(clk)"
  set period [expr {1.0 / $frequency}]
  set points [expr {int($stop / $step)}]
  for {set index 0} {$index <= $points} {incr index} {
    set time [expr {$index * $step}]
    set phase [expr {fmod($time, $period) / $period}]
    set level [expr {$phase < $duty ? 1.8 : 0.0}]
    if {$cut && $index == $points} {
      puts -nonewline $handle [format "%.9e" $time]
    } else {
      puts $handle [format "%.9e %.6f" $time $level]
    }
  }
  close $handle
}

# 100 MHz at 30% duty, sampled every 0.1 ns for 200 ns
clock_table clock_100mhz.txt 100e6 0.3 200e-9 0.1e-9
# 50 MHz, to catch a factor of two
clock_table clock_50mhz.txt 50e6 0.5 200e-9 0.1e-9
# the same clock cut off in the middle of its last row
clock_table clock_truncated.txt 100e6 0.3 200e-9 0.1e-9 1
# a row with a word where a number belongs
set handle [open clock_garbled.txt w]
puts $handle "time v(clk)\n0 0\n1e-9 1.8\n2e-9 volts\n3e-9 0"
close $handle

# A clock and LOCK as ngspice's wrdata writes them with wr_singlescale and wr_vecnames: padded
# columns, a row on a 1 ns grid and at every corner of the trapezoid edges. Rising edges take 80 ps
# and falling ones 150 ps, so each rising crossing of 0.9 V lies exactly 40 ps after its edge starts.
# The clock runs at 80 MHz and 50% duty until LOCK at 400 ns, then at the given frequency with 35%
# duty until 800 ns and 60% after, so that falling edges would read a different frequency.
proc locked_rows {frequency stop {ringing 0} {glitch {}}} {
  set rise 80e-12
  set fall 150e-12
  set lock 400e-9
  set clock {0 0}
  set edge 5e-9
  while {$edge < $stop} {
    if {$edge < $lock} {
      set period 12.5e-9
      set duty 0.5
    } else {
      set period [expr {1.0 / $frequency}]
      set duty [expr {$edge < 800e-9 ? 0.35 : 0.6}]
    }
    set falling [expr {$edge + $duty * $period}]
    lappend clock [number $edge] 0 [number [expr {$edge + $rise}]] 1.8 [number $falling] 1.8
    if {$ringing && $edge >= $lock} {
      # ringing of 0.5 V about 0.9 V for 0.1 ns after the fall reaches 0.9 V
      set middle [expr {$falling + $fall / 2}]
      foreach offset {0 25e-12 50e-12 75e-12 100e-12} level {0.9 0.4 1.4 0.4 1.4} {
        lappend clock [number [expr {$middle + $offset}]] $level
      }
      lappend clock [number [expr {$middle + 100e-12 + $fall}]] 0
    } else {
      lappend clock [number [expr {$falling + $fall}]] 0
    }
    # one narrow pulse of full swing, a glitch, in the low half of the period that starts at the given time
    if {$glitch ne {} && abs($edge - $glitch) < 1e-12} {
      set pulse [expr {$falling + 0.5 * (1 - $duty) * $period}]
      lappend clock [number $pulse] 0 [number [expr {$pulse + $rise}]] 1.8 [number [expr {$pulse + 300e-12}]] 1.8 \
        [number [expr {$pulse + 300e-12 + $fall}]] 0
    }
    set edge [expr {$edge + $period}]
  }
  set flag [list 0 0 $lock 0 [expr {$lock + 100e-12}] 1.8]

  set times {}
  for {set index 0} {$index * 1e-9 <= $stop} {incr index} { lappend times [expr {$index * 1e-9}] }
  foreach {time value} [concat $clock $flag] { if {$time <= $stop} { lappend times $time } }
  set times [lsort -real -unique [lmap time $times { number $time }]]

  set rows [list [columns time v(lock) v(clk)]]
  set at_clock 0
  set at_flag 0
  foreach time $times {
    lappend rows [columns [number $time] [number [piecewise $flag $time at_flag]] [number [piecewise $clock $time at_clock]]]
  }
  return $rows
}

proc columns {args} { return [join [lmap field $args { format " %-17s" $field }] ""] }
proc number {value} { return [format "%.10e" $value] }

# a piecewise-linear signal at a time, for times that only increase; index keeps the place
proc piecewise {points time index_name} {
  upvar $index_name index
  set last [expr {[llength $points] - 2}]
  while {$index + 2 <= $last && [lindex $points [expr {$index + 2}]] <= $time} { incr index 2 }
  lassign [lrange $points $index [expr {$index + 3}]] from low to high
  if {$index + 2 > $last || $time <= $from} { return [lindex $points [expr {$index + 1}]] }
  return [expr {$low + ($high - $low) * ($time - $from) / ($to - $from)}]
}

proc write_rows {path rows {tail ""}} {
  set handle [open $path w]
  puts -nonewline $handle "[join $rows \n]\n$tail"
  close $handle
}

# known frequencies: one inside the trim range and one half of it, outside the range
write_rows trim_clock_97mhz.txt [locked_rows 97.3e6 1400e-9]
write_rows trim_clock_49mhz.txt [locked_rows 48.65e6 1400e-9]

# a clock at the chosen code, above the target by more than half a step near code 28
write_rows trim_clock_101mhz.txt [locked_rows 101.5e6 1400e-9]

# 100 MHz at code 18 with ringing through 0.9 V after every falling edge, and a 100 MHz clock with
# one glitch of full swing in its locked part
write_rows trim_ringing.txt [locked_rows 100e6 1400e-9 1]
write_rows trim_glitch.txt [locked_rows 100e6 1400e-9 0 905e-9]

# about 15 periods after LOCK, fewer than one loop interval
write_rows trim_short.txt [locked_rows 97.3e6 560e-9]

# cut while written: after the time of the last row, inside the last number where the rest still
# reads as a number, inside an exponent, and at the end of a row
set rows [locked_rows 97.3e6 700e-9]
set last [lindex $rows end]
set kept [lrange $rows 0 end-1]
write_rows trim_cut_row.txt $kept [string range $last 0 18]
write_rows trim_cut_number.txt $kept [string range $last 0 end-5]
write_rows trim_cut_exponent.txt $kept [string range $last 0 end-3]
set boundary [lsearch -regexp $rows {^ 6\.50+e-07 }]
write_rows trim_cut_boundary.txt [lrange $rows 0 $boundary]

# garbled: a word, a nan from a failed run, a row short of a field, no header of names, nothing at all
set rows [locked_rows 97.3e6 300e-9]
lassign [lindex $rows 120] time lock
write_rows trim_garbled_word.txt [lreplace $rows 120 120 [columns $time $lock volts]]
write_rows trim_garbled_nan.txt [lreplace $rows 120 120 [columns $time $lock nan]]
write_rows trim_garbled_fields.txt [lreplace $rows 120 120 [columns $time $lock]]
write_rows trim_no_header.txt [lrange $rows 1 end]
close [open trim_empty.txt w]

# a clock stuck high
set rows [list [columns time v(lock) v(clk)]]
for {set index 0} {$index <= 500} {incr index} {
  lappend rows [columns [number [expr {$index * 1e-9}]] [number 0] [number 1.8]]
}
write_rows trim_flat.txt $rows
