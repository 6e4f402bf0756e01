# reset test of the logic in Icarus: power-up and a disable mid-interval with CLK held still

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder
set image [file join $folder reset_tb]

exec iverilog -g2012 -o $image [file join $root rtl lintock_ctrl.sv] [file join $root rtl tb lintock_ctrl_reset_tb.sv] 2>@1
set output [exec vvp -n $image]
puts $output

if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown] || ![regexp -line {^reset_failures = (\d+)$} $output -> failures]} {
  error "the reset test printed no result"
}
if {$failures} { error "the reset test found $failures outputs at the wrong level" }
