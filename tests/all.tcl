# runs every .test file here, prints the plain count line and fails on any failed case
package require tcltest

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
proc tcltest::cleanupTestsHook {} {
  foreach kind {Total Passed Failed} { set ::count($kind) $tcltest::numTests($kind) }
}
array set count {Total 0 Passed 0 Failed 0}
tcltest::runAllTests
puts "tests: $count(Passed) passed, $count(Failed) failed"
if {$count(Failed) || !$count(Total)} { exit 1 }
