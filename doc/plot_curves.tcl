# draws the datasheet's curves from the sign-off run's outputs: the ring's curve and the model's lock
# from discharge at each corner, and the locked clock over supply and temperature at the typical code
#   tclsh doc/plot_curves.tcl build/signoff/lintock/spec doc

lassign $argv spec out
set work [file join [file dirname $spec] plots]
file mkdir $work
set corners {tt ss ff}

proc slurp {path} {
  if {![file readable $path]} { error "no $path: run signoff on signoff/lintock.toml first" }
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

proc write {path lines} {
  set handle [open $path w]
  puts $handle [join $lines "\n"]
  close $handle
}

# ring curve at the typical code
foreach corner $corners {
  set log [slurp [file join $spec model $corner command.log]]
  if {![regexp -line {^code 18, 100 MHz: vco curve (.*)$} $log -> points]} { error "no curve of code 18 in the model run at $corner" }
  write [file join $work vco_$corner.dat] [lmap {level frequency} $points { list $level $frequency }]
}

# lock from discharge, model
foreach corner $corners {
  set record [split [string trim [slurp [file join $spec model $corner typical_100 record.txt]]] "\n"]
  if {![regexp {^enable (\S+)$} [lindex $record 0] -> enable]} { error "the model record at $corner has no start" }
  set rows {}
  foreach line [lrange $record 2 end-1] {
    lassign $line start frequency
    lappend rows [list [expr {($start - $enable) * 1e6}] [expr {$frequency / 1e6}]]
  }
  write [file join $work lock_$corner.dat] $rows
}

# clock at the typical code over supply and temperature, from the stretch points and clock_typical
set points {}
foreach line [split [slurp [file join $spec values.csv]] "\n"] {
  set fields [split $line ,]
  lassign $fields row where value
  if {$row eq "clock_typical"} { lappend points 1.8 27 $value }
  if {$row eq "stretch_supply_temperature" && [regexp {temp=(\S+) vdd=(\S+)} $where -> temp vdd]} {
    lappend points $vdd $temp $value
  }
}
if {[llength $points] != 15} { error "values.csv holds [expr {[llength $points] / 3}] of the five points over supply and temperature" }
foreach supply {1.62 1.8 1.98} {
  set rows {}
  foreach {vdd temp value} $points { if {$vdd == $supply} { lappend rows [list $temp $value] } }
  write [file join $work supply_$supply.dat] [lsort -real -index 0 $rows]
}

set script [list \
  "set terminal pngcairo size 640,420 font ',10'" "set grid" "set key left top" \
  "set output '[file join $out vco_curve.png]'" \
  "set xlabel 'VCTRL (V)'" "set ylabel 'ring frequency (MHz)'" \
  "set title 'Ring frequency against VCTRL at code 18 (schematic ring, reference at the corner)'" \
  "plot [join [lmap corner $corners { format {'%s' using 1:2 with linespoints title '%s'} [file join $work vco_$corner.dat] $corner }] ", "]" \
  "set output '[file join $out lock_from_discharge.png]'" \
  "set xlabel 'time from enable (us)'" "set ylabel 'frequency per interval (MHz)'" "set key right bottom" \
  "set title 'Lock from a discharged pump capacitor at code 18 (model, noiseless)'" \
  "plot [join [lmap corner $corners { format {'%s' using 1:2 with lines title '%s'} [file join $work lock_$corner.dat] $corner }] ", "]" \
  "set output '[file join $out supply_temperature.png]'" \
  "set xlabel 'temperature (C)'" "set ylabel 'locked clock (MHz)'" "set key right top" "set yrange \[94:104\]" \
  "set title 'Locked clock at code 18, typical process (extracted core)'" \
  "plot [join [lmap supply {1.62 1.8 1.98} { format {'%s' using 1:2 with linespoints title '%s V'} [file join $work supply_$supply.dat] $supply }] ", "], 97 with lines dashtype 2 title 'stretch limits', 103 with lines dashtype 2 notitle"]
write [file join $work curves.gp] $script
exec gnuplot [file join $work curves.gp]
