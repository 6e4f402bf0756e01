# whole loop at the typical code, from VCTRL preset near lock and every bias line settled, to 16
# intervals after LOCK

source [file join [file dirname [info script]] .. scripts loop.tcl]

set code $loop::typical_code
set passives [loop::passives]
set ohms [loop::resistance $passives $code]
set farads [dict get $passives capacitance]
puts [format "kit R %.3f kOhm at code %d, C %.4f pF" [expr {$ohms / 1e3}] $code [expr {$farads * 1e12}]]

# every run ends 16 whole intervals after LOCK; the stretch points of the typical corner feed only the
# stretch row, so their bound is shorter, and a run that reaches it before LOCK gives its last intervals
set stretch_point [expr {[loop::need SIGNOFF_CORNER] eq "tt" && ([loop::need SIGNOFF_VDD] != 1.8 || [loop::need SIGNOFF_TEMP] != 27)}]
set result [loop::lock_at loop $code [expr {$stretch_point ? 36 : 48}]]
set frequency [dict get $result f]
puts [format "intervals in lock: %d" [dict get $result intervals]]
puts [format "f_mhz = %.5f" [expr {$frequency / 1e6}]]
puts [format "frc = %.6f" [expr {$frequency * $ohms * $farads / 16.0}]]
puts [format "spread_pct = %.4f" [dict get $result spread]]
puts [format "lock_flag = %d" [dict get $result locked]]
