# Where the effective-current form (ieff) loses delay on a two-stage cell: the bench's time from the
# cell's input to its inner net and from there to the output, at 50% of the supply, against each
# stage's k*C*V/Ieff. Usage: tclsh tests/cases/stage_split.tcl FLAVOUR CELL INNER_NODE, from the
# project's root after bin/betsi netlists and bin/betsi devices; writes to standard output. The
# output in stage_split.txt was written before the rename, when this form was the LUT predictor,
# so its lines say "LUT" where this script now says "ieff".
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require betsi
betsi::steps::load_cells
betsi::spice::configure -build [file join $root build stage_split]
lassign $argv flavour base probe_node
set ctx [betsi::predict::context $flavour 0.7 25 [file join $root build]]
set tt [betsi::predict::predictors $ctx [list INVx1 NAND2xp33 $base] "" "" {}]
set k [dict get $tt k]
set cell [dict get $tt cells $base]
lassign [dict get $cell item] - arc side
# the bench once more per edge, with the inner node written too, at a 0.1 ps step
set op [betsi::predict::op_job $ctx $base $arc $side]
betsi::spice::run_jobs split.op
foreach ramp {rise fall} {
  set parts [betsi::predict::bench_parts $ctx $base $arc $side]
  lassign [betsi::predict::ramp_pwl $ctx $ramp] pwl ended
  set ic [join [lmap l [split [betsi::spice::read_file [betsi::spice::kept $op [expr {$ramp eq "rise" ? "low" : "high"}].ic]] \n] {expr {[string match .ic* $l] ? $l : [continue]}}] \n]
  set values [list title "split $ramp" ic $ic pwl $pwl points "tran 0.05p [expr {$ended + 200e-12}] 0 0.1p\nwrdata wave.txt v(cin) v(xdut.$probe_node) v(out)"]
  foreach name {models netlists vdd driver sides dut loads temp} { lappend values $name [dict get $parts $name] }
  dict set keys $ramp [betsi::spice::job [betsi::spice::render predict.sp $values] [dict get $parts includes] [dict create temps [dict get $parts temps] files wave.txt]]
}
betsi::spice::run_jobs split
set vdd 0.7
foreach ramp {rise fall} {
  set w [betsi::measure::read_wave [betsi::spice::kept [dict get $keys $ramp] wave.txt] {time cin mid out}]
  set t {}
  foreach col {cin mid out} {
    set all [concat [betsi::measure::crossings [dict get $w time] [dict get $w $col] 0.35 rise 1e-11] [betsi::measure::crossings [dict get $w time] [dict get $w $col] 0.35 fall 1e-11]]
    lappend t [tcl::mathfunc::min {*}$all]
  }
  lassign $t a b c
  set out [dict get [betsi::predict::wave_edges $arc $ramp 0 1] out]
  puts [format "ngspice out %s: cell input at %.2f ps, then the inner net +%.2f ps and the output +%.2f ps (total %.2f ps)" $out [expr {1e12*$a}] [expr {1e12*($b-$a)}] [expr {1e12*($c-$b)}] [expr {1e12*($c-$a)}]]
}
foreach edge {rise fall} {
  foreach st [dict get $cell stages $edge] {
    puts [format "ieff out %s: stage to %s (%s): k*C*V/I = %.2f ps (C %.3f fF, Ieff %.2f uA)" $edge [dict get $st net] [dict get $st edge] [expr {1e12*[dict get $k [dict get $st edge]]*[dict get $st form]}] [expr {1e15*[dict get $st cap]}] [expr {1e6*[dict get $st ieff]}]]
  }
  puts [format "ngspice out %s delay in the bench's measured run %.2f ps" $edge [expr {1e12*[dict get $cell ngspice $edge delay]}]]
}
