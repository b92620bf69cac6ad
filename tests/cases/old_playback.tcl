# The playback benchmark's loads and three query lists, the lists made by this tree's package and run
# on another tree's, such as a clone of an earlier commit: tclsh tests/cases/old_playback.tcl TREE TABLES
lassign $argv tree folder
set here [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $tree lib]
package require betsi

set paths [lsort [glob -directory $folder *.tsv]]
set spent 0
foreach path $paths {
  set started [clock microseconds]
  betsi::table::load_file $path
  incr spent [expr {[clock microseconds] - $started}]
}
puts [format "%.0f ms a load over %d table files" [expr {$spent / 1000.0 / [llength $paths]}] [llength $paths]]

# device names and query lists from this tree
interp create lists
lists eval [list lappend auto_path [file join $here lib]]
lists eval {package require betsi}
set sets {}
set spent 0
foreach device [lists eval [list betsi::table::devices_in $paths]] {
  set started [clock microseconds]
  lappend sets [betsi::table::load $folder {*}$device "" {}]
  incr spent [expr {[clock microseconds] - $started}]
}
puts [format "%.0f ms a device load over %d devices" [expr {$spent / 1000.0 / [llength $sets]}] [llength $sets]]

lassign [lists eval [list betsi::table::query_lists [llength $sets] 40]] bench study scattered

foreach {name queries} [list "as the lut bench asks at 50 C" $bench \
                             "40 biases a device at each of five temperatures" $study \
                             "one quantity at each bias and a temperature of its own" $scattered] {
  set count [expr {[llength $queries] / 5}]
  set started [clock microseconds]
  foreach {device quantity vgs vds celsius} $queries {
    betsi::table::query [lindex $sets $device] $quantity $vgs $vds $celsius
  }
  puts [format "%.0f us a query over %d queries, %s" [expr {double([clock microseconds] - $started) / $count}] $count $name]
}
