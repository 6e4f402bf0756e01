# trim at 1.8 V and 27 C: one loop run at the typical code, the code from f proportional to 1/R(code),
# then that code run again with VCTRL preset from the ring's curve

source [file join [file dirname [info script]] .. scripts loop.tcl]

# an optional ramp interval error (long or short), for the runs outside CI
if {[llength $argv]} {
  set clean [loop::balance_interval $loop::typical_code]
  set loop::interval_error [lindex $argv 0]
  set shifted [loop::balance_interval $loop::typical_code]
  puts [format "interval_error_pct = %.3f" [expr {($shifted / $clean - 1) * 100}]]
}

set target 100e6
set first $loop::typical_code
set passives [loop::passives]
set ohms_first [loop::resistance $passives $first]

set measured [dict get [loop::lock_at typical $first 48] f]
puts [format "typical code %d locks at %.4f MHz" $first [expr {$measured / 1e6}]]

# predicted frequency of every code, and the fractional code that meets the target
set pairs {}
set fractional {}
for {set code 0} {$code < 32} {incr code} {
  set predicted [expr {$measured * $ohms_first / [loop::resistance $passives $code]}]
  lappend pairs $code $predicted
  if {$code > 0 && $fractional eq {} && $predicted >= $target} {
    set below [lindex $pairs end-2]
    set fractional [expr {$code - 1 + ($target - $below) / ($predicted - $below)}]
  }
}
if {$fractional eq {}} {
  set fractional [expr {[lindex $pairs 1] > $target ? 0 : 31}]
  puts "the target lies outside the trim range"
}
set chosen [wave::pick_code $pairs $target]
puts [format "code %d chosen, %.3f MHz predicted" $chosen [expr {[dict get $pairs $chosen] / 1e6}]]

set result [loop::lock_at trimmed $chosen 48]
puts [format "f_mhz = %.5f" [expr {[dict get $result f] / 1e6}]]
puts [format "code = %.3f" $fractional]
