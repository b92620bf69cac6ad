# Table devices: table2d files of drain current and gate and drain charge over signed VGS and VDS,
# for the LUT predictor's transient

namespace eval betsi::tabledev {
  variable temperatures {25 125}
  variable range 1.05
  variable quantities {id qg qd}
  # probe lines, each a sweep at 1 mV (0.1 mV near VDS = 0) at one bias of the other terminal
  variable line_pitch 0.15
  variable probe_step 0.001
  variable fine_step 0.0001
  variable fine_edge 0.02
  # Bilinear playback must hold the current within 0.5% wherever it exceeds the floor, and the
  # charges within 1e-19 C. Each axis is first chosen for 0.25% of its own, which leaves room for
  # the other axis at a cell's centre.
  variable current_tolerance 0.005
  variable charge_tolerance 1e-19
  variable axis_share 0.5
  variable floor_per_fin 1e-11
  variable widest {id 0.05 qg 0.1 qd 0.1}
  # table2d plays back values bilinearly but hands Newton derivatives from an ENO fit over the
  # table's indices, scaled by the mean of the two cells beside the point, so an uneven axis gives
  # Newton a Jacobian off by up to the ratio of neighbouring cells. Neighbours differ by 1.5 at most.
  variable growth 1.5
  variable rounds 4
  # values as the files hold them, and the gain that turns them into amperes, or into volts on
  # the subcircuit's 1 fF
  variable units {id {uA 1e-6} qg {aC 1e-3} qd {aC 1e-3}}
  variable probes {id ideff qg qg qd qd}
  variable capacitor 1e-15
  # table files checked in this process, by path, with their size and time
  variable checked
  array set checked {}
}

proc betsi::tabledev::fmt {value} {
  return [format %.9g $value]
}

# Rounded to 0.01 uV, so that sums of steps land on their grid
proc betsi::tabledev::volts {value} {
  return [format %.8g [expr {round($value * 1e8) / 1e8}]]
}

proc betsi::tabledev::floor {nfin} {
  variable floor_per_fin
  return [expr {$floor_per_fin * $nfin}]
}

# Devices the cells use

# {polarity nfin} of every device in the cells' netlists of one flavour
proc betsi::tabledev::cell_devices {netlists flavour bases} {
  set found {}
  foreach base $bases {
    set path [file join $netlists $flavour [betsi::kit::cell_name $base $flavour].sp]
    if {![file isfile $path]} {
      error "no netlist $path; run bin/betsi netlists first"
    }
    foreach {- model nfin} [regexp -all -inline -line -nocase {^n\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+.*\mnfin=(\d+)} \
        [betsi::spice::read_file $path]] {
      lappend found [list [device_polarity $flavour $model] $nfin]
    }
  }
  if {![llength $found]} {
    error "the $flavour netlists of [join $bases {, }] hold no device"
  }
  return [lsort -unique $found]
}

proc betsi::tabledev::device_polarity {flavour model} {
  foreach polarity {n p} {
    if {[string equal -nocase $model [betsi::kit::model $flavour [expr {$polarity eq "n" ? "nmos" : "pmos"}]]]} {
      return $polarity
    }
  }
  error "model $model is no $flavour device"
}

# Probe lines

proc betsi::tabledev::line_values {} {
  variable range
  variable line_pitch
  return [betsi::devices::steps -$range $range $line_pitch]
}

# The three sweeps: VGS along lines of VDS, VDS along lines of VGS, and VDS again near zero
proc betsi::tabledev::probe_sweeps {probes} {
  variable range
  variable probe_step
  variable fine_step
  variable fine_edge
  variable line_pitch
  set saved [concat v(g) v(d) $probes]
  set lines {}
  foreach {file inner first last step} [list \
      vgs_lines.txt vgs -$range $range $probe_step \
      vds_lines.txt vds -$range $range $probe_step \
      vds_fine.txt vds -$fine_edge $fine_edge $fine_step] {
    set outer [expr {$inner eq "vgs" ? "vds" : "vgs"}]
    lappend lines "dc $inner $first $last $step $outer -$range $range $line_pitch" "wrdata $file [join $saved]"
  }
  return $lines
}

proc betsi::tabledev::probe_names {} {
  variable probes
  return [lmap {quantity probe} $probes {string cat @n.xdut.n1\[ $probe \]}]
}

proc betsi::tabledev::probe_job {flavour polarity nfin celsius netlist} {
  set cell [lindex [betsi::devices::subcircuit $flavour $polarity $nfin] 0]
  set deck [betsi::spice::render tabledev_probe.sp [list \
    title "[betsi::devices::name $flavour $polarity $nfin $celsius] table device probe lines" \
    models [betsi::kit::model_card] netlist $netlist cell $cell temp [fmt $celsius] \
    probes [join [probe_names]] sweeps [join [probe_sweeps [probe_names]] \n]]]
  set meta [dict create temps [betsi::spice::deck_temperatures $celsius] files {axes.tcl} \
    tabledev [dict create stage probe nfin $nfin]]
  return [betsi::spice::job $deck [list [betsi::kit::model_card] $netlist [betsi::kit::osdi]] $meta]
}

# A wrdata file of one nested sweep: a header, then rows with the inner sweep fastest. Returns
# per line of the outer sweep the values of each quantity, checked against the biases asked for.
proc betsi::tabledev::read_lines {path inner_name inner outer quantities} {
  if {![file isfile $path]} {
    error "the run wrote no [file tail $path]"
  }
  set names [concat v-sweep v(g) v(d) [probe_names]]
  set text [betsi::spice::read_file $path]
  if {[regexp -nocase -line {^.*\m(nan|inf)\M.*$} $text line]} {
    error "[file tail $path] holds \"[string trim $line]\""
  }
  set rows [split [string trim $text] \n]
  if {[join [lindex $rows 0]] ne [join $names]} {
    error "[file tail $path] has the columns \"[lindex $rows 0]\", not \"[join $names]\""
  }
  set rows [lrange $rows 1 end]
  if {[llength $rows] != [llength $inner] * [llength $outer]} {
    error "[file tail $path] holds [llength $rows] rows, and its sweeps have [expr {[llength $inner] * [llength $outer]}]"
  }
  # one scan for anything but numbers, then a slow pass to name the line
  if {[regexp {[^-+0-9.eE \t\n]} [join $rows \n]] || [regexp -nocase {\m(nan|inf)} [join $rows \n]]} {
    set number 1
    foreach row $rows {
      incr number
      foreach value $row {
        if {![betsi::is_number $value]} {
          error "[file tail $path] line $number holds \"$value\""
        }
      }
    }
  }
  set lines {}
  set at 0
  set number 1
  set width [expr {[llength $quantities] + 3}]
  foreach o $outer {
    array unset column
    foreach i $inner {
      set row [lindex $rows $at]
      incr at
      incr number
      if {[llength $row] != $width} {
        error "[file tail $path] line $number can't be read: \"$row\""
      }
      lassign $row - vg vd
      if {$inner_name eq "vgs" ? abs($vg - $i) > 1e-6 || abs($vd - $o) > 1e-6 : abs($vg - $o) > 1e-6 || abs($vd - $i) > 1e-6} {
        error "[file tail $path] line $number lies at VG = $vg, VD = $vd, off the sweep's biases"
      }
      foreach quantity $quantities value [lrange $row 3 end] {
        lappend column($quantity) $value
      }
    }
    set line [dict create]
    foreach quantity $quantities {
      dict set line $quantity $column($quantity)
    }
    lappend lines $line
  }
  return $lines
}

# Axes

# Interpolation error of a straight line from a to b at the points between, relative above the
# floor or absolute, the worst over every line
proc betsi::tabledev::span_error {x lines a b relative floor} {
  set worst 0.0
  set xa [lindex $x $a]
  set width [expr {[lindex $x $b] - $xa}]
  foreach values $lines {
    set fa [lindex $values $a]
    set slope [expr {([lindex $values $b] - $fa) / $width}]
    for {set k [expr {$a + 1}]} {$k < $b} {incr k} {
      set true [lindex $values $k]
      set miss [expr {abs($fa + $slope * ([lindex $x $k] - $xa) - $true)}]
      if {$relative} {
        if {abs($true) <= $floor} {
          continue
        }
        set miss [expr {$miss / abs($true)}]
      }
      if {$miss > $worst} {
        set worst $miss
      }
    }
  }
  return $worst
}

# Points of x kept so that a straight line between neighbours meets the tolerance on every line,
# no cell wider than widest. Each cell is the widest that passes, found by doubling and then halving
# its count of probe points.
proc betsi::tabledev::choose_points {x lines tolerance relative floor widest} {
  set kept [list 0]
  set a 0
  set last [expr {[llength $x] - 1}]
  while {$a < $last} {
    set top [expr {max($a + 1, min($last, [lsearch -real -bisect $x [expr {[lindex $x $a] + $widest * (1 + 1e-9)}]]))}]
    set good [expr {$a + 1}]
    set bad [expr {$top + 1}]
    set step 1
    while {$good + $step < $bad} {
      set b [expr {min($good + $step, $top)}]
      if {[span_error $x $lines $a $b $relative $floor] <= $tolerance} {
        set good $b
        set step [expr {2 * $step}]
      } else {
        set bad $b
        break
      }
    }
    while {$bad - $good > 1} {
      set b [expr {($good + $bad) / 2}]
      if {[span_error $x $lines $a $b $relative $floor] <= $tolerance} {
        set good $b
      } else {
        set bad $b
      }
    }
    lappend kept $good
    set a $good
  }
  return [lmap index $kept {lindex $x $index}]
}

# The widths that points allow, each the narrower of the cells beside it
proc betsi::tabledev::allowed {points} {
  set widths [lmap a [lrange $points 0 end-1] b [lrange $points 1 end] {expr {$b - $a}}]
  set found {}
  set last [expr {[llength $widths] - 1}]
  for {set i 0} {$i <= $last + 1} {incr i} {
    lappend found [expr {min([lindex $widths [expr {max(0, $i - 1)}]], [lindex $widths [expr {min($last, $i)}]])}]
  }
  return $found
}

# Widths over samples {x allowed width}, graded so that neighbouring cells differ by growth at
# most: the width at x may exceed the one allowed at y by (growth - 1) |x - y| only, as in a
# geometric run of cells, with a quarter of that to spare for the placement
proc betsi::tabledev::grade {samples widths growth} {
  set slope [expr {0.75 * ($growth - 1.0)}]
  set count [llength $samples]
  set graded $widths
  for {set i 1} {$i < $count} {incr i} {
    set reach [expr {[lindex $graded $i-1] + $slope * ([lindex $samples $i] - [lindex $samples $i-1])}]
    if {$reach < [lindex $graded $i]} {
      lset graded $i $reach
    }
  }
  for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
    set reach [expr {[lindex $graded $i+1] + $slope * ([lindex $samples $i+1] - [lindex $samples $i])}]
    if {$reach < [lindex $graded $i]} {
      lset graded $i $reach
    }
  }
  return $graded
}

# Points from the first sample to the last at equal steps of the integral of 1 / width, so the
# cells follow the widths smoothly and the last one ends on the last sample
proc betsi::tabledev::place {samples widths} {
  set count [llength $samples]
  set integral [list 0.0]
  for {set i 1} {$i < $count} {incr i} {
    set step [expr {[lindex $samples $i] - [lindex $samples $i-1]}]
    lappend integral [expr {[lindex $integral end] + $step * (0.5 / [lindex $widths $i-1] + 0.5 / [lindex $widths $i])}]
  }
  set total [lindex $integral end]
  set cells [expr {max(1, int(ceil($total - 1e-9)))}]
  set axis [list [volts [lindex $samples 0]]]
  set at 0
  for {set k 1} {$k < $cells} {incr k} {
    set target [expr {$total * $k / $cells}]
    while {[lindex $integral $at+1] < $target} {
      incr at
    }
    set low [lindex $integral $at]
    set share [expr {($target - $low) / ([lindex $integral $at+1] - $low)}]
    lappend axis [volts [expr {[lindex $samples $at] + $share * ([lindex $samples $at+1] - [lindex $samples $at])}]]
  }
  lappend axis [volts [lindex $samples end]]
  return $axis
}

# An axis over samples {x allowed width}: graded over the whole range, and placed on each side of
# zero apart when zero lies inside, so that zero is a point of it
proc betsi::tabledev::graded {samples widths growth} {
  set widths [grade $samples $widths $growth]
  set zero [lsearch -exact -real $samples 0.0]
  if {$zero <= 0 || $zero >= [llength $samples] - 1} {
    return [place $samples $widths]
  }
  set left [place [lrange $samples 0 $zero] [lrange $widths 0 $zero]]
  set right [place [lrange $samples $zero end] [lrange $widths $zero end]]
  return [concat [lrange $left 0 end-1] $right]
}

# An axis from probe lines. Each probe point allows the width of the cell that the widest-cell
# choice (run on each side of zero) puts it in; the axis is then graded.
proc betsi::tabledev::axis {x lines tolerance relative floor widest} {
  variable growth
  set zero [lsearch -exact -real $x 0.0]
  set pieces [expr {$zero > 0 && $zero < [llength $x] - 1 ? [list [list 0 $zero] [list $zero [llength $x]-1]] : [list [list 0 [llength $x]-1]]}]
  set widths {}
  foreach piece $pieces {
    lassign $piece first last
    set part [lrange $x $first $last]
    set points [choose_points $part [lmap line $lines {lrange $line $first $last}] $tolerance $relative $floor $widest]
    set cell 0
    set found {}
    foreach value $part {
      while {$cell < [llength $points] - 2 && $value >= [lindex $points $cell+1] - 1e-12} {
        incr cell
      }
      lappend found [expr {[lindex $points $cell+1] - [lindex $points $cell]}]
    }
    # zero belongs to both sides, so it keeps the narrower
    if {[llength $widths]} {
      set shared [expr {min([lindex $widths end], [lindex $found 0])}]
      set widths [concat [lrange $widths 0 end-1] $shared [lrange $found 1 end]]
    } else {
      set widths $found
    }
  }
  return [graded $x $widths $growth]
}

# VDS lines: the 1 mV sweep with its points near zero replaced by the 0.1 mV sweep
proc betsi::tabledev::merge_fine {x lines fine_x fine_lines} {
  set low [lindex $fine_x 0]
  set high [lindex $fine_x end]
  set out_x {}
  set keep {}
  set at 0
  foreach value $x {
    if {$value < $low - 1e-12 || $value > $high + 1e-12} {
      lappend out_x $value
      lappend keep $at
    }
    incr at
  }
  set split [lsearch -exact -real -bisect $out_x $low]
  set merged_x [concat [lrange $out_x 0 $split] $fine_x [lrange $out_x $split+1 end]]
  set merged {}
  foreach line $lines fine $fine_lines {
    set kept [lmap index $keep {lindex $line $index}]
    lappend merged [concat [lrange $kept 0 $split] $fine [lrange $kept $split+1 end]]
  }
  return [list $merged_x $merged]
}

# The worker's part of a probe: the axes of each quantity, from the lines it swept
proc betsi::tabledev::probe_axes {folder nfin} {
  variable range
  variable probe_step
  variable fine_step
  variable fine_edge
  variable quantities
  variable current_tolerance
  variable charge_tolerance
  variable axis_share
  variable widest
  set outer [line_values]
  set coarse [betsi::devices::steps -$range $range $probe_step]
  set fine [betsi::devices::steps -$fine_edge $fine_edge $fine_step]
  set vgs_lines [read_lines [file join $folder vgs_lines.txt] vgs $coarse $outer $quantities]
  set vds_lines [read_lines [file join $folder vds_lines.txt] vds $coarse $outer $quantities]
  set vds_fine [read_lines [file join $folder vds_fine.txt] vds $fine $outer $quantities]
  set axes [dict create]
  foreach quantity $quantities {
    set relative [expr {$quantity eq "id"}]
    set tolerance [expr {$axis_share * ($relative ? $current_tolerance : $charge_tolerance)}]
    set floor [floor $nfin]
    set along_vgs [lmap line $vgs_lines {dict get $line $quantity}]
    lassign [merge_fine $coarse [lmap line $vds_lines {dict get $line $quantity}] \
      $fine [lmap line $vds_fine {dict get $line $quantity}]] x along_vds
    dict set axes $quantity vgs [axis $coarse $along_vgs $tolerance $relative $floor [dict get $widest $quantity]]
    dict set axes $quantity vds [axis $x $along_vds $tolerance $relative $floor [dict get $widest $quantity]]
  }
  foreach name {vgs_lines.txt vds_lines.txt vds_fine.txt} {
    file delete [file join $folder $name]
  }
  betsi::spice::write_file [file join $folder axes.tcl] $axes
  return [dict create probe_points [expr {[llength $outer] * (2 * [llength $coarse] + [llength $fine])}]]
}

# Grid

proc betsi::tabledev::pwl {axis} {
  set pairs {}
  set index 0
  foreach value $axis {
    lappend pairs $index [volts $value]
    incr index
  }
  return [join $pairs ", "]
}

proc betsi::tabledev::grid_job {flavour polarity nfin celsius netlist quantity axes} {
  variable probes
  set cell [lindex [betsi::devices::subcircuit $flavour $polarity $nfin] 0]
  lassign [lmap name {vgs vds} {dict get $axes $name}] vgs vds
  set deck [betsi::spice::render tabledev_grid.sp [list \
    title "[betsi::devices::name $flavour $polarity $nfin $celsius] table device, $quantity over [llength $vgs] VGS by [llength $vds] VDS" \
    models [betsi::kit::model_card] netlist $netlist cell $cell temp [fmt $celsius] \
    vgs_pwl [pwl $vgs] vds_pwl [pwl $vds] probe @n.xdut.n1\[[dict get $probes $quantity]\] \
    vgs_last [expr {[llength $vgs] - 1}] vds_last [expr {[llength $vds] - 1}] \
    vgs_centre [expr {[llength $vgs] - 1.5}] vds_centre [expr {[llength $vds] - 1.5}]]]
  set meta [dict create temps [betsi::spice::deck_temperatures $celsius] files {table.txt check.tcl} \
    tabledev [dict create stage grid flavour $flavour polarity $polarity nfin $nfin temp $celsius quantity $quantity \
      vgs $vgs vds $vds]]
  return [betsi::spice::job $deck [list [betsi::kit::model_card] $netlist [betsi::kit::osdi]] $meta]
}

# A grid run's values as rows over VDS, each over VGS (the index sweep of VGS is the inner one)
proc betsi::tabledev::read_grid {path vgs vds} {
  variable probes
  if {![file isfile $path]} {
    error "the run wrote no [file tail $path]"
  }
  set rows [split [string trim [betsi::spice::read_file $path]] \n]
  if {[llength [lindex $rows 0]] != 4 || [lrange [lindex $rows 0] 0 2] ne {v-sweep v(g) v(d)}} {
    error "[file tail $path] has the columns \"[lindex $rows 0]\""
  }
  set rows [lrange $rows 1 end]
  if {[llength $rows] != [llength $vgs] * [llength $vds]} {
    error "[file tail $path] holds [llength $rows] rows, and its axes have [expr {[llength $vgs] * [llength $vds]}] points"
  }
  set table {}
  set number 1
  foreach y $vds {
    set row {}
    foreach x $vgs {
      incr number
      set fields [lindex $rows $number-2]
      lassign $fields - vg vd value
      if {[llength $fields] != 4 || ![betsi::is_number $vg] || ![betsi::is_number $vd] || ![betsi::is_number $value]} {
        error "[file tail $path] line $number can't be read: \"$fields\""
      }
      if {abs($vg - $x) > 2e-6 || abs($vd - $y) > 2e-6} {
        error "[file tail $path] line $number lies at VG = $vg, VD = $vd, not at $x, $y"
      }
      lappend row $value
    }
    lappend table $row
  }
  return $table
}

proc betsi::tabledev::centres {axis} {
  return [lmap a [lrange $axis 0 end-1] b [lrange $axis 1 end] {expr {($a + $b) / 2.0}}]
}

# Bilinear playback at every cell's centre against the run there. Returns {worst judged failing},
# failing as {vgs_cell vds_cell} pairs.
proc betsi::tabledev::check_centres {grid centres quantity nfin} {
  variable current_tolerance
  variable charge_tolerance
  set relative [expr {$quantity eq "id"}]
  set floor [floor $nfin]
  set worst 0.0
  set judged 0
  set failing {}
  set j 0
  foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] row $centres {
    set i 0
    foreach true $row {
      set played [expr {([lindex $low $i] + [lindex $low $i+1] + [lindex $high $i] + [lindex $high $i+1]) / 4.0}]
      set miss [expr {abs($played - $true)}]
      if {$relative} {
        if {abs($true) <= $floor} {
          incr i
          continue
        }
        set miss [expr {$miss / abs($true)}]
      }
      incr judged
      if {$miss > $worst} {
        set worst $miss
      }
      if {$miss > ($relative ? $current_tolerance : $charge_tolerance)} {
        lappend failing [list $i $j]
      }
      incr i
    }
    incr j
  }
  return [dict create worst $worst judged $judged failing $failing]
}

proc betsi::tabledev::header {device key version} {
  variable units
  set lines {}
  foreach field {flavour polarity nfin temp quantity} {
    lappend lines "* $field [dict get $device $field]"
  }
  lassign [dict get $units [dict get $device quantity]] unit gain
  lappend lines "* unit $unit (gain $gain)" "* x VDS in V, y VGS in V, one row per VGS" "* deck $key" "* ngspice $version"
  return $lines
}

# A table2d file: the header's comment lines, the counts of VDS and VGS values, both axes, then
# one line per VGS value across VDS, in the quantity's unit. grid holds rows over VDS, each over VGS.
proc betsi::tabledev::write_table {path header quantity vgs vds grid} {
  variable units
  variable capacitor
  # amperes, or coulombs over the subcircuit's 1 fF, divided by the gain
  set scale [expr {($quantity eq "id" ? 1.0 : 1.0 / $capacitor) / [lindex [dict get $units $quantity] 1]}]
  if {[llength $grid] != [llength $vds]} {
    error "a table of [llength $vds] VDS values has [llength $grid] rows"
  }
  foreach row $grid {
    if {[llength $row] != [llength $vgs]} {
      error "a table of [llength $vgs] VGS values has a row of [llength $row]"
    }
  }
  set lines [concat $header [list [llength $vds] [llength $vgs] [join $vds] [join $vgs]]]
  for {set index 0} {$index < [llength $vgs]} {incr index} {
    lappend lines [join [lmap row $grid {format %.7g [expr {[lindex $row $index] * $scale}]}]]
  }
  betsi::spice::write_file $path [join $lines \n]\n
}

# Bilinear playback of a grid (rows over VDS, each over VGS) at one bias, as table2d reads it
proc betsi::tabledev::bilinear {vgs vds grid x y} {
  foreach axis [list $vgs $vds] value [list $x $y] name {VGS VDS} {
    if {$value < [lindex $axis 0] - 1e-12 || $value > [lindex $axis end] + 1e-12} {
      error "$name = $value V lies outside the table"
    }
  }
  set i [expr {min([llength $vgs] - 2, max(0, [lsearch -real -bisect $vgs $x]))}]
  set j [expr {min([llength $vds] - 2, max(0, [lsearch -real -bisect $vds $y]))}]
  set tx [expr {($x - [lindex $vgs $i]) / ([lindex $vgs $i+1] - [lindex $vgs $i])}]
  set ty [expr {($y - [lindex $vds $j]) / ([lindex $vds $j+1] - [lindex $vds $j])}]
  set low [lindex $grid $j]
  set high [lindex $grid $j+1]
  return [expr {(1 - $tx) * (1 - $ty) * [lindex $low $i] + $tx * (1 - $ty) * [lindex $low $i+1]
    + (1 - $tx) * $ty * [lindex $high $i] + $tx * $ty * [lindex $high $i+1]}]
}

# The worker's part of a grid run: the table2d file and the check of its cells' centres
proc betsi::tabledev::grid_table {folder meta key} {
  variable units
  set device [dict get $meta tabledev]
  set quantity [dict get $device quantity]
  lassign [lmap name {vgs vds} {dict get $device $name}] vgs vds
  set grid [read_grid [file join $folder grid.txt] $vgs $vds]
  set centres [read_grid [file join $folder centres.txt] [centres $vgs] [centres $vds]]
  set check [check_centres $grid $centres $quantity [dict get $device nfin]]
  write_table [file join $folder table.txt] [header $device $key [betsi::spice::ngspice_version]] $quantity $vgs $vds $grid
  betsi::spice::write_file [file join $folder check.tcl] $check
  file delete [file join $folder grid.txt] [file join $folder centres.txt]
  return [dict create points [expr {[llength $vgs] * [llength $vds]}] worst_centre [dict get $check worst]]
}

proc betsi::tabledev::job_result {folder meta key} {
  set device [dict get $meta tabledev]
  switch -- [dict get $device stage] {
    probe {return [probe_axes $folder [dict get $device nfin]]}
    grid {return [grid_table $folder $meta $key]}
    default {error "no table device stage [dict get $device stage]"}
  }
}

# Refinement

# The axes again, with every failing cell allowed half its width in both directions, graded
proc betsi::tabledev::refine {axes failing} {
  variable growth
  set found [dict create]
  foreach name {vgs vds} index {0 1} {
    set axis [dict get $axes $name]
    set widths [allowed $axis]
    foreach cell [lsort -integer -unique [lmap cell $failing {lindex $cell $index}]] {
      set half [expr {([lindex $axis $cell+1] - [lindex $axis $cell]) / 2.0}]
      foreach point [list $cell [expr {$cell + 1}]] {
        lset widths $point [expr {min([lindex $widths $point], $half)}]
      }
    }
    dict set found $name [graded $axis $widths $growth]
  }
  return $found
}

# A table2d file as the element reads it: counts, two axes in order and one row of VDS values per
# VGS, every value a number. table2d itself names no file when a row is short, and leaves its
# output unset when a file can't be opened, so each file is checked once per process here.
proc betsi::tabledev::check_table {path} {
  variable checked
  if {![file isfile $path]} {
    error "no table device file $path; run bin/betsi devices first"
  }
  set stamp [list [file size $path] [file mtime $path]]
  if {[info exists checked($path)] && $checked($path) eq $stamp} {
    return
  }
  set lines [lsearch -all -inline -not -regexp [split [string trim [betsi::spice::read_file $path]] \n] {^\*|^\s*$}]
  if {[llength $lines] < 6} {
    error "$path holds [llength $lines] lines of data, too few for a table"
  }
  lassign $lines columns rows
  if {![string is integer -strict $columns] || ![string is integer -strict $rows] || $columns < 2 || $rows < 2} {
    error "$path gives \"$columns\" VDS and \"$rows\" VGS values"
  }
  if {[llength $lines] != $rows + 4} {
    error "$path has [expr {[llength $lines] - 4}] rows of values, and $rows VGS values"
  }
  foreach index {2 3} count [list $columns $rows] name {VDS VGS} {
    set axis [lindex $lines $index]
    if {[llength $axis] != $count} {
      error "$path gives [llength $axis] $name values, not $count"
    }
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
      if {![betsi::is_number $a] || ![betsi::is_number $b] || $b <= $a} {
        error "$path: the $name axis does not rise at $a, $b"
      }
    }
  }
  set number 4
  foreach row [lrange $lines 4 end] {
    incr number
    if {[llength $row] != $columns} {
      error "$path: row $number holds [llength $row] values, not $columns"
    }
  }
  if {[regexp {[^-+0-9.eE \t\n]} [join [lrange $lines 2 end] \n]] || [regexp -nocase {\m(nan|inf)} [join [lrange $lines 2 end] \n]]} {
    error "$path holds a value that is no number"
  }
  set checked($path) $stamp
}

# Both edges of the bench with table devices in one transient, for a probe: the ramp rises after
# the lead, holds for the window, falls and holds again. The transient solves its own operating
# point. Returns the job and the time at which the falling half begins.
# Files

proc betsi::tabledev::folder {build} {
  return [file join $build devices table2d]
}

proc betsi::tabledev::table_file {folder device quantity} {
  return [file join $folder [betsi::devices::name {*}$device]_$quantity.tbl]
}

proc betsi::tabledev::subcircuit_name {flavour polarity nfin} {
  return table_${flavour}_${polarity}_f$nfin
}

proc betsi::tabledev::library_file {folder flavour celsius} {
  return [file join $folder tabledev_${flavour}_[format %g $celsius]C.sp]
}

# One subcircuit per device of a flavour at one temperature, from the deck template
proc betsi::tabledev::write_library {folder flavour celsius pairs} {
  variable units
  set parts [list "* BETSI table devices of $flavour at [format %g $celsius] C, written by bin/betsi devices"]
  foreach pair $pairs {
    lassign $pair polarity nfin
    set device [list $flavour $polarity $nfin $celsius]
    set text [betsi::spice::render tabledev.sp [list title "[betsi::devices::name {*}$device] table device" \
      name [subcircuit_name $flavour $polarity $nfin] \
      id_gain [lindex [dict get $units id] 1] charge_gain [lindex [dict get $units qg] 1] \
      id_file [file normalize [table_file $folder $device id]] qg_file [file normalize [table_file $folder $device qg]] \
      qd_file [file normalize [table_file $folder $device qd]]]]
    lappend parts $text
  }
  set path [library_file $folder $flavour $celsius]
  betsi::spice::write_file $path [join $parts \n]
  return $path
}

# Step

# Every table device that the cells of flavours use, at the LUT predictor's temperatures (or those
# of temps). Each
# quantity's axes come from its probe lines and gain points where a cell's centre misses, for at
# most rounds runs. Returns {written {device names} tables {paths} worst {name/quantity worst}}.
proc betsi::tabledev::build {flavours bases build {temps ""}} {
  variable temperatures
  variable quantities
  variable rounds
  if {$temps eq ""} {
    set temps $temperatures
  }
  foreach celsius $temps {
    if {[lsearch -exact -real $temperatures $celsius] < 0} {
      error "table devices are built at [join $temperatures { C and }] C, the LUT predictor's temperatures, not at $celsius C"
    }
  }
  set folder [folder $build]
  set netlists [file join $build netlists]
  # Current scales with the fin count, so one probe of each polarity, at its most fins, gives the
  # axes of all; the charges, held to an absolute bound, are hardest at the most fins too.
  set work {}
  set probes [dict create]
  foreach flavour $flavours {
    foreach pair [cell_devices $netlists $flavour $bases] {
      lassign $pair polarity nfin
      set netlist [betsi::devices::subcircuit_file [file join $build devices netlist] $flavour $polarity $nfin]
      foreach celsius $temps {
        lappend work [list $flavour $polarity $nfin $celsius $netlist]
        dict set probes [list $flavour $polarity $celsius] [list $flavour $polarity $nfin $celsius $netlist]
      }
    }
  }
  set probe_keys [dict map {place entry} $probes {probe_job {*}$entry}]
  betsi::spice::run_jobs tabledev.probe

  # each quantity of each device refined until its centres hold
  set pending {}
  foreach entry $work {
    lassign $entry flavour polarity - celsius
    set axes [betsi::spice::read_file [betsi::spice::kept [dict get $probe_keys [list $flavour $polarity $celsius]] axes.tcl]]
    foreach quantity $quantities {
      lappend pending [list $entry $quantity [dict get $axes $quantity]]
    }
  }
  set done {}
  for {set round 1} {[llength $pending]} {incr round} {
    if {$round > $rounds} {
      set names [lmap item $pending {string cat [betsi::devices::name {*}[lrange [lindex $item 0] 0 3]] / [lindex $item 1]}]
      error "table devices [join $names {, }] still miss at a cell's centre after $rounds refinements"
    }
    set keys [lmap item $pending {grid_job {*}[lindex $item 0] [lindex $item 1] [lindex $item 2]}]
    betsi::spice::run_jobs tabledev.grid$round
    set next {}
    foreach item $pending key $keys {
      set check [betsi::spice::read_file [betsi::spice::kept $key check.tcl]]
      if {[llength [dict get $check failing]]} {
        lappend next [list [lindex $item 0] [lindex $item 1] [refine [lindex $item 2] [dict get $check failing]]]
      } else {
        lappend done [list {*}$item $key [dict get $check worst]]
      }
    }
    set pending $next
  }

  # table files in place, one subcircuit library per flavour and temperature
  set tables {}
  set worst [dict create]
  set pairs [dict create]
  foreach item $done {
    lassign $item entry quantity axes key miss
    set device [lrange $entry 0 3]
    set target [table_file $folder $device $quantity]
    set source [betsi::spice::kept $key table.txt]
    if {![file isfile $target] || [betsi::spice::read_file $target] ne [betsi::spice::read_file $source]} {
      file mkdir $folder
      file copy -force $source $target
    }
    lappend tables $target
    dict set worst [betsi::devices::name {*}$device]/$quantity $miss
    lassign $device flavour polarity nfin celsius
    dict lappend pairs [list $flavour $celsius] [list $polarity $nfin]
  }
  set libraries {}
  dict for {place list} $pairs {
    lappend libraries [write_library $folder {*}$place [lsort -unique $list]]
  }
  return [dict create tables [lsort $tables] libraries [lsort $libraries] worst $worst]
}
