# the logic in Icarus: the reset test with CLK held still, then the self-checking bench around the model

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder
set rtl [file join $root rtl lintock_ctrl.sv]

proc simulate {folder name sources} {
  set image [file join $folder $name]
  exec iverilog -g2012 -o $image {*}$sources 2>@1
  set output [exec vvp -n $image]
  puts $output
  return $output
}

set reset [simulate $folder reset_tb [list $rtl [file join $root rtl tb lintock_ctrl_reset_tb.sv]]]
set bench [simulate $folder ctrl_tb [list $rtl [file join $root rtl model lintock_analog.sv] [file join $root rtl tb lintock_ctrl_tb.sv]]]

if {![regexp -line {^unknown_outputs = (\d+)$} $reset -> unknown] || ![regexp -line {^reset_failures = (\d+)$} $reset -> wrong]} {
  error "the reset test printed no result"
}
if {![regexp -line {^failures = (\d+)$} $bench -> failures]} { error "the logic bench printed no result" }
if {$wrong} { error "the reset test found $wrong outputs at the wrong level" }
