#!/usr/bin/env tclsh
# writes the model records of model.test: run from this folder

# a record from per-interval frequencies in MHz, VCTRL levels and LOCK flags; the first interval
# starts 50 ns after EN rose at 10 ns, and each lasts 20 periods of its own frequency, or 8 in the
# 25 MHz range
proc record {path frequencies vctrls locks {cut 0} {periods 20}} {
  set handle [open $path w]
  puts $handle "enable 1.000000000000e-08"
  puts $handle "start f vctrl dec lock"
  set start 60e-9
  set index 0
  foreach frequency $frequencies vctrl $vctrls lock $locks {
    set line [format "%.12e %.10e %.9f %d %d" $start [expr {$frequency * 1e6}] $vctrl [expr {$index % 2}] $lock]
    if {$cut && $index == [llength $frequencies] - 1} {
      puts -nonewline $handle [string range $line 0 20]
      close $handle
      return
    }
    puts $handle $line
    set start [expr {$start + $periods / ($frequency * 1e6)}]
    incr index
  }
  puts $handle "end [llength $frequencies]"
  close $handle
}

proc climb {count from to} {
  set values {}
  for {set index 0} {$index < $count} {incr index} {
    lappend values [expr {$from + ($to - $from) * $index / double($count - 1)}]
  }
  return $values
}

proc flags {count rise {falls {}}} {
  set locks {}
  for {set index 0} {$index < $count} {incr index} {
    lappend locks [expr {$index >= $rise && $index ni $falls}]
  }
  return $locks
}

# settling: 30 intervals climbing from 60 to 97 MHz, then in and out of 1% of 100 MHz until interval 34,
# one above the band last (101.05), LOCK from interval 45, then 100.1 and 99.9 MHz alternating for the
# last 64 with 99.05 MHz just before them; VCTRL rises by 1 mV an interval over the last 64 from 0.3 V
set frequencies [concat [climb 30 60.0 97.0] {99.5 98.8 99.2 101.05} [lrepeat 21 99.6] {99.05}]
for {set index 0} {$index < 64} {incr index} { lappend frequencies [expr {$index % 2 ? 99.9 : 100.1}] }
set vctrls {}
foreach frequency $frequencies { lappend vctrls [expr {0.3 + 0.001 * ([llength $vctrls] - 56)}] }
record model_settle.txt $frequencies $vctrls [flags 120 45]

# the settling record in the 25 MHz range: every frequency a quarter, every interval 8 periods
record model_25mhz.txt [lmap frequency $frequencies { expr {$frequency / 4} }] $vctrls [flags 120 45] 0 8

# LOCK falls three times after it first rises in interval 20, the last in the final interval; the climb
# ends below the band (98 MHz), so the frequency settles in interval 20
set frequencies [concat [climb 20 60.0 98.0] [lrepeat 120 100.0]]
record model_falls.txt $frequencies [lrepeat 140 0.36] [flags 140 20 {40 41 42 43 60 61 139}]

# LOCK rises in interval 20: 64 intervals after it, and one too few
set frequencies [concat [climb 20 60.0 99.0] [lrepeat 65 100.0]]
record model_exact.txt $frequencies [lrepeat 85 0.36] [flags 85 20]
record model_short.txt [lrange $frequencies 0 end-1] [lrepeat 84 0.36] [flags 84 20]

# a run that never locks
record model_unlocked.txt [climb 100 60.0 99.0] [lrepeat 100 0.2] [lrepeat 100 0]

# a record cut in the middle of its last row, before the end line
record model_truncated.txt [concat [climb 20 60.0 99.0] [lrepeat 80 100.0]] [lrepeat 100 0.36] [flags 100 20] 1

# a row with a word where VCTRL belongs
set handle [open model_garbled.txt w]
puts $handle "enable 1.000000000000e-08\nstart f vctrl dec lock"
puts $handle "6.000000000000e-08 5.5800000000e+07 0.000000000 1 0"
puts $handle "4.184229390000e-07 5.5900000000e+07 volts 1 0"
puts $handle "end 2"
close $handle

# an end line that counts more rows than the record holds
set handle [open model_miscounted.txt w]
puts $handle "enable 1.000000000000e-08\nstart f vctrl dec lock"
puts $handle "6.000000000000e-08 5.5800000000e+07 0.000000000 1 0"
puts $handle "4.184229390000e-07 5.5900000000e+07 0.000900000 1 0"
puts $handle "end 3"
close $handle
