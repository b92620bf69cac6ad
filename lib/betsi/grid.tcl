# Table grids: the geometric start grid, interpolation, worst side state and refinement

namespace eval betsi::grid {
  variable trigger 0.02
  variable extra_points 6
}

proc betsi::grid::geometric {first count {factor 2.0}} {
  set values {}
  for {set k 0} {$k < $count} {incr k} {
    lappend values [expr {$first * pow($factor, $k)}]
  }
  return $values
}

proc betsi::grid::check_axis {axis what} {
  if {[llength $axis] < 2} {
    error "$what axis needs two points or more"
  }
  foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
    if {!($b > $a)} {
      error "$what axis is not rising at $a, $b"
    }
  }
}

# Interval of axis that holds x: the last interval holds its upper end
proc betsi::grid::interval {axis x what} {
  if {$x < [lindex $axis 0] || $x > [lindex $axis end]} {
    error "$what [format %.6g $x] lies outside the table ([format %.6g [lindex $axis 0]] to [format %.6g [lindex $axis end]])"
  }
  set last [expr {[llength $axis] - 2}]
  for {set i 0} {$i < $last} {incr i} {
    if {$x < [lindex $axis [expr {$i + 1}]]} {
      return $i
    }
  }
  return $last
}

# Bilinear in the two indexes, as OpenSTA reads a Liberty table
proc betsi::grid::interpolate {xs ys values x y} {
  check_axis $xs first
  check_axis $ys second
  if {[llength $values] != [llength $xs]} {
    error "table has [llength $values] rows for [llength $xs] points"
  }
  foreach row $values {
    if {[llength $row] != [llength $ys]} {
      error "table has a row of [llength $row] entries for [llength $ys] points"
    }
    foreach f $row {
      if {![betsi::is_number $f]} {
        error "table holds \"$f\""
      }
    }
  }
  set i [interval $xs $x first]
  set j [interval $ys $y second]
  set x0 [lindex $xs $i]
  set x1 [lindex $xs [expr {$i + 1}]]
  set y0 [lindex $ys $j]
  set y1 [lindex $ys [expr {$j + 1}]]
  set u [expr {double($x - $x0) / ($x1 - $x0)}]
  set v [expr {double($y - $y0) / ($y1 - $y0)}]
  set f00 [lindex $values $i $j]
  set f01 [lindex $values $i [expr {$j + 1}]]
  set f10 [lindex $values [expr {$i + 1}] $j]
  set f11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
  return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# The slower of several side states, point by point
proc betsi::grid::worst {tables} {
  if {![llength $tables]} {
    error "no side state to choose from"
  }
  set result [lindex $tables 0]
  foreach table [lrange $tables 1 end] {
    if {[llength $table] != [llength $result]} {
      error "side states have tables of different sizes"
    }
    set merged {}
    foreach row $result other $table {
      if {[llength $row] != [llength $other]} {
        error "side states have tables of different sizes"
      }
      set line {}
      foreach a $row b $other {
        lappend line [expr {max($a, $b)}]
      }
      lappend merged $line
    }
    set result $merged
  }
  return $result
}

proc betsi::grid::transpose {table} {
  set columns [llength [lindex $table 0]]
  set number 0
  foreach row $table {
    incr number
    if {[llength $row] != $columns} {
      error "table row $number has [llength $row] entries and row 1 has $columns"
    }
  }

  set out {}
  for {set j 0} {$j < $columns} {incr j} {
    set line {}
    foreach row $table {
      lappend line [lindex $row $j]
    }
    lappend out $line
  }
  return $out
}

# Midpoint error of linear interpolation on each interval of one axis, predicted from the
# parabola through the interval and its neighbour, largest over the other axis and the tables,
# relative to the larger end value.
proc betsi::grid::predicted {axis tables} {
  set count [llength $axis]
  if {$count < 3} {
    return [lrepeat [expr {$count - 1}] 0.0]
  }
  if {![llength $tables]} {
    error "no table to predict the midpoint error from"
  }
  set found [lrepeat [expr {$count - 1}] 0.0]
  foreach table $tables {
    if {[llength $table] != $count} {
      error "a table has [llength $table] rows for an axis of $count points"
    }
    foreach column [transpose $table] {
      for {set i 0} {$i < $count - 1} {incr i} {
        set x0 [lindex $axis $i]
        set x1 [lindex $axis [expr {$i + 1}]]
        set f0 [lindex $column $i]
        set f1 [lindex $column [expr {$i + 1}]]
        set middle [expr {0.5 * ($x0 + $x1)}]
        set linear [expr {0.5 * ($f0 + $f1)}]
        set scale [expr {max(abs($f0), abs($f1))}]
        set worst 0.0
        foreach other [list [expr {$i - 1}] [expr {$i + 2}]] {
          if {$other < 0 || $other >= $count} {
            continue
          }
          set x2 [lindex $axis $other]
          set f2 [lindex $column $other]
          set curved [parabola $x0 $f0 $x1 $f1 $x2 $f2 $middle]
          set worst [expr {max($worst, abs($curved - $linear))}]
        }
        set share [expr {$scale > 0 ? $worst / $scale : 0.0}]
        if {$share > [lindex $found $i]} {
          lset found $i $share
        }
      }
    }
  }
  return $found
}

proc betsi::grid::parabola {x0 f0 x1 f1 x2 f2 x} {
  return [expr {$f0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
              + $f1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
              + $f2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# New points for one axis: the midpoint of every interval predicted above the trigger,
# worst first, until the axis holds its start count plus extra_points.
proc betsi::grid::refine_axis {axis tables start_count} {
  variable trigger
  variable extra_points
  set room [expr {$start_count + $extra_points - [llength $axis]}]
  if {$room <= 0} {
    return {}
  }
  set flagged {}
  set i 0
  foreach share [predicted $axis $tables] {
    if {$share > $trigger} {
      lappend flagged [list $share $i]
    }
    incr i
  }
  set added {}
  foreach pair [lrange [lsort -real -decreasing -index 0 $flagged] 0 [expr {$room - 1}]] {
    set i [lindex $pair 1]
    lappend added [expr {0.5 * ([lindex $axis $i] + [lindex $axis [expr {$i + 1}]])}]
  }
  return [lsort -real $added]
}

proc betsi::grid::merge_axis {axis added} {
  return [lsort -real -unique [concat $axis $added]]
}
