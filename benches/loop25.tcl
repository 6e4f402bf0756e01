# the 25 MHz range at the typical code, entered by a change of RANGE from a lock in the 100 MHz range:
# four whole intervals in lock at 100 MHz, then 25 MHz until LOCK and 16 whole intervals, then back to
# 100 MHz until LOCK

source [file join [file dirname [info script]] .. scripts loop.tcl]

set code $loop::typical_code
set passives [loop::passives]
set ohms [loop::resistance $passives $code]
set farads [dict get $passives capacitance]
puts [format "kit R %.3f kOhm at code %d, C %.4f pF" [expr {$ohms / 1e3}] $code [expr {$farads * 1e12}]]

# the bound counts intervals of the 100 MHz range and allows 30 of them to LOCK, 40 to LOCK again in
# each range and 16 in lock at 25 MHz, whose intervals last 1.6 times as long; the sequencer ends the
# run well before it
set table [loop::whole_at range $code 170 -settled 1 -plan 1]
set changes [loop::changes $table]
if {[llength $changes] != 2} {
  error "RANGE changed [llength $changes] times in the run, not twice: LOCK did not come in the 100 MHz range or after the change"
}
lassign $changes down up
foreach change $changes name {"to 25 MHz" "back to 100 MHz"} {
  if {[dict get $change relock] eq {}} {
    error [format "LOCK did not rise again after the change %s at %.3f us" $name [expr {[dict get $change time] * 1e6}]]
  }
  puts [format "RANGE %s at %.3f us, LOCK again at %.3f us after %d intervals" $name \
    [expr {[dict get $change time] * 1e6}] [expr {[dict get $change relock] * 1e6}] [dict get $change intervals]]
}

set fast [loop::locked $table 4 0 -Inf [dict get $down time]]
set slow [loop::locked $table 16 1 [dict get $down time] [dict get $up time]]
set frequency [dict get $slow f]
puts [format "100 MHz range: %.4f MHz, VCTRL %.4f V over %d intervals in lock" [expr {[dict get $fast f] / 1e6}] \
  [dict get $fast vctrl] [dict get $fast intervals]]
puts [format "25 MHz range: VCTRL %.4f V over %d intervals in lock" [dict get $slow vctrl] [dict get $slow intervals]]
puts [format "f_mhz = %.5f" [expr {$frequency / 1e6}]]
puts [format "frc = %.6f" [expr {$frequency * $ohms * $farads / 4.0}]]
puts [format "spread_pct = %.4f" [dict get $slow spread]]
puts [format "lock_flag = %d" [expr {[dict get $fast locked] && [dict get $slow locked]}]]
puts [format "vctrl_shift_mv = %.3f" [expr {abs([dict get $slow vctrl] - [dict get $fast vctrl]) * 1e3}]]
puts [format "relock_down_intervals = %d" [dict get $down intervals]]
puts [format "relock_up_intervals = %d" [dict get $up intervals]]
