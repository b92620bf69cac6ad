source [file join [file dirname [info script]] common.tcl]

proc close_match {expected actual} {
  if {[llength $expected] != [llength $actual]} {
    return 0
  }
  foreach a $expected b $actual {
    if {abs($a - $b) > 1e-9 * max(abs($a), abs($b)) + 1e-15} {
      return 0
    }
  }
  return 1
}
customMatch close close_match

# geometric start grid

test grid-1.1 {geometric doubles from the first point} -body {
  betsi::grid::geometric 5e-12 4
} -match close -result {5e-12 1e-11 2e-11 4e-11}

test grid-1.2 {geometric takes another factor} -body {
  betsi::grid::geometric 1 3 3.0
} -match close -result {1 3 9}

# Bilinear interpolation of f = 1 + 2x + 3y + 5xy + x^2 on uneven axes.
# Bilinear reproduces every term but x^2, which becomes the chord (x0 + x1) x - x0 x1
# of the interval [x0, x1] that holds x. Axes and table are integers, as an index read
# back from Liberty text can be; grid-2.16 repeats the points with decimals.
set xs {1 2 4}
set ys {10 20 50}
set table {}
foreach x $xs {
  lappend table [lmap y $ys {expr {1 + 2 * $x + 3 * $y + 5 * $x * $y + $x * $x}}]
}

proc bilinear {x y x0 x1} {
  return [expr {1 + 2 * $x + 3 * $y + 5 * $x * $y + ($x0 + $x1) * $x - $x0 * $x1}]
}

test grid-2.1 {the table's corners all differ} -body {
  list [lindex $table 0 0] [lindex $table 0 2] [lindex $table 2 0] [lindex $table 2 2]
} -result {84 404 255 1175}

test grid-2.2 {off the grid in both axes, first interval of each} -body {
  betsi::grid::interpolate $xs $ys $table 1.5 15
} -match close -result [bilinear 1.5 15 1 2]

test grid-2.3 {off the grid in both axes, last interval of each} -body {
  betsi::grid::interpolate $xs $ys $table 3 35
} -match close -result [bilinear 3 35 2 4]

test grid-2.4 {last interval of the first axis, first of the second} -body {
  betsi::grid::interpolate $xs $ys $table 3.5 12
} -match close -result [bilinear 3.5 12 2 4]

test grid-2.5 {first interval of the first axis, last of the second} -body {
  betsi::grid::interpolate $xs $ys $table 1.25 40
} -match close -result [bilinear 1.25 40 1 2]

test grid-2.6 {exactly on the last grid point} -body {
  betsi::grid::interpolate $xs $ys $table 4 50
} -match close -result 1175

test grid-2.7 {exactly on an inner grid point} -body {
  betsi::grid::interpolate $xs $ys $table 2 20
} -match close -result 269

test grid-2.8 {below the first axis is an error} -body {
  betsi::grid::interpolate $xs $ys $table 0.9 15
} -returnCodes error -result {first 0.9 lies outside the table (1 to 4)}

test grid-2.9 {above the first axis is an error} -body {
  betsi::grid::interpolate $xs $ys $table 4.1 15
} -returnCodes error -result {first 4.1 lies outside the table (1 to 4)}

test grid-2.10 {below the second axis is an error} -body {
  betsi::grid::interpolate $xs $ys $table 1.5 9
} -returnCodes error -result {second 9 lies outside the table (10 to 50)}

test grid-2.11 {above the second axis is an error} -body {
  betsi::grid::interpolate $xs $ys $table 1.5 51
} -returnCodes error -result {second 51 lies outside the table (10 to 50)}

test grid-2.12 {a garbled entry in the cell that holds the point is an error} -body {
  betsi::grid::interpolate $xs $ys [lreplace $table 1 1 {139 2x69 659}] 3 35
} -returnCodes error -result {table holds "2x69"}

test grid-2.13 {a first axis that repeats a point is an error} -body {
  betsi::grid::interpolate {1 2 2} $ys $table 1.5 15
} -returnCodes error -result {first axis is not rising at 2, 2}

test grid-2.14 {a second axis that falls is an error} -body {
  betsi::grid::interpolate $xs {10 50 20} $table 1.5 15
} -returnCodes error -result {second axis is not rising at 50, 20}

test grid-2.15 {a table with a row short of the first axis is an error} -body {
  betsi::grid::interpolate $xs $ys [lrange $table 0 1] 1.5 15
} -returnCodes error -result {table has 2 rows for 3 points}

test grid-2.16 {the same four points on axes and table written as decimals} -body {
  set decimal [lmap row $table {lmap value $row {expr {double($value)}}}]
  lmap point {{1.5 15.0} {3.0 35.0} {3.5 12.0} {1.25 40.0}} {
    betsi::grid::interpolate {1.0 2.0 4.0} {10.0 20.0 50.0} $decimal {*}$point
  }
} -match close -result [list [bilinear 1.5 15 1 2] [bilinear 3 35 2 4] [bilinear 3.5 12 2 4] [bilinear 1.25 40 1 2]]

# worst side state, point by point

test grid-3.1 {worst picks the larger table whichever comes first} -body {
  set low {{1 2} {3 4}}
  set high {{2 3} {4 5}}
  list [betsi::grid::worst [list $low $high]] [betsi::grid::worst [list $high $low]]
} -result {{{2 3} {4 5}} {{2 3} {4 5}}}

test grid-3.2 {worst picks per point where the two tables cross over} -body {
  set first {{1 5} {3 2}}
  set second {{2 4} {1 6}}
  list [betsi::grid::worst [list $first $second]] [betsi::grid::worst [list $second $first]]
} -result {{{2 5} {3 6}} {{2 5} {3 6}}}

test grid-3.3 {worst of three tables} -body {
  betsi::grid::worst {{{1 1} {1 9}} {{7 1} {1 1}} {{1 1} {8 1}}}
} -result {{7 1} {8 9}}

test grid-3.4 {a single table is its own worst} -body {
  betsi::grid::worst {{{1 2} {3 4}}}
} -result {{1 2} {3 4}}

test grid-3.5 {tables with different row counts are an error} -body {
  betsi::grid::worst {{{1 2} {3 4}} {{1 2}}}
} -returnCodes error -result {side states have tables of different sizes}

test grid-3.6 {tables with different row lengths are an error} -body {
  betsi::grid::worst {{{1 2} {3 4}} {{1 2} {3 4 5}}}
} -returnCodes error -result {side states have tables of different sizes}

test grid-3.7 {an empty list is an error} -body {
  betsi::grid::worst {}
} -returnCodes error -result {no side state to choose from}

# transpose

test grid-3.8 {transpose of a 2 by 3 table is 3 by 2} -body {
  betsi::grid::transpose {{1 2 3} {4 5 6}}
} -result {{1 4} {2 5} {3 6}}

test grid-3.9 {transpose of a 3 by 2 table is 2 by 3} -body {
  betsi::grid::transpose {{1 2} {3 4} {5 6}}
} -result {{1 3 5} {2 4 6}}

test grid-3.10 {a last row shorter than the first is an error naming both} -body {
  betsi::grid::transpose {{1 2 3} {4 5 6} {7 8}}
} -returnCodes error -result {table row 3 has 2 entries and row 1 has 3}

test grid-3.11 {a second row longer than the first is an error} -body {
  betsi::grid::transpose {{1 2} {3 4 5} {6 7}}
} -returnCodes error -result {table row 2 has 3 entries and row 1 has 2}

test grid-3.12 {the first row that differs is named} -body {
  betsi::grid::transpose {{1 2 3} {4 5} {6}}
} -returnCodes error -result {table row 2 has 2 entries and row 1 has 3}

test grid-3.13 {predicted refuses a ragged table} -body {
  betsi::grid::predicted {0 1 2} [list {{1 1} {2 2} {3 3 3}}]
} -returnCodes error -result {table row 3 has 3 entries and row 1 has 2}

# Predicted midpoint error. For f = a + c x^2 the parabola is exact, so on an interval of
# width h the linear midpoint misses by c h^2 / 4, relative to the larger end value.

proc quadratic {axis a c {columns 2}} {
  set table {}
  foreach x $axis {
    lappend table [lrepeat $columns [expr {$a + $c * $x * $x}]]
  }
  return $table
}

test grid-4.1 {a table linear along the axis predicts no error} -body {
  set table [lmap x {1 2 4 8} {list [expr {3 + 2 * $x}] [expr {1 + $x}]}]
  betsi::grid::predicted {1 2 4 8} [list $table]
} -match close -result {0 0 0}

test grid-4.2 {a table linear along the axis adds no point} -body {
  set table [lmap x {1 2 4 8} {list [expr {3 + 2 * $x}] [expr {1 + $x}]}]
  betsi::grid::refine_axis {1 2 4 8} [list $table] 4
} -result {}

test grid-4.3 {predicted error of a quadratic on {0 1 2}} -body {
  betsi::grid::predicted {0 1 2} [list [quadratic {0 1 2} 0.9192 0.0808]]
} -match close -result [list [expr {0.0808 / 4 / (0.9192 + 0.0808)}] [expr {0.0808 / 4 / (0.9192 + 4 * 0.0808)}]]

test grid-4.4 {a predicted error of 2.02% adds that interval's midpoint} -body {
  betsi::grid::refine_axis {0 1 2} [list [quadratic {0 1 2} 0.9192 0.0808]] 3
} -result {0.5}

test grid-4.5 {a predicted error of 1.98% adds nothing} -body {
  betsi::grid::refine_axis {0 1 2} [list [quadratic {0 1 2} 0.9208 0.0792]] 3
} -result {}

test grid-4.6 {predicted takes the larger error over the tables, in either order} -body {
  set rising [quadratic {0 1 2} 0.9192 0.0808]
  set falling [lreverse $rising]
  concat [betsi::grid::predicted {0 1 2} [list $rising $falling]] [betsi::grid::predicted {0 1 2} [list $falling $rising]]
} -match close -result [lrepeat 4 0.0202]

test grid-4.7 {predicted takes the larger error over the other axis} -body {
  set table [lmap x {0 1 2} {list [expr {0.9192 + 0.0808 * $x * $x}] [expr {3 + $x}]}]
  betsi::grid::predicted {0 1 2} [list $table]
} -match close -result [list 0.0202 [expr {0.0202 / (0.9192 + 4 * 0.0808)}]]

test grid-4.8 {an axis of two points predicts nothing} -body {
  betsi::grid::predicted {0 1} [list {{1 1} {5 5}}]
} -result {0.0}

test grid-4.9 {predicted of no table is an error} -body {
  betsi::grid::predicted {0 1 2} {}
} -returnCodes error -result {no table to predict the midpoint error from}

test grid-4.10 {a table with a row short of the axis is an error} -body {
  betsi::grid::predicted {0 1 2 3} [list {{1 1} {2 2} {3 3}}]
} -returnCodes error -result {a table has 3 rows for an axis of 4 points}

# The cap: an axis holds at most start_count + 6 points. On 0..n with f = 1 + x^2 the
# errors are 0.25 / (1 + (i + 1)^2): 12.5%, 5%, 2.5% flagged, 1.47% not.

proc counting {count} {
  set values {}
  for {set k 0} {$k < $count} {incr k} {
    lappend values $k
  }
  return $values
}

test grid-5.1 {an axis already at 13 points with start count 7 gets nothing} -body {
  set axis [counting 13]
  betsi::grid::refine_axis $axis [list [quadratic $axis 1 1]] 7
} -result {}

test grid-5.2 {with 12 points one is added, in the worst interval (first)} -body {
  set axis [counting 12]
  betsi::grid::refine_axis $axis [list [quadratic $axis 1 1]] 7
} -result {0.5}

test grid-5.3 {with 12 points one is added, in the worst interval (last)} -body {
  set axis [counting 12]
  betsi::grid::refine_axis $axis [list [lreverse [quadratic $axis 1 1]]] 7
} -result {10.5}

test grid-5.4 {with 11 points the two worst intervals are added} -body {
  set axis [counting 11]
  betsi::grid::refine_axis $axis [list [quadratic $axis 1 1]] 7
} -result {0.5 1.5}

test grid-5.5 {with room, every flagged interval is added} -body {
  set axis [counting 7]
  betsi::grid::refine_axis $axis [list [quadratic $axis 1 1]] 7
} -result {0.5 1.5 2.5}

test grid-6.1 {merge_axis sorts and keeps each value once} -body {
  betsi::grid::merge_axis {1 2 4 8} {3 1.5 2 6 3}
} -result {1 1.5 2 3 4 6 8}

cleanupTests
