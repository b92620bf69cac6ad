source [file join [file dirname [info script]] common.tcl]
package require math::interpolate

set folder [test_build playback]
set temperatures {0 25 75 125}
set vgs_axis [betsi::devices::grid vgs]
set vds_axis [betsi::devices::grid vds]
set noise_vgs_axis [betsi::devices::grid noise_vgs]
set noise_vds_axis [betsi::devices::grid noise_vds]
set quantities $betsi::table::quantities

# Synthetic device on the real bias grids
#
# The current follows an EKV-like form: ln ID is a straight line in VGS well below threshold and
# bends over above it, so ln ID and ln gds are concave in VGS and pass the loader's floor check.
# The other quantities are smooth and not polynomials, so the cubics leave a real error that
# both playbacks must share.

proc thermal {celsius} {
  return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

proc sigmoid {x} {
  return [expr {1.0 / (1.0 + exp(-$x))}]
}

# ln(1 + exp(q)) with the rounding of 1 + y taken back out, since q reaches -20
proc softplus {q} {
  set y [expr {exp($q)}]
  set sum [expr {1.0 + $y}]
  return [expr {$sum == 1.0 ? $y : $y * log($sum) / ($sum - 1.0)}]
}

proc overdrive {g d celsius} {
  return [expr {($g - 0.28 + 7e-4 * ($celsius - 25) + 0.06 * $d) / (2.6 * [thermal $celsius])}]
}

proc log_reduced {g d celsius} {
  return [expr {log(3e-6) - 1.4 * log(($celsius + 273.15) / 298.15) + 2 * log([softplus [overdrive $g $d $celsius]])
    + log(1 + 0.15 * $d + 0.05 * sin(3 * $d))}]
}

# Quantities as the table files hold them
proc value {quantity g d celsius} {
  set vt [thermal $celsius]
  set shift [expr {($celsius - 25) / 10.0}]
  switch -- $quantity {
    id {
      return [expr {exp([log_reduced $g $d $celsius]) * (1 - exp(-$d / $vt))}]
    }
    gds {
      return [expr {exp([log_reduced $g $d $celsius]) * (exp(-$d / $vt) / $vt + 0.2 * (1 - exp(-$d / $vt)))}]
    }
    gm_id {
      set q [overdrive $g $d $celsius]
      return [expr {[sigmoid $q] / ([softplus $q] * 1.3 * $vt)}]
    }
    cgs {
      return [expr {1e-17 * (0.9 + 0.6 * [sigmoid [expr {($g - 0.28) / 0.07}]] * (1 - 0.4 * tanh($d / 0.12))
        + 0.02 * cos(2.1 * $g) + 3e-4 * $shift * (1 + 0.1 * $g))}]
    }
    cgd {
      return [expr {1e-17 * (0.8 + 0.25 * [sigmoid [expr {($g - 0.28) / 0.07}]] * exp(-$d / 0.15)
        + 0.05 * sin(1.7 * $g + 0.3) + 2e-4 * $shift - 0.03 * $d)}]
    }
    cgg {
      return [expr {1e-17 * (2.2 + 0.9 * [sigmoid [expr {($g - 0.25) / 0.08}]] + 0.1 * exp(-(($g + 0.5) ** 2) / 0.05)
        + 0.05 * tanh($d / 0.3) + 4e-4 * $shift)}]
    }
    noise {
      return [expr {1e-15 * sqrt([softplus [overdrive $g $d $celsius]] + 0.01) * (1 + 0.3 * tanh($d / 0.2))
        * (($celsius + 273.15) / 298.15) ** 0.7}]
    }
  }
  error "no form for $quantity"
}

proc number {value} {
  return [format %.17g $value]
}

# Rows over VGS within VDS, as the devices step writes them; order vgs gives VDS within VGS
proc table_lines {celsius {order vds}} {
  set lines [list "# flavour R" "# polarity n" "# nfin 1" "# temp $celsius" "# noise_hz 10" "# deck synthetic" \
    "# ngspice none" "table dc" [join $betsi::devices::columns \t]]
  set outer [expr {$order eq "vds" ? $::vds_axis : $::vgs_axis}]
  set inner [expr {$order eq "vds" ? $::vgs_axis : $::vds_axis}]
  foreach a $outer {
    foreach b $inner {
      lassign [expr {$order eq "vds" ? [list $b $a] : [list $a $b]}] g d
      set row [list $g $d [expr {$d == 0 ? 0 : [number [value id $g $d $celsius]]}]]
      lappend row [expr {$d < 0.01 ? "-" : [number [value gm_id $g $d $celsius]]}]
      foreach quantity {gds cgs cgd cgg} {
        lappend row [number [value $quantity $g $d $celsius]]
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

proc table_path {place celsius} {
  return [file join $::folder $place [betsi::devices::name R n 1 $celsius].tsv]
}

foreach celsius $temperatures {
  set lines($celsius) [table_lines $celsius]
  write_lines [table_path set $celsius] $lines($celsius)
}
set tables [betsi::table::load [file join $folder set] R n 1 $temperatures {}]

# Reference: the playback as it stood before the weights, through tcllib's Lagrange form along
# VGS, then VDS, then 1/T, on the same loaded tables
namespace eval reference {}

proc reference::stencil {axis x what} {
  set count [llength $axis]
  set low [lindex $axis 0]
  set high [lindex $axis end]
  set span [expr {max(abs($low), abs($high), 1e-30)}]
  if {$x < $low - 1e-9 * $span || $x > $high + 1e-9 * $span} {
    error "$what = $x lies outside the table's $low to $high"
  }
  set at [expr {max(0, min([lsearch -sorted -real -bisect $axis $x], $count - 2))}]
  if {$at > 0 && [lindex $axis $at] == $x} {
    incr at -1
  }
  set first [expr {max(0, min($at - 1, $count - 4))}]
  set last [expr {min($count - 1, $first + 3)}]
  return [list $first $last]
}

proc reference::cubic {xs ys x} {
  set pairs {}
  foreach a $xs b $ys {
    lappend pairs $a $b
  }
  if {[llength $xs] == 1} {
    return [lindex $ys 0]
  }
  return [math::interpolate::interp-lagrange $pairs $x]
}

proc reference::surface {surface vgs vds what} {
  set xs [dict get $surface vgs]
  set ys [dict get $surface vds]
  lassign [stencil $xs $vgs "$what at VGS"] x0 x1
  lassign [stencil $ys $vds "$what at VDS"] y0 y1
  set column {}
  foreach line [lrange [dict get $surface values] $y0 $y1] {
    lappend column [cubic [lrange $xs $x0 $x1] [lrange $line $x0 $x1] $vgs]
  }
  return [cubic [lrange $ys $y0 $y1] $column $vds]
}

proc reference::query {set quantity vgs vds celsius} {
  set source [expr {$quantity eq "id" ? "id_reduced" : $quantity}]
  set temps [dict get $set temps]
  set inverse [lmap t $temps {expr {1.0 / ($t + 273.15)}}]
  lassign [stencil $temps $celsius temperature] t0 t1
  set values {}
  foreach table [lrange [dict get $set tables] $t0 $t1] {
    lappend values [surface [dict get $table surfaces $source] $vgs $vds $quantity]
  }
  set value [cubic [lrange $inverse $t0 $t1] $values [expr {1.0 / ($celsius + 273.15)}]]
  if {$source in $betsi::table::logs} {
    set value [expr {exp($value)}]
  }
  if {$quantity eq "id"} {
    set value [expr {$value * (1 - exp(-$vds / [betsi::devices::thermal_voltage $celsius]))}]
  }
  return $value
}

# Points where playback and the reference differ by more than a relative 1e-9
proc misses {points {set ""}} {
  if {$set eq ""} {
    set set $::tables
  }
  set found {}
  foreach point $points {
    lassign $point quantity g d celsius
    set got [betsi::table::query $set $quantity $g $d $celsius]
    set want [reference::query $set $quantity $g $d $celsius]
    if {![near $got $want 1e-9]} {
      lappend found [list $quantity $g $d $celsius $got $want]
    }
  }
  return $found
}

# Fixed-seed draw: for every quantity, one point in each combination of a VGS, a VDS and a
# temperature stratum. The strata hold VGS below and above -0.1 V, VDS near each quantity's
# first row, the last interval of every axis, and temperatures off the grid.
proc strata {quantity} {
  switch -- $quantity {
    cgs - cgd - cgg {
      set vgs {{-0.9 -0.1} {-0.1 0.89} {0.89 0.9}}
      set vds {{0 0.0005} {0.0005 0.01} {0.01 0.875} {0.875 0.9}}
    }
    id - id_reduced - gds {
      set vgs {{-0.1 0} {0 0.89} {0.89 0.9}}
      set vds {{0 0.0005} {0.0005 0.01} {0.01 0.875} {0.875 0.9}}
    }
    gm_id {
      set vgs {{-0.1 0} {0 0.89} {0.89 0.9}}
      set vds {{0.01 0.025} {0.025 0.875} {0.875 0.9}}
    }
    noise {
      set vgs {{0 0.875} {0.875 0.9}}
      set vds {{0.05 0.1} {0.1 0.7} {0.7 0.9}}
    }
  }
  return [list $vgs $vds {{0 25} {25 75} {75 125}}]
}

proc draw {range} {
  lassign $range low high
  return [expr {$low + ($high - $low) * rand()}]
}

expr {srand(2718)}
set points {}
foreach quantity $quantities {
  lassign [strata $quantity] vgs_strata vds_strata temperature_strata
  foreach g $vgs_strata {
    foreach d $vds_strata {
      foreach t $temperature_strata {
        lappend points [list $quantity [draw $g] [draw $d] [draw $t]]
      }
    }
  }
}

test playback-1.1 {the synthetic set loads at its four temperatures, through the quick reader and grid} -setup {
  set calls {}
  trace add execution betsi::table::read_lines enter [list apply {{args} {lappend ::calls read_lines}}]
  trace add execution betsi::table::grid_by_points enter [list apply {{args} {lappend ::calls grid_by_points}}]
} -body {
  betsi::table::forget
  set set [betsi::table::load [file join $folder set] R n 1 $temperatures {}]
  list [dict get $set temps] $calls
} -cleanup {
  trace remove execution betsi::table::read_lines enter [list apply {{args} {lappend ::calls read_lines}}]
  trace remove execution betsi::table::grid_by_points enter [list apply {{args} {lappend ::calls grid_by_points}}]
} -result {{0 25 75 125} {}}

test playback-1.2 {every surface differs at its eight corners, two axis ends each at 0 C and 125 C} -body {
  set counts {}
  foreach quantity {id_reduced gds gm_id cgs cgd cgg noise} {
    set corners {}
    foreach table [list [lindex [dict get $tables tables] 0] [lindex [dict get $tables tables] end]] {
      set values [dict get $table surfaces $quantity values]
      foreach line [list [lindex $values 0] [lindex $values end]] {
        lappend corners [lindex $line 0] [lindex $line end]
      }
    }
    lappend counts [llength [lsort -unique -real $corners]]
  }
  set counts
} -result {8 8 8 8 8 8 8}

test playback-1.3 {the draw holds 261 points, some below -0.1 V and eight in the last interval of all three axes} -body {
  set low 0
  set count 0
  foreach point $points {
    lassign $point quantity g d celsius
    if {$g < -0.1} {
      incr low
    }
    set vds_last [expr {$quantity eq "noise" ? 0.7 : 0.875}]
    set vgs_last [expr {$quantity eq "noise" ? 0.875 : 0.89}]
    if {$g > $vgs_last && $d > $vds_last && $celsius > 75} {
      incr count
    }
  }
  list [llength $points] [expr {$low > 0}] $count
} -result {261 1 8}

# Playback against the reference

test playback-2.1 {the draw agrees with the reference to 1e-9} -body {
  misses $points
} -result {}

test playback-2.2 {VDS of 0, 1 uV and the first rows, between tables} -body {
  set found {}
  foreach quantity {id id_reduced gds cgs cgd cgg} {
    lappend found {*}[misses [lmap d {0 1e-6 0.0005 0.0007} {list $quantity 0.4321 $d 37.5}]]
  }
  lappend found {*}[misses {{gm_id 0.4321 0.01 37.5} {gm_id 0.4321 0.0101 37.5} {noise 0.4321 0.05 37.5}}]
} -result {}

test playback-2.3 {the last interval of every axis at once} -body {
  set found {}
  foreach quantity $quantities {
    set d [expr {$quantity eq "noise" ? 0.8 : 0.8875}]
    lappend found {*}[misses [list [list $quantity 0.8951 $d 100] [list $quantity 0.8999 $d 124.9]]]
  }
  set found
} -result {}

test playback-2.4 {grid points in all three axes give the file's own values} -body {
  set found {}
  foreach quantity {id gds gm_id cgs cgd cgg} {
    foreach {g d} {-0.1 0.3 0.45 0.025 0.9 0.9} {
      foreach celsius {0 75} {
        set got [betsi::table::query $tables $quantity $g $d $celsius]
        set want [value $quantity $g $d $celsius]
        if {![near $got $want 1e-12]} {
          lappend found [list $quantity $g $d $celsius $got $want]
        }
      }
    }
  }
  foreach {g d} {0 0.05 0.45 0.35 0.9 0.9} {
    set got [betsi::table::query $tables noise $g $d 125]
    if {![near $got [value noise $g $d 125] 1e-12]} {
      lappend found [list noise $g $d $got]
    }
  }
  set found
} -result {}

test playback-2.5 {a query within the slack of an axis end answers as the reference does} -body {
  misses {{cgg 0.9000000005 0.45 50} {cgg -0.9000000005 0.45 50} {cgd 0.45 0.9000000005 50} {cgs 0.45 0.45 125.0000001}}
} -result {}

test playback-2.6 {a set of one temperature answers at that temperature as the reference does} -body {
  set single [betsi::table::from_tables [list [lindex [dict get $tables tables] 1]]]
  misses {{cgg 0.4321 0.3333 25} {id 0.4321 0.3333 25} {noise 0.4321 0.3333 25}} $single
} -result {}

# Just past each axis end

test playback-3.1 {past either end of VGS, VDS or temperature fails} -body {
  lmap arguments {{cgg 0.90000001 0.45 50} {cgg -0.90000001 0.45 50} {cgd 0.45 0.90000001 50} {cgs 0.45 -1e-8 50}
    {id 0.45 0.45 125.000001} {id 0.45 0.45 -0.000001} {noise -1e-8 0.45 50} {noise 0.45 0.90000001 50}} {
    catch {betsi::table::query $tables {*}$arguments} message
    set message
  }
} -result {{cgg at VGS = 0.90000001 lies outside the table's -0.9 to 0.9} {cgg at VGS = -0.90000001 lies outside the table's -0.9 to 0.9} {cgd at VDS = 0.90000001 lies outside the table's 0 to 0.9} {cgs at VDS = -1e-8 lies outside the table's 0 to 0.9} {temperature = 125.000001 lies outside the table's 0 to 125} {temperature = -0.000001 lies outside the table's 0 to 125} {noise at VGS = -1e-8 lies outside the table's 0 to 0.9} {noise at VDS = 0.90000001 lies outside the table's 0.05 to 0.9}}

test playback-3.2 {current below -0.1 V, gm/ID below 10 mV and noise below 50 mV fail} -body {
  lmap arguments {{gds -0.10000001 0.45 50} {gm_id 0.45 0.0099 50} {noise 0.45 0.0499 50}} {
    catch {betsi::table::query $tables {*}$arguments} message
    set message
  }
} -result {{gds is not played back below VGS = -0.1 V, and VGS = -0.1 V was asked for: the card's channel current has a floor below there, and a cubic can't follow its corner} {gm_id is not tabulated below VDS = 10 mV, and VDS = 0.0099 V was asked for} {noise at VDS = 0.0499 lies outside the table's 0.05 to 0.9}}

test playback-3.3 {Inf, NaN and text are refused as biases} -body {
  lmap arguments {{Inf 0.45 50} {0.45 NaN 50} {0.45 0.45 1e999} {0.45 0.45 warm}} {
    catch {betsi::table::query $tables cgg {*}$arguments} message
    set message
  }
} -result {{VGS "Inf" is not a number} {VDS "NaN" is not a number} {temperature = 1e999 lies outside the table's 0 to 125} {temperature "warm" is not a number}}

# Parsing once, and again after a change

proc count_reads {script} {
  set ::reads 0
  set command [list apply {{args} {incr ::reads}}]
  trace add execution betsi::table::read_table enter $command
  try {
    uplevel 1 $script
  } finally {
    trace remove execution betsi::table::read_table enter $command
  }
  return $::reads
}

test playback-4.1 {a file is parsed once, and a second load returns the same table} -body {
  set path [write_lines [table_path once 25] $lines(25)]
  set first ""
  set reads [count_reads {
    set first [betsi::table::load_file $path]
    set second [betsi::table::load_file [file join [file dirname $path] . [file tail $path]]]
  }]
  list $reads [expr {$first eq $second}]
} -result {1 1}

# Every cgg of the file scaled by share
proc scaled_cgg {lines share} {
  set columns [split [lindex $lines [expr {[lsearch -exact $lines "table dc"] + 1}]] \t]
  set at [lsearch -exact $columns cgg]
  set start [expr {[lsearch -exact $lines "table dc"] + 2}]
  set end [expr {[lsearch -exact $lines "table noise"] - 1}]
  for {set row $start} {$row <= $end} {incr row} {
    set fields [split [lindex $lines $row] \t]
    lset fields $at [number [expr {$share * [lindex $fields $at]}]]
    lset lines $row [join $fields \t]
  }
  return $lines
}

test playback-4.2 {a file rewritten with another size is parsed again} -body {
  set path [write_lines [table_path resized 25] $lines(25)]
  set before [betsi::table::query [betsi::table::from_tables [list [betsi::table::load_file $path]]] cgg 0.4321 0.3333 25]
  set size [file size $path]
  write_lines $path [scaled_cgg $lines(25) 3]
  set reads [count_reads {
    set after [betsi::table::query [betsi::table::from_tables [list [betsi::table::load_file $path]]] cgg 0.4321 0.3333 25]
  }]
  list [expr {[file size $path] != $size}] $reads [near $after [expr {3 * $before}] 1e-12]
} -result {1 1 1}

test playback-4.3 {a file rewritten at the same size with a later time is parsed again} -body {
  set path [write_lines [table_path retimed 25] $lines(25)]
  set before [dict get [betsi::table::load_file $path] surfaces cgg]
  set at [lsearch -glob $lines(25) "0.45\t0.3\t*"]
  set fields [split [lindex $lines(25) $at] \t]
  set digits [lindex $fields 7]
  set last [string index $digits end-4]
  lset fields 7 [string replace $digits end-4 end-4 [expr {$last eq "1" ? 2 : 1}]]
  set changed [lreplace $lines(25) $at $at [join $fields \t]]
  set size [file size $path]
  set time [file mtime $path]
  write_lines $path $changed
  file mtime $path [expr {$time + 2}]
  set reads [count_reads {
    set after [dict get [betsi::table::load_file $path] surfaces cgg]
  }]
  list [expr {[file size $path] == $size}] $reads [expr {$after eq $before}]
} -result {1 1 0}

# Broken files

proc broken {place lines} {
  return [betsi::table::load_file [write_lines [table_path $place 25] $lines]]
}

# Line number of the dc row at a bias, counting from 1
proc line_of {lines g d} {
  return [expr {[lsearch -glob $lines "$g\t$d\t*"] + 1}]
}

proc with_field {lines g d column value} {
  set at [expr {[line_of $lines $g $d] - 1}]
  set fields [split [lindex $lines $at] \t]
  lset fields [lsearch -exact $betsi::devices::columns $column] $value
  return [lreplace $lines $at $at [join $fields \t]]
}

test playback-5.1 {a garbled value in each form fails with its line} -body {
  set found {}
  foreach {column value} {cgg abc cgs 1.2.3 cgd 1e999 cgg - igisl 0x} {
    catch {broken garbled [with_field $lines(25) 0.45 0.3 $column $value]} message
    lappend found [string range $message [string first " line" $message] end]
  }
  set found
} -result [list " line [line_of $lines(25) 0.45 0.3] holds \"abc\" for cgg" \
  " line [line_of $lines(25) 0.45 0.3] holds \"1.2.3\" for cgs" \
  " line [line_of $lines(25) 0.45 0.3] holds \"1e999\" for cgd" \
  " line [line_of $lines(25) 0.45 0.3] holds \"-\" for cgg" \
  " line [line_of $lines(25) 0.45 0.3] holds \"0x\" for igisl"]

test playback-5.2 {NaN and Inf fail with their line} -body {
  lmap value {nan Inf -inf} {
    catch {broken special [with_field $lines(25) 0.45 0.3 gds $value]} message
    string range $message [string first " line" $message] end
  }
} -result [list " line [line_of $lines(25) 0.45 0.3] holds \"nan\"" " line [line_of $lines(25) 0.45 0.3] holds \"Inf\"" \
  " line [line_of $lines(25) 0.45 0.3] holds \"inf\""]

test playback-5.3 {a row with a field missing or an empty field fails} -body {
  set at [expr {[line_of $lines(25) 0.45 0.3] - 1}]
  set row [lindex $lines(25) $at]
  lmap changed [list [join [lrange [split $row \t] 0 end-1] \t] [string map {"\t0\t0\t0\t0" "\t0\t\t0\t0"} $row]] {
    catch {broken fields [lreplace $lines(25) $at $at $changed]} message
    string range $message [string first " line" $message] end
  }
} -result [list " line [line_of $lines(25) 0.45 0.3] has 11 fields, not 12" " line [line_of $lines(25) 0.45 0.3] holds \"\" for igd"]

test playback-5.4 {a file cut off in its dc table fails} -body {
  broken cut [lrange $lines(25) 0 [expr {[line_of $lines(25) 0.45 0.3] - 1}]]
} -returnCodes error -match glob -result {* holds no noise table}

test playback-5.5 {a garbled file is not kept, and loads once it is mended} -body {
  set path [table_path mended 25]
  catch {broken mended [with_field $lines(25) 0.45 0.3 cgg abc]}
  write_lines $path $lines(25)
  dict get [betsi::table::load_file $path] temp
} -result 25

test playback-5.6 {rows over VDS within VGS load to the same surfaces through the general grid} -setup {
  set calls 0
  set command [list apply {{args} {incr ::calls}}]
  trace add execution betsi::table::grid_by_points enter $command
} -body {
  set other [betsi::table::load_file [write_lines [table_path reordered 25] [table_lines 25 vgs]]]
  set same [betsi::table::load_file [table_path set 25]]
  list $calls [lmap quantity {id_reduced gds gm_id cgs cgd cgg noise} {
    expr {[dict get $other surfaces $quantity] eq [dict get $same surfaces $quantity]}
  }]
} -cleanup {
  trace remove execution betsi::table::grid_by_points enter $command
} -result {1 {1 1 1 1 1 1 1}}

# The quick reader's pattern
#
# Every field that the pattern takes must be a finite number for string is double; fields are
# drawn from the characters of decimal numbers with a fixed seed.
proc one_row_text {field} {
  set row [list 0.1 0.2 1e-6 20 1e-5 1e-17 1e-17 $field 0 0 0 0]
  return [join [list "# temp 25" "table dc" [join $betsi::devices::columns \t] [join $row \t] \
    "table noise" [join {vgs vds noise} \t] [join {0.1 0.2 1e-15} \t]] \n]\n
}

test playback-6.1 {the pattern takes the numbers that the devices step writes, and 20 digits and e99 and e-999} -body {
  lmap field {0 -0.9 0.0005 1.25074473e-05 3.31692162e-17 1e-05 .5 5. -0 1E+07 12345678901234567890 1e99 1e-999} {
    regexp $betsi::table::layout [one_row_text $field]
  }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test playback-6.2 {every drawn field the pattern takes is a finite number} -body {
  expr {srand(31)}
  set characters {0 1 9 . - + e E 0 5}
  set taken 0
  set wrong {}
  for {set k 0} {$k < 3000} {incr k} {
    set field ""
    for {set length [expr {1 + int(7 * rand())}]} {$length > 0} {incr length -1} {
      append field [lindex $characters [expr {int(10 * rand())}]]
    }
    if {[regexp $betsi::table::layout [one_row_text $field]]} {
      incr taken
      if {![string is double -strict $field] || abs($field) == Inf} {
        lappend wrong $field
      }
    }
  }
  list [expr {$taken > 100}] $wrong
} -result {1 {}}

test playback-6.3 {leading zeros, long integers and large exponents go to the line by line reader} -body {
  lmap field {010 08 123456789012345678901 1e100 1e-1000} {
    regexp $betsi::table::layout [one_row_text $field]
  }
} -result {0 0 0 0 0}

# Runs of one temperature: after 64 queries of a quantity at a temperature, its rows are combined
# over 1/T and kept, at a temperature off the grid and at a table's own

# The draw holds at least 18 points of each quantity (noise), so these passes take every quantity
# past combine_after and two passes beyond.
set passes [expr {$betsi::table::combine_after / 18 + 3}]

test playback-2.7 {passes over the draw at 50 C and at 75 C, past the point where rows are combined, agree with the reference to 1e-9} -body {
  set found {}
  foreach celsius {50 75} {
    set at_one [lmap point $points {lreplace $point 3 3 $celsius}]
    set miss {}
    for {set pass 0} {$pass < $passes} {incr pass} {
      lappend miss {*}[misses $at_one]
    }
    lappend found $celsius [llength $at_one] $miss
  }
  set found
} -result {50 261 {} 75 261 {}}

test playback-2.8 {a run of one temperature keeps combined rows, and only for that temperature} -body {
  set set [betsi::table::load [file join $folder set] R n 1 $temperatures {}]
  array unset betsi::table::collapsed
  set betsi::table::kept(collapsed) 0
  for {set pass 0} {$pass < $passes} {incr pass} {
    foreach point $points {
      lassign $point quantity g d
      if {$quantity eq "cgg"} {
        betsi::table::query $set cgg $g $d 50
      }
    }
  }
  set names [array names betsi::table::collapsed "[dict get $set id] *"]
  list [expr {[llength $names] > 0}] [lsort -unique [lmap name $names {lrange $name 1 2}]]
} -result {1 {{cgg 50}}}

# Playback files

proc surfaces_equal {a b} {
  foreach name [dict keys [dict get $a surfaces]] {
    foreach key {vgs vds} {
      if {[dict get $a surfaces $name $key] ne [dict get $b surfaces $name $key]} {
        return "$name $key"
      }
    }
    foreach line [dict get $a surfaces $name values] other [dict get $b surfaces $name values] {
      foreach x $line y $other {
        if {$x != $y} {
          return "$name $x $y"
        }
      }
    }
  }
  return same
}

test playback-8.1 {a table loads from its playback file to the values of its text, with no parse} -body {
  set path [write_lines [table_path played 75] $lines(75)]
  betsi::table::forget
  set text [betsi::table::load_file $path]
  betsi::table::write_playback $path
  betsi::table::forget
  set reads [count_reads {
    set played [betsi::table::load_file $path]
  }]
  list $reads [surfaces_equal $text $played] [expr {[dict remove $text surfaces] eq [dict remove $played surfaces]}] \
    [near [betsi::table::query [betsi::table::from_tables [list $played]] gds 0.4321 0.3333 75] \
      [betsi::table::query [betsi::table::from_tables [list $text]] gds 0.4321 0.3333 75] 1e-15]
} -result {0 same 1 1}

test playback-8.2 {a playback file made from an earlier text of its table is passed over} -body {
  set path [write_lines [table_path stale 75] $lines(75)]
  betsi::table::write_playback $path
  set time [file mtime $path]
  write_lines $path [scaled_cgg $lines(75) 2]
  file mtime $path [expr {$time + 2}]
  betsi::table::forget
  set reads [count_reads {
    set table [betsi::table::load_file $path]
  }]
  set scaled [lindex [dict get $table surfaces cgg values] 3 5]
  set plain [lindex [dict get [betsi::table::from_text $path [betsi::table::read_table [write_lines [table_path plain 75] $lines(75)]]] surfaces cgg values] 3 5]
  list $reads [near $scaled [expr {2 * $plain}] 1e-12]
} -result {1 1}

test playback-8.3 {a playback file cut short or with a garbled header fails} -body {
  set path [write_lines [table_path cut 75] $lines(75)]
  set play [betsi::table::write_playback $path]
  set handle [open $play]
  fconfigure $handle -translation binary
  set bytes [read $handle]
  close $handle
  set found {}
  foreach {name text} [list short [string range $bytes 0 end-8] header "betsi playback 1\n\{stamp\n"] {
    set handle [open $play w]
    fconfigure $handle -translation binary
    puts -nonewline $handle $text
    close $handle
    betsi::table::forget
    catch {betsi::table::load_file $path} message
    lappend found $name [regsub {^\S+/} $message {}]
  }
  set found
} -result {short {R_n_f1_75C.play holds 29157 values, and its header says 29158} header {R_n_f1_75C.play is not a playback file; remove it or run bin/betsi devices again}}

# The benchmark

test playback-7.1 {the benchmark reports loads and queries on a folder of tables} -body {
  set figures [betsi::table::benchmark [file join $folder set] 4]
  list [dict get $figures files] [dict get $figures from_playback] [dict get $figures devices] \
    [dict get $figures queries] [expr {[dict get $figures study] > 20}] [dict get $figures scattered] \
    [expr {[dict get $figures query_us] > 0 && [dict get $figures file_ms] > 0 && [dict get $figures text_ms] > 0}]
} -result {4 0 1 26068 1 2000 1}

test playback-7.2 {the benchmark of an empty folder fails} -body {
  file mkdir [file join $folder empty]
  betsi::table::benchmark [file join $folder empty]
} -returnCodes error -match glob -result {no device tables in */empty}

cleanupTests
