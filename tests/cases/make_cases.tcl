#!/usr/bin/env tclsh
# writes the waveform cases of wave.test: run from this folder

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
