# FAx1_R on the netlist with its 10 uOhm resistors raised: the DC sweep finishes, and a delay point
# agrees with the kit's netlist as it stands

source [file join [file dirname [info script]] common.tcl]

set build [test_build fax1]
betsi::spice::configure -build $build
betsi::spice::reset_step

set cell [betsi::kit::cell_name FAx1 R]
set raised_folder [file join $build netlists raised]
set raw_folder [file join $build netlists raw]
betsi::kit::write_netlists asap7 R FAx1 $raised_folder

raw_netlist $raw_folder R FAx1

# DC sweep of pin A with B = 0 and CI = 0, up and down

set spec [betsi::cells::corner_spec tt]
set dc_ctx [dict create flavour R vdd [dict get $spec vdd] temp [dict get $spec temp] \
  models [betsi::kit::model_card] netlists $raised_folder]

test fax1-1.1 {the DC sweep of A from 0 to 0.7 V in 5 mV steps, B = 0 and CI = 0, writes every point on the raised netlist} -body {
  set parsed [betsi::pincap::read_cell $dc_ctx FAx1]
  set key [betsi::spice::job {*}[betsi::pincap::dc_parts $dc_ctx FAx1 $parsed {{A {B 0 CI 0}}}]]
  betsi::spice::run_jobs fax1.dc
  lmap name {rise.txt fall.txt} {
    set lines [split [string trim [betsi::spice::read_file [betsi::spice::kept $key $name]]] \n]
    expr {[llength $lines] - 1}
  }
} -result [lrepeat 2 [expr {int(round(0.7 / 0.005)) + 1}]]

# One delay point, A to SN with B = 0 and CI = 1, at the third slew and load of the start grid.
# The point's window and step come from the raised netlist, and both netlists run that same point
# from their own stored operating points.

set raised_ctx [betsi::charz::context asap7 R tt $raised_folder]
set raw_ctx [betsi::charz::context asap7 R tt $raw_folder]
set ops [dict create raised [betsi::charz::op_job $raised_ctx FAx1] raw [betsi::charz::op_job $raw_ctx FAx1]]
betsi::spice::run_jobs fax1.op

set side {B 0 CI 1}
set arc ""
foreach candidate [betsi::cells::arcs FAx1] {
  if {[dict get $candidate related] eq "A" && [dict get $candidate pin] eq "SN" && $side in [dict get $candidate states]} {
    set arc $candidate
  }
}
if {$arc eq ""} {
  error "FAx1 has no arc from A to SN in side state $side"
}
lassign [betsi::charz::start_grid $raised_ctx FAx1] slews loads
set slew [lindex $slews 2]
set load [lindex $loads 2]

# the characteriser's probe, then this point alone through the estimate
set name FAx1/[betsi::charz::arc_name $arc]
set probed [betsi::charz::probe $raised_ctx FAx1 [dict create FAx1 [dict get $ops raised]]]
foreach candidate [dict get $probed $name] {
  if {[dict get $candidate side] eq $side} {
    set item [dict replace $candidate slews [list $slew] loads [list $load]]
  }
}
lassign [betsi::charz::estimate $raised_ctx [dict create $name [list $item]] [dict create FAx1 [dict get $ops raised]]] estimates
set point [betsi::charz::planned $slew $load [dict get $estimates $name 0 $slew $load]]
set measured [dict create]
foreach netlist {raised raw} {
  set ctx [set ${netlist}_ctx]
  dict set measured $netlist [betsi::charz::arc_job $ctx FAx1 $arc $side [list $point] [dict get $ops $netlist]]
}
betsi::spice::run_jobs fax1.point

proc tables {netlist} {
  return [betsi::charz::point_values [dict get $::measured $netlist] 0 [dict get $::arc sense]]
}

test fax1-2.1 {the point is A to SN, positive unate, at 20 ps and 2.88 fF} -body {
  list [betsi::charz::arc_name $arc] [format %.4g [expr {$slew * 1e12}]] [format %.4g [expr {$load * 1e15}]]
} -result {A>SN:positive_unate 20 2.88}

test fax1-2.2 {on both netlists the point's step resolved its fastest edge} -body {
  lmap netlist {raised raw} {dict get [tables $netlist] resolved}
} -result {1 1}

test fax1-2.3 {the four tables on the raised netlist lie within 0.01 ps of the raw netlist's} -body {
  set raised [tables raised]
  set raw [tables raw]
  set wrong {}
  foreach table {cell_rise cell_fall rise_transition fall_transition} {
    set a [expr {[dict get $raised $table] * 1e12}]
    set b [expr {[dict get $raw $table] * 1e12}]
    if {abs($a - $b) > 0.01} {
      lappend wrong [format "%s: raised %.4f ps, raw %.4f ps" $table $a $b]
    }
  }
  set wrong
} -result {}

cleanupTests
