# Device table playback: cubic in VGS and VDS, cubic over 1/T between temperatures

package require math::interpolate

namespace eval betsi::table {
  variable quantities {id id_reduced gm_id gds cgs cgd cgg noise}
  variable logs {id id_reduced gds noise}
  # refused below betsi::devices::current_vgs
  variable currents {id id_reduced gm_id gds}
  # a query may overshoot an axis end by rounding only
  variable slack 1e-9
  # The sample's tables give 0.99999 to 1.013 for this ratio of slopes in every device,
  # temperature and VDS row. A corner at VC between -0.15 and -0.1 V gives (-0.1 - VC) / 0.05,
  # so 0.95 catches any corner above -0.1475 V.
  variable slope_share 0.95
}

# Reading

proc betsi::table::load_file {path} {
  if {![file isfile $path]} {
    error "no device table $path"
  }
  set meta [dict create]
  set section ""
  array set columns {}
  array set rows {}
  set text [betsi::spice::read_file $path]
  # string is double takes Inf and NaN, so they are looked for once in the whole text
  if {[regexp -nocase -indices {\m(nan|inf(inity)?)\M} $text at]} {
    set number [regexp -all \n [string range $text 0 [lindex $at 0]]]
    error "$path line [incr number] holds \"[string range $text {*}$at]\""
  }
  set number 0
  foreach line [split $text \n] {
    incr number
    if {[string trim $line] eq ""} {
      continue
    }
    if {[regexp {^# (\S+) (\S+)$} $line -> key value]} {
      dict set meta $key $value
      continue
    }
    if {[regexp {^table (dc|noise)$} $line -> section]} {
      if {[info exists columns($section)]} {
        error "$path line $number starts the $section table a second time"
      }
      set columns($section) {}
      set rows($section) {}
      continue
    }
    set fields [split $line \t]
    if {$section eq ""} {
      error "$path line $number comes before any table: \"$line\""
    }
    if {![llength $columns($section)]} {
      set columns($section) $fields
      continue
    }
    if {[llength $fields] != [llength $columns($section)]} {
      error "$path line $number has [llength $fields] fields, not [llength $columns($section)]"
    }
    foreach value $fields column $columns($section) {
      if {![string is double -strict $value] && !($value eq "-" && $column eq "gm_id")} {
        error "$path line $number holds \"$value\" for $column"
      }
    }
    lappend rows($section) $fields
  }
  set sections [dict create]
  foreach section {dc noise} {
    if {![info exists rows($section)] || ![llength $rows($section)]} {
      error "$path holds no $section table"
    }
    dict set sections $section [dict create columns $columns($section) rows $rows($section)]
  }
  foreach key {flavour polarity nfin temp noise_hz deck ngspice} {
    if {![dict exists $meta $key]} {
      error "$path does not give its $key"
    }
  }
  if {![betsi::is_number [dict get $meta temp]]} {
    error "$path gives the temperature \"[dict get $meta temp]\""
  }
  set table $meta
  set vt [betsi::devices::thermal_voltage [dict get $meta temp]]
  dict set table vt $vt
  set dc [grid $path [dict get $sections dc] {id gm_id gds cgs cgd cgg}]
  dict set table dc $dc
  dict set table noise [grid $path [dict get $sections noise] {noise}]
  return [transform $path $table]
}

# Rows to axes and one surface per column: surface(vds index)(vgs index)
proc betsi::table::grid {path section wanted} {
  set columns [dict get $section columns]
  foreach column [concat vgs vds $wanted] {
    if {$column ni $columns} {
      error "$path has no column $column"
    }
  }
  set at_vgs [lsearch $columns vgs]
  set at_vds [lsearch $columns vds]
  array set cells {}
  array set xs {}
  array set ys {}
  foreach row [dict get $section rows] {
    set x [format %.9g [lindex $row $at_vgs]]
    set y [format %.9g [lindex $row $at_vds]]
    if {[info exists cells($x,$y)]} {
      error "$path holds VGS = $x V, VDS = $y V twice"
    }
    set cells($x,$y) $row
    set xs($x) 1
    set ys($y) 1
  }
  set vgs [lsort -real [array names xs]]
  set vds [lsort -real [array names ys]]
  if {[array size cells] != [llength $vgs] * [llength $vds]} {
    error "$path is not a full grid: [array size cells] points over [llength $vgs] VGS and [llength $vds] VDS values"
  }
  set found [dict create vgs $vgs vds $vds]
  foreach column $wanted {
    set at [lsearch $columns $column]
    set surface {}
    foreach y $vds {
      set line {}
      foreach x $vgs {
        lappend line [lindex $cells($x,$y) $at]
      }
      lappend surface $line
    }
    dict set found $column $surface
  }
  return $found
}

# Current as ln(ID / (1 - exp(-VDS/VT))), whose VDS = 0 row is ln(gds0 * VT); gds and noise as
# logs; gm/ID from its first VDS with a value
proc betsi::table::transform {path table} {
  set vt [dict get $table vt]
  set dc [dict get $table dc]
  set vds [dict get $dc vds]
  set reduced {}
  foreach y $vds id_line [dict get $dc id] gds_line [dict get $dc gds] {
    set line {}
    foreach x [dict get $dc vgs] id $id_line gds $gds_line {
      if {$gds <= 0} {
        error "$path gives gds = $gds at VGS = $x V, VDS = $y V"
      }
      if {$y == 0} {
        if {$id != 0} {
          error "$path gives ID = $id at VGS = $x V, VDS = 0"
        }
        lappend line [expr {log($gds * $vt)}]
      } elseif {$id <= 0} {
        error "$path gives ID = $id at VGS = $x V, VDS = $y V"
      } else {
        lappend line [expr {log($id / (1 - exp(-$y / $vt)))}]
      }
    }
    lappend reduced $line
  }
  dict set table surfaces id_reduced [dict create vgs [dict get $dc vgs] vds $vds values $reduced]
  dict set table surfaces gds [dict create vgs [dict get $dc vgs] vds $vds values [logs $path [dict get $dc gds]]]
  foreach {name what} {id_reduced "ln ID" gds "ln gds"} {
    check_floor $path [dict get $table surfaces $name] $what
  }
  foreach name {cgs cgd cgg} {
    dict set table surfaces $name [dict create vgs [dict get $dc vgs] vds $vds values [dict get $dc $name]]
  }
  set floor $betsi::devices::floor
  set first -1
  foreach line [dict get $dc gm_id] y $vds {
    set want [expr {$y < $floor - 1e-12 ? "-" : "number"}]
    foreach value $line {
      if {($value eq "-") != ($want eq "-")} {
        error "$path gives gm/ID = $value at VDS = $y V; it is tabulated exactly from [format %g [expr {1000 * $floor}]] mV"
      }
    }
    if {$first < 0 && $want ne "-"} {
      set first [lsearch $vds $y]
    }
  }
  if {$first < 0} {
    error "$path holds no gm/ID value"
  }
  set rows [lrange [dict get $dc gm_id] $first end]
  dict set table surfaces gm_id [dict create vgs [dict get $dc vgs] vds [lrange $vds $first end] values $rows]
  set noise [dict get $table noise]
  dict set table surfaces noise [dict create vgs [dict get $noise vgs] vds [dict get $noise vds] \
    values [logs $path [dict get $noise noise]]]
  dict unset table dc
  dict unset table noise
  return $table
}

# The cubic just above current_vgs reaches down to the grid point below it, so that point must
# lie on the weak-inversion line and not on the current's floor. A floor there, or a corner
# between the two points, flattens the lower slope of ln ID (or ln gds) against the upper one.
proc betsi::table::check_floor {path surface what} {
  variable slope_share
  set limit $betsi::devices::current_vgs
  set xs [dict get $surface vgs]
  if {[lindex $xs 0] >= $limit - 1e-9} {
    return
  }
  set at [lsearch -exact $xs [format %.9g $limit]]
  if {$at < 1 || $at + 1 >= [llength $xs]} {
    error "$path holds VGS below [format %g $limit] V, so it must hold [format %g $limit] V and the point above it"
  }
  lassign [lrange $xs [expr {$at - 1}] [expr {$at + 1}]] below x above
  foreach line [dict get $surface values] y [dict get $surface vds] {
    lassign [lrange $line [expr {$at - 1}] [expr {$at + 1}]] a b c
    set low [expr {($b - $a) / ($x - $below)}]
    set high [expr {($c - $b) / ($above - $x)}]
    if {$high <= 0 || $low < $slope_share * $high} {
      error [format "%s: at VDS = %s V, %s rises by %.4g per volt from VGS = %s to %s V against %.4g from %s to %s V,\
        so the point at %s V lies on the current's floor or near its corner" $path $y $what $low $below $x $high $x $above $below]
    }
  }
}

proc betsi::table::logs {path surface} {
  set out {}
  foreach line $surface {
    set row {}
    foreach value $line {
      if {$value <= 0} {
        error "$path holds $value where its log is tabulated"
      }
      lappend row [expr {log($value)}]
    }
    lappend out $row
  }
  return $out
}

# Every temperature of one device. What signoff/pending withholds after a playback miss is
# refused unless the caller gives its own list.
proc betsi::table::load {folder flavour polarity nfin {temperatures ""} {withheld project}} {
  if {$temperatures eq ""} {
    set temperatures $betsi::devices::temperatures
  }
  if {$withheld eq "project"} {
    set held [betsi::devices::withheld [betsi::spice::read_file [file join $betsi::root signoff pending]]]
    set device [betsi::devices::name $flavour $polarity $nfin]
    set withheld [expr {[dict exists $held $device] ? [dict get $held $device] : {}}]
    if {"all" in $withheld} {
      error "$device is withheld after a playback miss"
    }
  }
  set tables [dict create]
  foreach celsius $temperatures {
    set path [file join $folder [betsi::devices::name $flavour $polarity $nfin $celsius].tsv]
    set table [load_file $path]
    foreach {key want} [list flavour $flavour polarity $polarity nfin $nfin] {
      if {[dict get $table $key] ne $want} {
        error "$path gives $key [dict get $table $key], and its name says $want"
      }
    }
    if {abs([dict get $table temp] - $celsius) > 1e-9} {
      error "$path gives temp [dict get $table temp], and its name says $celsius"
    }
    dict set tables $celsius $table
  }
  return [from_tables [dict values $tables] $withheld]
}

proc betsi::table::from_tables {tables {withheld {}}} {
  variable quantities
  foreach quantity $withheld {
    if {$quantity ni $quantities} {
      error "no quantity $quantity to withhold"
    }
  }
  set sorted [lsort -real -index 1 [lmap table $tables {list $table [dict get $table temp]}]]
  return [dict create temps [lmap entry $sorted {lindex $entry 1}] tables [lmap entry $sorted {lindex $entry 0}] \
    withheld $withheld]
}

# Interpolation

# Four points around x, fewer where the axis has fewer; x must lie on the axis
proc betsi::table::stencil {axis x what} {
  variable slack
  set count [llength $axis]
  set low [lindex $axis 0]
  set high [lindex $axis end]
  set span [expr {max(abs($low), abs($high), 1e-30)}]
  if {$x < $low - $slack * $span || $x > $high + $slack * $span} {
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

# tcllib's Lagrange form serves for a four-point cubic on an uneven axis.
proc betsi::table::cubic {xs ys x} {
  set pairs {}
  foreach a $xs b $ys {
    lappend pairs $a $b
  }
  if {[llength $xs] == 1} {
    return [lindex $ys 0]
  }
  return [math::interpolate::interp-lagrange $pairs $x]
}

# tcllib's interp-table is bilinear only, so the cubic runs along VGS and then along VDS.
proc betsi::table::surface {surface vgs vds what} {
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

# A quantity at a bias and temperature: current, gds and capacitances from VDS = 0,
# gm/ID and noise from their first tabulated VDS
proc betsi::table::query {set quantity vgs vds celsius} {
  variable quantities
  variable logs
  variable currents
  variable slack
  if {$quantity ni $quantities} {
    error "the device tables hold [join $quantities {, }], not $quantity"
  }
  foreach {name value} [list VGS $vgs VDS $vds temperature $celsius] {
    if {![betsi::is_number $value]} {
      error "$name \"$value\" is not a number"
    }
  }
  if {$quantity in [dict get $set withheld] || ($quantity eq "id_reduced" && "id" in [dict get $set withheld])} {
    set table [lindex [dict get $set tables] 0]
    error "$quantity of [betsi::devices::name [dict get $table flavour] [dict get $table polarity] [dict get $table nfin]] is withheld after a playback miss"
  }
  set source [expr {$quantity eq "id" ? "id_reduced" : $quantity}]
  if {$quantity in $currents && $vgs < $betsi::devices::current_vgs - $slack} {
    error "$quantity is not played back below VGS = [format %g $betsi::devices::current_vgs] V, and VGS = [format %g $vgs] V was asked for:\
      the card's channel current has a floor below there, and a cubic can't follow its corner"
  }
  if {$quantity in {gm_id noise} && $vds < $betsi::devices::floor} {
    error "$quantity is not tabulated below VDS = [format %g [expr {1000 * $betsi::devices::floor}]] mV, and VDS = [format %g $vds] V was asked for"
  }
  set temps [dict get $set temps]
  set inverse [lmap t $temps {expr {1.0 / ($t + 273.15)}}]
  lassign [stencil $temps $celsius temperature] t0 t1
  set values {}
  foreach table [lrange [dict get $set tables] $t0 $t1] {
    lappend values [surface [dict get $table surfaces $source] $vgs $vds $quantity]
  }
  set value [cubic [lrange $inverse $t0 $t1] $values [expr {1.0 / ($celsius + 273.15)}]]
  if {$source in $logs} {
    set value [expr {exp($value)}]
  }
  if {$quantity eq "id"} {
    set value [expr {$value * (1 - exp(-$vds / [betsi::devices::thermal_voltage $celsius]))}]
  }
  return $value
}
