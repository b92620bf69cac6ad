# The LUT predictor (table devices) against the ngspice predictor on the six study cells of R, on
# the critical arcs that the committed supply search names, at three supplies and both table
# temperatures, each cell and corner on its own so that one failed run stops no other. Usage:
# tclsh tests/cases/lut_corners.tcl from the project's root after bin/betsi netlists and
# bin/betsi devices --table-temps 25,125; writes to standard output.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require betsi
betsi::steps::load_cells
betsi::spice::configure -build [file join $root build]
set arcs [dict create]
dict for {key row} [betsi::tid::read_supplies [file join $root results tid_supply.tsv]] {
  lassign $key flavour base
  if {$flavour eq "R" && $base ne "median"} { dict set arcs $base [dict get $row arc] }
}
proc item {base when} {
  foreach item [betsi::predict::arc_items $base] {
    lassign $item - arc side
    if {[betsi::predict::arc_name $arc $side] eq $when} { return $item }
  }
  error "$base has no arc $when"
}
foreach {vdd celsius} {0.25 25 0.25 125 0.55 25 0.55 125 0.85 125 0.7 25} {
  foreach base {NAND3xp33 AOI22xp5 XNOR2xp5 MAJIxp5 FAx1 BUFx8} {
    betsi::spice::reset_step
    set ctx [betsi::predict::context R $vdd $celsius [file join $root build]]
    set it [linsert [item $base [dict get $arcs $base]] 0 $ctx]
    set t [clock milliseconds]
    if {[catch {lindex [betsi::predict::lut_runs [list $it]] 0} l]} {
      regexp {(Timestep too small[^|;]*)} $l -> why
      puts [format "%-10s %-14s FAILED %s" $base [dict get $ctx corner] [string range [expr {[info exists why] ? $why : $l}] 0 150]]
      unset -nocomplain why
      continue
    }
    set c $betsi::spice::counts
    set n [lindex [betsi::predict::ngspice_runs [list $it]] 0]
    puts [format "%-10s %-14s ngspice %9.3f lut %9.3f ps %+.3f%% peak %.3f, lut %d runs %.1f CPU s" $base [dict get $ctx corner] [expr {1e12*[dict get $n delay]}] [expr {1e12*[dict get $l delay]}] [expr {100*([dict get $l delay]/[dict get $n delay]-1)}] [dict get $l bias_peak] [dict get $c run] [dict get $c seconds]]
  }
}
