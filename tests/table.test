source [file join [file dirname [info script]] common.tcl]

set folder [test_build table]

# Synthetic tables
#
# After the loader's transform every quantity we tabulate is a polynomial of degree 3 at most
# in VGS, in VDS and in u = 1000 / T, so the four-point cubics must give it back to rounding.
# The axes are uneven on purpose. The VGS axis holds -0.15, -0.1 and -0.09 V like the real one,
# because the loader checks the current's slopes there.

set temperatures {0 25 75 125}
set vgs_axis {-0.9 -0.6 -0.35 -0.15 -0.1 -0.09 0 0.2 0.45 0.7 0.9}
set vds_axis {0 0.0005 0.005 0.01 0.3 0.6 0.9}
set noise_vgs_axis {0 0.3 0.6 0.9}
set noise_vds_axis {0.05 0.3 0.6 0.9}
set quantities {id gds gm_id cgs cgd cgg noise}
set low_quantities {id gds cgs cgd cgg}
set capacitances {cgs cgd cgg}

proc thermal {celsius} {
  return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

proc inverse {celsius} {
  return [expr {1000.0 / ($celsius + 273.15)}]
}

# ln VT is no polynomial in 1/T. The gds form uses the cubic through ln VT at the four table
# temperatures instead, so its VDS = 0 row still satisfies ln(gds VT) = ln ID_reduced there.
proc log_vt_cubic {u} {
  set nodes [lmap celsius $::temperatures {inverse $celsius}]
  set sum 0.0
  foreach node $nodes celsius $::temperatures {
    set term [expr {log([thermal $celsius])}]
    foreach other $nodes {
      if {$other != $node} {
        set term [expr {$term * ($u - $other) / ($node - $other)}]
      }
    }
    set sum [expr {$sum + $term}]
  }
  return $sum
}

# Transformed quantities
proc form {quantity g d celsius} {
  set u [inverse $celsius]
  switch -- $quantity {
    id_reduced {
      return [expr {-17 + 14 * $g + 1.5 * $d - 2 * $g * $d - 3 * $g ** 3 + 0.8 * $d ** 2
        - 1.2 * $u + 0.4 * $u * $g + 0.05 * $u ** 3}]
    }
    gds {
      return [expr {[form id_reduced $g 0 $celsius] - [log_vt_cubic $u]
        + $d * (-3 + 2 * $g - 1.5 * $d + 0.5 * $u)}]
    }
    gm_id {
      return [expr {25 - 12 * $g + 4 * $d + 3 * $g * $d + 2 * $g ** 3 - $d ** 2 + 1.5 * $u - 0.5 * $u * $g}]
    }
    cgs {
      return [expr {1e-17 * (1.1 + 0.6 * $g - 0.3 * $d - 0.4 * $g * $d + 0.2 * $g ** 3 + 0.1 * $d ** 2
        + 0.05 * $u + 0.02 * $u * $g)}]
    }
    cgd {
      return [expr {1e-17 * (0.9 - 0.2 * $g + 0.5 * $d + 0.3 * $g * $d - 0.1 * $g ** 3 + 0.2 * $d ** 3
        + 0.04 * $u - 0.03 * $u * $g)}]
    }
    cgg {
      return [expr {1e-17 * (2 + 0.4 * $g + 0.2 * $d - 0.1 * $g * $d + 0.3 * $g ** 3 - 0.2 * $d ** 2
        + 0.1 * $u + 0.01 * $u * $g ** 2)}]
    }
    noise {
      return [expr {-34 + 6 * $g - 2 * $d + 1.5 * $g * $d - 2 * $g ** 3 + 0.5 * $d ** 2
        + 0.7 * $u - 0.1 * $u ** 2 - 0.2 * $u * $g}]
    }
  }
  error "no form for $quantity"
}

# Quantities as the tables and the query give them
proc value {quantity g d celsius} {
  switch -- $quantity {
    id {
      return [expr {exp([form id_reduced $g $d $celsius]) * (1 - exp(-$d / [thermal $celsius]))}]
    }
    id_reduced - gds - noise {
      return [expr {exp([form $quantity $g $d $celsius])}]
    }
    default {
      return [form $quantity $g $d $celsius]
    }
  }
}

proc number {value} {
  return [format %.17g $value]
}

proc table_lines {celsius {nfin 2}} {
  set lines [list "# flavour R" "# polarity n" "# nfin $nfin" "# temp $celsius" "# noise_hz 10" \
    "# deck synthetic" "# ngspice none"]
  lappend lines "table dc" [join $betsi::devices::columns \t]
  foreach d $::vds_axis {
    foreach g $::vgs_axis {
      set row [list $g $d]
      foreach quantity {id gm_id gds cgs cgd cgg} {
        if {$quantity eq "gm_id" && $d < 0.01} {
          lappend row -
        } else {
          lappend row [number [value $quantity $g $d $celsius]]
        }
      }
      lappend lines [join [concat $row {0 0 0 0}] \t]
    }
  }
  lappend lines "table noise" [join {vgs vds noise} \t]
  foreach d $::noise_vds_axis {
    foreach g $::noise_vgs_axis {
      lappend lines [join [list $g $d [number [value noise $g $d $celsius]]] \t]
    }
  }
  return $lines
}

proc write_lines {path lines} {
  file mkdir [file dirname $path]
  set handle [open $path w]
  puts -nonewline $handle [join $lines \n]\n
  close $handle
  return $path
}

proc table_path {place celsius {nfin 2}} {
  return [file join $::folder $place [betsi::devices::name R n $nfin $celsius].tsv]
}

proc write_set {place {nfin 2}} {
  foreach celsius $::temperatures {
    write_lines [table_path $place $celsius $nfin] [table_lines $celsius]
  }
}

write_set set

# Editing one row of a table
proc row_at {lines section g d} {
  set start [lsearch -exact $lines "table $section"]
  set at [lsearch -glob [lrange $lines $start end] "$g\t$d\t*"]
  if {$start < 0 || $at < 0} {
    error "no $section row at $g, $d"
  }
  return [expr {$start + $at}]
}

proc set_field {lines section g d column value} {
  set columns [split [lindex $lines [expr {[lsearch -exact $lines "table $section"] + 1}]] \t]
  set at [row_at $lines $section $g $d]
  set fields [lreplace [split [lindex $lines $at] \t] [lsearch $columns $column] [lsearch $columns $column] $value]
  return [lreplace $lines $at $at [join $fields \t]]
}

proc file_value {path g d column} {
  set handle [open $path]
  set lines [split [read $handle] \n]
  close $handle
  set columns [split [lindex $lines [expr {[lsearch -exact $lines "table dc"] + 1}]] \t]
  return [lindex [split [lindex $lines [row_at $lines dc $g $d]] \t] [lsearch $columns $column]]
}

# Playback against the forms

proc points {quantities biases temperatures} {
  set found {}
  foreach celsius $temperatures {
    foreach bias $biases {
      foreach quantity $quantities {
        lappend found [list $quantity {*}$bias $celsius]
      }
    }
  }
  return $found
}

# Points where the query and the form differ by more than a relative 1e-9
proc misses {points} {
  set found {}
  foreach point $points {
    lassign $point quantity g d celsius
    set got [betsi::table::query $::tables $quantity $g $d $celsius]
    set want [value $quantity $g $d $celsius]
    if {![near $got $want 1e-9]} {
      lappend found [list $quantity $g $d $celsius $got $want]
    }
  }
  return $found
}

test table-1.1 {the synthetic set loads at its four temperatures} -body {
  set tables [betsi::table::load [file join $folder set] R n 2 $temperatures]
  dict get $tables temps
} -result {0 25 75 125}

test table-1.2 {every tabulated quantity differs at the corners of its grid at 0 C and 125 C} -body {
  set counts {}
  foreach quantity {id_reduced gds gm_id cgs cgd cgg noise} {
    set xs [expr {$quantity eq "noise" ? $noise_vgs_axis : $vgs_axis}]
    set ys [expr {$quantity eq "noise" ? $noise_vds_axis : $vds_axis}]
    if {$quantity eq "gm_id"} {
      set ys [lrange $ys 3 end]
    }
    set corners {}
    foreach celsius {0 125} {
      foreach g [list [lindex $xs 0] [lindex $xs end]] {
        foreach d [list [lindex $ys 0] [lindex $ys end]] {
          lappend corners [value $quantity $g $d $celsius]
        }
      }
    }
    lappend counts [llength [lsort -unique -real $corners]]
  }
  set counts
} -result {8 8 8 8 8 8 8}

# Off the grid

test table-2.1 {inner interval of both axes, between tables at 10, 50 and 100 C} -body {
  misses [points $quantities {{0.33 0.45}} {10 50 100}]
} -result {}

test table-2.2 {first interval of VDS, each quantity's own} -body {
  concat [misses [points $low_quantities {{0.1 0.0003}} {10 50 100}]] \
    [misses [points gm_id {{0.1 0.02}} {10 50 100}]] \
    [misses [points noise {{0.1 0.1}} {10 50 100}]]
} -result {}

test table-2.3 {last interval of both axes} -body {
  misses [points $quantities {{0.8 0.75}} {10 50 100}]
} -result {}

test table-2.4 {first interval of VGS with the last of VDS, and the reverse} -body {
  concat [misses [points $capacitances {{-0.875 0.75}} {10 50 100}]] \
    [misses [points {id gm_id gds} {{-0.095 0.75}} {10 50 100}]] \
    [misses [points noise {{0.1 0.75}} {10 50 100}]] \
    [misses [points $low_quantities {{0.8 0.0003}} {10 50 100}]] \
    [misses [points gm_id {{0.8 0.02}} {10 50 100}]] \
    [misses [points noise {{0.8 0.1}} {10 50 100}]]
} -result {}

test table-2.5 {off the grid at a table temperature, on the bias grid between tables} -body {
  concat [misses [points $quantities {{0.33 0.45} {0.8 0.75}} {25 75}]] \
    [misses [points $quantities {{0.45 0.3} {0.9 0.6}} {10 100}]]
} -result {}

test table-2.6 {capacitances below -0.1 V, in the first and the last interval there} -body {
  misses [points $capacitances {{-0.875 0.0003} {-0.875 0.45} {-0.105 0.0003} {-0.105 0.45} {-0.125 0.75}
    {-0.475 0.02}} {10 50 100}]
} -result {}

test table-2.7 {current, gm/ID and gds in the first interval above -0.1 V} -body {
  concat [misses [points {id gds} {{-0.095 0.0003} {-0.095 0.45}} {10 50 100}]] \
    [misses [points gm_id {{-0.095 0.02} {-0.095 0.45}} {10 50 100}]]
} -result {}

# The stencil near the end of an axis
#
# Any four points of a cubic give that cubic back, so the tables above can't tell one stencil
# from another. These tables hold a cgg that is no polynomial in VGS or VDS (it is linear in
# u = 1000 / T, which the cubic over 1/T gives back), and the test works out each answer from
# the four points that the stencil must use on each axis. In the second-to-last interval those
# are the axis's last four, as in the last interval.

proc bent {g d celsius} {
  return [expr {1e-17 * (1.5 + (1 + 0.05 * [inverse $celsius]) * exp(1.2 * $g + 2 * $d))}]
}

proc bent_lines {celsius} {
  set lines [table_lines $celsius]
  set start [lsearch -exact $lines "table dc"]
  set end [lsearch -exact $lines "table noise"]
  set column [lsearch -exact [split [lindex $lines $start+1] \t] cgg]
  for {set at [expr {$start + 2}]} {$at < $end} {incr at} {
    set fields [split [lindex $lines $at] \t]
    lset fields $column [number [bent [lindex $fields 0] [lindex $fields 1] $celsius]]
    lset lines $at [join $fields \t]
  }
  return $lines
}

foreach celsius $temperatures {
  write_lines [table_path bent $celsius] [bent_lines $celsius]
}

proc lagrange {nodes x} {
  lmap node $nodes {
    set weight 1.0
    foreach other $nodes {
      if {$other != $node} {
        set weight [expr {$weight * ($x - $other) / ($node - $other)}]
      }
    }
    set weight
  }
}

# cgg at g and d from the cubics through the points gs by ds
proc patch {gs ds g d celsius} {
  set sum 0.0
  foreach y $ds down [lagrange $ds $d] {
    foreach x $gs across [lagrange $gs $g] {
      set sum [expr {$sum + $down * $across * [bent $x $y $celsius]}]
    }
  }
  return $sum
}

# Each case is a bias, the stencil's points on both axes, and a stencil one point lower on the
# axis whose second-to-last interval it tests, which must answer differently.
set bent_cases {
  {0.6 0.2 {0.2 0.45 0.7 0.9} {0.005 0.01 0.3 0.6} {0 0.2 0.45 0.7} {0.005 0.01 0.3 0.6}}
  {0.33 0.45 {0 0.2 0.45 0.7} {0.01 0.3 0.6 0.9} {0 0.2 0.45 0.7} {0.005 0.01 0.3 0.6}}
  {0.6 0.45 {0.2 0.45 0.7 0.9} {0.01 0.3 0.6 0.9} {0 0.2 0.45 0.7} {0.005 0.01 0.3 0.6}}
  {0.8 0.75 {0.2 0.45 0.7 0.9} {0.01 0.3 0.6 0.9} {} {}}
}

# Cases where the query misses the stencil's value by more than a relative 1e-12, or where the
# stencil one point lower comes within 1e-6 of it and so can't be told apart
proc stencil_misses {set temperatures} {
  set found {}
  foreach case $::bent_cases {
    lassign $case g d gs ds lower_gs lower_ds
    foreach celsius $temperatures {
      set want [patch $gs $ds $g $d $celsius]
      set got [betsi::table::query $set cgg $g $d $celsius]
      if {![near $got $want 1e-12]} {
        lappend found [list $g $d $celsius $got $want]
      }
      if {[llength $lower_gs] && [near [patch $lower_gs $lower_ds $g $d $celsius] $want 1e-6]} {
        lappend found [list $g $d $celsius "the stencil one point lower gives the same"]
      }
    }
  }
  return $found
}

test table-2.8 {the bent cgg differs at the corners of its grid at 0 C and 125 C} -body {
  set corners {}
  foreach celsius {0 125} {
    foreach g {-0.9 0.9} {
      foreach d {0 0.9} {
        lappend corners [bent $g $d $celsius]
      }
    }
  }
  llength [lsort -unique -real $corners]
} -result 8

test table-2.9 {second-to-last interval of VGS, of VDS and of both, and the last of both, on the bent cgg} -body {
  set bent_tables [betsi::table::load [file join $folder bent] R n 2 $temperatures]
  stencil_misses $bent_tables {25 50}
} -result {}

test table-2.10 {the same through a set of one temperature, whose queries take the general path} -body {
  set single [betsi::table::from_tables [list [lindex [dict get $bent_tables tables] 1]]]
  stencil_misses $single 25
} -result {}

# Below 10 mV

test table-3.1 {current, gds and capacitances at 0.3 mV and 7 mV} -body {
  misses [points $low_quantities {{0.33 0.0003} {0.33 0.007} {0.8 0.0003} {0.8 0.007}} {10 50 100}]
} -result {}

test table-3.2 {the current at VDS = 0 is zero} -body {
  lmap celsius {10 25 100} {
    expr {[betsi::table::query $tables id 0.33 0 $celsius] == 0}
  }
} -result {1 1 1}

test table-3.3 {the reduced current at VDS = 0 is gds0 VT from the table} -body {
  set found {}
  foreach celsius {25 75} {
    set gds [file_value [table_path set $celsius] 0.45 0 gds]
    lappend found [near [betsi::table::query $tables id_reduced 0.45 0 $celsius] \
      [expr {$gds * [thermal $celsius]}] 1e-9]
  }
  set found
} -result {1 1}

# Limits

test table-4.1 {gm/ID at 9.99 mV fails} -body {
  betsi::table::query $tables gm_id 0.33 0.00999 50
} -returnCodes error -result {gm_id is not tabulated below VDS = 10 mV, and VDS = 0.00999 V was asked for}

test table-4.2 {gm/ID at 10 mV answers} -body {
  misses [points gm_id {{0.33 0.01} {0.8 0.01}} {10 50 100}]
} -result {}

test table-4.3 {noise at 9.99 mV fails} -body {
  betsi::table::query $tables noise 0.33 0.00999 50
} -returnCodes error -result {noise is not tabulated below VDS = 10 mV, and VDS = 0.00999 V was asked for}

test table-4.4 {noise at 10 mV fails because its table starts at 50 mV} -body {
  betsi::table::query $tables noise 0.33 0.01 50
} -returnCodes error -result {noise at VDS = 0.01 lies outside the table's 0.05 to 0.9}

test table-4.5 {noise at 49.9 mV fails and at 50 mV answers} -body {
  list [catch {betsi::table::query $tables noise 0.33 0.0499 50}] [misses [points noise {{0.33 0.05}} {50}]]
} -result {1 {}}

test table-4.6 {VGS and VDS of 0.9 answer} -body {
  misses [points $quantities {{0.9 0.9} {0.9 0.45} {0.33 0.9}} {50}]
} -result {}

test table-4.7 {a VGS of 0.9001 fails} -body {
  betsi::table::query $tables id 0.9001 0.45 50
} -returnCodes error -result {id at VGS = 0.9001 lies outside the table's -0.9 to 0.9}

test table-4.8 {a VDS of 0.9001 fails} -body {
  betsi::table::query $tables cgg 0.33 0.9001 50
} -returnCodes error -result {cgg at VDS = 0.9001 lies outside the table's 0 to 0.9}

test table-4.9 {VGS and VDS of 0 answer} -body {
  misses [points $low_quantities {{0 0} {0 0.45} {0.33 0}} {50}]
} -result {}

test table-4.10 {a VGS of -0.9001 fails and -0.9 answers} -body {
  list [catch {betsi::table::query $tables cgg -0.9001 0.45 50} message] $message \
    [misses [points $capacitances {{-0.9 0.45} {-0.9 0}} {50}]]
} -result {1 {cgg at VGS = -0.9001 lies outside the table's -0.9 to 0.9} {}}

test table-4.11 {a negative VDS fails} -body {
  betsi::table::query $tables id 0.33 -0.0001 50
} -returnCodes error -result {id at VDS = -0.0001 lies outside the table's 0 to 0.9}

test table-4.12 {125 C and 0 C answer} -body {
  misses [points $quantities {{0.33 0.45}} {0 125}]
} -result {}

test table-4.13 {125.01 C fails} -body {
  betsi::table::query $tables id 0.33 0.45 125.01
} -returnCodes error -result {temperature = 125.01 lies outside the table's 0 to 125}

test table-4.14 {-0.01 C fails} -body {
  betsi::table::query $tables id 0.33 0.45 -0.01
} -returnCodes error -result {temperature = -0.01 lies outside the table's 0 to 125}

test table-4.15 {an unknown quantity fails} -body {
  betsi::table::query $tables gm 0.33 0.45 50
} -returnCodes error -result {the device tables hold id, id_reduced, gm_id, gds, cgs, cgd, cgg, noise, not gm}

test table-4.16 {a non-numeric VGS, VDS or temperature fails} -body {
  lmap arguments {{abc 0.45 50} {0.33 0.4x 50} {0.33 0.45 hot}} {
    catch {betsi::table::query $tables id {*}$arguments} message
    set message
  }
} -result {{VGS "abc" is not a number} {VDS "0.4x" is not a number} {temperature "hot" is not a number}}

# The current's limit at -0.1 V

test table-4.17 {current, gm/ID and gds at -0.105 V fail, with the reason} -body {
  lmap quantity {id id_reduced gm_id gds} {
    catch {betsi::table::query $tables $quantity -0.105 0.45 50} message
    set message
  }
} -result {{id is not played back below VGS = -0.1 V, and VGS = -0.105 V was asked for: the card's channel current has a floor below there, and a cubic can't follow its corner} {id_reduced is not played back below VGS = -0.1 V, and VGS = -0.105 V was asked for: the card's channel current has a floor below there, and a cubic can't follow its corner} {gm_id is not played back below VGS = -0.1 V, and VGS = -0.105 V was asked for: the card's channel current has a floor below there, and a cubic can't follow its corner} {gds is not played back below VGS = -0.1 V, and VGS = -0.105 V was asked for: the card's channel current has a floor below there, and a cubic can't follow its corner}}

test table-4.18 {current at -0.1001 V fails, at VDS = 0 too} -body {
  lmap d {0.45 0} {
    catch {betsi::table::query $tables id -0.1001 $d 50}
  }
} -result {1 1}

test table-4.19 {current, gm/ID and gds at -0.1 V and -0.095 V answer} -body {
  concat [misses [points {id id_reduced gds} {{-0.1 0} {-0.1 0.0003} {-0.1 0.45} {-0.095 0} {-0.095 0.45}} {10 50 100}]] \
    [misses [points gm_id {{-0.1 0.02} {-0.1 0.45} {-0.095 0.02}} {10 50 100}]]
} -result {}

test table-4.20 {noise below VGS = 0 fails, because its grid starts there} -body {
  betsi::table::query $tables noise -0.01 0.45 50
} -returnCodes error -result {noise at VGS = -0.01 lies outside the table's 0 to 0.9}

# Values below -0.15 V never reach a query of current from -0.1 V up. They are set here to
# 1e-30 A at -0.9 and -0.35 V, far off the form, and the answers stay the form's.
test table-4.21 {current below -0.15 V is left out of every query from -0.1 V up} -setup {
  foreach celsius $temperatures {
    set lines [table_lines $celsius]
    foreach g {-0.9 -0.35} {
      foreach d [lrange $vds_axis 1 end] {
        set lines [set_field $lines dc $g $d id 1e-30]
      }
    }
    write_lines [table_path floored $celsius] $lines
  }
  set saved $tables
} -body {
  set tables [betsi::table::load [file join $folder floored] R n 2 $temperatures {}]
  misses [points {id gm_id gds} {{-0.1 0.45} {-0.095 0.45} {-0.095 0.02}} {10 50 100}]
} -cleanup {
  set tables $saved
} -result {}

# Temperature points

set checks [betsi::devices::check_temperatures [file join $project signoff devices.limits.toml]]

test table-5.1 {the signoff corners give the check temperatures} -body {
  set checks
} -result {10 50 100}

test table-5.2 {a check temperature is refused as a table point} -body {
  lmap celsius $checks {
    catch {betsi::devices::add_temperature $temperatures $celsius $checks} message
    set message
  }
} -result {{10 C is a temperature that the tables are checked at, so it can't be a table point} {50 C is a temperature that the tables are checked at, so it can't be a table point} {100 C is a temperature that the tables are checked at, so it can't be a table point}}

test table-5.3 {a point beside a check temperature is accepted} -body {
  betsi::devices::add_temperature $temperatures 10.01 $checks
} -result {0 10.01 25 75 125}

test table-5.4 {a point on the grid is refused} -body {
  betsi::devices::add_temperature $temperatures 25 $checks
} -returnCodes error -result {25 C is a table point already}

test table-5.5 {-40.01 C and 125.01 C are refused} -body {
  lmap celsius {-40.01 125.01} {
    catch {betsi::devices::add_temperature $temperatures $celsius $checks} message
    set message
  }
} -result {{a table temperature must lie within the cards' -40 C to 125 C, not "-40.01"} {a table temperature must lie within the cards' -40 C to 125 C, not "125.01"}}

test table-5.6 {-40 C is accepted} -body {
  betsi::devices::add_temperature $temperatures -40 $checks
} -result {-40 0 25 75 125}

test table-5.7 {90 C is accepted into the sorted grid} -body {
  betsi::devices::add_temperature $temperatures 90 $checks
} -result {0 25 75 90 125}

test table-5.8 {a non-numeric temperature is refused} -body {
  betsi::devices::add_temperature $temperatures warm $checks
} -returnCodes error -result {a table temperature must lie within the cards' -40 C to 125 C, not "warm"}

# Worst playback record

test table-6.1 {worst takes the larger error in either order} -body {
  set low {quantity id error 1.5}
  set high {quantity gds error 2.5}
  list [betsi::worst [list $low $high] playback] [betsi::worst [list $high $low] playback]
} -result {{quantity gds error 2.5} {quantity gds error 2.5}}

test table-6.2 {a record without an error fails} -body {
  betsi::worst {{quantity id error 1.5} {quantity gds}} playback
} -returnCodes error -result {a playback record has no number for error: quantity gds}

test table-6.3 {a record with a garbled error fails} -body {
  betsi::worst {{quantity id error 1.5} {quantity gds error abc}} playback
} -returnCodes error -result {a playback record has no number for error: quantity gds error abc}

test table-6.4 {an empty list fails} -body {
  betsi::worst {} playback
} -returnCodes error -result {no playback record to pick from}

# Broken table files

proc broken {place lines} {
  return [betsi::table::load_file [write_lines [table_path $place 25] $lines]]
}

test table-7.1 {a missing temperature file fails the load} -body {
  foreach celsius {0 25 75} {
    write_lines [table_path missing $celsius] [table_lines $celsius]
  }
  betsi::table::load [file join $folder missing] R n 2 $temperatures
} -returnCodes error -match glob -result {no device table */missing/R_n_f2_125C.tsv}

test table-7.2 {the unchanged file loads alone} -body {
  dict get [broken unchanged [table_lines 25]] temp
} -result 25

test table-7.3 {a garbled value in a dc row fails} -body {
  broken garbled [set_field [table_lines 25] dc 0.45 0.3 id abc]
} -returnCodes error -match glob -result {* holds "abc" for id}

test table-7.4 {a dc row with a missing field fails} -body {
  set lines [table_lines 25]
  set at [row_at $lines dc 0.45 0.3]
  broken short [lreplace $lines $at $at [join [lrange [split [lindex $lines $at] \t] 0 end-1] \t]]
} -returnCodes error -match glob -result {* has 11 fields, not 12}

test table-7.5 {a file without its temp line fails} -body {
  broken untempered [lsearch -all -inline -not -exact [table_lines 25] "# temp 25"]
} -returnCodes error -match glob -result {* does not give its temp}

test table-7.6 {a dc grid with one point missing fails} -body {
  set lines [table_lines 25]
  set at [row_at $lines dc 0.45 0.3]
  broken gap [lreplace $lines $at $at]
} -returnCodes error -match glob -result {* is not a full grid: 76 points over 11 VGS and 7 VDS values}

test table-7.7 {a noise grid with one point missing fails} -body {
  set lines [table_lines 25]
  set at [row_at $lines noise 0.3 0.6]
  broken noise_gap [lreplace $lines $at $at]
} -returnCodes error -match glob -result {* is not a full grid: 15 points over 4 VGS and 4 VDS values}

test table-7.8 {a duplicated point fails} -body {
  set lines [table_lines 25]
  set at [row_at $lines dc 0.45 0.3]
  broken twice [linsert $lines $at [lindex $lines $at]]
} -returnCodes error -match glob -result {* holds VGS = 0.45 V, VDS = 0.3 V twice}

test table-7.9 {a file whose nfin differs from its name fails the load} -body {
  foreach celsius $temperatures {
    write_lines [table_path renamed $celsius 3] [table_lines $celsius 2]
  }
  betsi::table::load [file join $folder renamed] R n 3 $temperatures
} -returnCodes error -match glob -result {*R_n_f3_0C.tsv gives nfin 2, and its name says 3}

test table-7.10 {a file whose temp differs from its name fails the load} -body {
  write_set shifted
  write_lines [table_path shifted 75] [table_lines 76]
  betsi::table::load [file join $folder shifted] R n 2 $temperatures
} -returnCodes error -match glob -result {*R_n_f2_75C.tsv gives temp 76, and its name says 75}

test table-7.11 {a zero or negative gds fails, at VDS = 0 as elsewhere} -body {
  lmap {g d value} {0.45 0.3 0 0.45 0 -1e-9} {
    catch {broken gds [set_field [table_lines 25] dc $g $d gds $value]} message
    string range $message [string first " gives" $message] end
  }
} -result {{ gives gds = 0 at VGS = 0.45 V, VDS = 0.3 V} { gives gds = -1e-9 at VGS = 0.45 V, VDS = 0 V}}

test table-7.12 {a zero noise density fails} -body {
  broken noise [set_field [table_lines 25] noise 0.3 0.6 noise 0]
} -returnCodes error -match glob -result {* holds 0 where its log is tabulated}

test table-7.13 {a zero or negative ID above VDS = 0 fails} -body {
  lmap {g d value} {0.45 0.0005 0 0.9 0.9 -1e-6} {
    catch {broken current [set_field [table_lines 25] dc $g $d id $value]} message
    string range $message [string first " gives" $message] end
  }
} -result {{ gives ID = 0 at VGS = 0.45 V, VDS = 0.0005 V} { gives ID = -1e-6 at VGS = 0.9 V, VDS = 0.9 V}}

test table-7.14 {a current other than zero at VDS = 0 fails} -body {
  broken origin [set_field [table_lines 25] dc 0.45 0 id 1e-12]
} -returnCodes error -match glob -result {* gives ID = 1e-12 at VGS = 0.45 V, VDS = 0}

test table-7.15 {gm/ID below 10 mV or a gap above it fails} -body {
  lmap {d value} {0.005 20 0.3 -} {
    catch {broken gm [set_field [table_lines 25] dc 0.45 $d gm_id $value]} message
    string range $message [string first " gives" $message] end
  }
} -result {{ gives gm/ID = 20 at VDS = 0.005 V; it is tabulated exactly from 10 mV} { gives gm/ID = - at VDS = 0.3 V; it is tabulated exactly from 10 mV}}

test table-7.16 {one bias written another way is the same grid point} -body {
  set lines [table_lines 25]
  set at [row_at $lines dc 0.45 0.3]
  set fields [split [lindex $lines $at] \t]
  set other [join [lreplace $fields 0 1 0.450 0.30] \t]
  broken spelled [lreplace $lines $at $at $other]
  betsi::table::load_file [table_path spelled 25]
  string is list ok
} -result 1

# The current's floor at load
#
# The loader compares the slope of ln ID (and of ln gds) from -0.15 to -0.1 V with the slope from
# -0.1 to -0.09 V in every VDS row. These tables put the -0.15 V point where the first slope is a
# given share of the second.
proc slope_lines {celsius column d share} {
  set at [value $column -0.1 $d $celsius]
  set slope [expr {(log([value $column -0.09 $d $celsius]) - log($at)) / 0.01}]
  set below [expr {exp(log($at) - $share * 0.05 * $slope)}]
  return [set_field [table_lines $celsius] dc -0.15 $d $column [number $below]]
}

test table-7.17 {a current whose slope below -0.1 V is 0.951 of the slope above loads, and 0.949 fails} -body {
  list [dict get [broken slope_951 [slope_lines 25 id 0.3 0.951]] temp] \
    [catch {broken slope_949 [slope_lines 25 id 0.3 0.949]} message] $message
} -match glob -result {25 1 {*R_n_f2_25C.tsv: at VDS = 0.3 V, ln ID rises by * per volt from VGS = -0.15 to -0.1 V against * from -0.1 to -0.09 V, so the point at -0.15 V lies on the current's floor or near its corner}}

test table-7.18 {the same for gds} -body {
  list [dict get [broken gds_951 [slope_lines 25 gds 0.6 0.951]] temp] \
    [catch {broken gds_949 [slope_lines 25 gds 0.6 0.949]} message] $message
} -match glob -result {25 1 {*: at VDS = 0.6 V, ln gds rises by *}}

test table-7.19 {at VDS = 0 the current's check reads gds0} -body {
  broken gds0 [slope_lines 25 gds 0 0.949]
} -returnCodes error -match glob -result {*: at VDS = 0 V, ln ID rises by *}

test table-7.20 {a current on a floor from -0.9 V to -0.15 V fails} -body {
  set lines [table_lines 125]
  set level [expr {1.3 * [value id -0.15 0.0005 125]}]
  foreach g {-0.9 -0.6 -0.35 -0.15} {
    set lines [set_field $lines dc $g 0.0005 id [number $level]]
  }
  broken floor $lines
} -returnCodes error -match glob -result {*: at VDS = 0.0005 V, ln ID rises by *}

test table-7.21 {a falling current above -0.1 V fails} -body {
  broken falling [set_field [table_lines 25] dc -0.09 0.3 id [number [expr {0.9 * [value id -0.1 0.3 25]}]]]
} -returnCodes error -match glob -result {*: at VDS = 0.3 V, ln ID rises by * against -* from -0.1 to -0.09 V, *}

# Every row of one VGS taken out of a table
proc without_vgs {lines values} {
  foreach g $values {
    set lines [lsearch -all -inline -not -glob $lines "$g\t*"]
  }
  return $lines
}

test table-7.22 {a table below -0.1 V without -0.1 V, or without the point above it, fails} -body {
  lmap values {-0.1 {-0.09 0 0.2 0.45 0.7 0.9}} {
    catch {broken gap [without_vgs [table_lines 25] $values]} message
    string range $message [string first " holds" $message] end
  }
} -result {{ holds VGS below -0.1 V, so it must hold -0.1 V and the point above it} { holds VGS below -0.1 V, so it must hold -0.1 V and the point above it}}

test table-7.23 {a table from -0.1 V up needs no check and loads} -body {
  dict get [broken upper [without_vgs [table_lines 25] {-0.9 -0.6 -0.35 -0.15}]] temp
} -result 25

# Worker output

proc noise_log {} {
  set lines {}
  foreach d [betsi::devices::grid noise_vds] {
    foreach g [betsi::devices::grid noise_vgs] {
      lappend lines "noise_point $g $d 1.5e-15"
    }
  }
  return $lines
}

test table-8.1 {a full noise log reads to every grid point} -body {
  llength [betsi::devices::read_noise [join [noise_log] \n]]
} -result [expr {[llength [betsi::devices::grid noise_vgs]] * [llength [betsi::devices::grid noise_vds]]}]

test table-8.2 {a noise log that lacks one point fails} -body {
  set lines [noise_log]
  betsi::devices::read_noise [join [lreplace $lines 40 40] \n]
} -returnCodes error -result {the log lacks the noise at VGS = 0.075 V, VDS = 0.1 V}

test table-8.3 {a noise log that repeats one point fails} -body {
  set lines [noise_log]
  betsi::devices::read_noise [join [linsert $lines 100 [lindex $lines 40]] \n]
} -returnCodes error -result {the log gives the noise at VGS = 0.075 V, VDS = 0.1 V twice}

test table-8.4 {a noise log with a point off the grid fails} -body {
  betsi::devices::read_noise [join [linsert [noise_log] 0 "noise_point 0.0125 0.1 1.5e-15"] \n]
} -returnCodes error -result {the log gives noise at 260 points, and the noise grid has 259}

test table-8.5 {a PMOS row with positive ids fails} -body {
  betsi::devices::table_row {0.5 0.3 1e-05 2e-04 3e-06 1e-17 2e-17 3e-17 0 0 0 0} -1
} -returnCodes error -result {ids is 1e-05 at VGS = 0.5 V, VDS = 0.3 V, against the device's polarity}

test table-8.6 {a PMOS row with negative ids gives magnitudes} -body {
  lrange [betsi::devices::table_row {0.5 0.3 -1e-05 2e-04 3e-06 1e-17 2e-17 3e-17 0 0 0 0} -1] 0 4
} -result {0.5 0.3 1e-05 20 3e-06}

test table-8.7 {gm/ID is "-" below 10 mV and a number at 10 mV} -body {
  lmap d {0.005 0.00999 0.01} {
    lindex [betsi::devices::table_row [list 0.5 $d 1e-05 2e-04 3e-06 1e-17 2e-17 3e-17 0 0 0 0] 1] 3
  }
} -result {- - 20}

test table-8.8 {read_sweeps on a missing file fails} -body {
  betsi::devices::read_sweeps [file join $folder nowhere dc.txt] 1
} -returnCodes error -result {the run wrote no dc.txt}

# A dc.txt as the deck writes it: for every VDS, a header line and one row per VGS step of the
# sweep below -0.1 V, then the same for the sweep from -0.1 V
proc sweep_file {name {edit {}}} {
  set probes $betsi::devices::probes
  set header [concat v-sweep v(g) v(d) [lmap probe $probes {string cat @n.xdut.n1\[ $probe \]}]]
  set lines {}
  foreach d [betsi::devices::grid vds] {
    foreach sweep {{-0.9 -0.15 0.05} {-0.1 0.9 0.01}} {
      lappend lines [join $header]
      foreach g [betsi::devices::steps {*}$sweep] {
        lappend lines [join [list $g $g $d 1e-06 2e-05 3e-06 1e-17 2e-17 3e-17 0 0 0 0]]
      }
    }
  }
  foreach {at line} $edit {
    set lines [lreplace $lines $at $at {*}$line]
  }
  set path [file join $::folder sweeps $name dc.txt]
  file mkdir [file dirname $path]
  write_lines $path $lines
  return $path
}

test table-8.9 {a whole sweep file reads to the bias grid} -body {
  llength [betsi::devices::read_sweeps [sweep_file whole] 1]
} -result [expr {[llength [betsi::devices::grid vgs]] * [llength [betsi::devices::grid vds]]}]

test table-8.10 {a sweep file with other columns fails} -body {
  betsi::devices::read_sweeps [sweep_file columns {0 {{v-sweep v(g) v(d) @n.xdut.n1[ids]}}}] 1
} -returnCodes error -result {dc.txt line 1 has the columns "v-sweep v(g) v(d) @n.xdut.n1[ids]"}

test table-8.11 {a row off the bias grid fails} -body {
  betsi::devices::read_sweeps [sweep_file off {5 {{-0.7 -0.705 0 1e-06 2e-05 3e-06 1e-17 2e-17 3e-17 0 0 0 0}}}] 1
} -returnCodes error -result {dc.txt line 6 lies at VG = -0.705, VD = 0, not at -0.7, 0}

test table-8.12 {a sweep file one row short fails} -body {
  betsi::devices::read_sweeps [sweep_file short {5 {}}] 1
} -returnCodes error -match glob -result {dc.txt line * lies at VG = *}

test table-8.13 {a sweep file that stops one VDS early fails} -body {
  set count [expr {[llength [betsi::devices::grid vgs]] + 2}]
  set path [sweep_file early]
  set lines [split [string trim [betsi::spice::read_file $path]] \n]
  write_lines $path [lrange $lines 0 end-$count]
  betsi::devices::read_sweeps $path 1
} -returnCodes error -result "dc.txt holds [expr {([llength [betsi::devices::grid vds]] - 1) * [llength [betsi::devices::grid vgs]]}] rows, and the bias grid has [expr {[llength [betsi::devices::grid vds]] * [llength [betsi::devices::grid vgs]]}]"

test table-8.14 {a garbled number in a sweep fails} -body {
  betsi::devices::read_sweeps [sweep_file garbled {7 {{-0.6 -0.6 0 nan 2e-05 3e-06 1e-17 2e-17 3e-17 0 0 0 0}}}] 1
} -returnCodes error -result {dc.txt line 8 holds "nan"}

test table-8.15 {a PMOS sweep file reads to magnitudes, from -0.9 V} -body {
  set path [sweep_file pmos]
  set lines {}
  foreach line [split [string trim [betsi::spice::read_file $path]] \n] {
    lappend lines [expr {[lindex $line 0] eq "v-sweep" ? $line : [lreplace $line 1 2 \
      [expr {-[lindex $line 1]}] [expr {-[lindex $line 2]}]]}]
  }
  write_lines $path $lines
  set rows [betsi::devices::read_sweeps $path -1]
  list [lrange [lindex $rows 0] 0 1] [lrange [lindex $rows 16] 0 1] [lrange [lindex $rows end] 0 1]
} -result {{-0.9 0} {-0.1 0} {0.9 0.9}}

# The second header of the first VDS taken out: its -0.1 V row would follow -0.15 V
test table-8.16 {a sweep that runs past its end fails} -body {
  betsi::devices::read_sweeps [sweep_file merged {17 {}}] 1
} -returnCodes error -result {dc.txt line 18 lies past the end of its sweep}

test table-8.17 {a sweep file with one sweep more fails} -body {
  set path [sweep_file extra]
  set lines [split [string trim [betsi::spice::read_file $path]] \n]
  write_lines $path [concat $lines [lrange $lines 0 1]]
  betsi::devices::read_sweeps $path 1
} -returnCodes error -result {dc.txt holds more sweeps than the bias grid}

test table-8.18 {the VGS grid runs from -0.9 V in 50 mV steps and from -0.1 V in 10 mV steps} -body {
  set vgs [betsi::devices::grid vgs]
  list [llength $vgs] [lrange $vgs 0 2] [lrange $vgs 14 18] [lsearch -exact $vgs 0] [lindex $vgs end] \
    [llength [lsort -unique -real $vgs]]
} -result {117 {-0.9 -0.85 -0.8} {-0.2 -0.15 -0.1 -0.09 -0.08} 26 0.9 117}

test table-8.19 {the noise grid keeps its own VGS from 0} -body {
  set vgs [betsi::devices::grid noise_vgs]
  list [llength $vgs] [lindex $vgs 0] [lindex $vgs 1] [lindex $vgs end]
} -result {37 0 0.025 0.9}

test table-8.20 {the deck sweeps every VDS twice, with the PMOS's signs} -body {
  set found {}
  foreach polarity {n p} {
    lassign [betsi::devices::deck R $polarity 1 25 [file join $folder none.sp]] text
    set lines [split $text \n]
    set sweeps [lsearch -all -inline -glob $lines "dc vg *"]
    set at [lsearch -exact $lines "alter vd dc=[expr {$polarity eq "n" ? "" : "-"}]0.9"]
    lappend found [llength $sweeps] [lsort -unique $sweeps] [lrange $lines $at [expr {$at + 4}]]
  }
  set found
} -result {84 {{dc vg -0.1 0.9 0.01} {dc vg -0.9 -0.15 0.05}} {{alter vd dc=0.9} {dc vg -0.9 -0.15 0.05} {wrdata dc.txt v(g) v(d) @n.xdut.n1[ids] @n.xdut.n1[gm] @n.xdut.n1[gds] @n.xdut.n1[cgs] @n.xdut.n1[cgd] @n.xdut.n1[cgg] @n.xdut.n1[igs] @n.xdut.n1[igd] @n.xdut.n1[igidl] @n.xdut.n1[igisl]} {dc vg -0.1 0.9 0.01} {wrdata dc.txt v(g) v(d) @n.xdut.n1[ids] @n.xdut.n1[gm] @n.xdut.n1[gds] @n.xdut.n1[cgs] @n.xdut.n1[cgd] @n.xdut.n1[cgg] @n.xdut.n1[igs] @n.xdut.n1[igd] @n.xdut.n1[igidl] @n.xdut.n1[igisl]}} 84 {{dc vg 0.1 -0.9 -0.01} {dc vg 0.9 0.15 -0.05}} {{alter vd dc=-0.9} {dc vg 0.9 0.15 -0.05} {wrdata dc.txt v(g) v(d) @n.xdut.n1[ids] @n.xdut.n1[gm] @n.xdut.n1[gds] @n.xdut.n1[cgs] @n.xdut.n1[cgd] @n.xdut.n1[cgg] @n.xdut.n1[igs] @n.xdut.n1[igd] @n.xdut.n1[igidl] @n.xdut.n1[igisl]} {dc vg 0.1 -0.9 -0.01} {wrdata dc.txt v(g) v(d) @n.xdut.n1[ids] @n.xdut.n1[gm] @n.xdut.n1[gds] @n.xdut.n1[cgs] @n.xdut.n1[cgd] @n.xdut.n1[cgg] @n.xdut.n1[igs] @n.xdut.n1[igd] @n.xdut.n1[igidl] @n.xdut.n1[igisl]}}}

# Check points

# Index of the grid interval that holds value strictly inside, or -1
proc interval {axis value} {
  for {set i 0} {$i < [llength $axis] - 1} {incr i} {
    if {$value > [lindex $axis $i] + 1e-9 && $value < [lindex $axis $i+1] - 1e-9} {
      return $i
    }
  }
  return -1
}

# Every point strictly inside one interval of each axis, and each pair of intervals once
proc check_spread {kind vgs_grid vds_grid} {
  set outside {}
  set pairs {}
  foreach point [betsi::bench::${kind}::points] {
    lassign $point g d
    set x [interval $vgs_grid $g]
    set y [interval $vds_grid $d]
    if {$x < 0 || $y < 0} {
      lappend outside $point
    }
    lappend pairs $x,$y
  }
  set want [expr {([llength $vgs_grid] - 1) * ([llength $vds_grid] - 1)}]
  return [list $outside [llength $pairs] [llength [lsort -unique $pairs]] $want]
}

test table-9.1 {the lut bench checks a point in every VGS and VDS interval of the tables' grid} -body {
  check_spread lut [betsi::devices::grid vgs] [betsi::devices::grid vds]
} -result {{} 4756 4756 4756}

test table-9.2 {the noise bench checks a point in every interval of the noise grid} -body {
  check_spread noise [betsi::devices::grid noise_vgs] [betsi::devices::grid noise_vds]
} -result {{} 216 216 216}

test table-9.4 {the lut bench's VGS points run from -0.875 V in 50 mV steps to -0.125 V, then from -0.095 V in 10 mV steps} -body {
  set found [lsort -unique -real [lmap point [betsi::bench::lut::points] {lindex $point 0}]]
  list [llength $found] [lrange $found 0 1] [lrange $found 15 17] [lindex $found end] [betsi::bench::lut::sweeps]
} -result {116 {-0.875 -0.825} {-0.125 -0.095 -0.085} 0.895 {{-0.875 -0.125 0.05} {-0.095 0.895 0.01}}}

test table-9.6 {table sweeps with a gap between them stop the lut bench} -setup {
  rename betsi::devices::vgs_sweeps saved_sweeps
  proc betsi::devices::vgs_sweeps {} {
    return {{-0.9 -0.2 0.05} {-0.1 0.9 0.01}}
  }
} -body {
  betsi::bench::lut::sweeps
} -cleanup {
  rename betsi::devices::vgs_sweeps {}
  rename saved_sweeps betsi::devices::vgs_sweeps
} -returnCodes error -result {the table sweeps leave a gap from -0.2 V to -0.1 V}

test table-9.5 {below -0.1 V the lut bench checks the capacitances only} -body {
  lmap bias {{-0.105 0.3} {-0.875 0.00025} {-0.1 0.3} {-0.095 0.3} {-0.095 0.005}} {
    betsi::bench::lut::checked {*}$bias
  }
} -result {{cgs cgd cgg} {cgs cgd cgg} {id gm_id gds cgs cgd cgg} {id gm_id gds cgs cgd cgg} {id gds cgs cgd cgg}}

test table-9.3 {an unknown kind of check prints the usage} -body {
  list [catch {exec tclsh [file join $project bin betsi] check gain 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {usage: bin/betsi netlists [--kit K] [--flavours R,L,SL] [--cells A,B] [--set S]}}

cleanupTests
