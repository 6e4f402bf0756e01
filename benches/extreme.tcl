# a die trimmed at 1.8 V and 27 C, run at its own corner's supply and temperature: it must still lock

source [file join [file dirname [info script]] .. scripts loop.tcl]

# codes that the trim bench picked at 1.8 V and 27 C for each process corner
set trimmed {tt 18 ss 28 ff 3}

set process [loop::need SIGNOFF_PROCESS]
if {![dict exists $trimmed $process]} { error "no trimmed code for process $process" }
set code [dict get $trimmed $process]

set table [loop::whole_at extreme $code 56]
set result [loop::locked $table]
set times [dict get $table time]
set from [expr {[dict get $result locked] ? [lindex [wave::crossings $times [dict get $table v(lock)] 0.9 rise] 0] : [lindex $times end] / 2}]
set vctrl [wave::mean $times [dict get $table v(xdut.vctrl)] $from [lindex $times end]]
puts [format "code %d" $code]
puts [format "f_mhz = %.5f" [expr {[dict get $result f] / 1e6}]]
puts [format "vctrl_v = %.4f" $vctrl]
puts [format "lock_flag = %d" [dict get $result locked]]
