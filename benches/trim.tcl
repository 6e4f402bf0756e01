# trim at 1.8 V and 27 C: one loop run at the typical code, its CLK read by the production trim procedure
# after LOCK, then the chosen code run again with VCTRL preset from the ring's curve

source [file join [file dirname [info script]] .. scripts loop.tcl]
source [file join [file dirname [info script]] .. scripts trim_code.tcl]

# an optional ramp interval error (long or short), for the runs outside CI
if {[llength $argv]} {
  set clean [loop::balance_interval $loop::typical_code]
  set loop::interval_error [lindex $argv 0]
  set shifted [loop::balance_interval $loop::typical_code]
  puts [format "interval_error_pct = %.3f" [expr {($shifted / $clean - 1) * 100}]]
}

set first $loop::typical_code
set table [loop::whole_at typical $first 48 logic {v(clk)} 1]
set loop_result [loop::locked $table]
puts [format "typical code %d runs at %.4f MHz over its intervals in lock" $first [expr {[dict get $loop_result f] / 1e6}]]

# the tester's view: the CLK record from LOCK on, and nothing of the corner
set lock_edges [wave::crossings [dict get $table time] [dict get $table v(lock)] 0.9 rise]
if {![llength $lock_edges]} { error "the typical code never raises LOCK, so there is no record to trim from" }
set record [file join [loop::need SIGNOFF_DIR] typical.txt]
set reading [trim::from_file $record -column v(clk) -start [lindex $lock_edges 0] -code $first]
puts [format "CLK from LOCK at %.3f us: %.4f MHz over %d periods" [expr {[lindex $lock_edges 0] * 1e6}] \
  [expr {[dict get $reading frequency] / 1e6}] [dict get $reading periods]]
if {![dict get $reading inside]} { puts "the target lies outside the trim range" }
set chosen [dict get $reading code]
puts [format "code %d chosen, %.3f MHz predicted" $chosen [expr {[dict get $reading predicted] / 1e6}]]

set result [loop::lock_at trimmed $chosen 48 1]
puts [format "f_mhz = %.5f" [expr {[dict get $result f] / 1e6}]]
puts [format "code = %.3f" [dict get $reading fractional]]
