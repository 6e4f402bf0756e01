# production trim: the frequency of CLK recorded at the typical code, and the code nearest 100 MHz

source [file join [file dirname [info script]] wave.tcl]

namespace eval trim {
  # the trim array as drawn, all bodies res_high_po of W = 1.41 um
  variable width 1.41
  variable unit_length 5.9
  variable base_length 48.38
  variable base_pieces 5

  # Base over unit resistance, from the kit's typical res_high_po at 27 C (11420.14 Ohm a base body,
  # 1636.70 Ohm a unit body). A tester knows only the design, so the ratio is fixed here and never
  # taken at the die's corner; at ss and ff it moves by about 0.2%, a predicted frequency by under 0.05%.
  variable ratio 34.8877
  variable top_code 31

  # the least record is one loop interval of 20 periods after the start
  variable options {-column v(clk) -start 0 -level 0.9 -code 18 -target 100e6 -periods 20 -stop {} -stage choose}
  variable scatter_limit 5.0
}

# resistance at a code in unit bodies: the base and every section whose bit is low
proc trim::units {code} {
  variable ratio
  variable top_code
  return [expr {$ratio + $top_code - $code}]
}

# frequency predicted at a code from the one measured at another, with f proportional to 1/R
proc trim::predict {measured measured_code code} {
  return [expr {$measured * [units $measured_code] / [units $code]}]
}

# the code whose predicted frequency lies nearest the target, and the fractional code at which the
# prediction meets the target, found in closed form because R is linear in the code
proc trim::choose {measured {measured_code 18} {target 100e6}} {
  variable top_code
  if {![wave::number $measured] || $measured <= 0} { error "measured frequency '$measured' is not a positive number" }
  if {![string is integer -strict $measured_code] || $measured_code < 0 || $measured_code > $top_code} {
    error "measured code '$measured_code' is not 0 to $top_code"
  }
  if {![wave::number $target] || $target <= 0} { error "target '$target' is not a positive number" }

  set pairs {}
  for {set code 0} {$code <= $top_code} {incr code} {
    lappend pairs $code [predict $measured $measured_code $code]
  }
  set code [wave::pick_code $pairs $target]
  set fractional [expr {[units 0] - $measured * [units $measured_code] / $target}]
  set inside [expr {$fractional >= 0 && $fractional <= $top_code}]
  return [dict create code $code fractional $fractional inside $inside predicted [dict get $pairs $code]]
}

# the second measurement, made at the chosen code: that code is kept, or its neighbour on the far side of
# the target when the prediction from this nearer measurement puts the neighbour closer. A measurement
# exactly on the target keeps the code.
proc trim::confirm {measured code {target 100e6}} {
  variable top_code
  if {![wave::number $measured] || $measured <= 0} { error "measured frequency '$measured' is not a positive number" }
  if {![string is integer -strict $code] || $code < 0 || $code > $top_code} { error "code '$code' is not 0 to $top_code" }
  if {![wave::number $target] || $target <= 0} { error "target '$target' is not a positive number" }

  set neighbour [expr {$measured > $target ? $code - 1 : $code + 1}]
  set result [dict create code $code predicted $measured neighbour {} neighbour_predicted {}]
  if {$measured == $target || $neighbour < 0 || $neighbour > $top_code} { return $result }
  set predicted [predict $measured $code $neighbour]
  dict set result neighbour $neighbour
  dict set result neighbour_predicted $predicted
  if {abs($predicted - $target) < abs($measured - $target)} {
    dict set result code $neighbour
    dict set result predicted $predicted
  }
  return $result
}

# options over their defaults, each checked
proc trim::settings {arguments} {
  variable options
  variable top_code
  if {[llength $arguments] % 2} { error "options come in pairs of a name and a value: $arguments" }
  set settings $options
  foreach {name value} $arguments {
    if {![dict exists $options $name]} { error "unknown option $name: use [join [dict keys $options] {, }]" }
    dict set settings $name $value
  }

  foreach name {-start -level -target} {
    if {![wave::number [dict get $settings $name]]} { error "$name '[dict get $settings $name]' is not a number" }
  }
  set stop [dict get $settings -stop]
  if {$stop ne "" && ![wave::number $stop]} { error "-stop '$stop' is not a number" }
  set code [dict get $settings -code]
  if {![string is integer -strict $code] || $code < 0 || $code > $top_code} { error "-code '$code' is not 0 to $top_code" }
  set periods [dict get $settings -periods]
  if {![string is integer -strict $periods] || $periods < 1} { error "-periods '$periods' is not a count of at least 1" }
  if {[dict get $settings -target] <= 0} { error "-target must be above 0 Hz" }
  if {[dict get $settings -stage] ni {choose confirm}} { error "-stage '[dict get $settings -stage]' is not choose or confirm" }
  return $settings
}

# mean frequency of the clock column over the whole periods from the first rising edge after the
# start to the last one in the record
proc trim::measure {path args} {
  set settings [settings $args]
  set column [string tolower [dict get $settings -column]]
  set level [dict get $settings -level]
  set start [dict get $settings -start]
  set periods [dict get $settings -periods]
  set stop [dict get $settings -stop]

  set table [wave::read_table $path]
  if {![dict exists $table $column]} {
    error "waveform $path has no column $column, only [join [dict keys $table] {, }]"
  }
  set times [dict get $table [lindex [dict keys $table] 0]]

  # A file cut inside a row has no newline at its end, and wave::read_table refuses it. A cut at the
  # end of a row leaves a well-formed shorter record, which only a known record length shows.
  if {$stop ne "" && [lindex $times end] < $stop} {
    error [format "waveform %s is truncated: it ends at %.6g s, before %.6g s" $path [lindex $times end] $stop]
  }

  set edges [wave::clock_edges $times [dict get $table $column] $level $start]
  set found [expr {max([llength $edges] - 1, 0)}]
  if {$found < $periods} {
    error "waveform $path is too short: $column has $found whole periods through $level V after $start s, and $periods are needed"
  }

  # a locked clock keeps its period within a fraction of a percent, so periods that disagree mean
  # edges that are no clock edges (ringing, glitches) or a record taken before lock
  variable scatter_limit
  set scatter [wave::period_scatter_pct $edges]
  if {$scatter > $scatter_limit} {
    error [format "waveform %s: a period of %s lies %.1f%% from the median period, more than %g%%, so its edges are not those of a locked clock" \
      $path $column $scatter $scatter_limit]
  }
  return [dict create frequency [wave::edge_frequency $edges $periods] periods $found \
    first [lindex $edges 0] last [lindex $edges end]]
}

# the measurement and the code chosen from it: at the first stage from the record at the typical
# code, at the confirm stage from the record at the chosen code
proc trim::from_file {path args} {
  set settings [settings $args]
  set measured [measure $path {*}$args]
  set frequency [dict get $measured frequency]
  set code [dict get $settings -code]
  set target [dict get $settings -target]
  if {[dict get $settings -stage] eq "confirm"} {
    return [dict merge $measured [confirm $frequency $code $target]]
  }
  return [dict merge $measured [choose $frequency $code $target]]
}

proc trim::main {arguments} {
  variable options
  if {![llength $arguments] || [string match -* [lindex $arguments 0]]} {
    puts stderr "usage: tclsh [info script] FILE ?option value ...?, with options and defaults $options"
    exit 2
  }
  set path [lindex $arguments 0]
  if {[catch {from_file $path {*}[lrange $arguments 1 end]} result]} {
    puts stderr "trim_code: $result"
    exit 1
  }

  set settings [settings [lrange $arguments 1 end]]
  puts [format "f_measured_mhz = %.5f" [expr {[dict get $result frequency] / 1e6}]]
  puts [format "periods = %d, from %.6g s to %.6g s" [dict get $result periods] [dict get $result first] [dict get $result last]]
  puts [format "code = %d" [dict get $result code]]
  if {[dict get $settings -stage] eq "confirm"} {
    if {[dict get $result neighbour] ne {}} {
      puts [format "neighbour %d predicted at %.4f MHz" [dict get $result neighbour] [expr {[dict get $result neighbour_predicted] / 1e6}]]
    }
    return
  }
  puts [format "fractional_code = %.3f" [dict get $result fractional]]
  puts [format "predicted_mhz = %.4f" [expr {[dict get $result predicted] / 1e6}]]
  if {![dict get $result inside]} {
    puts [format "the target of %.6g MHz lies outside the trim range: it needs code %.3f, and code %d is the nearest" \
      [expr {[dict get $settings -target] / 1e6}] [dict get $result fractional] [dict get $result code]]
  }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  trim::main $::argv
}
