# Time of one Na Ieff of the three-high nmos_rvt stack (nfin 3, bottom device switching) on a
# tree's own sample tables: tclsh tests/cases/stack_ieff_time.tcl TREE
set tree [lindex $argv 0]
lappend auto_path [file join $tree lib]
package require betsi
set set [betsi::table::load [file join $tree build devices] R n 3]
set devices [lrepeat 3 [dict create set $set]]
foreach {vdd celsius} {0.7 25 0.7 50 0.25 125 0.55 125 0.85 125} {
  set started [clock microseconds]
  set result [betsi::stack::ieff $devices $vdd $celsius 2]
  set first [expr {([clock microseconds] - $started) / 1e3}]
  set each [expr {[lindex [time {betsi::stack::ieff $devices $vdd $celsius 2} 20] 0] / 1e3}]
  set high [betsi::stack::solve [lrepeat 3 [dict create set $set gate $vdd]] [expr {$vdd / 2.0}] $celsius]
  set low [betsi::stack::solve [list [dict create set $set gate $vdd] [dict create set $set gate $vdd] \
    [dict create set $set gate [expr {$vdd / 2.0}]]] $vdd $celsius]
  puts [format "%.2f V, %3d C: Ieff %.4g A, first call %.1f ms, then %.1f ms each; current search %d and %d steps, VDS search at most %d and %d" \
    $vdd $celsius [dict get $result ieff] $first $each [dict get $high steps] [dict get $low steps] \
    [dict get $high searched] [dict get $low searched]]
}
