# whole loop at the typical code, from VCTRL preset near lock and every bias line settled: 8 whole
# intervals in lock in the 100 MHz range, then a change of RANGE to the 25 MHz range until LOCK and 8
# whole intervals there, then back to the 100 MHz range until LOCK

source [file join [file dirname [info script]] .. scripts loop.tcl]

set code $loop::typical_code
set passives [loop::passives]
set ohms [loop::resistance $passives $code]
set farads [dict get $passives capacitance]
puts [format "kit R %.3f kOhm at code %d, C %.4f pF" [expr {$ohms / 1e3}] $code [expr {$farads * 1e12}]]

proc figures {result suffix ramp_periods} {
  puts [format "intervals in lock%s: %d" $suffix [dict get $result intervals]]
  puts [format "f%s_mhz = %.5f" $suffix [expr {[dict get $result f] / 1e6}]]
  puts [format "frc%s = %.6f" $suffix [expr {[dict get $result f] * $::ohms * $::farads / $ramp_periods}]]
  puts [format "spread%s_pct = %.4f" $suffix [dict get $result spread]]
  puts [format "lock%s_flag = %d" $suffix [dict get $result locked]]
}

# the stretch points of the typical corner feed only the stretch row, so they stay in the 100 MHz range
# and end 8 whole intervals after LOCK; a run that reaches its bound before LOCK gives its last intervals
set stretch_point [expr {[loop::need SIGNOFF_CORNER] eq "tt" && ([loop::need SIGNOFF_VDD] != 1.8 || [loop::need SIGNOFF_TEMP] != 27)}]
if {$stretch_point} {
  figures [loop::lock_at loop $code 36 1] "" 16
  exit
}

# the bound counts intervals of the 100 MHz range and allows 32 of them to LOCK, 8 in lock, 40 to LOCK
# again in each range and 8 in lock at 25 MHz, whose intervals last 1.6 times as long
set table [loop::whole_at loop $code 160 -settled 1 -plan 1]
set changes [loop::changes $table]
set change [expr {[llength $changes] ? [dict get [lindex $changes 0] time] : Inf}]
figures [loop::locked $table 8 0 -Inf $change] "" 16
if {[llength $changes] != 2} {
  puts "RANGE changed [llength $changes] times, not twice, so the 25 MHz figures are not measured"
  exit
}
lassign $changes down up
foreach change $changes name {"to 25 MHz" "back to 100 MHz"} {
  if {[dict get $change relock] eq {}} {
    puts [format "LOCK did not rise again after the change %s at %.3f us" $name [expr {[dict get $change time] * 1e6}]]
    continue
  }
  puts [format "RANGE %s at %.3f us, LOCK again at %.3f us after %d intervals" $name \
    [expr {[dict get $change time] * 1e6}] [expr {[dict get $change relock] * 1e6}] [dict get $change intervals]]
}
if {[dict get $down relock] eq {}} exit

set fast [loop::locked $table 8 0 -Inf [dict get $down time]]
set slow [loop::locked $table 8 1 [dict get $down time] [dict get $up time]]
puts [format "VCTRL in lock %.4f V at 100 MHz, %.4f V at 25 MHz" [dict get $fast vctrl] [dict get $slow vctrl]]
figures $slow 25 4
puts [format "vctrl_shift_mv = %.3f" [expr {abs([dict get $slow vctrl] - [dict get $fast vctrl]) * 1e3}]]
puts [format "relock_down_intervals = %d" [dict get $down intervals]]
if {[dict get $up relock] ne {}} { puts [format "relock_up_intervals = %d" [dict get $up intervals]] }
