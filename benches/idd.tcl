# supply current in lock at the typical code, logic as the kit's transistor-level cells, mean over two
# whole intervals, one cycle of the lock's up and down steps, after two from a settled start near lock;
# with the argument 25, in the 25 MHz range

source [file join [file dirname [info script]] .. scripts loop.tcl]

set code $loop::typical_code
if {[llength $argv] && $argv ne "25"} { error "the only argument is 25, for the 25 MHz range" }
set loop::range [expr {$argv eq "25"}]

# two intervals to settle from the preset, then two to average
set table [loop::whole_at idd $code 6 -logic logic_cells -saved {i(vdd)} -settled 1]
set starts [wave::crossings [dict get $table time] [dict get $table v(rstb)] 0.9 rise]
if {[llength $starts] < 5} { error "only [llength $starts] intervals started" }
set from [lindex $starts 2]
set to [lindex $starts 4]
set amperes [expr {-[wave::mean [dict get $table time] [dict get $table i(vdd)] $from $to]}]
puts [format "averaged over %.3f us from %.3f us" [expr {($to - $from) * 1e6}] [expr {$from * 1e6}]]
puts [format "supply_ma = %.5f" [expr {$amperes * 1e3}]]
