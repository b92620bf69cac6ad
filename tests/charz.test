# Characteriser helpers: edge timing, the start grid, port order, side states and stored levels

source [file join [file dirname [info script]] common.tcl]

set thresholds {in_rise 0.5 in_fall 0.5 out_rise 0.5 out_fall 0.5 lower_rise 0.1 upper_rise 0.9 lower_fall 0.2 upper_fall 0.8 derate 1}
set ctx [dict create flavour R corner tt vdd 0.7 temp 25 thresholds $thresholds netlists [file join $project build netlists R]]

test charz-1.1 {a 20 ps slew between 10% and 90% is a 25 ps ramp; between 20% and 80% a 33.3 ps one} -body {
  list [format %.4g [betsi::charz::ramp $ctx 20e-12 rise]] [format %.4g [betsi::charz::ramp $ctx 20e-12 fall]]
} -result {2.5e-11 3.333e-11}

test charz-1.2 {slew_derate_from_library scales the ramp} -body {
  set other $ctx
  dict set other thresholds derate 0.5
  format %.4g [betsi::charz::ramp $other 20e-12 rise]
} -result 1.25e-11

test charz-1.3 {edge timing: lead, rise, hold, fall, hold} -body {
  set timing [betsi::charz::timing $ctx 20e-12 1e-9]
  lmap key {start rise second fall end} {format %.5g [dict get $timing $key]}
} -result {2e-10 2.5e-11 1.725e-09 3.3333e-11 3.2583e-09}

# Vertices of the input source between two times, as time and level pairs
proc vertices {pwl from to} {
  set found {}
  foreach {time level} $pwl {
    if {$time >= $from - 1e-18 && $time <= $to + 1e-18} {
      lappend found [list $time $level]
    }
  }
  return $found
}

test charz-1.4 {the input source rests, rises, holds and falls, and rests at the supply's rails} -body {
  set pwl [betsi::charz::pwl $ctx [betsi::charz::timing $ctx 20e-12 1e-9]]
  list [llength $pwl] [lrange $pwl 0 3] [lrange $pwl 42 45] [lrange $pwl 84 end]
} -result {88 {0 0 2e-10 0} {2.25e-10 0.7 1.725e-09 0.7} {1.75833333e-09 0 3.25833333e-08 0}}

test charz-1.5 {each edge is 21 vertices, 20 equal segments from rail to rail, in the deck as rendered} -body {
  set timing [betsi::charz::timing $ctx 20e-12 1e-9]
  set deck [betsi::spice::render arc.sp [list title t models m netlist n ic "" vdd 0.7 sides "" pin a \
    pwl [betsi::charz::pwl $ctx $timing] instance x loads "cload_y y 0 1e-15" temp 25 points ""]]
  regexp {pwl\(([^)]*)\)} $deck -> pwl
  set found {}
  foreach {from length high} [list [dict get $timing start] [dict get $timing rise] 0.7 [dict get $timing second] [dict get $timing fall] 0] {
    set edge [vertices $pwl $from [expr {$from + $length}]]
    set times [lmap pair $edge {lindex $pair 0}]
    set steps [lmap a [lrange $times 0 end-1] b [lrange $times 1 end] {expr {$b - $a}}]
    set even [expr {[tcl::mathfunc::max {*}$steps] - [tcl::mathfunc::min {*}$steps] < 1e-6 * $length}]
    lappend found [llength $edge] [lindex $edge 0 1] [lindex $edge end 1] $even \
      [near [lindex $times end] [expr {$from + $length}] 1e-8]
  }
  set found
} -result {21 0 0.7 1 1 21 0.7 0 1 1}

test charz-1.6 {a ramp of 19 or 21 segments is told apart from one of 20} -body {
  set found {}
  foreach count {19 21} {
    set betsi::charz::ramp_segments $count
    try {
      set timing [betsi::charz::timing $ctx 20e-12 1e-9]
      lappend found [llength [vertices [betsi::charz::pwl $ctx $timing] [dict get $timing start] \
        [expr {[dict get $timing start] + [dict get $timing rise]}]]]
    } finally {
      set betsi::charz::ramp_segments 20
    }
  }
  set found
} -result {20 22}

test charz-2.1 {start grid of INVx1 at 0.7 V: 5 to 320 ps, 0.72 to 46.08 fF} -body {
  lassign [betsi::charz::start_grid $ctx INVx1] slews loads
  list [lmap s $slews {format %.4g [expr {$s * 1e12}]}] [lmap l $loads {format %.4g [expr {$l * 1e15}]}]
} -result {{5 10 20 40 80 160 320} {0.72 1.44 2.88 5.76 11.52 23.04 46.08}}

test charz-2.2 {start grid of NAND3xp33 at 0.35 V: slews twice as long, loads from 0.36 fF} -body {
  set low $ctx
  dict set low vdd 0.35
  lassign [betsi::charz::start_grid $low NAND3xp33] slews loads
  list [format %.4g [lindex $slews 0]] [format %.4g [lindex $loads 0]] [llength $slews] [llength $loads]
} -result {1e-11 3.6e-16 7 7}

test charz-3.1 {the instance follows the netlist's port order} -setup {
  set folder [test_build charz_ports]
  set other $ctx
  dict set other netlists $folder
  betsi::spice::write_file [file join $folder NAND2xp33_ASAP7_75t_R.sp] ".subckt NAND2xp33_ASAP7_75t_R VDD VSS B A Y\n.ends\n"
} -body {
  betsi::charz::instance $other NAND2xp33
} -result {xdut vdd vss b a y NAND2xp33_ASAP7_75t_R}

test charz-3.2 {a netlist whose ports are not the cell table's is an error} -setup {
  set folder [test_build charz_ports_wrong]
  set other $ctx
  dict set other netlists $folder
  betsi::spice::write_file [file join $folder NAND2xp33_ASAP7_75t_R.sp] ".subckt NAND2xp33_ASAP7_75t_R VSS VDD A C Y\n.ends\n"
} -body {
  betsi::charz::instance $other NAND2xp33
} -returnCodes error -result {NAND2xp33_ASAP7_75t_R has ports VSS VDD A C Y in its netlist and VSS VDD A B Y in the cell table}

test charz-3.3 {a missing netlist is an error} -body {
  set other $ctx
  dict set other netlists [test_build charz_none]
  betsi::charz::instance $other INVx1
} -returnCodes error -match glob -result {no netlist */INVx1_ASAP7_75t_R.sp; run bin/betsi netlists first}

test charz-3.4 {the kit's port order for NAND3xp33 R} -body {
  betsi::charz::instance $ctx NAND3xp33
} -result {xdut vss vdd a b c y NAND3xp33_ASAP7_75t_R}

test charz-4.1 {vector index: first input most significant, as assignments orders them} -body {
  set found {}
  foreach levels [betsi::charz::vectors NAND2xp33] {
    lappend found [betsi::charz::vector_index NAND2xp33 $levels]
  }
  set found
} -result {0 1 2 3}

test charz-4.2 {output edge of each sense} -body {
  list [betsi::charz::out_edge negative_unate rise] [betsi::charz::out_edge negative_unate fall] \
    [betsi::charz::out_edge positive_unate rise] [betsi::charz::out_edge positive_unate fall]
} -result {fall rise rise fall}

test charz-5.1 {max_of picks the greater in both orders} -body {
  list [betsi::charz::max_of {1e-16 3e-16}] [betsi::charz::max_of {3e-16 1e-16}]
} -result {3e-16 3e-16}

test charz-5.2 {max_of of nothing is an error} -body {
  betsi::charz::max_of {}
} -returnCodes error -result {no value to take the largest of}

# FAx1's pin A has an arc to CON and one to SN, so its input charge is the larger of two arcs.
test charz-5.3 {the input charge of a pin is its largest over arcs, unequal charges in both orders} -body {
  set first {{A rise 2e-16} {A fall 1e-16} {B rise 1e-16}}
  set second {{A rise 3e-16} {A fall 0.5e-16} {B rise 4e-16}}
  list [betsi::charz::largest_charges [concat $first $second]] [betsi::charz::largest_charges [concat $second $first]]
} -result {{A {rise 3e-16 fall 1e-16} B {rise 4e-16}} {A {rise 3e-16 fall 1e-16} B {rise 4e-16}}}

test charz-5.4 {merged tables hold the slower side state at each point, where two states cross} -body {
  set done [dict create]
  foreach slew {1 2} {
    foreach load {10 20} {
      set a [dict create cell_rise [expr {$slew * $load}] cell_fall 1 rise_transition 1 fall_transition 1]
      set b [dict create cell_rise [expr {30 - $slew * $load}] cell_fall 2 rise_transition 0 fall_transition 1]
      dict set done $slew $load [list $a $b]
    }
  }
  set tables [betsi::charz::merged_tables $done {1 2} {10 20}]
  list [dict get $tables cell_rise] [dict get $tables cell_fall] [dict get $tables rise_transition]
} -result {{{20 20} {20 40}} {{2 2} {2 2}} {{1 1} {1 1}}}

test charz-6.1 {an output's level comes from the stored operating point} -setup {
  set build [test_build charz_level]
  betsi::spice::configure -build $build
  betsi::spice::write_file [file join $build cache KEY op_3.ic] ".ic v(vdd) = 0.7\n.ic v(y) = 0.000123\n"
  betsi::spice::write_file [file join $build cache KEY results.tcl] "leak_3 1e-11"
} -body {
  betsi::charz::op_level KEY 3 Y
} -result 0.000123

test charz-6.2 {an operating point without the output is an error} -body {
  betsi::charz::op_level KEY 3 Z
} -returnCodes error -result {operating point 3 of job KEY gives no level for Z}

test charz-6.3 {an operating point that was not kept is an error} -body {
  betsi::charz::op_level KEY 2 Y
} -returnCodes error -result {job KEY kept no file op_2.ic}

test charz-7.1 {a start from the stored point within 0.5% of the transient's own passes, in either direction} -body {
  set own {cell_rise 100.0 cell_fall 100.0 rise_transition 100.0 fall_transition 100.0}
  list [betsi::charz::same_start $own {cell_rise 100.49 cell_fall 99.51 rise_transition 100.0 fall_transition 100.0}] \
    [betsi::charz::same_start {cell_rise 100.49 cell_fall 99.51 rise_transition 100.0 fall_transition 100.0} $own]
} -result {{} {}}

test charz-7.2 {0.51% apart is an error that names the table} -body {
  betsi::charz::same_start {cell_rise 100.0 cell_fall 100.0 rise_transition 100.0 fall_transition 100.0} \
    {cell_rise 100.0 cell_fall 100.0 rise_transition 100.0 fall_transition 100.51}
} -returnCodes error -result {fall_transition from the stored operating point differs by 0.510% from a transient that solves its own}

# The probe on INVx1 R from a 10 ps window: the rounds it needs are the least limit that passes
set probe_ctx [betsi::charz::context asap7 R tt [file join $project build netlists R]]
betsi::spice::configure -build [test_build charz_probe]
betsi::spice::reset_step
set probe_ops [dict create INVx1 [betsi::charz::op_job $probe_ctx INVx1]]
betsi::spice::run_jobs probe_test.op

proc probe_with {first rounds} {
  set betsi::charz::first_window $first
  set betsi::charz::probe_rounds $rounds
  try {
    return [betsi::charz::probe $::probe_ctx INVx1 $::probe_ops]
  } finally {
    set betsi::charz::first_window 1e-9
    set betsi::charz::probe_rounds 6
  }
}

test charz-8.1 {from a 10 ps window the probe needs more than one run, and reaches a settling time} -body {
  set arcs [probe_with 1e-11 12]
  set item [lindex [dict values $arcs] 0 0]
  set needed [dict get $item rounds]
  list [expr {$needed > 1}] [expr {[dict get $item settle] > 0}]
} -result {1 1}

test charz-8.2 {a limit of exactly the runs needed passes} -body {
  dict get [lindex [dict values [probe_with 1e-11 $needed]] 0 0] rounds
} -result $needed

test charz-8.3 {a limit one run short is an error} -body {
  probe_with 1e-11 [expr {$needed - 1}]
} -returnCodes error -result "R_tt: an output did not settle in [expr {$needed - 1}] probe runs, the window doubling after each"

test charz-9.1 {is_number takes finite numbers and refuses Inf, NaN and words} -body {
  lmap value {1e-3 -0.5 7 Inf -inf NaN nan 1x ""} {betsi::is_number $value}
} -result {1 1 1 0 0 0 0 0 0}

test charz-9.2 {a temperature of NaN is refused before any deck is written} -body {
  betsi::spice::deck_temperatures {25 NaN}
} -returnCodes error -result {temperature "NaN" is not a number}

# Time steps

proc close_match {expected actual} {
  if {[llength $expected] != [llength $actual]} {
    return 0
  }
  foreach a $expected b $actual {
    if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
      return 0
    }
  }
  return 1
}
customMatch close close_match

test charz-10.1 {the largest step is the expected output edge over 40, with a fifth to spare, whatever the ramp} -body {
  list [betsi::charz::largest_step 100e-12] [betsi::charz::largest_step 10e-12]
} -match close -result {2e-12 2e-13}

test charz-10.2 {a probe's step is 1/200 of its run} -body {
  betsi::charz::probe_step $ctx 20e-12 1e-9
} -match close -result [expr {(0.2e-9 + 25e-12 + 1.5e-9 + 20e-12 / 0.6 + 1.5e-9) / 200}]

test charz-10.5 {a point with no settling time or a step that is no time is an error} -body {
  list [catch {betsi::charz::point 20e-12 1e-15 -1e-12 1e-13} message] $message \
    [catch {betsi::charz::point 20e-12 1e-15 1e-10 0} message] $message [catch {betsi::charz::point 20e-12 1e-15 1e-10 NaN}]
} -result {1 {a point at 2e-11 s and 1e-15 F needs a positive settle, not "-1e-12"} 1 {a point at 2e-11 s and 1e-15 F needs a positive step, not "0"} 1}

# A stored operating point of INVx1 for arc_job to start from
set fake_build [test_build charz_decks]
betsi::spice::write_file [file join $fake_build cache OP op_0.ic] ".ic v(vdd) = 0.7\n.ic v(vss) = 0\n.ic v(a) = 0\n.ic v(y) = 0.7\n"
betsi::spice::write_file [file join $fake_build cache OP op_1.ic] ".ic v(vdd) = 0.7\n.ic v(vss) = 0\n.ic v(a) = 0.7\n.ic v(y) = 0\n"
betsi::spice::write_file [file join $fake_build cache OP results.tcl] "leak_0 1e-11 leak_1 1e-11"

# The tran lines of an INVx1 deck with two points, under thresholds that make one ramp shorter
proc tran_lines {thresholds} {
  betsi::spice::configure -build $::fake_build
  betsi::spice::reset_step
  set other [dict replace $::ctx thresholds $thresholds models [betsi::kit::model_card]]
  set arc [lindex [betsi::cells::arcs INVx1] 0]
  set points [list [betsi::charz::point 20e-12 1e-15 1e-10 2.5e-13] [betsi::charz::point 40e-12 2e-15 2e-10 5e-13]]
  set key [betsi::charz::arc_job $other INVx1 $arc {} $points OP]
  set deck [betsi::spice::read_file [file join $::fake_build jobs $key deck.sp]]
  return [lmap line [regexp -all -inline -line {^tran .*$} $deck] {lrange $line 1 end}]
}

test charz-10.3 {the print step is the shorter ramp over 20, here the falling one; the largest step is the point's} -body {
  tran_lines [dict replace $thresholds lower_rise 0.2 upper_rise 0.8 lower_fall 0.1 upper_fall 0.9]
} -result {{1.25e-12 3.78333333e-10 0 2.5e-13} {2.5e-12 7.56666667e-10 0 5e-13}}

test charz-10.4 {the same with the rising ramp the shorter one} -body {
  tran_lines [dict replace $thresholds lower_rise 0.1 upper_rise 0.9 lower_fall 0.2 upper_fall 0.8]
} -result {{1.25e-12 3.78333333e-10 0 2.5e-13} {2.5e-12 7.56666667e-10 0 5e-13}}

# Loads on every output

# Stored operating points of a cell under key KEY: every vector's inputs and outputs at their levels
proc stored_points {key base} {
  set n 0
  foreach levels [betsi::charz::vectors $base] {
    set lines {}
    dict for {pin level} $levels {
      lappend lines ".ic v([betsi::charz::node $pin]) = [expr {0.7 * $level}]"
    }
    foreach output [betsi::cells::outputs $base] {
      lappend lines ".ic v([betsi::charz::node $output]) = [expr {0.7 * [betsi::cells::evaluate [betsi::cells::function $base $output] $levels]}]"
    }
    betsi::spice::write_file [file join $::fake_build cache $key op_$n.ic] [join $lines \n]\n
    incr n
  }
}

# The load capacitors of an arc's deck at two points: {capacitor lines} {alter lines}
proc arc_loads {base related output side} {
  betsi::spice::configure -build $::fake_build
  betsi::spice::reset_step
  stored_points OP_$base $base
  foreach arc [betsi::cells::arcs $base] {
    if {[dict get $arc related] eq $related && [dict get $arc pin] eq $output && $side in [dict get $arc states]} {
      break
    }
  }
  set points [list [betsi::charz::point 20e-12 1e-15 1e-10 2.5e-13] [betsi::charz::point 40e-12 2e-15 2e-10 5e-13]]
  set key [betsi::charz::arc_job [dict replace $::ctx models [betsi::kit::model_card]] $base $arc $side $points OP_$base]
  set deck [betsi::spice::read_file [file join $::fake_build jobs $key deck.sp]]
  betsi::spice::reset_step
  list [regexp -all -inline -line -nocase {^c\S*\s.*$} $deck] [regexp -all -inline -line {^alter cload\S*.*$} $deck]
}

test charz-14.1 {FAx1's arc deck loads CON and SN alike, and each point alters both} -body {
  arc_loads FAx1 B SN {A 1 CI 0}
} -result {{{cload_con con 0 1e-15} {cload_sn sn 0 1e-15}} {{alter cload_con = 1e-15} {alter cload_sn = 1e-15} {alter cload_con = 2e-15} {alter cload_sn = 2e-15}}}

test charz-14.2 {a CON arc of FAx1 loads SN too} -body {
  lindex [arc_loads FAx1 A CON {B 1 CI 0}] 0
} -result {{cload_con con 0 1e-15} {cload_sn sn 0 1e-15}}

test charz-14.3 {a single-output cell's deck holds exactly one load capacitor, on its output} -body {
  arc_loads INVx1 A Y {}
} -result {{{cload_y y 0 1e-15}} {{alter cload_y = 1e-15} {alter cload_y = 2e-15}}}

# Expected settling and edges at refined points

test charz-11.1 {bracket gives the axis points around a value, or the value on the axis} -body {
  list [betsi::charz::bracket {1 2 4} 3] [betsi::charz::bracket {1 2 4} 2] [betsi::charz::bracket {1 2 4} 1] \
    [betsi::charz::bracket {1 2 4} 4] [catch {betsi::charz::bracket {1 2 4} 4.5}] [catch {betsi::charz::bracket {1 2 4} 0.5}]
} -result {{2 4} 2 1 4 1 1}

proc corners {values} {
  set measured [dict create]
  foreach {slew load settle edge step} $values {
    dict set measured $slew $load [dict create settle $settle edge $edge point [dict create step $step]]
  }
  return $measured
}

test charz-11.2 {a new point expects the longest settling with its step and the shortest edge of its corners} -body {
  set one [corners {1 10 5.0 7.0 0.5  1 20 6.0 9.0 0.25  2 10 4.0 8.0 1.0  2 20 3.0 6.0 0.5}]
  set two [corners {1 10 3.0 6.0 0.5  1 20 4.0 8.0 1.0  2 10 6.0 9.0 0.25  2 20 5.0 7.0 0.5}]
  list [betsi::charz::neighbours $one {1 2} {10 20} 1.5 15] [betsi::charz::neighbours $two {1 2} {10 20} 1.5 15] \
    [betsi::charz::neighbours $one {1 2} {10 20} 1 15] [betsi::charz::neighbours $one {1 2} {10 20} 2 20]
} -result {{settle 6.25 edge 6.0} {settle 6.25 edge 6.0} {settle 6.25 edge 7.0} {settle 3.5 edge 6.0}}

# Grid rounds with the simulator replaced: every table is (slew / 1 ps)^2 ps plus a little load,
# so each interval of the geometric slew axis predicts 6.25%. With room for 12 extra points the first
# round after the start adds the 6 midpoints, which predict 2.78% and 1.56%, the next adds 6 more at
# 1% and 0.69%, and the run ends after three rounds. The edges are twice the ramp unless a point
# is named fast, where they are half of it.
set stub [dict create count 0 results {} fast {} stubborn {}]

proc named {slew load names} {
  foreach pair $names {
    if {[near $slew [lindex $pair 0] 1e-9] && [near $load [lindex $pair 1] 1e-9]} {
      return 1
    }
  }
  return 0
}

proc stub_values {point} {
  set slew [dict get $point slew]
  set load [dict get $point load]
  set ramp [betsi::charz::ramp $::ctx $slew rise]
  set edge [expr {[named $slew $load [dict get $::stub fast]] ? 0.5 * $ramp : 2.0 * $ramp}]
  set table [expr {pow($slew / 1e-12, 2) * 1e-12 + $load * 1e-6}]
  set bound [betsi::measure::step_bound [list $edge $edge] 40]
  set resolved [expr {[dict get $point step] <= $bound && ![named $slew $load [dict get $::stub stubborn]]}]
  return [list $table $edge $bound $resolved]
}

proc stub_arc_job {ctx base arc side points op_key {probe 0} {stored 1}} {
  dict incr ::stub count
  set key stub[dict get $::stub count]
  set values [dict create]
  set k 0
  foreach point $points {
    lassign [stub_values $point] table edge bound resolved
    foreach e {e1 e2} {
      dict set values d_${k}_$e $table
      dict set values s_${k}_$e $table
      dict set values q_${k}_$e 1e-16
      dict set values settle_${k}_$e [expr {3 * $edge}]
      dict set values edge_${k}_$e $edge
    }
    dict set values bound_$k $bound
    dict set values resolved_$k $resolved
    incr k
  }
  dict set ::stub results $key $values
  return $key
}

proc stub_grid_rounds {limit {fast {}} {stubborn {}}} {
  dict set ::stub fast $fast
  dict set ::stub stubborn $stubborn
  lassign [betsi::charz::start_grid $::ctx INVx1] slews loads
  set arc [lindex [betsi::cells::arcs INVx1] 0]
  set item [dict create base INVx1 arc $arc side {} slews $slews loads $loads settle 1e-9]
  set estimates [dict create]
  foreach slew $slews {
    foreach load $loads {
      dict set estimates INVx1/A $slew $load [dict create settle 1e-10 edge [expr {2.0 * [betsi::charz::ramp $::ctx $slew rise]}]]
    }
  }
  rename betsi::charz::arc_job real_arc_job
  rename stub_arc_job betsi::charz::arc_job
  rename betsi::spice::run_jobs real_run_jobs
  proc betsi::spice::run_jobs {step} {}
  rename betsi::spice::results real_results
  proc betsi::spice::results {key} {
    return [dict get $::stub results $key]
  }
  set saved [list $betsi::grid::extra_points $betsi::charz::round_limit]
  set betsi::grid::extra_points 12
  set betsi::charz::round_limit $limit
  try {
    return [betsi::charz::grid_rounds $::ctx [dict create INVx1/A [list $item]] {INVx1 OP} [dict create INVx1/A [dict create 0 [dict get $estimates INVx1/A]]]]
  } finally {
    lassign $saved betsi::grid::extra_points betsi::charz::round_limit
    rename betsi::charz::arc_job stub_arc_job
    rename real_arc_job betsi::charz::arc_job
    rename betsi::spice::run_jobs {}
    rename real_run_jobs betsi::spice::run_jobs
    rename betsi::spice::results {}
    rename real_results betsi::spice::results
  }
}

test charz-12.1 {the refinement of a quadratic takes three rounds and adds 12 slews and no load} -body {
  set grid [stub_grid_rounds 26]
  lassign [dict get $grid axes INVx1/A] slews loads
  list [dict get $grid rounds] [dict get $grid reruns] [llength $slews] [llength $loads]
} -result {3 0 19 7}

test charz-12.2 {a limit of exactly the rounds needed passes} -body {
  dict get [stub_grid_rounds 3] rounds
} -result 3

test charz-12.3 {a limit one round short is an error} -body {
  stub_grid_rounds 2
} -returnCodes error -result {R_tt: the tables still had points to run after 2 rounds}

test charz-12.4 {a point whose edge is shorter than expected runs once more, from its measured edge} -body {
  set fast [list [list 160e-12 2.88e-15]]
  set grid [stub_grid_rounds 26 $fast]
  set values [lindex [dict get $grid done INVx1/A 1.6e-10 2.88e-15] 0]
  list [dict get $grid rounds] [dict get $grid reruns] [dict get $values resolved] \
    [expr {[dict get $values point step] <= [lindex [stub_values [dict get $values point]] 2]}]
} -result {4 1 1 1}

test charz-12.5 {a point that misses again after its rerun is an error} -body {
  stub_grid_rounds 26 {} [list [list 160e-12 2.88e-15]]
} -returnCodes error -match glob -result {R_tt: INVx1/A, side state 0, at 1.6e-10 s and 2.88e-15 F: a step of * s is still longer than the measured edges allow}

# Stored cells and partial rebuilds

set stored_netlists [test_build charz_stored_netlists]
foreach path [glob -directory [file join $project build netlists R] *.sp] {
  file copy $path $stored_netlists
}
set stored_ctx [betsi::charz::context asap7 R tt $stored_netlists]
set stored_folder [test_build charz_stored]
set nand3 [file join $stored_netlists NAND3xp33_ASAP7_75t_R.sp]
set nand3_text [betsi::spice::read_file $nand3]

proc store {base} {
  betsi::spice::forget_digests
  betsi::spice::write_file [file join $::stored_folder $base.tcl] \
    [dict create stamp [betsi::charz::stamp $::stored_ctx $base] keys {K1 K2} cell [dict create name $base]]
}

# The card swap of the faults: NAND3xp33's devices become the SL ones
proc swap_nand3 {} {
  betsi::spice::write_file $::nand3 [string map {nmos_rvt nmos_slvt pmos_rvt pmos_slvt} $::nand3_text]
  betsi::spice::forget_digests
}

proc restore_nand3 {} {
  betsi::spice::write_file $::nand3 $::nand3_text
  betsi::spice::forget_digests
}

test charz-13.1 {a cell stored from the netlist as it stands is not stale} -body {
  store NAND3xp33
  betsi::charz::stale $stored_ctx $stored_folder NAND3xp33
} -result {}

test charz-13.2 {a cell stored from a swapped netlist is stale once the netlist is rebuilt} -body {
  swap_nand3
  store NAND3xp33
  restore_nand3
  betsi::charz::stale $stored_ctx $stored_folder NAND3xp33
} -result {its netlist, models, corner, thresholds or code changed since its tables were stored}

test charz-13.3 {other thresholds or another corner make a stored cell stale} -body {
  store INVx1
  set other [dict replace $stored_ctx thresholds [dict replace [dict get $stored_ctx thresholds] derate 0.5]]
  set warm [dict replace $stored_ctx temp 125]
  list [betsi::charz::stale $stored_ctx $stored_folder INVx1] [expr {[betsi::charz::stale $other $stored_folder INVx1] ne ""}] \
    [expr {[betsi::charz::stale $warm $stored_folder INVx1] ne ""}]
} -result {{} 1 1}

test charz-13.4 {a missing or garbled stored cell is stale} -body {
  betsi::spice::write_file [file join $stored_folder NAND2xp33.tcl] "cell {name NAND2xp33} area"
  list [betsi::charz::stale $stored_ctx $stored_folder BUFx8] [betsi::charz::stale $stored_ctx $stored_folder NAND2xp33]
} -result {{no stored tables} {its stored tables carry no record of the jobs they came from}}

test charz-13.5 {a partial rebuild characterises the cells asked for and every stale member, and reads the rest} -body {
  store INVx1
  store NAND2xp33
  swap_nand3
  store NAND3xp33
  restore_nand3
  rename betsi::charz::characterise real_characterise
  proc betsi::charz::characterise {ctx bases} {
    set cells [dict create]
    set keys [dict create]
    foreach base $bases {
      dict set cells $base [dict create name $base fresh 1]
      dict set keys $base [list K$base]
    }
    return [dict create cells $cells keys $keys]
  }
  try {
    set library [betsi::charz::library $stored_ctx $stored_folder {INVx1 NAND2xp33 NAND3xp33} INVx1]
  } finally {
    rename betsi::charz::characterise {}
    rename real_characterise betsi::charz::characterise
  }
  list [dict keys [dict get $library again]] [dict get $library cells] [betsi::charz::stale $stored_ctx $stored_folder NAND3xp33] \
    [dict get [betsi::spice::read_file [file join $stored_folder NAND3xp33.tcl]] keys]
} -result {NAND3xp33 {INVx1 {name INVx1 fresh 1} NAND2xp33 {name NAND2xp33} NAND3xp33 {name NAND3xp33 fresh 1}} {} KNAND3xp33}

test charz-13.6 {with keep, a member whose stamp changed is read back and named, and a garbled one is characterised again} -body {
  store INVx1
  swap_nand3
  store NAND3xp33
  restore_nand3
  betsi::spice::write_file [file join $stored_folder NAND2xp33.tcl] "cell {name NAND2xp33} area"
  rename betsi::charz::characterise real_characterise
  proc betsi::charz::characterise {ctx bases} {
    set cells [dict create]
    set keys [dict create]
    foreach base $bases {
      dict set cells $base [dict create name $base fresh 1]
      dict set keys $base [list K$base]
    }
    return [dict create cells $cells keys $keys]
  }
  try {
    set library [betsi::charz::library $stored_ctx $stored_folder {INVx1 NAND2xp33 NAND3xp33} INVx1 1]
  } finally {
    rename betsi::charz::characterise {}
    rename real_characterise betsi::charz::characterise
  }
  list [dict keys [dict get $library again]] [dict get $library kept] [dict get $library cells]
} -result {NAND2xp33 {NAND3xp33 {its netlist, models, corner, thresholds or code changed since its tables were stored}} {INVx1 {name INVx1 fresh 1} NAND2xp33 {name NAND2xp33 fresh 1} NAND3xp33 {name NAND3xp33}}}

cleanupTests
