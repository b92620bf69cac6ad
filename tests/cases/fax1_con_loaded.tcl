# FAx1_R B to SN (A = 1, CI = 0) at 0.7 V and 25 C in the predictors' bench with CON loaded, against the kit's table as the predict bench reads it
# Usage: BETSI_JOBS=2 tclsh tests/cases/fax1_con_loaded.tcl > tests/cases/fax1_con_loaded.txt, from the project's
# root after bin/betsi netlists. The same item also runs once with CON's four loads taken out, as the bench was before.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require betsi
betsi::steps::load_cells
betsi::spice::configure -build [file join $root build cases fax1_con_loaded]
betsi::spice::reset_step

set flavour R
set base FAx1
set side {A 1 CI 0}
set ctx [betsi::predict::context $flavour 0.7 25 [file join $root build]]
set arc ""
foreach candidate [betsi::cells::arcs $base] {
  if {[dict get $candidate related] eq "B" && [dict get $candidate pin] eq "SN" && $side in [dict get $candidate states]} {
    set arc $candidate
  }
}
if {$arc eq ""} {
  error "$base has no arc from B to SN in the side state $side"
}
set item [list $base $arc $side]
set load [expr {$betsi::predict::loads * [betsi::kit::pin_capacitance $flavour INVx1 A]}]

proc report {label values} {
  global flavour base arc side load
  set kit {}
  foreach edge {rise fall} {
    set slew [dict get $values $edge slew_in]
    set delay [betsi::bench::predict::kit_delay $flavour $base $arc $side $edge $slew $load]
    lappend kit $delay
    puts [format "%s, output %s: bench %.2f ps at an input slew of %.2f ps, kit %.2f ps (%+.1f%%)" $label $edge \
      [expr {1e12 * [dict get $values $edge delay]}] [expr {1e12 * $slew}] [expr {1e12 * $delay}] \
      [expr {100 * ([dict get $values $edge delay] / $delay - 1)}]]
  }
  set mean [expr {([lindex $kit 0] + [lindex $kit 1]) / 2.0}]
  puts [format "%s, mean: bench %.2f ps, kit %.2f ps (%+.1f%%)" $label [expr {1e12 * [dict get $values delay]}] \
    [expr {1e12 * $mean}] [expr {100 * ([dict get $values delay] / $mean - 1)}]]
}

puts "# FAx1_R B to SN (A = 1, CI = 0) at 0.7 V and 25 C in the predictors' bench, CON loaded and open, against the kit's table;\
 written by BETSI_JOBS=2 tclsh tests/cases/fax1_con_loaded.tcl ([betsi::spice::ngspice_version], tree [exec git -C $root describe --always --dirty])"
puts [format "%s_%s %s at %s; the kit's table read at 4 x INVx1 A = %.4f fF" $base $flavour [betsi::predict::arc_name $arc $side] \
  [dict get $ctx corner] [expr {1e15 * $load}]]
report "CON loaded" [lindex [betsi::predict::ngspice $ctx [list $item]] 0]

# CON open: the bench's own deck with the loads on CON taken out
rename betsi::predict::bench_parts betsi::predict::loaded_bench_parts
proc betsi::predict::bench_parts {ctx base arc side} {
  set parts [loaded_bench_parts $ctx $base $arc $side]
  dict set parts loads [join [lsearch -all -inline -not -glob [split [dict get $parts loads] \n] xload_con*] \n]
  return $parts
}
report "CON open" [lindex [betsi::predict::ngspice $ctx [list $item]] 0]
