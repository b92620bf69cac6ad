# The playback benchmark's loads and two query lists on the package of another tree, such as a
# clone of an earlier commit: tclsh tests/cases/old_playback.tcl TREE TABLES
set tree [lindex $argv 0]
set folder [lindex $argv 1]
lappend auto_path [file join $tree lib]
package require betsi
namespace eval betsi::table {}
set paths [lsort [glob -directory $folder *.tsv]]
set spent 0
foreach path $paths {
  set t0 [clock microseconds]; betsi::table::load_file $path; incr spent [expr {[clock microseconds] - $t0}]
}
puts [format "%.0f ms a load over %d table files" [expr {$spent / 1000.0 / [llength $paths]}] [llength $paths]]
set devices {}
foreach path $paths {
  if {[regexp {^(R|L|SL)_(n|p)_f([0-9]+)_} [file tail $path] -> flavour polarity nfin] && [list $flavour $polarity $nfin] ni $devices} {
    lappend devices [list $flavour $polarity $nfin]
  }
}
set sets {}
set spent 0
foreach device $devices {
  set t0 [clock microseconds]; lappend sets [betsi::table::load $folder {*}$device "" {}]; incr spent [expr {[clock microseconds] - $t0}]
}
puts [format "%.0f ms a device load over %d devices" [expr {$spent / 1000.0 / [llength $sets]}] [llength $sets]]
set currents $betsi::table::currents
set quantities $betsi::table::quantities
set queries {}
set k 0
foreach celsius {10 50 100 25 125} {
  foreach set $sets {
    for {set point 0} {$point < 40} {incr point} {
      incr k
      set vgs [expr {-0.9 + 1.8 * fmod($k * 0.6180339887498949, 1.0)}]
      set vds [expr {0.9 * fmod($k * 0.7548776662466927, 1.0)}]
      foreach quantity {id gm_id gds cgs cgd cgg noise} {
        if {($quantity in $currents && $vgs < $betsi::devices::current_vgs)
            || ($quantity in {gm_id noise} && $vds < $betsi::devices::floor)
            || ($quantity eq "noise" && ($vgs < 0 || $vds < 0.05))} {
          continue
        }
        lappend queries $set $quantity $vgs $vds $celsius
      }
    }
  }
}
proc timed {queries} {
  set count [expr {[llength $queries] / 5}]
  set t0 [clock microseconds]
  foreach {set quantity vgs vds celsius} $queries { betsi::table::query $set $quantity $vgs $vds $celsius }
  return [list $count [expr {double([clock microseconds] - $t0) / $count}]]
}
lassign [timed $queries] n us
puts [format "%.0f us a query over %d queries, one temperature at a time and every quantity at each bias" $us $n]
set queries {}
for {set k 0} {$k < 2000} {incr k} {
  set quantity [lindex $quantities [expr {$k % [llength $quantities]}]]
  set low_vgs [expr {$quantity eq "noise" ? 0.0 : $quantity in $currents ? $betsi::devices::current_vgs : -0.9}]
  set low_vds [expr {$quantity eq "noise" ? 0.05 : $quantity eq "gm_id" ? $betsi::devices::floor : 0.0}]
  set vgs [expr {$low_vgs + (0.9 - $low_vgs) * fmod($k * 0.6180339887498949, 1.0)}]
  set vds [expr {$low_vds + (0.9 - $low_vds) * fmod($k * 0.7548776662466927, 1.0)}]
  set celsius [expr {125.0 * fmod($k * 0.5698402909980532, 1.0)}]
  lappend queries [lindex $sets [expr {$k / [llength $quantities] % [llength $sets]}]] $quantity $vgs $vds $celsius
}
lassign [timed $queries] n us
puts [format "%.0f us a query over %d queries, one quantity at each bias and a temperature of its own" $us $n]
