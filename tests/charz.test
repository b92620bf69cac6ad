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

test charz-1.4 {the input source rises, holds and falls, at the supply} -body {
  betsi::charz::pwl $ctx [betsi::charz::timing $ctx 20e-12 1e-9]
} -result {0 0 2e-10 0 2.25e-10 0.7 1.725e-09 0.7 1.75833333e-09 0 3.25833333e-08 0}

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

test charz-5.3 {merged tables hold the slower side state at each point, where two states cross} -body {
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

cleanupTests
