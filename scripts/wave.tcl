# waveform reading and clock measurement for benches and the production trim procedure

namespace eval wave {
  namespace export read_table crossings clock_edges period_scatter_pct edge_frequency clock_frequency interval_frequencies \
    spread_pct pick_code mean
  # a decimal number as ngspice writes one; Tcl's own test would also pass nan, inf and hexadecimal
  variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# a table written by ngspice's wrdata with wr_singlescale and wr_vecnames: a header of names, then
# one row of numbers per time point, each line ended by a newline.
# A file whose last byte is not a newline was cut off while it was written or copied, and is refused
# even when its last row still parses: a number cut short (1.8e+0 of 1.8e+00, or 1.7 of 1.75) still
# reads as a number. A cut exactly at the end of a row leaves a shorter table that reads well; only a
# known record length (the trim procedure's -stop) tells it apart.
proc wave::read_table {path} {
  variable decimal
  if {![file isfile $path] || ![file readable $path]} { error "no waveform file $path" }
  set handle [open $path r]
  set text [read $handle]
  close $handle
  if {[string trim $text] eq ""} { error "waveform $path is empty" }
  if {[string index $text end] ne "\n"} { error "waveform $path is truncated: its last line has no newline" }
  set lines [split [string trimright $text] "\n"]
  set names [lmap name [regexp -all -inline {\S+} [lindex $lines 0]] { string tolower $name }]
  if {[number [lindex $names 0]]} { error "waveform $path has no header of names: write it with wr_vecnames" }
  if {[llength $lines] < 3} { error "waveform $path holds no data" }
  set columns [llength $names]
  set table [dict create]
  foreach name $names { dict set table $name {} }
  set row 1
  foreach line [lrange $lines 1 end] {
    incr row
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != $columns} { error "waveform $path line $row has [llength $values] fields, not $columns" }
    foreach name $names value $values {
      if {![regexp $decimal $value]} { error "waveform $path line $row: '$value' is not a number" }
      dict lappend table $name $value
    }
  }
  set times [dict get $table [lindex $names 0]]
  set last -Inf
  foreach time $times {
    if {$time < $last} { error "waveform $path: time runs backwards at $time" }
    set last $time
  }
  return $table
}

proc wave::number {text} {
  variable decimal
  return [regexp $decimal $text]
}

# interpolated times at which values cross level in the given direction (rise or fall)
proc wave::crossings {times values level direction} {
  if {$direction ni {rise fall}} { error "direction must be rise or fall, not $direction" }
  set found {}
  set previous_time [lindex $times 0]
  set previous [lindex $values 0]
  foreach time [lrange $times 1 end] value [lrange $values 1 end] {
    set up [expr {$previous < $level && $value >= $level}]
    set down [expr {$previous > $level && $value <= $level}]
    if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
      lappend found [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
    }
    set previous_time $time
    set previous $value
  }
  return $found
}

# mean frequency of each interval between consecutive marks that span periods clock periods
proc wave::interval_frequencies {marks periods} {
  if {[llength $marks] < 2} { error "fewer than two interval marks" }
  set frequencies {}
  foreach start [lrange $marks 0 end-1] stop [lrange $marks 1 end] {
    if {$stop <= $start} { error "interval marks are not increasing" }
    lappend frequencies [expr {$periods / ($stop - $start)}]
  }
  return $frequencies
}

# rising edges at or after a time, each timed where it crosses the level. An edge counts only once
# the clock has swung from below the lower band to above the upper one, each a tenth of the record's
# swing from its rails, so that ringing about the level after an edge is not taken for more edges.
proc wave::clock_edges {times values level {after 0}} {
  set sorted [lsort -real $values]
  set bottom [lindex $sorted 0]
  set top [lindex $sorted end]
  set low [expr {$bottom + 0.1 * ($top - $bottom)}]
  set high [expr {$top - 0.1 * ($top - $bottom)}]
  if {$level <= $low || $level >= $high} { return {} }

  set found {}
  set armed 0
  set crossing {}
  set previous_time [lindex $times 0]
  set previous [lindex $values 0]
  foreach time [lrange $times 1 end] value [lrange $values 1 end] {
    if {$previous < $level && $value >= $level} {
      set crossing [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
    }
    if {$value <= $low} { set armed 1 }
    if {$armed && $value >= $high && $crossing ne {}} {
      if {$crossing >= $after} { lappend found $crossing }
      set armed 0
    }
    set previous_time $time
    set previous $value
  }
  return $found
}

# the largest departure of one period from the median period of a list of edges, in percent
proc wave::period_scatter_pct {edges} {
  if {[llength $edges] < 3} { error "a period scatter needs three edges at least" }
  set periods [lmap start [lrange $edges 0 end-1] stop [lrange $edges 1 end] { expr {$stop - $start} }]
  set sorted [lsort -real $periods]
  set median [lindex $sorted [expr {[llength $sorted] / 2}]]
  if {$median <= 0} { error "clock edges do not advance in time" }
  set worst 0.0
  foreach period $periods { set worst [expr {max($worst, abs($period / $median - 1))}] }
  return [expr {100.0 * $worst}]
}

# mean frequency over the whole periods between the first and last of a list of rising edges
proc wave::edge_frequency {edges {periods 2}} {
  set found [expr {[llength $edges] - 1}]
  if {$found < max($periods, 1)} { error "only [expr {max($found, 0)}] whole clock periods, where $periods are needed" }
  set span [expr {[lindex $edges end] - [lindex $edges 0]}]
  if {$span <= 0} { error "clock edges do not advance in time" }
  return [expr {$found / $span}]
}

# mean frequency over the whole periods between the first and last rising edge after a time
proc wave::clock_frequency {times values level {after 0}} {
  return [edge_frequency [clock_edges $times $values $level $after]]
}

# peak-to-peak spread of a list, in percent of its mean
proc wave::spread_pct {values} {
  if {[llength $values] < 2} { error "a spread needs two values at least" }
  set sorted [lsort -real $values]
  set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
  return [expr {100.0 * ([lindex $sorted end] - [lindex $sorted 0]) / $mean}]
}

# the code whose frequency lies nearest the target, from a list of code and frequency pairs;
# a tie goes to the lower code, whatever the order of the list. Errors within a part in 1e9 of the
# target count as equal, so that rounding in a predicted frequency does not decide a tie.
proc wave::pick_code {pairs target} {
  if {[llength $pairs] == 0 || [llength $pairs] % 2} { error "code and frequency pairs are needed" }
  set tolerance [expr {1e-9 * abs($target)}]
  set best {}
  foreach {code frequency} $pairs {
    if {![string is integer -strict $code] || ![string is double -strict $frequency]} {
      error "'$code $frequency' is not a code and a frequency"
    }
    set error [expr {abs($frequency - $target)}]
    if {$best eq {}} {
      set best [list $code $error]
      continue
    }
    lassign $best best_code best_error
    if {$error < $best_error - $tolerance || (abs($error - $best_error) <= $tolerance && $code < $best_code)} {
      set best [list $code $error]
    }
  }
  return [lindex $best 0]
}

# time average of a waveform between two times, by the trapezoid rule
proc wave::mean {times values from to} {
  if {$to <= $from} { error "an average needs a window that ends after it starts" }
  if {$from < [lindex $times 0] || $to > [lindex $times end]} { error "the window $from to $to lies outside the waveform" }
  set area 0.0
  set previous_time [lindex $times 0]
  set previous [lindex $values 0]
  foreach time [lrange $times 1 end] value [lrange $values 1 end] {
    set start [expr {max($previous_time, $from)}]
    set stop [expr {min($time, $to)}]
    if {$stop > $start && $time > $previous_time} {
      set slope [expr {($value - $previous) / ($time - $previous_time)}]
      set at_start [expr {$previous + $slope * ($start - $previous_time)}]
      set at_stop [expr {$previous + $slope * ($stop - $previous_time)}]
      set area [expr {$area + 0.5 * ($at_start + $at_stop) * ($stop - $start)}]
    }
    set previous_time $time
    set previous $value
  }
  return [expr {$area / ($to - $from)}]
}
