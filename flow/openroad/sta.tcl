foreach liberty $env(STA_LIBERTY) {
    read_liberty $liberty
}
read_verilog $env(STA_RESULTS)/6_final.v
link_design lintock_ctrl
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $env(STA_RESULTS)/6_final.spef

# every driver with a net must carry parasitics
# a tie cell's spare output and the clock tree's dummy loads have no net, so no parasitics
sta::with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
set lines [split [string trim $annotation] \n]
if {![regexp {^Found \d+ unannotated drivers} [lindex $lines 0]]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    puts "parasitics: $annotation"
    exit 1
}
foreach line [lrange $lines 1 end] {
    set name [string trim $line]
    if {[string match Found* $name]} {
        break
    }
    if {[get_nets -of_objects [get_pins $name]] ne "NULL"} {
        puts "no parasitics on $name"
        exit 1
    }
}

puts "setup [worst_slack -max]"
puts "hold [worst_slack -min]"
