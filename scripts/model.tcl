# the real-number model of the loop in Icarus, around the RTL of the logic, and the figures of its record

source [file join [file dirname [info script]] wave.tcl]

namespace eval model {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable sources {rtl/lintock_ctrl.sv rtl/model/lintock_analog.sv rtl/model/lintock_model.sv}
  variable required {range interval curve up_rate up_offset down_rate down_offset vctrl_max noise seed intervals enable}
  variable optional {after_lock window wave ring}
  # intervals in the final frequency, and the band that counts as settled
  variable final 64
  variable band 0.01
}

# the model's image in a folder, compiled when missing or older than a source
proc model::compile {folder} {
  variable root
  variable sources
  set image [file join $folder model.vvp]
  set paths [lmap source $sources { file join $root $source }]
  if {[file exists $image]} {
    set newest [tcl::mathfunc::max {*}[lmap path $paths { file mtime $path }]]
    if {[file mtime $image] > $newest} { return $image }
  }
  file delete $image
  if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
    file delete $image
    error "iverilog failed on the model: $message"
  }
  return $image
}

proc model::number {parameters key {kind double}} {
  set value [dict get $parameters $key]
  if {![string is $kind -strict $value]} { error "model parameter $key is '$value', not a number of kind $kind" }
  return $value
}

# periods in an interval: range 0 is the 100 MHz range, range 1 the 25 MHz range
proc model::periods {range} {
  if {$range ni {0 1}} { error "model parameter range is '$range', not 0 or 1" }
  return [expr {$range ? 8 : 20}]
}

# the parameter file that the model reads: one "name value" a line, one "curve VCTRL F" line a point
proc model::write_parameters {parameters path} {
  variable required
  variable optional
  foreach key [dict keys $parameters] {
    if {$key ni $required && $key ni $optional} { error "unknown model parameter $key" }
  }
  foreach key $required {
    if {![dict exists $parameters $key]} { error "model parameter $key is missing" }
  }

  # periods refuses a range other than 0 or 1
  periods [dict get $parameters range]
  set lines [list "range [dict get $parameters range]"]
  foreach key {interval up_rate up_offset down_rate down_offset vctrl_max noise enable} {
    lappend lines "$key [number $parameters $key]"
  }
  foreach key {seed intervals} {
    lappend lines "$key [number $parameters $key integer]"
  }
  if {[dict exists $parameters after_lock]} {
    lappend lines "after_lock [number $parameters after_lock integer]"
  }
  if {[dict exists $parameters wave]} {
    lassign [dict get $parameters wave] first count
    if {![string is integer -strict $first] || ![string is integer -strict $count] || $count < 1} {
      error "model parameter wave is '[dict get $parameters wave]', not a first interval and a count"
    }
    lappend lines "wave_first $first" "wave_count $count"
  }

  # the ring's frequency noise as pairs of a time constant and an rms fraction of the frequency
  if {[dict exists $parameters ring]} {
    set terms [dict get $parameters ring]
    if {[llength $terms] % 2} { error "model parameter ring needs pairs of a time constant and an rms" }
    foreach {time rms} $terms {
      if {![string is double -strict $time] || ![string is double -strict $rms] || $time <= 0 || $rms < 0} {
        error "'$time $rms' is not a positive time constant and an rms not below 0"
      }
      lappend lines "ring $time $rms"
    }
  }

  set curve [dict get $parameters curve]
  if {[llength $curve] < 4 || [llength $curve] % 2} { error "the VCO curve needs two VCTRL and frequency pairs at least" }
  foreach {vctrl frequency} $curve {
    if {![string is double -strict $vctrl] || ![string is double -strict $frequency]} {
      error "'$vctrl $frequency' is not a VCTRL and a frequency"
    }
    lappend lines "curve $vctrl $frequency"
  }
  if {[lindex $curve 0] != 0} { error "the VCO curve must start at its floor, VCTRL = 0" }

  set handle [open $path w]
  puts $handle [join $lines "\n"]
  close $handle
}

# a record of the model: the time EN rose, then one row per interval (start, f, VCTRL at the start,
# DEC and LOCK at the end), closed by a line with the count of rows. Given the count of periods in an
# interval, every row's frequency must give the time to the next row's start.
proc model::read_record {path {periods {}}} {
  if {![file readable $path]} { error "no model record $path" }
  set handle [open $path r]
  set lines [split [string trim [read $handle]] "\n"]
  close $handle

  if {![regexp {^enable (\S+)$} [lindex $lines 0] -> enable] || ![string is double -strict $enable]} {
    error "model record $path does not begin with the time EN rose"
  }
  if {[lindex $lines 1] ne "start f vctrl dec lock"} { error "model record $path has no column names" }
  if {![regexp {^end (\d+)$} [lindex $lines end] -> count]} { error "model record $path is not closed: the run did not finish" }

  set rows {}
  set last -Inf
  set number 2
  foreach line [lrange $lines 2 end-1] {
    incr number
    if {[llength $line] != 5} { error "model record $path line $number has [llength $line] fields, not 5" }
    lassign $line start frequency vctrl dec lock
    foreach value [list $start $frequency $vctrl] {
      if {![string is double -strict $value]} { error "model record $path line $number: '$value' is not a number" }
    }
    if {$dec ni {0 1} || $lock ni {0 1}} { error "model record $path line $number: DEC and LOCK must be 0 or 1" }
    if {$start <= $last} { error "model record $path line $number: interval starts do not increase" }
    if {$frequency <= 0} { error "model record $path line $number: frequency is not positive" }
    set last $start
    lappend rows [list $start $frequency $vctrl $dec $lock]
  }
  if {[llength $rows] != $count} { error "model record $path holds [llength $rows] intervals, but its end line says $count" }
  if {![llength $rows]} { error "model record $path holds no intervals" }

  if {$periods ne {}} {
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
      set counted [expr {[lindex $row 1] * ([lindex $next 0] - [lindex $row 0])}]
      if {abs($counted / $periods - 1) > 1e-6} {
        error "model record $path: the interval at [lindex $row 0] s counts [format %.4g $counted] periods, not $periods"
      }
    }
  }
  return [dict create enable $enable intervals $rows]
}

proc model::mean {values} {
  return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# the figures of a record; the last intervals, the final frequency's and the spread's window, must all
# come after the interval in which LOCK first rose
proc model::figures {record {window 64}} {
  variable final
  variable band
  set rows [dict get $record intervals]
  set count [llength $rows]
  set frequencies [lmap row $rows { lindex $row 1 }]
  set locks [lmap row $rows { lindex $row 4 }]

  set locked [lsearch -exact $locks 1]
  if {$locked < 0} { error "the loop never locked in $count intervals" }
  foreach {name length} [list "final frequency" $final spread $window] {
    if {![string is integer -strict $length] || $length < 2} { error "the $name window must be two intervals at least" }
    if {$count - $length <= $locked} {
      error "the $name needs $length intervals after LOCK rose in interval $locked, and the run has [expr {$count - $locked - 1}]"
    }
  }

  set tail [lrange $rows end-[expr {$final - 1}] end]
  set frequency [mean [lmap row $tail { lindex $row 1 }]]
  set vctrl [mean [lmap row $tail { lindex $row 2 }]]

  # settled from the interval after the last one outside the band
  set settled 0
  for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
    if {abs([lindex $frequencies $index] / $frequency - 1) > $band} {
      set settled [expr {$index + 1}]
      break
    }
  }
  if {$settled > $count - $final} { error "the frequency leaves the band of [expr {$band * 100}]% inside the last $final intervals" }
  set lock_s [expr {[lindex $rows $settled 0] - [dict get $record enable]}]

  set falls 0
  foreach previous [lrange $locks $locked end-1] next [lrange $locks [expr {$locked + 1}] end] {
    if {$previous && !$next} { incr falls }
  }

  return [dict create f $frequency lock_s $lock_s vctrl $vctrl \
    spread_pct [wave::spread_pct [lrange $frequencies end-[expr {$window - 1}] end]] lock_falls $falls intervals $rows]
}

# one run of the model in a folder: parameters in, figures out
proc model::run {parameters folder} {
  file mkdir $folder
  set image [compile $folder]
  set parameter_path [file join $folder parameters.txt]
  set record_path [file join $folder record.txt]
  set wave_path [file join $folder clk.txt]
  set log_path [file join $folder model.log]
  file delete $record_path $wave_path
  write_parameters $parameters $parameter_path

  set arguments [list +parameters=$parameter_path +record=$record_path]
  if {[dict exists $parameters wave]} { lappend arguments +wave=$wave_path }
  set failed [catch {exec vvp -n $image {*}$arguments >& $log_path} message]
  set handle [open $log_path r]
  set output [read $handle]
  close $handle
  if {$failed} { error "the model failed: [string trim $output] $message" }
  foreach line [split $output "\n"] {
    if {[regexp {^(FATAL|ERROR|VVP ERROR|Error)\b} $line]} { error "the model: [string trim $line] (see $log_path)" }
  }

  set window [expr {[dict exists $parameters window] ? [dict get $parameters window] : 64}]
  set result [figures [read_record $record_path [periods [dict get $parameters range]]] $window]
  if {[dict exists $parameters wave]} {
    if {![file exists $wave_path]} { error "the model wrote no waveform" }
    dict set result wave $wave_path
  }
  return $result
}
