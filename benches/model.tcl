# the model at the corner in both ranges: its figures from block runs in each range, its lock from a
# discharged pump capacitor, and its locked frequency against a short transistor run of the whole loop
# started where the model locked

source [file join [file dirname [info script]] .. scripts loop.tcl]
source [file join [file dirname [info script]] .. scripts model.tcl]
source [file join [file dirname [info script]] .. scripts trim_code.tcl]

# with no argument the bench gives its figures; outside CI, "records" runs long records in lock with
# decision noise and the ring's own frequency noise, "ring" gives only the ring's noise near lock, and
# "trim long" or "trim short" runs the trim search with the ramp interval put 5% long or short
set mode [lindex $argv 0]
if {$mode ni {"" records trim ring}} { error "no mode '$mode': use records, ring or trim long|short" }
set folder [loop::need SIGNOFF_DIR]
set vdd [loop::need SIGNOFF_VDD]
set levels {0 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0}
set names {0 100 1 25}

# block runs at a code in the namespace's range: the ramp interval at balance, the ring's curve and the
# pump's steps near lock
proc blocks {code interval {curve {}}} {
  set range $loop::range
  set label "code $code, [dict get $::names $range] MHz"
  if {$curve eq {}} { set curve [loop::vco_staircase $code $::levels] }
  set vctrl [loop::vctrl_for $curve [expr {[loop::ramp_periods] / $interval}]]
  set pump [loop::pump_steps $code $vctrl [expr {$interval / [loop::ramp_periods]}]]
  puts "$label: vco curve [join [lmap {level frequency} $curve { format "%g %.4f" $level [expr {$frequency / 1e6}] }]]"
  puts [format "%s: interval at balance %.3f ns, floor %.3f MHz, VCTRL near lock %.4f V" \
    $label [expr {$interval * 1e9}] [expr {[lindex $curve 1] / 1e6}] $vctrl]
  puts [format "%s: pump steps up %.4f mV, down %.4f mV over one period" \
    $label [expr {[dict get $pump up_step] * 1e3}] [expr {[dict get $pump down_step] * 1e3}]]

  # the half-period steps of LOCK, from the rates and edge charges of the same pulses
  set half [expr {$interval / [loop::ramp_periods] / 2}]
  set up [expr {[dict get $pump up_rate] * $half + [dict get $pump up_offset]}]
  set down [expr {[dict get $pump down_rate] * $half + [dict get $pump down_offset]}]
  puts [format "%s: half steps in lock up %.4f mV, down %.4f mV, %.2f%% apart" $label [expr {$up * 1e3}] \
    [expr {$down * 1e3}] [expr {abs($down / $up - 1) * 100}]]
  return [dict create range $range interval $interval curve $curve {*}[dict filter $pump key *_rate *_offset sink_gate]]
}

# the model from VCTRL = 0, noiseless, until 100 intervals after LOCK
proc lock_from_discharge {name parameters} {
  set parameters [dict remove $parameters sink_gate]
  dict set parameters vctrl_max $::vdd
  dict set parameters noise 0
  dict set parameters seed 1
  dict set parameters intervals 20000
  dict set parameters after_lock 100
  dict set parameters enable 100e-9
  set result [model::run $parameters [file join $::folder $name]]
  puts [format "%s: model locks at %.4f MHz, VCTRL %.4f V, within 1%% after %.2f us" $name \
    [expr {[dict get $result f] / 1e6}] [dict get $result vctrl] [expr {[dict get $result lock_s] * 1e6}]]
  return $result
}

# the transistors from the model's VCTRL at lock, every bias line settled. The loop walks one step an
# interval from wherever it starts, so the 8 whole intervals averaged begin at the first reversal of
# the pump's direction, where its own limit cycle starts; a start more than 10 steps from it, as from a
# model whose VCTRL or interval is off, leaves too few intervals and fails the bench.
proc agreement {name code model blocks} {
  set settled 300e-9
  set periods [loop::periods]
  set expected [dict get $model f]
  set count [expr {int(ceil($settled * $expected / $periods)) + 18}]
  set sink xdut.$loop::sink_gate
  set table [loop::whole $name $code [dict get $model vctrl] $count $expected -saved [list v($sink)] -settled 1]
  set times [dict get $table time]
  set gate [dict get $table v($sink)]
  puts [format "sink gate %.4f V in the pump's run, %.4f V at %.0f ns, %.4f V at the end" [dict get $blocks sink_gate] \
    [lindex $gate [lsearch -real -sorted -bisect $times $settled]] [expr {$settled * 1e9}] [lindex $gate end]]

  set starts {}
  foreach start [wave::crossings $times [dict get $table v(rstb)] 0.9 rise] {
    if {$start >= $settled} { lappend starts $start }
  }
  set frequencies [wave::interval_frequencies $starts $periods]
  set controls [lmap start $starts { lindex [dict get $table v(xdut.vctrl)] [lsearch -real -sorted -bisect $times $start] }]
  set reversal {}
  for {set index 2} {$index < [llength $controls]} {incr index} {
    set before [expr {[lindex $controls [expr {$index - 1}]] - [lindex $controls [expr {$index - 2}]]}]
    set after [expr {[lindex $controls $index] - [lindex $controls [expr {$index - 1}]]}]
    if {$before * $after < 0} { set reversal [expr {$index - 1}]; break }
  }
  if {$reversal eq {} || $reversal + 8 > [llength $frequencies]} {
    error "the transistor loop did not reach its limit cycle with 8 whole intervals to spare in $count intervals from the model's VCTRL"
  }
  set cycle [lrange $frequencies $reversal [expr {$reversal + 7}]]
  set transistors [model::mean $cycle]
  set transistor_vctrl [model::mean [lrange $controls $reversal [expr {$reversal + 7}]]]
  puts [format "%s: transistors %.4f MHz over 8 intervals from the first reversal, %d intervals after the start (spread %.3f%%)" \
    $name [expr {$transistors / 1e6}] $reversal [wave::spread_pct $cycle]]
  puts [format "%s: VCTRL at lock, model %.4f V, transistors %.4f V" $name [dict get $model vctrl] $transistor_vctrl]
  return [expr {abs($expected / $transistors - 1) * 100}]
}

# kit R and C, and the ramp interval at balance as the comparator decides it with the ring and the
# logic running in each range; the held voltages give the first estimate, which can be 1% off
set code $loop::typical_code
set passives [loop::passives]
set ohms [loop::resistance $passives $code]
set farads [dict get $passives capacitance]
set estimate [loop::balance_interval $code]
set ranges {0 1}
if {$mode eq "trim"} { set ranges 0 }

# the ring's own frequency noise near lock at the code, as model terms for each range's interval; the
# ring runs at the same frequency in both ranges, and the 25 MHz range divides its clock
proc ring_terms {code curve interval} {
  set vctrl [loop::vctrl_for $curve [expr {16.0 / $interval}]]
  set pairs [loop::ring_noise $code $vctrl [expr {16.0 / $interval / 20 / 2000 / 10}] $curve]
  set terms {}
  foreach range {0 1} {
    set length [expr {$interval / 16.0 * ($range ? 32 : 20)}]
    dict set terms $range [loop::ring_terms $pairs $length]
    set total 0.0
    foreach {time rms} [dict get $terms $range] { set total [expr {$total + $rms ** 2}] }
    puts [format "ring noise, %s MHz range: %s; %.4f%% rms over an interval in all" [dict get $::names $range] \
      [join [lmap {time rms} [dict get $terms $range] { format "%.3g s %.4f%%" $time [expr {$rms * 100}] }] ", "] \
      [expr {sqrt($total) * 100}]]
    dict set totals $range [expr {sqrt($total) * 100}]
  }
  return [dict merge $terms [dict create total_0 [dict get $totals 0] total_1 [dict get $totals 1]]]
}

if {$mode eq "ring"} {
  set loop::range 0
  set curve [loop::vco_staircase $code $levels]
  set terms [ring_terms $code $curve $estimate]
  puts [format "ring_noise_pct = %.5f" [dict get $terms total_0]]
  exit
}

foreach range $ranges {
  set loop::range $range
  set curve [loop::vco_staircase $code $levels]
  # the 25 MHz range has the same ramp and ramp time, so its sweep starts from the 100 MHz range's
  # reading, 0.5% each side over 6 intervals, a finer step than the first sweep's 0.19%
  if {$range} {
    set interval [loop::balance_swept $code $curve [dict get $intervals 0] 0.005 6]
  } else {
    set interval [loop::balance_swept $code $curve $estimate 0.015 16]
  }
  puts [format "%s MHz range: kit R %.3f kOhm at code %d, C %.4f pF, m 1: interval at balance %.4f R*C (%.3f ns; %.3f ns from the held voltages)" \
    [dict get $names $range] [expr {$ohms / 1e3}] $code [expr {$farads * 1e12}] [expr {$interval / ($ohms * $farads)}] \
    [expr {$interval * 1e9}] [expr {$estimate * 1e9}]]
  dict set blocks $range [blocks $code $interval $curve]
  dict set intervals $range $interval
}
set loop::range 0

# records in lock with decision noise, five seeds in each range; the noise is one estimate for both,
# since the ramp, the reference and the comparator are the same
if {$mode eq "records"} {
  set noise [loop::decision_noise $code [dict get $intervals 0]]
  puts [format "decision_noise_ns = %.4f" [expr {$noise * 1e9}]]
  set terms [ring_terms $code [dict get $blocks 0 curve] [dict get $intervals 0]]
  puts [format "ring_noise_pct = %.5f" [dict get $terms total_0]]
  foreach range $ranges {
    set spreads {}
    set falls 0
    foreach seed {1 2 3 4 5} {
      set parameters [dict merge [dict remove [dict get $blocks $range] sink_gate] [dict create vctrl_max $vdd \
        noise $noise ring [dict get $terms $range] seed $seed intervals 40000 after_lock 2100 window 2000 enable 100e-9]]
      set result [model::run $parameters [file join $folder records_${range}_$seed]]
      lappend spreads [dict get $result spread_pct]
      incr falls [dict get $result lock_falls]
      puts [format "%s MHz, seed %d: spread %.4f%%, %d LOCK falls, lock within 1%% after %.2f us" [dict get $names $range] $seed \
        [dict get $result spread_pct] [dict get $result lock_falls] [expr {[dict get $result lock_s] * 1e6}]]
    }
    set suffix [expr {$range ? "25" : ""}]
    puts [format "spread%s_pct = %.4f" $suffix [tcl::mathfunc::max {*}$spreads]]
    puts "lock_falls$suffix = $falls"
  }
  exit
}

# the trim search on the model: CLK at the typical code read by the production trim procedure, then
# the chosen code, whose interval follows the held-voltage estimates of the two codes
if {$mode eq "trim"} {
  set error [lindex $argv 1]
  if {$error ni {long short}} { error "the trim search needs long or short" }
  set factor [expr {$error eq "long" ? 1.05 : 0.95}]
  set interval [dict get $intervals 0]
  set first [lock_from_discharge trim_first [dict replace [dict get $blocks 0] interval [expr {$interval * $factor}]]]
  set settled [expr {[llength [dict get $first intervals]] - 64}]
  set parameters [dict merge [dict remove [dict get $blocks 0] sink_gate] [dict create interval [expr {$interval * $factor}] \
    vctrl_max $vdd noise 0 seed 1 intervals [expr {$settled + 40}] enable 100e-9 wave [list $settled 32]]]
  set result [model::run $parameters [file join $folder trim_wave]]
  set reading [trim::from_file [dict get $result wave] -code $code]
  set chosen [dict get $reading code]
  puts [format "CLK at code %d: %.4f MHz, code %d chosen (fractional %.3f)" $code \
    [expr {[dict get $reading frequency] / 1e6}] $chosen [dict get $reading fractional]]
  set scaled [expr {$interval * $factor * [loop::balance_interval $chosen {} balance_chosen] / $estimate}]
  set result [lock_from_discharge trimmed [blocks $chosen $scaled]]
  puts [format "f_mhz = %.5f" [expr {[dict get $result f] / 1e6}]]
  puts [format "code = %d" $chosen]
  exit
}

# the code that this process trims to at 1.8 V and 27 C, from the interval at balance there
set trimmed_estimate [loop::balance_interval $code {vdd 1.8 temp 27} trim_point]
set choice [trim::choose [expr {16.0 / $trimmed_estimate}] $code]
set trimmed [dict get $choice code]
puts [format "trim point: %.3f MHz at code %d, so code %d" [expr {16e-6 / $trimmed_estimate}] $code $trimmed]
if {$trimmed != $code} { set trimmed_scale [expr {[loop::balance_interval $trimmed {} balance_trimmed] / $estimate}] }

# in each range: lock from discharge at code 18 and at the trimmed code, the longer counting, and the
# agreement at code 18
foreach range $ranges {
  set loop::range $range
  set name [dict get $names $range]
  set typical [lock_from_discharge typical_$name [dict get $blocks $range]]
  set lock_us [expr {[dict get $typical lock_s] * 1e6}]
  if {$trimmed != $code} {
    set result [lock_from_discharge trimmed_$name [blocks $trimmed [expr {[dict get $intervals $range] * $trimmed_scale}]]]
    set lock_us [expr {max($lock_us, [dict get $result lock_s] * 1e6)}]
  }
  set agreement [agreement agreement_$name $code $typical [dict get $blocks $range]]
  set suffix [expr {$range ? "25" : ""}]
  puts [format "lock%s_us = %.2f" $suffix $lock_us]
  puts [format "agreement%s_pct = %.4f" $suffix $agreement]
}
