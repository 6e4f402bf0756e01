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
  variable options {-column v(clk) -start 0 -level 0.9 -code 18 -target 100e6 -periods 20 -stop {}}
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
  return [dict create frequency [wave::edge_frequency $edges $periods] periods $found \
    first [lindex $edges 0] last [lindex $edges end]]
}

# the measurement and the code chosen from it
proc trim::from_file {path args} {
  set settings [settings $args]
  set measured [measure $path {*}$args]
  set choice [choose [dict get $measured frequency] [dict get $settings -code] [dict get $settings -target]]
  return [dict merge $measured $choice]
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
