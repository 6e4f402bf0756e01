# trim at 1.8 V and 27 C: one loop run at the typical code, its CLK read by the production trim procedure
# after LOCK, then the chosen code run again with VCTRL preset from the ring's curve. The second run's
# CLK in lock confirms the code or moves it to the neighbour on the far side of the target, and its tail
# changes RANGE to give the trimmed frequency in the 25 MHz range.

source [file join [file dirname [info script]] .. scripts loop.tcl]
source [file join [file dirname [info script]] .. scripts trim_code.tcl]

# options for the runs outside CI: a ramp interval error (long, short, long1 or short1), and the trim
# search in the 25 MHz range (-range 25), which trims to 25 MHz from records in that range alone
set options [dict merge {-error {} -range 100} $argv]
if {[dict size $options] != 2 || [dict get $options -range] ni {100 25}} {
  error "use ?-error long|short|long1|short1? ?-range 100|25?, not '$argv'"
}
if {[dict get $options -error] ne {}} {
  set clean [loop::balance_interval $loop::typical_code]
  set loop::interval_error [dict get $options -error]
  set shifted [loop::balance_interval $loop::typical_code]
  puts [format "interval_error_pct = %.3f" [expr {($shifted / $clean - 1) * 100}]]
}
set slow_only [expr {[dict get $options -range] == 25}]
set loop::range $slow_only
set target [expr {$slow_only ? 25e6 : 100e6}]
set periods [loop::periods]

# the tester's view: the CLK record up to a time, and nothing of the corner
proc record {table name to} {
  set path [file join [loop::need SIGNOFF_DIR] $name.txt]
  set handle [open $path w]
  puts $handle "time v(clk)"
  foreach time [dict get $table time] clock [dict get $table v(clk)] {
    if {$time > $to} break
    puts $handle "$time $clock"
  }
  close $handle
  return $path
}

# the chosen code in lock at 100 MHz, then at 25 MHz after a change of RANGE; in the 25 MHz search,
# in lock at 25 MHz alone
proc trimmed {name code} {
  if {$::slow_only} {
    set table [loop::whole_at $name $code 48 -settled 1 -plan 3 -saved {v(clk)}]
    set slow [loop::locked $table 8]
    if {![dict get $slow locked]} { error "code $code did not lock in the 25 MHz range" }
    set path [record $table $name Inf]
    return [dict create fast $slow slow $slow record $path since [dict get $slow since]]
  }
  # the bound, in intervals of the 100 MHz range, allows 50 to 8 after LOCK there, and 40 to LOCK again
  # and 8 in lock at 25 MHz, whose intervals last 1.6 times as long
  set table [loop::whole_at $name $code 120 -settled 1 -plan 2 -saved {v(clk)}]
  set changes [loop::changes $table]
  if {![llength $changes]} { error "code $code did not lock in the 100 MHz range, so RANGE never changed" }
  set change [dict get [lindex $changes 0] time]
  set fast [loop::locked $table 8 0 -Inf $change]
  puts [format "code %d: %.4f MHz in the 100 MHz range" $code [expr {[dict get $fast f] / 1e6}]]
  set path [record $table $name $change]
  set result [dict create fast $fast slow {} record $path since [dict get $fast since]]

  # a 25 MHz tail that does not lock again leaves only the 25 MHz figure unmeasured
  if {[dict get [lindex $changes 0] relock] eq {}} {
    puts "code $code did not lock again in the 25 MHz range"
    return $result
  }
  set slow [loop::locked $table 8 1 $change Inf]
  puts [format "code %d: %.4f MHz in the 25 MHz range, LOCK again %d intervals after the change" \
    $code [expr {[dict get $slow f] / 1e6}] [dict get [lindex $changes 0] intervals]]
  dict set result slow $slow
  return $result
}

set first $loop::typical_code
# with a 5% interval error the preset, from the ramp at balance, was seen 15 mV low at ss, and the loop
# took 45 intervals to climb to its balance, so those runs get twice the intervals
set typical_intervals [expr {[dict get $options -error] in {long short} ? 96 : 48}]
set table [loop::whole_at typical $first $typical_intervals -settled 1 -plan [expr {$slow_only ? 3 : 0}] -saved {v(clk)}]
set loop_result [loop::locked $table 8]
puts [format "typical code %d runs at %.4f MHz over its intervals in lock" $first [expr {[dict get $loop_result f] / 1e6}]]

set lock_edges [wave::crossings [dict get $table time] [dict get $table v(lock)] 0.9 rise]
if {![llength $lock_edges]} { error "the typical code never raises LOCK, so there is no record to trim from" }
set path [record $table typical_clock Inf]
set reading [trim::from_file $path -start [lindex $lock_edges 0] -code $first -target $target -periods $periods]
puts [format "CLK from LOCK at %.3f us: %.4f MHz over %d periods" [expr {[lindex $lock_edges 0] * 1e6}] \
  [expr {[dict get $reading frequency] / 1e6}] [dict get $reading periods]]
if {![dict get $reading inside]} { puts "the target lies outside the trim range" }
set chosen [dict get $reading code]
puts [format "code %d chosen, %.3f MHz predicted" $chosen [expr {[dict get $reading predicted] / 1e6}]]

# the record at the chosen code confirms it or names its neighbour, which is then run too
set result [trimmed trimmed $chosen]
set check [trim::from_file [dict get $result record] -start [dict get $result since] -code $chosen -stage confirm \
  -target $target -periods $periods]
set final [dict get $check code]
puts [format "confirm: %.4f MHz read at code %d, code %d kept" [expr {[dict get $check frequency] / 1e6}] $chosen $final]
if {$final != $chosen} {
  puts [format "code %d predicted at %.4f MHz" $final [expr {[dict get $check predicted] / 1e6}]]
  set result [trimmed neighbour $final]
}

if {!$slow_only} { puts [format "f_mhz = %.5f" [expr {[dict get $result fast f] / 1e6}]] }
puts [format "code = %.3f" [dict get $reading fractional]]
puts [format "trimmed_code = %d" $final]
if {[dict get $result slow] ne {}} { puts [format "f25_mhz = %.5f" [expr {[dict get $result slow f] / 1e6}]] }
