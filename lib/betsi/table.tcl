# Device table playback: cubic in VGS and VDS, cubic over 1/T between temperatures

namespace eval betsi::table {
  variable quantities {id id_reduced gm_id gds cgs cgd cgg noise}
  variable logs {id id_reduced gds noise}
  # refused below betsi::devices::current_vgs
  variable currents {id id_reduced gm_id gds}
  # a query may overshoot an axis end by rounding only
  variable slack 1e-9
  # Combining a row over 1/T costs about as much as a dozen queries, so a run's rows are combined
  # only once it has asked for a quantity this often at one temperature.
  variable combine_after 200
  # each quantity's surface, and whether it is a log, is refused below current_vgs and is refused
  # below the VDS floor, looked up once a query
  variable kinds [dict create]
  foreach quantity $quantities {
    dict set kinds $quantity [list [expr {$quantity eq "id" ? "id_reduced" : $quantity}] \
      [expr {$quantity in $logs}] [expr {$quantity in $currents}] [expr {$quantity in {gm_id noise}}]]
  }
  unset quantity
  # The sample's tables give 0.99999 to 1.013 for this ratio of slopes in every device,
  # temperature and VDS row. A corner at VC between -0.15 and -0.1 V gives (-0.1 - VC) / 0.05,
  # so 0.95 catches any corner above -0.1475 V.
  variable slope_share 0.95
  # columns of a dc table as the devices step writes them, which the quick reader expects
  variable dc_columns {vgs vds id gm_id gds cgs cgd cgg igs igd igidl igisl}
  # normalized path to {stamp table}
  variable parsed
  array set parsed {}
  # "set celsius" to the first table and the weights over 1/T
  variable over
  array set over {}
  # the last weights of each axis
  variable last
  array set last {}
  # rows combined over temperature: "set quantity celsius row" to the row, and how often each
  # "set quantity celsius" was asked for
  variable collapsed
  array set collapsed {}
  variable asked
  array set asked {}
  # entries in each of those arrays, which array size would count one by one
  variable kept
  array set kept {asked 0 collapsed 0 over 0}
  # sets made so far, which names each one in collapsed
  variable sets 0
}

# Reading

# A table file is parsed once per process. A file is parsed again when its size, times or inode
# change, or when the limits that its checks read have changed.
proc betsi::table::load_file {path} {
  variable parsed
  if {![file isfile $path]} {
    error "no device table $path"
  }
  set key [file normalize $path]
  set stamp [file_stamp $key]
  if {[info exists parsed($key)] && [lindex $parsed($key) 0] eq $stamp} {
    return [lindex $parsed($key) 1]
  }
  set table [read_playback $path $stamp]
  if {$table eq ""} {
    set table [from_text $path [read_table $path]]
  }
  set parsed($key) [list $stamp $table]
  return $table
}

# Playback files
#
# The devices step writes beside each table a playback file: one header line, a Tcl dict of the
# table's meta, the stamp of the table file it was made from and the shape of each surface, then
# the surfaces' values as little-endian doubles. Loading one takes a few milliseconds, against
# tens for the table's text. A playback file whose stamp differs from the table's is not used.

proc betsi::table::playback_path {path} {
  return [file rootname $path].play
}

proc betsi::table::write_playback {path} {
  if {![file isfile $path]} {
    error "no device table $path"
  }
  set table [from_text $path [read_table $path]]
  set stamp [playback_stamp [file_stamp $path]]
  set shapes {}
  set values {}
  dict for {name surface} [dict get $table surfaces] {
    set xs [dict get $surface vgs]
    set ys [dict get $surface vds]
    lappend shapes [list $name $xs $ys]
    foreach line [dict get $surface values] {
      if {[llength $line] != [llength $xs]} {
        error "$path: a row of $name has [llength $line] values, not [llength $xs]"
      }
      lappend values {*}$line
    }
  }
  set header [dict create stamp $stamp meta [dict remove $table surfaces] shapes $shapes count [llength $values]]
  set target [playback_path $path]
  set handle [open $target.part w]
  fconfigure $handle -translation binary
  puts -nonewline $handle "betsi playback 1\n$header\n[binary format q* $values]"
  close $handle
  file rename -force $target.part $target
  return $target
}

# The table from its playback file, or "" when there is none or it was made from another file
proc betsi::table::read_playback {path stamp} {
  set source [playback_path $path]
  if {![file isfile $source]} {
    return ""
  }
  # the two text lines by gets, so that the values stay bytes that binary scan reads directly
  set handle [open $source]
  fconfigure $handle -translation binary
  gets $handle title
  gets $handle header
  set bytes [read $handle]
  close $handle
  if {$title ne "betsi playback 1" || [catch {dict size $header}]
      || ![dict exists $header stamp] || ![dict exists $header meta] || ![dict exists $header shapes]
      || ![dict exists $header count]} {
    error "$source is not a playback file; remove it or run bin/betsi devices again"
  }
  if {[dict get $header stamp] ne [playback_stamp $stamp]} {
    return ""
  }
  set count [dict get $header count]
  if {[string length $bytes] != 8 * $count || [binary scan $bytes q* values] != 1 || [llength $values] != $count} {
    error "$source holds [format %g [expr {[string length $bytes] / 8.0}]] values, and its header says $count"
  }
  set table [dict get $header meta]
  set at 0
  foreach shape [dict get $header shapes] {
    lassign $shape name xs ys
    set width [llength $xs]
    set rows {}
    foreach y $ys {
      lappend rows [lrange $values $at [expr {$at + $width - 1}]]
      incr at $width
    }
    dict set table surfaces $name [dict create vgs $xs vds $ys values $rows]
  }
  if {$at != $count} {
    error "$source holds $count values, and its surfaces take $at"
  }
  return $table
}

# What a load compares: the file's place, size and times, and the limits its checks read
proc betsi::table::file_stamp {path} {
  variable slope_share
  file stat [file normalize $path] info
  return [list $info(dev) $info(ino) $info(size) $info(mtime) $info(ctime) \
    $betsi::devices::floor $betsi::devices::current_vgs $slope_share]
}

# What a playback file records of its table's stamp: the device and the change time are left
# out, because a copy of the build folder alters them
proc betsi::table::playback_stamp {stamp} {
  lassign $stamp - ino size mtime - floor limit share
  return [list $ino $size $mtime $floor $limit $share]
}

# Every parsed table dropped, so that the next load of each file parses it again
proc betsi::table::forget {} {
  variable parsed
  array unset parsed
}

# A pattern that matches a table file only if it is laid out as the devices step writes it and
# every row holds one plain decimal number in each column ("-" for gm/ID). Every number it takes
# is one that string is double takes, and finite.
proc betsi::table::layout {} {
  variable dc_columns
  set number {(?:[-+]?(?:(?:[1-9][0-9]{0,19}|0)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE](?:-[0-9]{1,3}|\+?[0-9]{1,2}))?)}
  set sections {}
  foreach section {dc noise} columns [list $dc_columns {vgs vds noise}] {
    set row [join [lmap column $columns {expr {$column eq "gm_id" ? "(?:$number|-)" : $number}}] {\t}]
    lappend sections [string cat "table $section\\n" [join $columns {\t}] "\\n(?:$row\\n)*$row"]
  }
  return [string cat {^(?:# [!-~]+ [!-~]+\n|\n)*} [join $sections {\n}] {\n*$}]
}

namespace eval betsi::table {
  variable layout [layout]
}

# Meta and sections of a table file: each section's columns, its number of rows and a list of
# values for each column. A file laid out as the worker writes it is checked by one match of the
# layout pattern. Any other file is read line by line, which takes the same files as before and
# names the first bad line of the others.
proc betsi::table::read_table {path} {
  variable layout
  variable dc_columns
  set handle [open $path]
  fconfigure $handle -translation binary
  set text [read $handle]
  close $handle
  if {![regexp $layout $text]} {
    return [read_lines $path]
  }
  set lines [split $text \n]
  set dc [lsearch -exact $lines "table dc"]
  set noise [lsearch -exact -start $dc $lines "table noise"]
  set end [llength $lines]
  while {[lindex $lines $end-1] eq ""} {
    incr end -1
  }

  # meta lines
  set meta [dict create]
  foreach line [lrange $lines 0 $dc-1] {
    if {[regexp -nocase {\m(nan|inf(inity)?)\M} $line]} {
      return [read_lines $path]
    }
    if {[regexp {^# (\S+) (\S+)$} $line -> key value]} {
      dict set meta $key $value
    }
  }

  set sections [dict create dc [dict create columns $dc_columns rows [expr {$noise - $dc - 2}] \
    values [dc_values [lrange $lines $dc+2 $noise-1]]]]
  set vgs {}
  set vds {}
  set noise_values {}
  foreach {x y value} [split [join [lrange $lines $noise+2 $end-1] \t] \t] {
    lappend vgs $x
    lappend vds $y
    lappend noise_values $value
  }
  dict set sections noise [dict create columns {vgs vds noise} rows [llength $vgs] \
    values [dict create vgs $vgs vds $vds noise $noise_values]]
  return [dict create meta $meta sections $sections]
}

# The columns that playback reads from the rows of a dc table in dc_columns order. The rows are
# split 128 at a time, which is quicker than one by one or all at once.
proc betsi::table::dc_values {lines} {
  foreach name {vgs vds id gm_id gds cgs cgd cgg} {
    set $name {}
  }
  set count [llength $lines]
  for {set start 0} {$start < $count} {incr start 128} {
    set block [split [join [lrange $lines $start [expr {$start + 127}]] \t] \t]
    foreach {x y current ratio conductance source drain gate - - - -} $block {
      lappend vgs $x
      lappend vds $y
      lappend id $current
      lappend gm_id $ratio
      lappend gds $conductance
      lappend cgs $source
      lappend cgd $drain
      lappend cgg $gate
    }
  }
  return [dict create vgs $vgs vds $vds id $id gm_id $gm_id gds $gds cgs $cgs cgd $cgd cgg $cgg]
}

# Line by line, for any layout and for a file that fails the pattern
proc betsi::table::read_lines {path} {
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
    # 1e999 reads as Inf too
    foreach value $fields column $columns($section) {
      if {($value ne "-" || $column ne "gm_id") && (![string is double -strict $value] || abs($value) == Inf)} {
        error "$path line $number holds \"$value\" for $column"
      }
    }
    lappend rows($section) $fields
  }
  set sections [dict create]
  foreach section {dc noise} {
    if {![info exists rows($section)]} {
      continue
    }
    set values [dict create]
    set at 0
    foreach column $columns($section) {
      if {![dict exists $values $column]} {
        dict set values $column [lsearch -all -inline -subindices -index $at $rows($section) *]
      }
      incr at
    }
    dict set sections $section [dict create columns $columns($section) rows [llength $rows($section)] values $values]
  }
  return [dict create meta $meta sections $sections]
}

proc betsi::table::from_text {path parsed} {
  set meta [dict get $parsed meta]
  set sections [dict get $parsed sections]
  foreach section {dc noise} {
    if {![dict exists $sections $section] || ![dict get $sections $section rows]} {
      error "$path holds no $section table"
    }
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
  dict set table dc [grid $path [dict get $sections dc] {id gm_id gds cgs cgd cgg}]
  dict set table noise [grid $path [dict get $sections noise] {noise}]
  return [transform $path $table]
}

# Columns to axes and one surface per column: surface(vds index)(vgs index)
proc betsi::table::grid {path section wanted} {
  set columns [dict get $section columns]
  foreach column [concat vgs vds $wanted] {
    if {$column ni $columns} {
      error "$path has no column $column"
    }
  }
  set values [dict get $section values]
  set axes [ordered_grid [dict get $values vgs] [dict get $values vds]]
  if {![llength $axes]} {
    return [grid_by_points $path $values $wanted]
  }
  lassign $axes vgs vds
  set width [llength $vgs]
  set found [dict create vgs $vgs vds $vds]
  foreach column $wanted {
    set surface {}
    set all [dict get $values $column]
    for {set start 0} {$start < [llength $all]} {incr start $width} {
      lappend surface [lrange $all $start [expr {$start + $width - 1}]]
    }
    dict set found $column $surface
  }
  return $found
}

# The VGS and VDS axes when the rows run over VGS within VDS, both rising and written as the
# axes print (format %.9g); otherwise nothing
proc betsi::table::ordered_grid {xs ys} {
  set width [lsearch -exact -not $ys [lindex $ys 0]]
  if {$width < 0} {
    set width [llength $ys]
  }
  if {[llength $ys] % $width} {
    return {}
  }
  set vgs [lrange $xs 0 $width-1]
  set vds {}
  for {set start 0} {$start < [llength $ys]} {incr start $width} {
    set last [expr {$start + $width - 1}]
    set y [lindex $ys $start]
    if {[lrange $xs $start $last] ne $vgs || [lsearch -exact -not [lrange $ys $start $last] $y] >= 0} {
      return {}
    }
    lappend vds $y
  }
  foreach axis [list $vgs $vds] {
    if {[lmap value $axis {format %.9g $value}] ne $axis || [lsort -real -unique $axis] ne $axis} {
      return {}
    }
  }
  return [list $vgs $vds]
}

# Any order of rows, each bias as it prints
proc betsi::table::grid_by_points {path values wanted} {
  array set cells {}
  array set xs {}
  array set ys {}
  set row 0
  foreach x [dict get $values vgs] y [dict get $values vds] {
    set x [format %.9g $x]
    set y [format %.9g $y]
    if {[info exists cells($x,$y)]} {
      error "$path holds VGS = $x V, VDS = $y V twice"
    }
    set cells($x,$y) $row
    set xs($x) 1
    set ys($y) 1
    incr row
  }
  set vgs [lsort -real [array names xs]]
  set vds [lsort -real [array names ys]]
  if {[array size cells] != [llength $vgs] * [llength $vds]} {
    error "$path is not a full grid: [array size cells] points over [llength $vgs] VGS and [llength $vds] VDS values"
  }
  set found [dict create vgs $vgs vds $vds]
  foreach column $wanted {
    set all [dict get $values $column]
    set surface {}
    foreach y $vds {
      set line {}
      foreach x $vgs {
        lappend line [lindex $all $cells($x,$y)]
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
  set vgs [dict get $dc vgs]
  set vds [dict get $dc vds]
  set reduced {}
  set conductance {}
  foreach y $vds id_line [dict get $dc id] gds_line [dict get $dc gds] {
    # log() fails below zero and gives -Inf at zero, which marks the row for the point by point check
    if {[catch {lmap gds $gds_line {expr {log($gds)}}} logs] || [lsearch -exact -real $logs -Inf] >= 0} {
      reduced_line $path $vgs $y $id_line $gds_line
    }
    if {$y == 0} {
      if {[lsearch -exact -real -not $id_line 0] >= 0} {
        reduced_line $path $vgs $y $id_line $gds_line
      }
      set line [lmap gds $gds_line {expr {log($gds * $vt)}}]
    } else {
      set scale [expr {1 - exp(-$y / $vt)}]
      if {[catch {lmap id $id_line {expr {log($id / $scale)}}} line] || [lsearch -exact -real $line -Inf] >= 0} {
        reduced_line $path $vgs $y $id_line $gds_line
      }
    }
    lappend reduced $line
    lappend conductance $logs
  }
  dict set table surfaces id_reduced [dict create vgs $vgs vds $vds values $reduced]
  dict set table surfaces gds [dict create vgs $vgs vds $vds values $conductance]
  foreach {name what} {id_reduced "ln ID" gds "ln gds"} {
    check_floor $path [dict get $table surfaces $name] $what
  }
  foreach name {cgs cgd cgg} {
    dict set table surfaces $name [dict create vgs $vgs vds $vds values [dict get $dc $name]]
  }
  set floor $betsi::devices::floor
  set first -1
  foreach line [dict get $dc gm_id] y $vds {
    set want [expr {$y < $floor - 1e-12 ? "-" : "number"}]
    set wrong [expr {$want eq "-" ? [lsearch -exact -not $line -] : [lsearch -exact $line -]}]
    if {$wrong >= 0} {
      foreach value $line {
        if {($value eq "-") != ($want eq "-")} {
          error "$path gives gm/ID = $value at VDS = $y V; it is tabulated exactly from [format %g [expr {1000 * $floor}]] mV"
        }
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
  dict set table surfaces gm_id [dict create vgs $vgs vds [lrange $vds $first end] values $rows]
  set noise [dict get $table noise]
  dict set table surfaces noise [dict create vgs [dict get $noise vgs] vds [dict get $noise vds] \
    values [logs $path [dict get $noise noise]]]
  dict unset table dc
  dict unset table noise
  return $table
}

# The first bad point of a current row, in the order of the row
proc betsi::table::reduced_line {path vgs y id_line gds_line} {
  foreach x $vgs id $id_line gds $gds_line {
    if {$gds <= 0} {
      error "$path gives gds = $gds at VGS = $x V, VDS = $y V"
    }
    if {$y == 0} {
      if {$id != 0} {
        error "$path gives ID = $id at VGS = $x V, VDS = 0"
      }
    } elseif {$id <= 0} {
      error "$path gives ID = $id at VGS = $x V, VDS = $y V"
    }
  }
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
    if {[lindex [lsort -real $line] 0] <= 0} {
      foreach value $line {
        if {$value <= 0} {
          error "$path holds $value where its log is tabulated"
        }
      }
    }
    lappend out [lmap value $line {expr {log($value)}}]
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
  set temps [lmap entry $sorted {lindex $entry 1}]
  set inverse [lmap celsius $temps {expr {1.0 / ($celsius + 273.15)}}]
  set tables [lmap entry $sorted {lindex $entry 0}]
  variable sets
  set set [dict create id [incr sets] temps $temps inverse $inverse tables $tables withheld $withheld]
  if {[llength $temps] >= 4} {
    dict set set fast [fast_form $inverse $tables]
  }
  return $set
}

# Where every temperature shares a quantity's axes and each axis has four points or more, the
# quantity's surfaces are kept side by side with the denominators of each stencil's Lagrange
# weights, so that a query does its arithmetic inline.
proc betsi::table::fast_form {inverse tables} {
  set found [dict create temperature [denominators $inverse]]
  foreach source [dict keys [dict get [lindex $tables 0] surfaces]] {
    set first [dict get [lindex $tables 0] surfaces $source]
    set xs [dict get $first vgs]
    set ys [dict get $first vds]
    if {[llength $xs] < 4 || [llength $ys] < 4} {
      continue
    }
    set surfaces {}
    foreach table $tables {
      set surface [dict get $table surfaces $source]
      if {[dict get $surface vgs] ne $xs || [dict get $surface vds] ne $ys} {
        break
      }
      lappend surfaces [dict get $surface values]
    }
    if {[llength $surfaces] == [llength $tables]} {
      dict set found $source [list $xs $ys [denominators $xs] [denominators $ys] $surfaces]
    }
  }
  return $found
}

# For each stencil start k, the four products (xi - xj) over j != i of the points k to k + 3
proc betsi::table::denominators {axis} {
  set found {}
  foreach a [lrange $axis 0 end-3] b [lrange $axis 1 end-2] c [lrange $axis 2 end-1] d [lrange $axis 3 end] {
    lappend found [list [expr {($a - $b) * ($a - $c) * ($a - $d)}] [expr {($b - $a) * ($b - $c) * ($b - $d)}] \
      [expr {($c - $a) * ($c - $b) * ($c - $d)}] [expr {($d - $a) * ($d - $b) * ($d - $c)}]]
  }
  return $found
}

# Interpolation

# Four points around x, fewer where the axis has fewer; x must lie on the axis. A point inside
# the axis away from its ends is settled first. The bounds are written out because Tcl's min()
# and max() are procedures and cost more than the rest.
proc betsi::table::stencil {axis x what} {
  variable slack
  set count [llength $axis]
  set at [lsearch -sorted -real -bisect $axis $x]
  if {$at >= 1 && $at <= $count - 3 && [lindex $axis $at] != $x} {
    return [list [expr {$at - 1}] [expr {$at + 2}]]
  }
  set low [lindex $axis 0]
  set high [lindex $axis end]
  set span [expr {abs($low) > abs($high) ? abs($low) : abs($high)}]
  if {$span < 1e-30} {
    set span 1e-30
  }
  if {$x < $low - $slack * $span || $x > $high + $slack * $span} {
    error "$what = $x lies outside the table's $low to $high"
  }
  if {$at > $count - 2} {
    set at [expr {$count - 2}]
  }
  if {$at < 0} {
    set at 0
  }
  if {$at > 0 && [lindex $axis $at] == $x} {
    incr at -1
  }
  set first [expr {$at - 1 < $count - 4 ? $at - 1 : $count - 4}]
  if {$first < 0} {
    set first 0
  }
  set last [expr {$first + 3 < $count - 1 ? $first + 3 : $count - 1}]
  return [list $first $last]
}

# Lagrange weights of the points at x. A point of the axis gets exactly 1 and the others 0, so
# the table's own value comes back there.
proc betsi::table::weights {nodes x} {
  if {[llength $nodes] == 4} {
    lassign $nodes a b c d
    set xa [expr {$x - $a}]
    set xb [expr {$x - $b}]
    set xc [expr {$x - $c}]
    set xd [expr {$x - $d}]
    return [list [expr {$xb * $xc * $xd / (($a - $b) * ($a - $c) * ($a - $d))}] \
      [expr {$xa * $xc * $xd / (($b - $a) * ($b - $c) * ($b - $d))}] \
      [expr {$xa * $xb * $xd / (($c - $a) * ($c - $b) * ($c - $d))}] \
      [expr {$xa * $xb * $xc / (($d - $a) * ($d - $b) * ($d - $c))}]]
  }
  set found {}
  set count [llength $nodes]
  for {set i 0} {$i < $count} {incr i} {
    set node [lindex $nodes $i]
    set above 1.0
    set below 1.0
    for {set j 0} {$j < $count} {incr j} {
      if {$j != $i} {
        set other [lindex $nodes $j]
        set above [expr {$above * ($x - $other)}]
        set below [expr {$below * ($node - $other)}]
      }
    }
    lappend found [expr {$above / $below}]
  }
  return $found
}

# A quantity at a bias and temperature: current, gds and capacitances from VDS = 0,
# gm/ID and noise from their first tabulated VDS. The temperature tables of a device share
# their axes, so each axis's stencil and weights are worked out once a query.
proc betsi::table::query {set quantity vgs vds celsius} {
  variable kinds
  variable slack
  if {![dict exists $kinds $quantity]} {
    variable quantities
    error "the device tables hold [join $quantities {, }], not $quantity"
  }
  lassign [dict get $kinds $quantity] source log current floored
  # Any finite number passes this; anything else is named by betsi::is_number.
  if {[catch {expr {abs($vgs) + abs($vds) + abs($celsius) < Inf}} finite] || !$finite} {
    foreach {name value} [list VGS $vgs VDS $vds temperature $celsius] {
      if {![betsi::is_number $value]} {
        error "$name \"$value\" is not a number"
      }
    }
  }
  set withheld [dict get $set withheld]
  if {[llength $withheld] && ($quantity in $withheld || ($quantity eq "id_reduced" && "id" in $withheld))} {
    set table [lindex [dict get $set tables] 0]
    error "$quantity of [betsi::devices::name [dict get $table flavour] [dict get $table polarity] [dict get $table nfin]] is withheld after a playback miss"
  }
  if {$current && $vgs < $betsi::devices::current_vgs - $slack} {
    error "$quantity is not played back below VGS = [format %g $betsi::devices::current_vgs] V, and VGS = [format %g $vgs] V was asked for:\
      the card's channel current has a floor below there, and a cubic can't follow its corner"
  }
  if {$floored && $vds < $betsi::devices::floor} {
    error "$quantity is not tabulated below VDS = [format %g [expr {1000 * $betsi::devices::floor}]] mV, and VDS = [format %g $vds] V was asked for"
  }

  if {[dict exists $set fast $source]} {
    set value [fast_query [dict get $set fast] $set $source $quantity $vgs $vds $celsius]
  } else {
    set value [general_query $set $source $quantity $vgs $vds $celsius]
  }
  if {$log} {
    set value [expr {exp($value)}]
  }
  if {$quantity eq "id"} {
    set value [expr {$value * (1 - exp(-$vds / [betsi::devices::thermal_voltage $celsius]))}]
  }
  return $value
}

proc betsi::table::fast_query {fast set source quantity vgs vds celsius} {
  variable combine_after
  variable asked
  variable kept
  variable collapsed
  lassign [dict get $fast $source] xs ys xden yden surfaces
  lassign [axis_weights $xs $xden $vgs VGS "$quantity at VGS"] x0 wa wb wc wd
  lassign [axis_weights $ys $yden $vds VDS "$quantity at VDS"] y0 va vb vc vd
  set x1 [expr {$x0 + 1}]
  set x2 [expr {$x0 + 2}]
  set x3 [expr {$x0 + 3}]

  # A run asks for a few temperatures many times each. Once a quantity has been asked for
  # combine_after times at one temperature, its rows are combined over 1/T as they are needed and
  # kept; before that, the four temperatures are combined at the stencil's 16 points. Either way
  # the sum runs over blocks of a weight and four rows.
  set stem "[dict get $set id] $source $celsius"
  if {![info exists asked($stem)]} {
    if {[incr kept(asked)] > 10000} {
      array unset asked
      set kept(asked) 1
    }
    set asked($stem) 0
  }
  set blocks {}
  if {[incr asked($stem)] <= $combine_after} {
    lassign [temperature_weights $set $celsius] t0 weights
    foreach surface [lrange $surfaces $t0 $t0+3] weight $weights {
      if {$weight != 0} {
        lappend blocks $weight [lrange $surface $y0 $y0+3]
      }
    }
  } else {
    set rows {}
    for {set y $y0} {$y < $y0 + 4} {incr y} {
      set key "$stem $y"
      if {![info exists collapsed($key)]} {
        if {[incr kept(collapsed)] > 100000} {
          array unset collapsed
          set kept(collapsed) 1
        }
        set collapsed($key) [collapse $set $surfaces $y $celsius]
      }
      lappend rows $collapsed($key)
    }
    lappend blocks 1.0 $rows
  }

  set value 0.0
  foreach {weight rows} $blocks {
    lassign $rows r0 r1 r2 r3
    set value [expr {$value + $weight * (
      $va * ($wa * [lindex $r0 $x0] + $wb * [lindex $r0 $x1] + $wc * [lindex $r0 $x2] + $wd * [lindex $r0 $x3])
      + $vb * ($wa * [lindex $r1 $x0] + $wb * [lindex $r1 $x1] + $wc * [lindex $r1 $x2] + $wd * [lindex $r1 $x3])
      + $vc * ($wa * [lindex $r2 $x0] + $wb * [lindex $r2 $x1] + $wc * [lindex $r2 $x2] + $wd * [lindex $r2 $x3])
      + $vd * ($wa * [lindex $r3 $x0] + $wb * [lindex $r3 $x1] + $wc * [lindex $r3 $x2] + $wd * [lindex $r3 $x3]))}]
  }
  return $value
}

# One row of a surface at a temperature: the cubic over 1/T at every VGS point. At a table's own
# temperature it is that table's row.
proc betsi::table::collapse {set surfaces y celsius} {
  lassign [temperature_weights $set $celsius] t0 over
  set rows {}
  set weights {}
  foreach surface [lrange $surfaces $t0 $t0+3] weight $over {
    if {$weight != 0} {
      lappend rows [lindex $surface $y]
      lappend weights $weight
    }
  }
  if {[llength $rows] == 1 && [lindex $weights 0] == 1} {
    return [lindex $rows 0]
  }
  if {[llength $rows] == 4} {
    lassign $rows s0 s1 s2 s3
    lassign $weights w0 w1 w2 w3
    return [lmap a $s0 b $s1 c $s2 d $s3 {expr {$w0 * $a + $w1 * $b + $w2 * $c + $w3 * $d}}]
  }
  set found [lmap value [lindex $rows 0] {expr {[lindex $weights 0] * $value}}]
  foreach row [lrange $rows 1 end] weight [lrange $weights 1 end] {
    set found [lmap sum $found value $row {expr {$sum + $weight * $value}}]
  }
  return $found
}

# The stencil's first point and its four weights on an axis. Callers ask for several quantities
# at one bias in turn, so the last answer of each axis is kept.
proc betsi::table::axis_weights {axis denominators x name what} {
  variable last
  if {[info exists last($name)] && [lindex $last($name) 0] == $x && [lindex $last($name) 1] eq $axis} {
    return [lindex $last($name) 2]
  }
  set count [llength $axis]
  set at [lsearch -sorted -real -bisect $axis $x]
  if {$at >= 1 && $at <= $count - 3 && [lindex $axis $at] != $x} {
    set first [expr {$at - 1}]
  } else {
    set first [lindex [stencil $axis $x $what] 0]
  }
  lassign [lrange $axis $first $first+3] a b c d
  lassign [lindex $denominators $first] da db dc dd
  set pa [expr {$x - $a}]
  set pb [expr {$x - $b}]
  set pc [expr {$x - $c}]
  set pd [expr {$x - $d}]
  set found [list $first [expr {$pb * $pc * $pd / $da}] [expr {$pa * $pc * $pd / $db}] \
    [expr {$pa * $pb * $pd / $dc}] [expr {$pa * $pb * $pc / $dd}]]
  set last($name) [list $x $axis $found]
  return $found
}

# The first table and the four weights over 1/T at a temperature, kept for the temperatures asked
# for, which are few in any one run
proc betsi::table::temperature_weights {set celsius} {
  variable over
  variable kept
  set key "[dict get $set id] $celsius"
  if {[info exists over($key)]} {
    return $over($key)
  }
  set temps [dict get $set temps]
  set t0 [lindex [stencil $temps $celsius temperature] 0]
  set inverse [expr {1.0 / ($celsius + 273.15)}]
  lassign [lrange [dict get $set inverse] $t0 $t0+3] a b c d
  lassign [lindex [dict get $set fast temperature] $t0] da db dc dd
  set pa [expr {$inverse - $a}]
  set pb [expr {$inverse - $b}]
  set pc [expr {$inverse - $c}]
  set pd [expr {$inverse - $d}]
  set found [list $t0 [list [expr {$pb * $pc * $pd / $da}] [expr {$pa * $pc * $pd / $db}] \
    [expr {$pa * $pb * $pd / $dc}] [expr {$pa * $pb * $pc / $dd}]]]
  if {[incr kept(over)] > 1000} {
    array unset over
    set kept(over) 1
  }
  set over($key) $found
  return $found
}

# Any stencil: fewer than four temperatures or points on an axis, or axes that differ by temperature
proc betsi::table::general_query {set source quantity vgs vds celsius} {
  # temperature weights over 1/T
  lassign [stencil [dict get $set temps] $celsius temperature] t0 t1
  set over [weights [lrange [dict get $set inverse] $t0 $t1] [expr {1.0 / ($celsius + 273.15)}]]

  # each table's surface at the VGS and VDS weights, most often four points by four
  set xs ""
  set ys ""
  set value 0.0
  foreach table [lrange [dict get $set tables] $t0 $t1] weight $over {
    set surface [dict get $table surfaces $source]
    if {[dict get $surface vgs] ne $xs} {
      set xs [dict get $surface vgs]
      lassign [stencil $xs $vgs "$quantity at VGS"] x0 x1
      set across [weights [lrange $xs $x0 $x1] $vgs]
      lassign $across a b c d
      lassign [list $x0 [expr {$x0 + 1}] [expr {$x0 + 2}] [expr {$x0 + 3}]] i0 i1 i2 i3
    }
    if {[dict get $surface vds] ne $ys} {
      set ys [dict get $surface vds]
      lassign [stencil $ys $vds "$quantity at VDS"] y0 y1
      set down [weights [lrange $ys $y0 $y1] $vds]
    }
    set sum 0.0
    if {[llength $across] == 4} {
      foreach line [lrange [dict get $surface values] $y0 $y1] share $down {
        set sum [expr {$sum + $share * ($a * [lindex $line $i0] + $b * [lindex $line $i1]
          + $c * [lindex $line $i2] + $d * [lindex $line $i3])}]
      }
    } else {
      foreach line [lrange [dict get $surface values] $y0 $y1] share $down {
        set row 0.0
        foreach point [lrange $line $x0 $x1] part $across {
          set row [expr {$row + $part * $point}]
        }
        set sum [expr {$sum + $share * $row}]
      }
    }
    set value [expr {$value + $weight * $sum}]
  }
  return $value
}

# Benchmark

# Figures of playback on a folder of table files: every file loaded afresh as a run loads it (from
# its playback file where it has a valid one) and parsed afresh from its text, every device loaded
# with all its temperatures, and the three lists of query_lists
proc betsi::table::benchmark {folder {points 40}} {
  variable quantities
  variable currents
  set paths [lsort [glob -nocomplain -directory $folder -type f *.tsv]]
  if {![llength $paths]} {
    error "no device tables in $folder"
  }

  # file loads, and the text of each file parsed
  set spent 0
  set parsed 0
  set from_playback 0
  foreach path $paths {
    forget
    set started [clock microseconds]
    load_file $path
    incr spent [expr {[clock microseconds] - $started}]
    if {![catch {read_playback $path [file_stamp $path]} table] && $table ne ""} {
      incr from_playback
    }
    set started [clock microseconds]
    from_text $path [read_table $path]
    incr parsed [expr {[clock microseconds] - $started}]
  }
  set file_ms [expr {$spent / 1000.0 / [llength $paths]}]
  set text_ms [expr {$parsed / 1000.0 / [llength $paths]}]

  # device loads
  set sets {}
  set spent 0
  foreach device [devices_in $paths] {
    forget
    set started [clock microseconds]
    lappend sets [load $folder {*}$device "" {}]
    incr spent [expr {[clock microseconds] - $started}]
  }
  if {![llength $sets]} {
    error "no device in $folder has its tables named flavour_polarity_fN_TC.tsv"
  }
  set device_ms [expr {$spent / 1000.0 / [llength $sets]}]

  set lists [query_lists [llength $sets] $points]
  lassign [lmap list $lists {
    timed [lmap {device quantity vgs vds celsius} $list {list [lindex $sets $device] $quantity $vgs $vds $celsius}]
  }] bench study scattered

  return [dict create files [llength $paths] from_playback $from_playback file_ms $file_ms text_ms $text_ms \
    devices [llength $sets] device_ms $device_ms queries [lindex $bench 0] query_us [lindex $bench 1] \
    study [lindex $study 0] study_us [lindex $study 1] scattered [lindex $scattered 0] scattered_us [lindex $scattered 1]]
}

# Each {flavour polarity nfin} that table files of these paths name, once
proc betsi::table::devices_in {paths} {
  set devices {}
  foreach path $paths {
    if {[regexp {^(R|L|SL)_(n|p)_f([0-9]+)_} [file tail $path] -> flavour polarity nfin]
        && [list $flavour $polarity $nfin] ni $devices} {
      lappend devices [list $flavour $polarity $nfin]
    }
  }
  return $devices
}

# The benchmark's three lists of queries {device quantity vgs vds celsius ...} over devices 0 to
# count - 1: the lut bench's way; one temperature at a time and every quantity at each of points
# biases per device; and one quantity at each of 2,000 biases, each at a temperature of its own
proc betsi::table::query_lists {count points} {
  variable quantities
  variable currents

  # the lut bench's way: the middle of every interval of the tables' grid, VDS by VDS, and every
  # quantity that plays back there, at 50 C, on every sixth device
  set middles {}
  foreach axis {vgs vds} {
    set grid [betsi::devices::grid $axis]
    lappend middles [lmap low [lrange $grid 0 end-1] high [lrange $grid 1 end] {expr {($low + $high) / 2.0}}]
  }
  lassign $middles vgs_points vds_points
  set bench {}
  for {set device 0} {$device < $count} {incr device 6} {
    foreach vds $vds_points {
      foreach vgs $vgs_points {
        foreach quantity {id gm_id gds cgs cgd cgg} {
          if {($quantity in $currents && $vgs < $betsi::devices::current_vgs)
              || ($quantity eq "gm_id" && $vds < $betsi::devices::floor)} {
            continue
          }
          lappend bench $device $quantity $vgs $vds 50
        }
      }
    }
  }

  set study {}
  set k 0
  foreach celsius {10 50 100 25 125} {
    for {set device 0} {$device < $count} {incr device} {
      for {set point 0} {$point < $points} {incr point} {
        incr k
        set vgs [expr {-0.9 + 1.8 * fmod($k * 0.6180339887498949, 1.0)}]
        set vds [expr {0.9 * fmod($k * 0.7548776662466927, 1.0)}]
        foreach quantity {id gm_id gds cgs cgd cgg noise} {
          if {($quantity in $currents && $vgs < $betsi::devices::current_vgs)
              || ($quantity in {gm_id noise} && $vds < $betsi::devices::floor)
              || ($quantity eq "noise" && ($vgs < 0 || $vds < 0.05))} {
            continue
          }
          lappend study $device $quantity $vgs $vds $celsius
        }
      }
    }
  }
  set scattered {}
  for {set k 0} {$k < 2000} {incr k} {
    set quantity [lindex $quantities [expr {$k % [llength $quantities]}]]
    set low_vgs [expr {$quantity eq "noise" ? 0.0 : $quantity in $currents ? $betsi::devices::current_vgs : -0.9}]
    set low_vds [expr {$quantity eq "noise" ? 0.05 : $quantity eq "gm_id" ? $betsi::devices::floor : 0.0}]
    set vgs [expr {$low_vgs + (0.9 - $low_vgs) * fmod($k * 0.6180339887498949, 1.0)}]
    set vds [expr {$low_vds + (0.9 - $low_vds) * fmod($k * 0.7548776662466927, 1.0)}]
    set celsius [expr {125.0 * fmod($k * 0.5698402909980532, 1.0)}]
    lappend scattered [expr {$k / [llength $quantities] % $count}] $quantity $vgs $vds $celsius
  }
  return [list $bench $study $scattered]
}

# The count of queries, each {set quantity vgs vds celsius}, and their mean time in us
proc betsi::table::timed {queries} {
  set started [clock microseconds]
  foreach entry $queries {
    query {*}$entry
  }
  return [list [llength $queries] [expr {double([clock microseconds] - $started) / [llength $queries]}]]
}

# The benchmark's figures as bin/betsi bench playback prints them
proc betsi::table::benchmark_report {folder} {
  set figures [benchmark $folder]
  return [list \
    [format "playback: %.0f us a query over %d queries, as the lut bench asks at 50 C" \
      [dict get $figures query_us] [dict get $figures queries]] \
    [format "playback: %.0f us a query over %d queries, 40 biases a device at each of five temperatures" \
      [dict get $figures study_us] [dict get $figures study]] \
    [format "playback: %.0f us a query over %d queries, one quantity at each bias and a temperature of its own" \
      [dict get $figures scattered_us] [dict get $figures scattered]] \
    [format "playback: %.0f ms a load over %d table files (%d from their playback files)" [dict get $figures file_ms] \
      [dict get $figures files] [dict get $figures from_playback]] \
    [format "playback: %.0f ms to parse a table file's text" [dict get $figures text_ms]] \
    [format "playback: %.0f ms a device load over %d devices, all temperatures of each" \
      [dict get $figures device_ms] [dict get $figures devices]]]
}
