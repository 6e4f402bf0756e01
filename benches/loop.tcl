# whole loop at the typical code, from VCTRL preset near lock to 16 intervals after LOCK

source [file join [file dirname [info script]] .. scripts loop.tcl]

set code $loop::typical_code
set passives [loop::passives]
set ohms [loop::resistance $passives $code]
set farads [dict get $passives capacitance]
puts [format "kit R %.3f kOhm at code %d, C %.4f pF" [expr {$ohms / 1e3}] $code [expr {$farads * 1e12}]]

set result [loop::lock_at loop $code 56]
set frequency [dict get $result f]
puts [format "intervals in lock: %d" [dict get $result intervals]]
puts [format "f_mhz = %.5f" [expr {$frequency / 1e6}]]
puts [format "frc = %.6f" [expr {$frequency * $ohms * $farads / 16.0}]]
puts [format "spread_pct = %.4f" [dict get $result spread]]
puts [format "lock_flag = %d" [dict get $result locked]]
