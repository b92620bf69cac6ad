# Time of the pin capacitance method per pin and edge on a tree's own sample build (netlists,
# tables and DC jobs in place), table loads apart: tclsh tests/cases/pin_method_time.tcl TREE
set tree [lindex $argv 0]
cd $tree
lappend auto_path [file join $tree lib]
package require betsi
betsi::cells::load [file join $tree cells asap7.tcl]
betsi::spice::configure -build build
set total_records 0
set total_method 0
set total_load 0
set loads 0
foreach flavour {R L SL} {
  betsi::spice::reset_step
  set spec [betsi::cells::corner_spec tt]
  set ctx [dict create flavour $flavour vdd [dict get $spec vdd] temp [dict get $spec temp] models [betsi::kit::model_card] \
    netlists [file join build netlists $flavour] tables [file join build devices]]
  set work {}
  set sets {}
  foreach base [betsi::cells::members sample] {
    set parsed [betsi::pincap::read_cell $ctx $base]
    set t0 [clock microseconds]
    set before [dict size $sets]
    set sets [betsi::pincap::load_sets $flavour $parsed build/devices $sets]
    incr loads [expr {[dict size $sets] - $before}]
    incr total_load [expr {[clock microseconds] - $t0}]
    set cases [betsi::pincap::cases $base]
    lappend work [list $base $parsed $cases [betsi::spice::job {*}[betsi::pincap::dc_parts $ctx $base $parsed $cases]]]
  }
  betsi::spice::run_jobs pincap
  set t0 [clock microseconds]
  set n 0
  foreach entry $work {
    lassign $entry base parsed cases key
    incr n [llength [betsi::pincap::cell_method $ctx $base $parsed $sets $cases $key]]
  }
  set took [expr {[clock microseconds] - $t0}]
  puts [format "%s: %d pins and edges, method %.3f s, %.1f ms per pin and edge" $flavour $n [expr {$took / 1e6}] [expr {$took / 1e3 / $n}]]
  incr total_records $n
  incr total_method $took
}
puts [format "all: %d pins and edges, %.1f ms per pin and edge in the method; %d device loads (4 temperatures each), %.1f ms a device load" \
  $total_records [expr {$total_method / 1e3 / $total_records}] $loads [expr {$total_load / 1e3 / $loads}]]
