# a die trimmed at 1.8 V and 27 C, run at its own corner's supply and temperature: it must still lock

source [file join [file dirname [info script]] .. scripts loop.tcl]

# the code that trim picks for this process: the ramp interval at balance at the typical code, at 1.8 V
# and 27 C, scaled by the kit's R at each code
set passives [loop::passives]
set typical $loop::typical_code
set interval [loop::balance_interval $typical {vdd 1.8 temp 27} balance_trim]
set ohms_typical [loop::resistance $passives $typical]
set pairs {}
for {set code 0} {$code < 32} {incr code} {
  lappend pairs $code [expr {16.0 / ($interval * [loop::resistance $passives $code] / $ohms_typical)}]
}
set code [wave::pick_code $pairs 100e6]
puts [format "interval at balance %.3f ns at code %d, 1.8 V, 27 C; code %d predicted at %.3f MHz" \
  [expr {$interval * 1e9}] $typical $code [expr {[dict get $pairs $code] / 1e6}]]

# from a settled start near lock, ended 8 whole intervals after LOCK
set result [loop::lock_at extreme $code 56 1]
puts [format "code = %d" $code]
puts [format "f_mhz = %.5f" [expr {[dict get $result f] / 1e6}]]
puts [format "vctrl_v = %.4f" [dict get $result vctrl]]
puts [format "lock_flag = %d" [dict get $result locked]]
