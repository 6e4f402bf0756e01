package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts wave.tcl]
set cases [file join $here cases]

proc clock_of {name {after 0}} {
  set table [wave::read_table [file join $::cases $name]]
  return [wave::clock_frequency [dict get $table time] [dict get $table v(clk)] 0.9 $after]
}

proc near {value expected tolerance} {
  expr {abs($value / $expected - 1) <= $tolerance}
}

# known frequencies
test clock-100 {a 100 MHz clock reads 100 MHz within 0.1%} {
  near [clock_of clock_100mhz.txt] 100e6 1e-3
} 1

test clock-50 {a 50 MHz clock reads 50 MHz, not 100} {
  near [clock_of clock_50mhz.txt] 50e6 1e-3
} 1

test clock-after {edges before the start time are left out} {
  near [clock_of clock_100mhz.txt 100e-9] 100e6 1e-3
} 1

# edges
test edges-rise {rising edges of a 30% duty clock sit on whole periods, within one sample} {
  set table [wave::read_table [file join $cases clock_100mhz.txt]]
  set first [lindex [wave::crossings [dict get $table time] [dict get $table v(clk)] 0.9 rise] 0]
  expr {abs($first - 10e-9) <= 0.1e-9}
} 1

test edges-fall {falling edges sit 3 ns after the rising ones} {
  set table [wave::read_table [file join $cases clock_100mhz.txt]]
  set first [lindex [wave::crossings [dict get $table time] [dict get $table v(clk)] 0.9 fall] 0]
  expr {abs($first - 3e-9) <= 0.1e-9}
} 1

test edges-direction {an unknown direction is refused} -body {
  wave::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

# intervals and spread
test intervals {20 periods of 10 ns are 100 MHz, in order} {
  lmap frequency [wave::interval_frequencies {0 200e-9 402e-9} 20] { format %.4g $frequency }
} {1e+08 9.901e+07}

test intervals-order {marks that run backwards are refused} -body {
  wave::interval_frequencies {200e-9 0} 20
} -returnCodes error -match glob -result {*not increasing*}

test spread {spread of 99 and 101 about 100 is 2%} {
  format %.6g [wave::spread_pct {101 99 100}]
} 2

test spread-order {spread does not depend on order} {
  expr {[wave::spread_pct {99 101 100}] == [wave::spread_pct {101 100 99}]}
} 1

# averages
test mean-duty {a 30% duty clock of 1.8 V averages 0.54 V over whole periods} {
  set table [wave::read_table [file join $cases clock_100mhz.txt]]
  format %.2f [wave::mean [dict get $table time] [dict get $table v(clk)] 10e-9 190e-9]
} 0.54

test mean-ramp {a ramp from 0 to 1 averages 0.25 over its first half} {
  format %.4f [wave::mean {0 1 2} {0 0.5 1} 0 1]
} 0.2500

test mean-window {a window outside the waveform is refused} -body {
  wave::mean {0 1} {0 1} 0.5 2
} -returnCodes error -match glob -result {*outside the waveform}

# code choice
test pick-nearest {the code nearest 100 MHz wins} {
  wave::pick_code {18 98.7 19 99.8 20 101.2} 100
} 19

test pick-nearest-reversed {the same codes given the other way round} {
  wave::pick_code {20 101.2 19 99.8 18 98.7} 100
} 19

test pick-unequal-lower {99.6 is nearer than 100.5 in either order} {
  list [wave::pick_code {19 99.6 20 100.5} 100] [wave::pick_code {20 100.5 19 99.6} 100]
} {19 19}

test pick-unequal-higher {100.4 is nearer than 99.5 in either order} {
  list [wave::pick_code {19 99.5 20 100.4} 100] [wave::pick_code {20 100.4 19 99.5} 100]
} {20 20}

test pick-tie-rounding {errors a part in 1e12 apart are a tie, in either order} {
  list [wave::pick_code {19 99.5 20 100.5000000001} 100] [wave::pick_code {20 100.5000000001 19 99.5} 100]
} {19 19}

test pick-tie-lower {a tie goes to the lower code} {
  wave::pick_code {20 100.5 19 99.5} 100
} 19

test pick-tie-other-order {the same tie given the other way round} {
  wave::pick_code {19 99.5 20 100.5} 100
} 19

test pick-garbled {a pair that is not a code and a frequency is refused} -body {
  wave::pick_code {19 fast} 100
} -returnCodes error -match glob -result {*not a code and a frequency}

# bad files
test file-missing {a missing file fails} -body {
  wave::read_table [file join $cases no_such_clock.txt]
} -returnCodes error -match glob -result {no waveform file*}

test file-truncated {a row cut off fails} -body {
  wave::read_table [file join $cases clock_truncated.txt]
} -returnCodes error -match glob -result {*is truncated: its last line has no newline}

test file-nan {a nan in place of a number fails} -body {
  wave::read_table [file join $cases trim_garbled_nan.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test file-garbled {a word in place of a number fails} -body {
  wave::read_table [file join $cases clock_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

cleanupTests
