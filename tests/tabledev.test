# Table devices: the table2d writer, the devices against BSIM-CMG, and the LUT predictor's bench on them

source [file join [file dirname [info script]] common.tcl]

# The table devices and the benches on them run in the project's build folder, so that they share
# the device step's runs (make check runs that step first); the test's own files go to scratch.
set scratch [test_build tabledev]
set build [file join $project build]
betsi::spice::configure -build $build
betsi::spice::reset_step
betsi::kit::write_netlists asap7 R [betsi::cells::names] [file join $build netlists R]
set study {NAND3xp33 AOI22xp5 XNOR2xp5 MAJIxp5 FAx1 BUFx8}
# every R device the eight cells use, at 25 C and 125 C
set built [betsi::tabledev::build R [betsi::cells::names] $build]
set folder [betsi::tabledev::folder $build]

proc table_axes {path} {
  set lines [lsearch -all -inline -not -regexp [split [string trim [betsi::spice::read_file $path]] \n] {^\*}]
  return [list [lindex $lines 3] [lindex $lines 2]]
}

proc off_grid {axis value} {
  foreach point $axis {
    if {abs($point - $value) < 1e-6} {
      return 0
    }
  }
  return 1
}

# Writer

# A 6 by 5 table whose every value differs, its corners too; ngspice reads it back through one
# table2d element at points off both grids, in the last interval of each axis among them.
test tabledev-1.1 {the table2d writer read back by ngspice off both grids and in the last intervals} -body {
  set vgs {-0.3 -0.1 0 0.2 0.45 0.6}
  set vds {-0.2 0 0.1 0.35 0.5}
  set grid {}
  foreach y $vds {
    lappend grid [lmap x $vgs {expr {1e-6 * (1.0 + 2.0 * $x + 3.0 * $y + 5.0 * $x * $y + 0.7 * $x * $x)}}]
  }
  set path [file join $scratch writer id.tbl]
  betsi::tabledev::write_table $path {{* written by the test}} id $vgs $vds $grid
  set points {{0.1 0.05} {-0.2 0.2} {0.5 0.4} {0.55 0.45} {0.33 -0.1}}
  set lines [list "* table2d read back" "vg g 0 0" "vd d 0 0" "aid %vd(d 0) %vd(g 0) %id(d 0) readback" \
    ".model readback table2d (offset=0 gain=[lindex [dict get $betsi::tabledev::units id] 1] order=2 file=\"$path\")" \
    ".control"]
  foreach point $points {
    lassign $point x y
    lappend lines "alter vg dc=$x" "alter vd dc=$y" op "print -i(vd)"
  }
  lappend lines quit .endc .end
  set log [own_deck [file join $scratch writer] readback [join $lines \n]\n]
  set got [lmap {- value} [regexp -all -inline -line {^-i\(vd\) = (\S+)} $log] {set value}]
  set wrong {}
  foreach point $points value $got {
    lassign $point x y
    set want [betsi::tabledev::bilinear $vgs $vds $grid $x $y]
    if {![near $value $want 1e-6]} {
      lappend wrong "$point: $value against $want"
    }
  }
  set corners [lsort -unique -real [list [lindex $grid 0 0] [lindex $grid 0 end] [lindex $grid end 0] [lindex $grid end end]]]
  list [llength $got] [llength $corners] $wrong
} -result {5 4 {}}

test tabledev-1.2 {bilinear playback in the test's own terms: a cell's centre is the mean of its corners} -body {
  set grid {{1 2 4} {8 16 32}}
  lmap point {{0.5 0.5} {1.5 0.5} {2 1}} {format %g [betsi::tabledev::bilinear {0 1 2} {0 1} $grid {*}$point]}
} -result {6.75 13.5 32}

test tabledev-1.3 {playback outside the table fails} -body {
  betsi::tabledev::bilinear {0 1} {0 1} {{1 2} {3 4}} 1.01 0.5
} -returnCodes error -result {VGS = 1.01 V lies outside the table}

test tabledev-1.4 {a grid whose rows don't fit its axes is refused} -body {
  betsi::tabledev::write_table [file join $scratch writer bad.tbl] {} id {0 1} {0 1 2} {{1 2} {3 4}}
} -returnCodes error -result {a table of 3 VDS values has 2 rows}

# Axes

test tabledev-2.1 {an axis through zero keeps zero, and neighbouring cells differ by 1.5 at most} -body {
  lassign [table_axes [file join $folder R_n_f3_25C_id.tbl]] vgs vds
  set widest 1.0
  foreach axis [list $vgs $vds] {
    set widths [lmap a [lrange $axis 0 end-1] b [lrange $axis 1 end] {expr {$b - $a}}]
    foreach a [lrange $widths 0 end-2] b [lrange $widths 1 end-1] {
      set widest [expr {max($widest, $a / $b, $b / $a)}]
    }
  }
  list [expr {[lsearch -exact -real $vds 0.0] > 0}] [lindex $vgs 0] [lindex $vgs end] [lindex $vds 0] [lindex $vds end] \
    [expr {$widest <= 1.5 * (1 + 1e-6)}]
} -result {1 -1.05 1.05 -1.05 1.05 1}

test tabledev-2.2 {graded widths: a narrow cell lets its neighbours grow by the growth factor only} -body {
  set samples [betsi::devices::steps 0 1 0.01]
  set widths [lmap x $samples {expr {abs($x - 0.5) < 0.011 ? 0.01 : 0.2}}]
  set axis [betsi::tabledev::graded $samples $widths 1.5]
  set cells [lmap a [lrange $axis 0 end-1] b [lrange $axis 1 end] {expr {$b - $a}}]
  set worst 1.0
  foreach a [lrange $cells 0 end-2] b [lrange $cells 1 end-1] {
    set worst [expr {max($worst, $a / $b, $b / $a)}]
  }
  list [lindex $axis 0] [lindex $axis end] [expr {$worst <= 1.5 + 1e-6}] [expr {[llength $axis] > 10}]
} -result {0 1 1 1}

test tabledev-2.3 {a failing cell is split in both directions and the axes stay graded} -body {
  set axis {0 0.1 0.2 0.3 0.4 0.5}
  set refined [betsi::tabledev::refine [dict create vgs $axis vds $axis] {{2 0}}]
  set inside {{axis low high} {llength [lmap value $axis {expr {$value > $low + 1e-9 && $value < $high - 1e-9 ? $value : [continue]}}]}}
  list [expr {[apply $inside [dict get $refined vgs] 0.2 0.3] > 0}] [expr {[apply $inside [dict get $refined vds] 0 0.1] > 0}] \
    [lindex [dict get $refined vgs] 0] [lindex [dict get $refined vgs] end]
} -result {1 1 0 0.5}

test tabledev-2.4 {the centre check judges current above the floor only, and charges absolutely, each just past its bound} -body {
  set grid {{1e-6 1e-6} {1e-6 1e-6}}
  set just_in [betsi::tabledev::check_centres $grid {{0.99503e-6}} id 1]
  set just_out [betsi::tabledev::check_centres $grid {{0.99502e-6}} id 1]
  set below [betsi::tabledev::check_centres {{0 0} {0 0}} {{5e-12}} id 1]
  set charge_in [betsi::tabledev::check_centres {{0 0} {0 0}} {{0.99e-19}} qg 1]
  set charge_out [betsi::tabledev::check_centres {{0 0} {0 0}} {{1.01e-19}} qg 1]
  list [llength [dict get $just_in failing]] [dict get $just_out failing] [dict get $below judged] \
    [llength [dict get $charge_in failing]] [dict get $charge_out failing]
} -result {0 {{0 0}} 0 0 {{0 0}}}

# The table device against BSIM-CMG, a second simulation

# Both in one deck at each bias: the table device's current and its charges (the voltage on each
# 1 fF) against the OSDI device's terminal drain current and its qg and qd.
proc against_bsim {polarity nfin celsius points} {
  set netlist [betsi::devices::subcircuit_file [file join $::scratch netlist] R $polarity $nfin]
  set bsim [lindex [betsi::devices::subcircuit R $polarity $nfin] 0]
  set lines [list "* R $polarity nfin $nfin table device against BSIM-CMG" ".include \"[betsi::kit::model_card]\"" \
    ".include \"$netlist\"" ".include \"[betsi::tabledev::library_file $::folder R $celsius]\"" \
    "vg g 0 0" "vdt dt 0 0" "vdb db 0 0" "xt dt g 0 0 [betsi::tabledev::subcircuit_name R $polarity $nfin]" \
    "xb db g 0 0 $bsim" ".option noinit" ".control" "option temp=$celsius"]
  foreach point $points {
    lassign $point x y
    lappend lines "alter vg dc=$x" "alter vdt dc=$y" "alter vdb dc=$y" op \
      "print -i(vdt) @n.xb.n1\[ideff\] v(xt.qg) v(xt.qd) @n.xb.n1\[qg\] @n.xb.n1\[qd\]"
  }
  lappend lines quit .endc .end
  set log [own_deck [file join $::scratch bsim] R_${polarity}_f${nfin}_$celsius [join $lines \n]\n]
  set found {}
  foreach {- table model qg_volts qd_volts qg qd} [regexp -all -inline {\-i\(vdt\) = (\S+)\s+@n\.xb\.n1\[ideff\] = (\S+)\s+v\(xt\.qg\) = (\S+)\s+v\(xt\.qd\) = (\S+)\s+@n\.xb\.n1\[qg\] = (\S+)\s+@n\.xb\.n1\[qd\] = (\S+)} $log] {
    lappend found [dict create table $table model $model qg [expr {$qg_volts * 1e-15}] qd [expr {$qd_volts * 1e-15}] \
      model_qg $qg model_qd $qd]
  }
  if {[llength $found] != [llength $points]} {
    error "the deck gave [llength $found] of [llength $points] points; log in $::scratch/bsim"
  }
  return $found
}

# Biases off both grids: weak inversion, strong inversion, VDS < 0, VGS < 0 (reverse, so that the
# current lies above the floor), and the last interval of each axis
foreach {polarity sign} {n 1 p -1} {
  set points [lmap point {{0.2013 0.4017} {0.6513 0.3517} {0.5013 -0.3017} {-0.4987 -0.8017} {1.0443 1.0457}} {
    lmap value $point {expr {$sign * $value}}
  }]
  test tabledev-3.1$polarity "R $polarity nfin 3 at 25 C: current within 0.5% above the floor, charges within 1e-19 C" -body {
    lassign [table_axes [file join $folder R_${polarity}_f3_25C_id.tbl]] vgs vds
    set off [lmap point $points {expr {[off_grid $vgs [lindex $point 0]] && [off_grid $vds [lindex $point 1]]}}]
    set wrong {}
    set judged 0
    foreach point $points record [against_bsim $polarity 3 25 $points] {
      set model [dict get $record model]
      if {abs($model) > [betsi::tabledev::floor 3]} {
        incr judged
        if {abs([dict get $record table] / $model - 1) > 0.005} {
          lappend wrong "$point: current [dict get $record table] against $model"
        }
      }
      foreach quantity {qg qd} {
        if {abs([dict get $record $quantity] - [dict get $record model_$quantity]) > 1e-19} {
          lappend wrong "$point: $quantity [dict get $record $quantity] against [dict get $record model_$quantity]"
        }
      }
    }
    list $off $judged $wrong
  } -result {{1 1 1 1 1} 5 {}}
}

test tabledev-3.2 {R n nfin 2 at 125 C: the same in weak inversion and reversed} -body {
  set wrong {}
  foreach point {{0.1513 0.5017} {-0.2987 -0.6517}} record [against_bsim n 2 125 {{0.1513 0.5017} {-0.2987 -0.6517}}] {
    if {abs([dict get $record table] / [dict get $record model] - 1) > 0.005} {
      lappend wrong "$point: [dict get $record table] against [dict get $record model]"
    }
  }
  set wrong
} -result {}

test tabledev-3.3 {every table's centres were judged and held, by the device step's own check} -body {
  set wrong {}
  dict for {name miss} [dict get $built worst] {
    set quantity [lindex [split $name /] end]
    if {$miss > ($quantity eq "id" ? 0.005 : 1e-19)} {
      lappend wrong "$name $miss"
    }
  }
  list [llength [dict get $built tables]] [llength [dict get $built libraries]] $wrong
} -result {30 2 {}}

# Table files

proc broken_table {name text} {
  set path [file join $::scratch broken $name.tbl]
  betsi::spice::write_file $path $text
  return $path
}

test tabledev-4.1 {a missing table file fails with the file named} -body {
  betsi::tabledev::check_table [file join $scratch broken none.tbl]
} -returnCodes error -match glob -result "no table device file */broken/none.tbl; run bin/betsi devices first"

test tabledev-4.2 {a short row, a word, a falling axis and wrong counts each fail with the file named} -body {
  set good "* t\n3\n2\n0 0.5 1\n0 1\n1 2 3\n4 5 6\n"
  set found {}
  foreach {name text} [list short "* t\n3\n2\n0 0.5 1\n0 1\n1 2 3\n4 5\n" word "* t\n3\n2\n0 0.5 1\n0 1\n1 2 x\n4 5 6\n" \
      falling "* t\n3\n2\n0 1 0.5\n0 1\n1 2 3\n4 5 6\n" counts "* t\n3\n3\n0 0.5 1\n0 1\n1 2 3\n4 5 6\n"] {
    set path [broken_table $name $text]
    lappend found [expr {[catch {betsi::tabledev::check_table $path} message] && [string first $path $message] >= 0}]
  }
  betsi::tabledev::check_table [broken_table good $good]
  set found
} -result {1 1 1 1}

# The LUT predictor's bench

proc item {base when} {
  foreach item [betsi::predict::arc_items $base] {
    lassign $item - arc side
    if {[betsi::predict::arc_name $arc $side] eq $when} {
      return $item
    }
  }
  error "$base has no arc $when"
}

test tabledev-5.1 {INVx1_R at 0.7 V and 0.25 V, 25 C: the LUT predictor within 0.5% of ngspice on both edges} -body {
  set wrong {}
  foreach vdd {0.7 0.25} {
    set ctx [betsi::predict::context R $vdd 25 $build]
    set items [list [linsert [item INVx1 {A to Y}] 0 $ctx]]
    set ngspice [lindex [betsi::predict::ngspice_runs $items] 0]
    set lut [lindex [betsi::predict::lut_runs $items] 0]
    foreach edge {rise fall} {
      set error [expr {[dict get $lut $edge delay] / [dict get $ngspice $edge delay] - 1}]
      if {abs($error) > 0.005} {
        lappend wrong [format "%g V %s: %+.3f%%" $vdd $edge [expr {100 * $error}]]
      }
    }
  }
  set wrong
} -result {}

test tabledev-5.2 {NAND3xp33_R at 0.45 V: the LUT predictor's d(125 C)/d(25 C) within 0.002 of ngspice's} -body {
  set ratios {}
  foreach kind {ngspice lut} {
    set delays {}
    foreach celsius {25 125} {
      set items [list [linsert [item NAND3xp33 {C to Y (A * B)}] 0 [betsi::predict::context R 0.45 $celsius $build]]]
      lappend delays [dict get [lindex [betsi::predict::${kind}_runs $items] 0] delay]
    }
    lappend ratios [expr {[lindex $delays 1] / [lindex $delays 0]}]
  }
  lassign $ratios ngspice lut
  list [expr {abs($lut - $ngspice) <= 0.002}] [format %.4f $ngspice] [format %.4f $lut]
} -match glob -result {1 * *}

test tabledev-5.7 {the supply search's lut predictor is the table bench: its f and delays at 0.45 V are the bench's own} -body {
  set item [item NAND3xp33 {C to Y (A * B)}]
  set studies [dict create R [dict create build $build arcs [dict create NAND3xp33 $item]]]
  lassign [lindex [betsi::tid::evaluate $studies {{{R NAND3xp33 lut} 0.45}}] 0] f cold hot
  set delays [lmap celsius {25 125} {
    dict get [lindex [betsi::predict::lut_runs [list [linsert $item 0 [betsi::predict::context R 0.45 $celsius $build]]]] 0] delay
  }]
  list [expr {$cold == [lindex $delays 0]}] [expr {$hot == [lindex $delays 1]}] [expr {abs($f - ($hot / $cold - 1)) < 1e-12}]
} -result {1 1 1}

# Every study cell's bench at 0.85 V, where outputs overshoot most: each device's peak across its
# terminals in the final runs (at the step of their fastest edge) lies inside the tables, on the
# critical arcs of the committed supply search
test tabledev-5.3 {every study cell's bench at 0.85 V and 25 C keeps every table device inside its table} -body {
  set arcs [dict create]
  dict for {key row} [betsi::tid::read_supplies [file join $project results tid_supply.tsv]] {
    lassign $key flavour base
    if {$flavour eq "R" && $base ne "median"} {
      dict set arcs $base [dict get $row arc]
    }
  }
  set ctx [betsi::predict::context R 0.85 25 $build]
  set items [lmap base $study {linsert [item $base [dict get $arcs $base]] 0 $ctx}]
  set peaks [lmap values [betsi::predict::lut_runs $items] {dict get $values bias_peak}]
  set outside [lmap base $study peak $peaks {expr {$peak > $betsi::tabledev::range ? "$base $peak" : [continue]}}]
  list [llength $peaks] [expr {[tcl::mathfunc::max {*}$peaks] > 0.85}] $outside
} -result {6 1 {}}

test tabledev-5.4 {a bench past the tables' range fails the run, and the check holds just inside and just past it} -body {
  set ctx [betsi::predict::context R 1.1 25 $build]
  set failed [catch {betsi::predict::lut_runs [list [linsert [item INVx1 {A to Y}] 0 $ctx]]} message]
  set inside [betsi::predict::check_biases {bias_peak_rise 1.0499 bias_peak_fall 0.9} here]
  set past [catch {betsi::predict::check_biases {bias_peak_rise 0.9 bias_peak_fall 1.0501} here} past_message]
  list $failed [string match "*beyond the tables' 1.05 V" $message] $inside $past $past_message
} -result {1 1 1.0499 1 {here: a table device saw 1.0501 V across its terminals, beyond the tables' 1.05 V}}

test tabledev-5.5 {a table run without its peaks is no pass} -body {
  betsi::predict::check_biases {bias_peak_rise 0.8} here
} -returnCodes error -result {here: the table run gives no bias_peak_fall}

test tabledev-5.6 {the LUT predictor refuses a temperature that has no table devices} -body {
  set ctx [betsi::predict::context R 0.7 50 $build]
  betsi::predict::lut_runs [list [linsert [item INVx1 {A to Y}] 0 $ctx]]
} -returnCodes error -result {the table devices are built at 25 C and 125 C, not at 50 C}

cleanupTests
