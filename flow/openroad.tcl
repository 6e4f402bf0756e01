package require json

set root [pwd]
set config $root/flow/openroad/config.mk
set sdc $root/flow/openroad/lintock_ctrl.sdc
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)/orfs]
} else {
    set work $root/build/flow
}
set results $work/results/sky130hd/lintock_ctrl/base
set logs $work/logs/sky130hd/lintock_ctrl/base

proc fail {message} {
    puts stderr "openroad.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# stock flow
# yosys-abc can hang under a long TMPDIR
set env(TMPDIR) /tmp
file delete -force $work
file mkdir $work
cd $work
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config WORK_HOME=$work]
set log $work/make.log
if {[catch {exec {*}$make >& $log}]} {
    fail "make failed, see $log"
}

# routing and antenna violations
set metrics [json::json2dict [read_text $logs/5_2_route.json]]
set violations 0
foreach key {route__drc_errors antenna__violating__nets antenna__violating__pins} {
    if {![dict exists $metrics detailedroute__$key]} {
        fail "no detailedroute__$key in $logs/5_2_route.json"
    }
    incr violations [dict get $metrics detailedroute__$key]
}

# each corner timed alone on the routed netlist and its parasitics
if {[catch {exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES} corners]} {
    fail "no corner Liberty files from the flow: $corners"
}
set env(STA_SDC) $sdc
set env(STA_RESULTS) $results
set slack {}
foreach corner {slow fast} {
    if {![regexp -line "^[string toupper $corner]_LIB_FILES: (.+)$" $corners -> env(STA_LIBERTY)]} {
        fail "no $corner Liberty files from the flow: $corners"
    }
    if {[catch {exec sta -no_init -no_splash -exit $root/flow/openroad/sta.tcl 2>@1} output]} {
        fail "sta failed at the $corner corner: $output"
    }
    if {![regexp -line {^setup (\S+)$} $output -> setup] || ![regexp -line {^hold (\S+)$} $output -> hold]
        || ![string is double -strict $setup] || ![string is double -strict $hold]
        || abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "no finite setup and hold slack at the $corner corner: $output"
    }
    dict set slack $corner [expr {min($setup, $hold)}]
}

puts "violations = $violations"
puts [format "slack_slow_ns = %.4f" [dict get $slack slow]]
puts [format "slack_fast_ns = %.4f" [dict get $slack fast]]
