# The largest time step of a measured transient, held to a run at a 0.1 ps step

source [file join [file dirname [info script]] common.tcl]

# INVx1_R at 320 ps and three loads, where a step of 1/200 of the run wrote fall_transition
# 1.35% long at 11.52 fF. The reference comes from tests/cases/invx1_fine_step.sp.
proc reference {{path ""}} {
  if {$path eq ""} {
    set path [case_file invx1_fine_step.tsv]
  }
  set found [dict create]
  foreach line [split [betsi::spice::read_file $path] \n] {
    if {$line eq "" || [string index $line 0] eq "#" || [string match load_ff* $line]} {
      continue
    }
    set fields [split $line \t]
    if {[llength $fields] != 5} {
      error "invx1_fine_step.tsv: \"$line\" has [llength $fields] fields"
    }
    foreach value $fields {
      if {![betsi::is_number $value]} {
        error "invx1_fine_step.tsv holds \"$value\""
      }
    }
    lassign $fields load cell_fall cell_rise fall_transition rise_transition
    dict set found $load [dict create cell_fall $cell_fall cell_rise $cell_rise \
      fall_transition $fall_transition rise_transition $rise_transition]
  }
  if {[dict size $found] != 3} {
    error "invx1_fine_step.tsv holds [dict size $found] points, not 3"
  }
  return $found
}

betsi::spice::configure -build [test_build step]
betsi::spice::reset_step
set ctx [betsi::charz::context asap7 R tt [file join $project build netlists R]]
set ops [dict create INVx1 [betsi::charz::op_job $ctx INVx1]]
betsi::spice::run_jobs step.op
set arcs [betsi::charz::probe $ctx INVx1 $ops]
set name [lindex [dict keys $arcs] 0]
set item [lindex [dict get $arcs $name] 0]
set loads {5.76e-15 11.52e-15 23.04e-15}
dict set item slews {320e-12}
dict set item loads $loads
lassign [betsi::charz::estimate $ctx [dict create $name [list $item]] $ops] estimates
set points [lmap load $loads {betsi::charz::planned $ctx 320e-12 $load [dict get $estimates $name 0 320e-12 $load]}]
set key [betsi::charz::arc_job $ctx INVx1 [dict get $item arc] [dict get $item side] $points [dict get $ops INVx1]]
betsi::spice::run_jobs step.points

proc measured {k} {
  return [betsi::charz::point_values $::key $k [dict get $::item arc sense]]
}

test step-1.1 {every point's largest step resolved its fastest edge} -body {
  lmap k {0 1 2} {dict get [measured $k] resolved}
} -result {1 1 1}

test step-1.2 {the tables at 320 ps lie within 0.3% of a run at a 0.1 ps step} -body {
  set reference [reference]
  set wrong {}
  foreach load $loads k {0 1 2} {
    set values [measured $k]
    set fine [dict get $reference [format %g [expr {$load * 1e15}]]]
    foreach table {cell_fall cell_rise fall_transition rise_transition} {
      set ours [expr {[dict get $values $table] * 1e12}]
      if {![near $ours [dict get $fine $table] 0.003]} {
        lappend wrong [format "%s at %g fF: %.3f ps against %.3f ps" $table [expr {$load * 1e15}] $ours [dict get $fine $table]]
      }
    }
  }
  set wrong
} -result {}

test step-1.3 {the step is set from the output's edge here, which is shorter than the 400 ps ramp} -body {
  set point [lindex $points 0]
  set edge [dict get $estimates $name 0 320e-12 5.76e-15 edge]
  list [expr {$edge < 400e-12}] [near [dict get $point step] [expr {0.8 * $edge / 40}] 1e-6]
} -result {1 1}

test step-1.4 {a reference file with a garbled value or a point missing is refused} -body {
  set text [betsi::spice::read_file [case_file invx1_fine_step.tsv]]
  set copy [file join [test_build step_reference] invx1_fine_step.tsv]
  betsi::spice::write_file $copy [string map {98.9942 98.99x2} $text]
  lappend found [catch {reference $copy} message] $message
  betsi::spice::write_file $copy [join [lrange [split $text \n] 0 end-2] \n]
  lappend found [catch {reference $copy} message] $message
} -result {1 {invx1_fine_step.tsv holds "98.99x2"} 1 {invx1_fine_step.tsv holds 2 points, not 3}}

cleanupTests
