# writes the synthesised logic as a SPICE subcircuit of the kit's transistor-level cells
# usage: tclsh flow/spice.tcl build/synth/lintock_ctrl.json build/synth/lintock_ctrl.spice
package require json

lassign $argv source target
set order {clk en range dec rstb hold cmp up dn lock}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# port order of every kit cell
set handle [open $kit r]
set orders [dict create]
foreach line [split [read $handle] "\n"] {
  if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} { dict set orders $cell $pins }
}
close $handle

set handle [open $source r]
set design [json::json2dict [read $handle]]
close $handle
set module [dict get $design modules lintock_ctrl]

# nets by bit number, named after the ports where there is one
set names [dict create 0 vss 1 vdd]
set ports {}
dict for {port entry} [dict get $module ports] {
  set bits [dict get $entry bits]
  if {[llength $bits] != 1} { error "port $port is a bus; the bench expects single bits" }
  dict set names [lindex $bits 0] $port
  lappend ports $port
}
# the benches connect the subcircuit by position
if {$ports ne $order} { error "the netlist's ports are '$ports', not '$order'" }
proc net {bit} {
  if {![dict exists $::names $bit]} { dict set ::names $bit n$bit }
  return [dict get $::names $bit]
}

set lines [list "* lintock_ctrl as sky130_fd_sc_hd cells, written by flow/spice.tcl from the Yosys netlist" \
  ".subckt lintock_ctrl [join $ports] vdd vss"]
set index 0
dict for {instance cell} [dict get $module cells] {
  set type [dict get $cell type]
  if {![dict exists $orders $type]} { error "$type is not a kit cell" }
  set connections [dict get $cell connections]
  set nodes {}
  foreach pin [dict get $orders $type] {
    switch -- $pin {
      VPWR - VPB { lappend nodes vdd }
      VGND - VNB { lappend nodes vss }
      default {
        # an output that Yosys left open, such as the spare side of a tie cell
        if {![dict exists $connections $pin]} {
          lappend nodes open[expr {$index + 1}]_$pin
        } else {
          lappend nodes [net [lindex [dict get $connections $pin] 0]]
        }
      }
    }
  }
  lappend lines "xg[incr index] [join $nodes] $type"
}
lappend lines ".ends"

set handle [open $target w]
puts $handle [join $lines "\n"]
close $handle
