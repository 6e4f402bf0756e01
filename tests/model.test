package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
set cases [file join $here cases]

proc figures_of {name {window 64} {periods 20}} {
  return [model::figures [model::read_record [file join $::cases $name] $periods] $window]
}

# final frequency and VCTRL
test model-final {the last 64 intervals alternate 100.1 and 99.9 MHz, so f is 100 MHz; one more or one less moves it} {
  format %.9g [dict get [figures_of model_settle.txt] f]
} 100000000

test model-vctrl {VCTRL over the last 64 intervals runs from 0.300 to 0.363 V and averages 0.3315 V} {
  format %.6f [dict get [figures_of model_settle.txt] vctrl]
} 0.331500

# lock time
test model-lock-above {the last interval outside 1% is 101.05 MHz in interval 33, so the loop settles at the start of interval 34} {
  expr {abs([dict get [figures_of model_settle.txt] lock_s] - 8.653161150108e-06) < 1e-12}
} 1

test model-lock-below {the last interval outside 1% is 98 MHz in interval 19, so the loop settles at the start of interval 20} {
  expr {abs([dict get [figures_of model_falls.txt] lock_s] - 5.225515407424e-06) < 1e-12}
} 1

# spread and LOCK falls
test model-spread {100.1 and 99.9 MHz spread 0.2% of their mean} {
  format %.6f [dict get [figures_of model_settle.txt] spread_pct]
} 0.200000

test model-spread-window {a window of 65 takes in 99.05 MHz too} {
  format %.6f [dict get [figures_of model_settle.txt 65] spread_pct]
} [format %.6f [expr {100 * (100.1 - 99.05) / ((64 * 100 + 99.05) / 65)}]]

test model-falls {LOCK falls three times after it first rose, once in the last interval} {
  dict get [figures_of model_falls.txt] lock_falls
} 3

test model-intervals {every interval of the record is returned} {
  llength [dict get [figures_of model_settle.txt] intervals]
} 120

# lock window
test model-exact {64 intervals after the one in which LOCK rose are enough} {
  format %.9g [dict get [figures_of model_exact.txt] f]
} 100000000

test model-short {63 intervals after the one in which LOCK rose are too few} -body {
  figures_of model_short.txt
} -returnCodes error -match glob -result {*needs 64 intervals after LOCK*}

test model-spread-short {a spread window that reaches back before LOCK is refused} -body {
  figures_of model_exact.txt 66
} -returnCodes error -match glob -result {*spread needs 66*}

test model-unlocked {a run that never locks is an error} -body {
  figures_of model_unlocked.txt
} -returnCodes error -match glob -result {*never locked*}

# bad records
test model-missing {a missing record is an error} -body {
  model::read_record [file join $cases model_none.txt]
} -returnCodes error -match glob -result {no model record*}

test model-truncated {a record cut in its last row, with no end line, is an error} -body {
  model::read_record [file join $cases model_truncated.txt]
} -returnCodes error -match glob -result {*not closed*}

test model-garbled {a word in place of VCTRL is an error} -body {
  model::read_record [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {*'volts' is not a number}

test model-miscounted {an end line that counts a row more than the record holds is an error} -body {
  model::read_record [file join $cases model_miscounted.txt]
} -returnCodes error -match glob -result {*holds 2 intervals, but its end line says 3}

# the 25 MHz range
test model-range-frequency {the 25 MHz record, read as 8 periods an interval, ends at 25 MHz} {
  format %.9g [dict get [figures_of model_25mhz.txt 64 8] f]
} 25000000

test model-range-lock {8 periods at a quarter of the frequency make every interval 1.6 times as long, so the lock takes 1.6 times as long after the first start} {
  expr {abs([dict get [figures_of model_25mhz.txt 64 8] lock_s] - 1.38150578401728e-05) < 1e-12}
} 1

test model-range-periods {the 25 MHz record read as 20 periods an interval is refused} -body {
  figures_of model_25mhz.txt 64 20
} -returnCodes error -match glob -result {*counts 8 periods, not 20}

test model-range-100mhz {the 100 MHz record read as 8 periods an interval is refused} -body {
  figures_of model_settle.txt 64 8
} -returnCodes error -match glob -result {*counts 20 periods, not 8}

# parameter file
set parameters {range 0 interval 160e-9 curve {0 60e6 0.5 120e6} up_rate 5e4 up_offset 0 down_rate 5e4
  down_offset 0 vctrl_max 1.8 noise 0 seed 1 intervals 10 enable 0}

test model-parameter-range {a parameter file starts with its range} {
  model::write_parameters [dict replace $parameters range 1] [file join [temporaryDirectory] parameters.txt]
  set handle [open [file join [temporaryDirectory] parameters.txt] r]
  set first [gets $handle]
  close $handle
  set first
} {range 1}

test model-range-missing {a run with no range is refused} -body {
  model::write_parameters [dict remove $parameters range] [file join [temporaryDirectory] parameters.txt]
} -returnCodes error -result {model parameter range is missing}

foreach garbled {2 high 1.0 -1 {}} {
  test model-range-garbled-[expr {$garbled eq {} ? "empty" : $garbled}] "range '$garbled' is refused" -body {
    model::write_parameters [dict replace $parameters range $garbled] [file join [temporaryDirectory] parameters.txt]
  } -returnCodes error -result "model parameter range is '$garbled', not 0 or 1"
}

test model-parameter-missing {a parameter left out is an error} -body {
  model::write_parameters {interval 160e-9} [file join [temporaryDirectory] parameters.txt]
} -returnCodes error -match glob -result {model parameter * is missing}

test model-parameter-floor {a curve that does not start at VCTRL = 0 is an error} -body {
  model::write_parameters [dict replace $parameters curve {0.1 60e6 0.5 120e6}] [file join [temporaryDirectory] parameters.txt]
} -returnCodes error -match glob -result {*start at its floor*}

# runs of the model in Icarus, in each range: the curve at 25 MHz is a quarter of the one at 100 MHz,
# and the pump's rates a quarter too, so both lock at the same VCTRL
set folder [makeDirectory model_runs]
set locking {interval 160e-9 up_rate 3e5 up_offset 0 down_rate 3e5 down_offset 0 vctrl_max 1.8 noise 0 seed 1
  intervals 400 after_lock 70 enable 100e-9}

foreach range {0 1} target {100e6 25e6} {
  test model-run-$range "the model in range $range locks at [expr {$target / 1e6}] MHz, and its record counts [model::periods $range] periods an interval" -body {
    set scale [expr {$range ? 0.25 : 1.0}]
    set curve [list 0 [expr {56e6 * $scale}] 0.4 [expr {110e6 * $scale}] 0.8 [expr {160e6 * $scale}]]
    set rates [dict create up_rate [expr {3e5 * $scale}] down_rate [expr {3e5 * $scale}]]
    set result [model::run [dict merge $locking $rates [dict create range $range curve $curve]] [file join $folder range$range]]
    expr {abs([dict get $result f] / $target - 1) < 0.002}
  } -result 1
}

test model-run-refused {the model itself refuses a range of 2} -body {
  set image [model::compile [file join $folder range0]]
  set path [file join $folder refused.txt]
  set handle [open $path w]
  puts $handle "range 2"
  close $handle
  exec vvp -n $image +parameters=$path +record=[file join $folder refused_record.txt]
} -returnCodes error -match glob -result {*range must be 0 or 1*}

removeDirectory model_runs
removeFile parameters.txt
cleanupTests
