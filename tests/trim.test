package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts trim_code.tcl]
set cases [file join $here cases]
set command [file join $root scripts trim_code.tcl]

proc case {name} { file join $::cases $name }

proc near {value expected tolerance} {
  expr {abs($value / $expected - 1) <= $tolerance}
}

# the command line's output and exit status, whatever the status
proc run {args} {
  set status [catch {exec [info nameofexecutable] $::command {*}$args 2>@1} output options]
  set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
  return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

# measured frequency that puts the target exactly halfway, in Hz, between the predictions of two codes
proc halfway {low high {target 100e6}} {
  set sum [expr {[trim::units 18] / [trim::units $low] + [trim::units 18] / [trim::units $high]}]
  return [expr {2 * $target / $sum}]
}

# design
test design-sizes {the body sizes behind the ratio are those of the drawn trim array} {
  set handle [open [file join $root benches trim_lengths.spice] r]
  set text [read $handle]
  close $handle
  regexp {trim_width=(\S+) trim_unit_length=(\S+) trim_base_length=(\S+)} $text -> width unit base
  set handle [open [file join $root xschem lintock_trim.sch] r]
  set pieces [regexp -all {name=Rbase\d+ } [read $handle]]
  close $handle
  list [expr {$width == $trim::width}] [expr {$unit == $trim::unit_length}] \
    [expr {$base == $trim::base_length}] [expr {$pieces == $trim::base_pieces}]
} {1 1 1 1}

test design-ratio {five base bodies over one unit body at the kit's typical values} {
  format %.4f [expr {5 * 11420.14 / 1636.70}]
} [format %.4f $trim::ratio]

test design-ends {code 0 runs at 0.727 and code 31 at 1.373 of the typical code's frequency} {
  list [format %.3f [trim::predict 1.0 18 0]] [format %.3f [trim::predict 1.0 18 31]]
} {0.727 1.373}

# known frequencies
test known-97 {a 97.3 MHz clock after LOCK reads 97.3 MHz within 1 ppm} {
  near [dict get [trim::measure [case trim_clock_97mhz.txt] -start 400e-9] frequency] 97.3e6 1e-6
} 1

test known-half {a 48.65 MHz clock reads 48.65 MHz, not twice that} {
  near [dict get [trim::measure [case trim_clock_49mhz.txt] -start 400e-9] frequency] 48.65e6 1e-6
} 1

test known-periods {whole periods from the first rising edge after LOCK to the last in the record} {
  dict get [trim::measure [case trim_clock_97mhz.txt] -start 400e-9] periods
} 96

test known-start {edges before the start time count when no start is given, so the periods before LOCK disagree and the record is refused} -body {
  trim::measure [case trim_clock_97mhz.txt]
} -returnCodes error -match glob -result {*lies 2*% from the median period*}

test edge-rising {the first edge after LOCK is the rising one at 405.04 ns, not the falling one} {
  set first [dict get [trim::measure [case trim_clock_97mhz.txt] -start 400e-9] first]
  expr {abs($first - 405.04e-9) < 1e-12}
} 1

test edge-falling-differs {falling edges read differently on this clock, so a swap is caught} {
  set table [wave::read_table [case trim_clock_97mhz.txt]]
  set edges [lmap edge [wave::crossings [dict get $table time] [dict get $table v(clk)] 0.9 fall] {
    if {$edge < 400e-9} continue
    set edge
  }]
  near [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}] 97.3e6 1e-3
} 0

test level-option {a level of 0.5 V moves each edge alike and leaves the frequency} {
  near [dict get [trim::measure [case trim_clock_97mhz.txt] -start 400e-9 -level 0.5] frequency] 97.3e6 1e-6
} 1

test column-option {the clock column can be named, in either case} {
  near [dict get [trim::measure [case trim_clock_97mhz.txt] -start 400e-9 -column V(CLK)] frequency] 97.3e6 1e-6
} 1

# code choice
test choose-97 {97.3 MHz at code 18 trims to code 19, with 100 MHz at code 19.293} {
  set result [trim::from_file [case trim_clock_97mhz.txt] -start 400e-9]
  list [dict get $result code] [format %.3f [dict get $result fractional]] [dict get $result inside]
} {19 19.293 1}

test choose-typical {exactly 100 MHz at code 18 stays at code 18} {
  set result [trim::choose 100e6 18]
  list [dict get $result code] [format %.6f [dict get $result fractional]]
} {18 18.000000}

test choose-measured-code {the same die measured at code 10 gives the same code} {
  set at_10 [trim::predict 97.3e6 18 10]
  set result [trim::choose $at_10 10]
  list [dict get $result code] [format %.3f [dict get $result fractional]]
} {19 19.293}

test choose-above {48.65 MHz needs a code above 31: code 31, said to lie outside} {
  set result [trim::from_file [case trim_clock_49mhz.txt] -start 400e-9]
  list [dict get $result code] [expr {[dict get $result fractional] > 31}] [dict get $result inside]
} {31 1 0}

test choose-below {139 MHz needs a code below 0: code 0, said to lie outside} {
  set result [trim::choose 139e6]
  list [dict get $result code] [format %.3f [dict get $result fractional]] [dict get $result inside]
} {0 -0.676 0}

test choose-range-ends {a target met exactly at code 0 or code 31 lies inside} {
  list [dict get [trim::choose [expr {100e6 / [trim::predict 1.0 18 0]}]] inside] \
    [dict get [trim::choose [expr {100e6 / [trim::predict 1.0 18 31]}]] inside]
} {1 1}

# ties between two codes
test tie-halfway {100 MHz halfway between codes 20 and 21 goes to code 20} {
  dict get [trim::choose [halfway 20 21]] code
} 20

test tie-halfway-high {the same tie between codes 27 and 28 goes to code 27} {
  dict get [trim::choose [halfway 27 28]] code
} 27

test tie-below {measured a little below the tie, code 21 is nearer and wins} {
  dict get [trim::choose [expr {[halfway 20 21] * (1 - 1e-7)}]] code
} 21

test tie-above {measured a little above the tie, code 20 is nearer and wins} {
  dict get [trim::choose [expr {[halfway 20 21] * (1 + 1e-7)}]] code
} 20

test tie-pairs-ascending {the tie as code and frequency pairs, lower code first} {
  set measured [halfway 20 21]
  wave::pick_code [list 20 [trim::predict $measured 18 20] 21 [trim::predict $measured 18 21]] 100e6
} 20

test tie-pairs-descending {the tie as pairs, higher code first} {
  set measured [halfway 20 21]
  wave::pick_code [list 21 [trim::predict $measured 18 21] 20 [trim::predict $measured 18 20]] 100e6
} 20

test near-tie-lower-orders {code 20 a little nearer wins in either order} {
  set measured [expr {[halfway 20 21] * (1 + 1e-7)}]
  set low [trim::predict $measured 18 20]
  set high [trim::predict $measured 18 21]
  list [wave::pick_code [list 20 $low 21 $high] 100e6] [wave::pick_code [list 21 $high 20 $low] 100e6]
} {20 20}

test near-tie-higher-orders {code 21 a little nearer wins in either order} {
  set measured [expr {[halfway 20 21] * (1 - 1e-7)}]
  set low [trim::predict $measured 18 20]
  set high [trim::predict $measured 18 21]
  list [wave::pick_code [list 20 $low 21 $high] 100e6] [wave::pick_code [list 21 $high 20 $low] 100e6]
} {21 21}

# truncated files
test cut-row {a last row cut after its time fails as truncated} -body {
  trim::measure [case trim_cut_row.txt]
} -returnCodes error -match glob -result {*is truncated: its last line has no newline}

test cut-number {a last number cut short that still reads as a number fails as truncated} -body {
  trim::measure [case trim_cut_number.txt]
} -returnCodes error -match glob -result {*is truncated: its last line has no newline}

test cut-exponent {a last number cut inside its exponent fails as truncated, not as garbled} -body {
  trim::measure [case trim_cut_exponent.txt]
} -returnCodes error -match glob -result {*is truncated: its last line has no newline}

test cut-boundary-stop {a file cut at the end of a row fails against the record length} -body {
  trim::measure [case trim_cut_boundary.txt] -start 400e-9 -stop 700e-9
} -returnCodes error -match glob -result {*is truncated: it ends at 6.5e-07 s, before 7e-07 s}

test cut-boundary-reads {without a record length the same file reads as a shorter record} {
  near [dict get [trim::measure [case trim_cut_boundary.txt] -start 400e-9] frequency] 97.3e6 1e-6
} 1

# too short
test short-record {about 15 periods after LOCK are fewer than one loop interval} -body {
  trim::measure [case trim_short.txt] -start 400e-9
} -returnCodes error -match glob -result {*is too short: v(clk) has 15 whole periods through 0.9 V after 400e-9 s, and 20 are needed}

test short-periods-option {the same record reads with a lower count of periods} {
  near [dict get [trim::measure [case trim_short.txt] -start 400e-9 -periods 10] frequency] 97.3e6 1e-6
} 1

test short-start-late {a start after the last edge leaves no periods} -body {
  trim::measure [case trim_clock_97mhz.txt] -start 2e-6
} -returnCodes error -match glob -result {*is too short: v(clk) has 0 whole periods*}

test short-flat {a clock stuck high has no periods} -body {
  trim::measure [case trim_flat.txt]
} -returnCodes error -match glob -result {*is too short: v(clk) has 0 whole periods*}

# missing and garbled files
test file-missing {a missing file fails} -body {
  trim::measure [case no_such_clock.txt]
} -returnCodes error -match glob -result {no waveform file*}

test file-folder {a folder in place of a file fails} -body {
  trim::measure $cases
} -returnCodes error -match glob -result {no waveform file*}

test file-empty {an empty file fails} -body {
  trim::measure [case trim_empty.txt]
} -returnCodes error -match glob -result {*is empty}

test garbled-word {a word in place of a number fails, naming its line} -body {
  trim::measure [case trim_garbled_word.txt]
} -returnCodes error -match glob -result {*line 121: 'volts' is not a number}

test garbled-nan {a nan fails, although Tcl reads it as a double} -body {
  trim::measure [case trim_garbled_nan.txt]
} -returnCodes error -match glob -result {*line 121: 'nan' is not a number}

test garbled-fields {a row short of a field fails} -body {
  trim::measure [case trim_garbled_fields.txt]
} -returnCodes error -match glob -result {*line 121 has 2 fields, not 3}

test garbled-header {rows with no header of names fail} -body {
  trim::measure [case trim_no_header.txt]
} -returnCodes error -match glob -result {*has no header of names*}

test garbled-column {a column that is not in the file fails, listing those that are} -body {
  trim::measure [case trim_clock_97mhz.txt] -column v(out)
} -returnCodes error -match glob -result {*has no column v(out), only time, v(lock), v(clk)}

# options
test option-unknown {an unknown option is refused} -body {
  trim::measure [case trim_clock_97mhz.txt] -after 400e-9
} -returnCodes error -match glob -result {unknown option -after*}

test option-number {a start that is not a number is refused} -body {
  trim::measure [case trim_clock_97mhz.txt] -start lock
} -returnCodes error -match glob -result {-start 'lock' is not a number}

test option-code {a measured code outside 0 to 31 is refused} -body {
  trim::from_file [case trim_clock_97mhz.txt] -code 32
} -returnCodes error -match glob -result {-code '32' is not 0 to 31}

# command line
test command-good {the command prints the frequency and both codes, and exits 0} {
  lassign [run [case trim_clock_97mhz.txt] -start 400e-9] code output
  list $code [regexp -line {^f_measured_mhz = 97\.30000$} $output] [regexp -line {^code = 19$} $output] \
    [regexp -line {^fractional_code = 19\.293$} $output] [regexp {outside} $output]
} {0 1 1 1 0}

test command-outside {the command says plainly that the target lies outside the range} {
  lassign [run [case trim_clock_49mhz.txt] -start 400e-9] code output
  list $code [regexp -line {^code = 31$} $output] [regexp {lies outside the trim range} $output]
} {0 1 1}

test command-missing {a missing file exits 1 with the reason} {
  lassign [run [case no_such_clock.txt]] code output
  list $code [string match "trim_code: no waveform file*" $output]
} {1 1}

test command-truncated {a truncated file exits 1 with the reason} {
  lassign [run [case trim_cut_number.txt]] code output
  list $code [string match "*is truncated*" $output]
} {1 1}

test command-garbled {a garbled file exits 1 with the reason} {
  lassign [run [case trim_garbled_word.txt]] code output
  list $code [string match "*'volts' is not a number" $output]
} {1 1}

test command-short {a too-short record exits 1 with the reason} {
  lassign [run [case trim_short.txt] -start 400e-9] code output
  list $code [string match "*is too short*" $output]
} {1 1}

test command-usage {no file exits 2 with the usage} {
  lassign [run] code output
  list $code [string match "usage:*" $output]
} {2 1}

# edges with ringing and glitches
test ringing-reads {ringing through 0.9 V after every falling edge leaves 100 MHz and code 18} {
  set reading [trim::from_file [case trim_ringing.txt] -start 400e-9]
  list [near [dict get $reading frequency] 100e6 1e-6] [dict get $reading code]
} {1 18}

test ringing-crossings {the same record crosses 0.9 V upward three times a period, so plain crossings misread it} {
  set table [wave::read_table [case trim_ringing.txt]]
  set rising [wave::crossings [dict get $table time] [dict get $table v(clk)] 0.9 rise]
  set edges [wave::clock_edges [dict get $table time] [dict get $table v(clk)] 0.9 400e-9]
  set plain [llength [lmap edge $rising { if {$edge < 400e-9} continue; set edge }]]
  expr {$plain >= 3 * [llength $edges] - 3}
} 1

test glitch-refused {a glitch of full swing makes two short periods, and the record is refused} -body {
  trim::measure [case trim_glitch.txt] -start 400e-9
} -returnCodes error -match glob -result {*from the median period*}

test scatter-known {periods of 10, 10, 12 and 10 ns lie at most 20% from their median} {
  format %.3f [wave::period_scatter_pct {0 10e-9 20e-9 32e-9 42e-9}]
} 20.000

test scatter-order {a long period first or last reads the same} {
  list [format %.3f [wave::period_scatter_pct {0 12e-9 22e-9 32e-9}]] [format %.3f [wave::period_scatter_pct {0 10e-9 20e-9 32e-9}]]
} {20.000 20.000}

# the second measurement at the chosen code
test confirm-move {101.5 MHz at code 28 moves down to 27, predicted at 98.89 MHz} {
  set result [trim::confirm 101.5e6 28]
  list [dict get $result code] [dict get $result neighbour] [format %.3f [expr {[dict get $result neighbour_predicted] / 1e6}]]
} {27 27 98.890}

test confirm-keep {100.8 MHz at code 28 stays, its neighbour 27 predicted at 98.21 MHz is farther} {
  dict get [trim::confirm 100.8e6 28] code
} 28

test confirm-below-keep {98.9 MHz at code 28 stays, its neighbour above, 29, predicted at 101.58 MHz} {
  set result [trim::confirm 98.9e6 28]
  list [dict get $result code] [dict get $result neighbour]
} {28 29}

test confirm-below-move {98.5 MHz at code 28 moves up to 29, predicted at 101.17 MHz} {
  set result [trim::confirm 98.5e6 28]
  list [dict get $result code] [format %.2f [expr {[dict get $result predicted] / 1e6}]]
} {29 101.17}

test confirm-slow-die {a slow die 1% long, 98.64 MHz at its chosen code 28, takes 29 at 101.31 MHz, the nearer} {
  set result [trim::confirm 98.64e6 28]
  list [dict get $result code] [format %.2f [expr {[dict get $result predicted] / 1e6}]]
} {29 101.31}

test confirm-ends {at code 0 above the target and at code 31 below it, no neighbour exists and the code stays} {
  list [dict get [trim::confirm 101.5e6 0] code] [dict get [trim::confirm 98.5e6 31] code] \
    [dict get [trim::confirm 98.5e6 31] neighbour]
} {0 31 {}}

test confirm-exact {a measurement on the target keeps the code} {
  dict get [trim::confirm 100e6 12] code
} 12

test confirm-garbled {a code outside 0 to 31 is refused} -body {
  trim::confirm 100e6 32
} -returnCodes error -match glob -result {*not 0 to 31*}

test confirm-record {the record at the chosen code 28, 101.5 MHz, moves the code to 27} {
  dict get [trim::from_file [case trim_clock_101mhz.txt] -start 400e-9 -code 28 -stage confirm] code
} 27

test command-confirm {the command at the confirm stage prints the kept code and its neighbour} {
  lassign [run [case trim_clock_101mhz.txt] -start 400e-9 -code 28 -stage confirm] code output
  list $code [regexp -line {^code = 27$} $output] [regexp -line {^neighbour 27 predicted at 98\.88} $output]
} {0 1 1}

test command-stage {an unknown stage is refused} {
  lindex [run [case trim_clock_101mhz.txt] -stage final] 0
} 1

cleanupTests
