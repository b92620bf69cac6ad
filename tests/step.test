# The largest time step of a measured transient, held to runs at a fine fixed step

source [file join [file dirname [info script]] common.tcl]

# Fine-step figures in ps from a generated file: {cell: {load_ff: {table: value}}}. The INVx1 file
# at 320 ps has no cell column; its header row says which.
proc reference {path count} {
  set found [dict create]
  set name [file tail $path]
  set columns {}
  foreach line [split [betsi::spice::read_file $path] \n] {
    if {$line eq "" || [string index $line 0] eq "#"} {
      continue
    }
    set fields [split $line \t]
    if {![llength $columns]} {
      set columns $fields
      if {[lrange $columns end-4 end] ne {load_ff cell_fall_ps cell_rise_ps fall_transition_ps rise_transition_ps}} {
        error "$name has the columns \"$line\""
      }
      continue
    }
    if {[llength $fields] != [llength $columns]} {
      error "$name: \"$line\" has [llength $fields] fields, and the header [llength $columns]"
    }
    set cell [expr {[llength $fields] == 6 ? [lindex $fields 0] : "INVx1"}]
    lassign [lrange $fields end-4 end] load cell_fall cell_rise fall_transition rise_transition
    foreach value [lrange $fields end-4 end] {
      if {![betsi::is_number $value]} {
        error "$name holds \"$value\""
      }
    }
    dict set found $cell $load [dict create cell_fall $cell_fall cell_rise $cell_rise \
      fall_transition $fall_transition rise_transition $rise_transition]
  }
  set points [llength [concat {*}[lmap cell [dict keys $found] {dict keys [dict get $found $cell]}]]]
  if {$points != $count} {
    error "$name holds $points points, not $count"
  }
  return $found
}

betsi::spice::configure -build [test_build step]
betsi::spice::reset_step
set ctx [betsi::charz::context asap7 R tt [file join $project build netlists R]]
set ops [dict create INVx1 [betsi::charz::op_job $ctx INVx1] NAND3xp33 [betsi::charz::op_job $ctx NAND3xp33]]
betsi::spice::run_jobs step.op
set arcs [betsi::charz::probe $ctx {INVx1 NAND3xp33} $ops]

# One measured transient through the characteriser's stages (probe, estimate, planned step) at one
# slew and several loads of the arc named, in its only side state. The probe settled at the start
# grid's heaviest load, so a heavier load here gets a window longer by the same ratio.
proc measure_points {base name slew loads} {
  set item [lindex [dict get $::arcs $base/$name] 0]
  set ratio [expr {[lindex $loads end] / [lindex [dict get $item loads] end]}]
  dict set item settle [expr {max(1.0, $ratio) * [dict get $item settle]}]
  dict set item slews [list $slew]
  dict set item loads $loads
  lassign [betsi::charz::estimate $::ctx [dict create $name [list $item]] $::ops] estimates
  set points [lmap load $loads {betsi::charz::planned $slew $load [dict get $estimates $name 0 $slew $load]}]
  set key [betsi::charz::arc_job $::ctx $base [dict get $item arc] [dict get $item side] $points [dict get $::ops $base]]
  betsi::spice::run_jobs step.points
  set found {}
  set k 0
  foreach load $loads point $points {
    lappend found [dict merge [betsi::charz::point_values $key $k [dict get $item arc sense]] \
      [dict create load $load step [dict get $point step] edge [dict get $estimates $name 0 $slew $load edge]]]
    incr k
  }
  return $found
}

set slow [measure_points INVx1 A>Y:negative_unate 320e-12 {5.76e-15 11.52e-15 23.04e-15}]
set fast_inverter [measure_points INVx1 A>Y:negative_unate 5e-12 {5.76e-15 46.08e-15}]
set fast_nand3 [measure_points NAND3xp33 C>Y:negative_unate 5e-12 {5.76e-15 46.08e-15}]

# Tables outside share of the fine-step reference
proc misses {cell found reference share} {
  set wrong {}
  foreach values $found {
    set load [format %g [expr {[dict get $values load] * 1e15}]]
    set fine [dict get $reference $cell $load]
    foreach table {cell_fall cell_rise fall_transition rise_transition} {
      set ours [expr {[dict get $values $table] * 1e12}]
      if {![near $ours [dict get $fine $table] $share]} {
        lappend wrong [format "%s %s at %s fF: %.3f ps against %.3f ps" $cell $table $load $ours [dict get $fine $table]]
      }
    }
  }
  return $wrong
}

test step-1.1 {every point's largest step resolved its fastest output edge} -body {
  lmap values [concat $slow $fast_inverter $fast_nand3] {dict get $values resolved}
} -result {1 1 1 1 1 1 1}

test step-1.2 {INVx1 at 320 ps lies within 0.3% of a run at a 0.1 ps step} -body {
  misses INVx1 $slow [reference [case_file invx1_fine_step.tsv] 3] 0.003
} -result {}

test step-1.3 {INVx1 and NAND3xp33 pin C at 5 ps and 5.76 and 46.08 fF lie within 0.3% of a run at a 0.05 ps step} -body {
  set reference [reference [case_file fast_ramp.tsv] 4]
  concat [misses INVx1 $fast_inverter $reference 0.003] [misses NAND3xp33 $fast_nand3 $reference 0.003]
} -result {}

test step-1.4 {the step is set from the output's edge, here many times the 6.25 ps ramp} -body {
  lmap values [concat $fast_inverter $fast_nand3] {
    list [expr {[dict get $values edge] > 4 * 6.25e-12}] [near [dict get $values step] [expr {0.8 * [dict get $values edge] / 40}] 1e-6]
  }
} -result {{1 1} {1 1} {1 1} {1 1}}

test step-1.5 {a reference file with a garbled value or a point missing is refused} -body {
  set text [betsi::spice::read_file [case_file invx1_fine_step.tsv]]
  set copy [file join [test_build step_reference] invx1_fine_step.tsv]
  betsi::spice::write_file $copy [string map {98.9942 98.99x2} $text]
  lappend found [catch {reference $copy 3} message] $message
  betsi::spice::write_file $copy [join [lrange [split $text \n] 0 end-2] \n]
  lappend found [catch {reference $copy 3} message] $message
  set text [betsi::spice::read_file [case_file fast_ramp.tsv]]
  betsi::spice::write_file $copy [string map {"\t23.3620" ""} $text]
  lappend found [catch {reference $copy 4} message] $message
  betsi::spice::write_file $copy [string map {load_ff load} $text]
  lappend found [catch {reference $copy 4} message]
} -result {1 {invx1_fine_step.tsv holds "98.99x2"} 1 {invx1_fine_step.tsv holds 2 points, not 3} 1 {invx1_fine_step.tsv: "INVx1	5.76	27.4053	41.7036	53.5731" has 5 fields, and the header 6} 1}

cleanupTests
