# Device tables: one ngspice session per flavour, polarity, fin count and temperature

namespace eval betsi::devices {
  variable length 2e-08
  variable polarities {n p}
  variable temperatures {0 25 75 125}
  variable sets {sample {1 2 3} full {1 2 3 4}}
  # gm/ID and noise are tabulated from this VDS up
  variable floor 0.01
  # Current, gm/ID and gds are played back from this VGS up. The channel current of each device
  # has a floor below it (the corner lies at -0.18 V or lower in the sample's tables), and a
  # cubic through the table points can't follow that corner.
  variable current_vgs -0.1
  variable noise_hz 10
  variable columns {vgs vds id gm_id gds cgs cgd cgg igs igd igidl igisl}
  variable probes {ids gm gds cgs cgd cgg igs igd igidl igisl}
  variable boltzmann 1.380649e-23
  variable charge 1.602176634e-19
}

proc betsi::devices::fmt {value} {
  return [format %.9g $value]
}

# Rounded to the nanovolt, so that a sum of steps crossing zero gives 0 and not -1e-17
proc betsi::devices::steps {first last step} {
  set values {}
  set count [expr {round(($last - $first) / $step)}]
  for {set i 0} {$i <= $count} {incr i} {
    lappend values [fmt [expr {round(1e9 * ($first + $i * $step)) / 1e9}]]
  }
  return $values
}

# The DC sweeps of VGS, each first, last and step: 50 mV steps below the current's playback
# limit and 10 mV steps from it
proc betsi::devices::vgs_sweeps {} {
  variable current_vgs
  return [list [list -0.9 [fmt [expr {$current_vgs - 0.05}]] 0.05] [list $current_vgs 0.9 0.01]]
}

# Bias grids, in volts, as magnitudes. Every quantity of the DC table shares the VGS and VDS
# grids; the noise table keeps its own coarser grid, from VGS = 0.
proc betsi::devices::grid {which} {
  switch -- $which {
    vgs {
      set values {}
      foreach sweep [vgs_sweeps] {
        lappend values {*}[steps {*}$sweep]
      }
      return $values
    }
    vds {return [concat {0 0.0005 0.001 0.0025 0.005 0.01} [steps 0.025 0.9 0.025]]}
    noise_vgs {return [steps 0 0.9 0.025]}
    noise_vds {return {0.05 0.1 0.2 0.35 0.5 0.7 0.9}}
    default {error "no bias grid $which"}
  }
}

proc betsi::devices::thermal_voltage {celsius} {
  variable boltzmann
  variable charge
  return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

proc betsi::devices::check_polarity {polarity} {
  variable polarities
  if {$polarity ni $polarities} {
    error "polarity is n or p, not \"$polarity\""
  }
  return [expr {$polarity eq "n" ? 1 : -1}]
}

proc betsi::devices::nfins {set} {
  variable sets
  if {![dict exists $sets $set]} {
    error "no device set $set; the sets are [join [dict keys $sets] {, }]"
  }
  return [dict get $sets $set]
}

proc betsi::devices::name {flavour polarity nfin {celsius ""}} {
  if {$celsius eq ""} {
    return ${flavour}_${polarity}_f$nfin
  }
  return ${flavour}_${polarity}_f${nfin}_[format %g $celsius]C
}

# The temperatures that signoff checks the tables at, read from the locked corners
proc betsi::devices::check_temperatures {limits} {
  set found {}
  foreach {- celsius} [regexp -all -inline -line {^\s*temp\s*=\s*(\S+)\s*$} [betsi::spice::read_file $limits]] {
    if {![betsi::is_number $celsius]} {
      error "$limits gives a corner temperature of \"$celsius\""
    }
    lappend found $celsius
  }
  if {![llength $found]} {
    error "$limits names no corner temperature"
  }
  return $found
}

# A temperature point added to mend a miss must keep every check temperature off the grid.
proc betsi::devices::add_temperature {grid celsius checked} {
  if {![betsi::is_number $celsius] || $celsius < -40 || $celsius > 125} {
    error "a table temperature must lie within the cards' -40 C to 125 C, not \"$celsius\""
  }
  foreach value $checked {
    if {abs($celsius - $value) < 1e-9} {
      error "[format %g $celsius] C is a temperature that the tables are checked at, so it can't be a table point"
    }
  }
  foreach value $grid {
    if {abs($celsius - $value) < 1e-9} {
      error "[format %g $celsius] C is a table point already"
    }
  }
  return [lsort -real [concat $grid $celsius]]
}

# Device netlist

# One subcircuit per device (ports d g s b), and betsi_devices, which holds every device of a set
# with its own drain and gate ports and one shared source and bulk port
proc betsi::devices::subcircuit {flavour polarity nfin} {
  variable length
  check_polarity $polarity
  set model [betsi::kit::model $flavour [expr {$polarity eq "n" ? "nmos" : "pmos"}]]
  set cell betsi_[name $flavour $polarity $nfin]
  return [list $cell ".subckt $cell d g s b\nn1 d g s b $model L=$length nfin=$nfin\n.ends $cell"]
}

proc betsi::devices::members {flavours nfins} {
  variable polarities
  set found {}
  foreach flavour $flavours {
    foreach polarity $polarities {
      foreach nfin $nfins {
        lappend found [list $flavour $polarity $nfin]
      }
    }
  }
  return $found
}

proc betsi::devices::netlist {flavours nfins} {
  set parts [list "* BETSI device netlist, written by bin/betsi devices"]
  set ports {}
  set instances {}
  foreach member [members $flavours $nfins] {
    lassign [subcircuit {*}$member] cell text
    lappend parts $text
    set tag [string range $cell 6 end]
    lappend ports d_$tag g_$tag
    lappend instances "x$tag d_$tag g_$tag s s $cell"
  }
  lappend parts ".subckt betsi_devices [join $ports] s\n[join $instances \n]\n.ends betsi_devices"
  return [join $parts \n\n]\n
}

proc betsi::devices::subcircuit_file {folder flavour polarity nfin} {
  lassign [subcircuit $flavour $polarity $nfin] cell text
  set path [file join $folder $cell.sp]
  betsi::spice::write_file $path "* BETSI device netlist, written by bin/betsi devices\n$text\n"
  return [file normalize $path]
}

# Deck

proc betsi::devices::deck {flavour polarity nfin celsius netlist} {
  variable probes
  variable noise_hz
  set sign [check_polarity $polarity]
  set saved [list v(g) v(d)]
  foreach probe $probes {
    lappend saved @n.xdut.n1\[$probe\]
  }
  set sweeps [list "save [join $saved]"]
  foreach vds [grid vds] {
    lappend sweeps "alter vd dc=[fmt [expr {$sign * $vds}]]"
    foreach sweep [vgs_sweeps] {
      lappend sweeps "dc vg [join [lmap value $sweep {fmt [expr {$sign * $value}]}]]"
      lappend sweeps "wrdata dc.txt [join $saved]"
    }
  }
  set noise {}
  foreach vds [grid noise_vds] {
    foreach vg [grid noise_vgs] {
      lappend noise "alter vg dc=[fmt [expr {$sign * $vg}]]" "alter vd dc=[fmt [expr {$sign * $vds}]]"
      lappend noise "noise v(out) vg lin 1 $noise_hz $noise_hz" "echo noise_point $vg $vds \$&onoise_spectrum"
    }
  }
  set text [betsi::spice::render devices.sp [list \
    title "[name $flavour $polarity $nfin $celsius] device tables" \
    models [betsi::kit::model_card] netlist $netlist cell [lindex [subcircuit $flavour $polarity $nfin] 0] \
    temp [fmt $celsius] sweeps [join $sweeps \n] noise [join $noise \n]]]
  set meta [dict create temps [betsi::spice::deck_temperatures $celsius] files {table.tsv} \
    device [dict create flavour $flavour polarity $polarity nfin $nfin temp $celsius noise_hz $noise_hz]]
  return [list $text [list [betsi::kit::model_card] $netlist [betsi::kit::osdi]] $meta]
}

proc betsi::devices::job {flavour polarity nfin celsius netlist} {
  return [betsi::spice::job {*}[deck $flavour $polarity $nfin $celsius $netlist]]
}

# Run output

# wrdata blocks, each a header line and one row per VGS step of one sweep, in the order of the
# VDS values and, within each VDS, of the sweeps. The layout may give other sweeps, VDS values,
# device and probes than the tables' own.
proc betsi::devices::read_sweeps {path sign {layout {}}} {
  set layout [dict merge [dict create sweeps [vgs_sweeps] vds [grid vds] device @n.xdut.n1 \
    probes $betsi::devices::probes] $layout]
  lassign [lmap key {sweeps vds device probes} {dict get $layout $key}] sweeps vds device probes
  set names [concat v-sweep v(g) v(d) [lmap probe $probes {string cat $device \[ $probe \]}]]
  if {![file isfile $path]} {
    error "the run wrote no [file tail $path]"
  }
  set vgs {}
  foreach sweep $sweeps {
    lappend vgs {*}[steps {*}$sweep]
  }

  # first VGS index and row count of every block
  set blocks {}
  foreach y $vds {
    set start 0
    foreach sweep $sweeps {
      set count [llength [steps {*}$sweep]]
      lappend blocks [list $y $start $count]
      incr start $count
    }
  }

  set rows {}
  set block -1
  set number 0
  foreach line [split [string trim [betsi::spice::read_file $path]] \n] {
    incr number
    if {[lindex $line 0] eq "v-sweep"} {
      if {[join $line] ne [join $names]} {
        error "[file tail $path] line $number has the columns \"$line\""
      }
      incr block
      if {$block >= [llength $blocks]} {
        error "[file tail $path] holds more sweeps than the bias grid"
      }
      lassign [lindex $blocks $block] y at count
      set end [expr {$at + $count}]
      continue
    }
    if {$block < 0 || [llength $line] != [llength $names]} {
      error "[file tail $path] line $number can't be read: \"$line\""
    }
    foreach value $line {
      if {![betsi::is_number $value]} {
        error "[file tail $path] line $number holds \"$value\""
      }
    }
    if {$at >= $end} {
      error "[file tail $path] line $number lies past the end of its sweep"
    }
    set want_g [expr {$sign * [lindex $vgs $at]}]
    set want_d [expr {$sign * $y}]
    if {abs([lindex $line 1] - $want_g) > 1e-6 || abs([lindex $line 2] - $want_d) > 1e-9} {
      error "[file tail $path] line $number lies at VG = [lindex $line 1], VD = [lindex $line 2], not at $want_g, $want_d"
    }
    lappend rows [list [lindex $vgs $at] $y {*}[lrange $line 3 end]]
    incr at
  }
  if {[llength $rows] != [llength $vgs] * [llength $vds]} {
    error "[file tail $path] holds [llength $rows] rows, and the bias grid has [expr {[llength $vgs] * [llength $vds]}]"
  }
  return $rows
}

# Magnitudes of a sweep row, checked for sign and for what the logs of the tables need
proc betsi::devices::table_row {row sign} {
  variable floor
  lassign $row vgs vds ids gm gds cgs cgd cgg igs igd igidl igisl
  set id [expr {$sign * $ids}]
  set where "at VGS = $vgs V, VDS = $vds V"
  if {$id < 0} {
    error "ids is $ids $where, against the device's polarity"
  }
  if {$vds > 0 && $id <= 0} {
    error "ids is $ids $where, where the current table needs a current"
  }
  if {$gds <= 0} {
    error "gds is $gds $where; the gds table needs a positive value"
  }
  set gm_id -
  if {$vds >= $floor - 1e-12} {
    set gm_id [fmt [expr {$gm / $id}]]
  }
  set out [list $vgs $vds [fmt $id] $gm_id [fmt $gds] [fmt $cgs] [fmt $cgd] [fmt $cgg]]
  foreach value [list $igs $igd $igidl $igisl] {
    lappend out [fmt [expr {abs($value)}]]
  }
  return $out
}

proc betsi::devices::read_noise {text} {
  set found [dict create]
  foreach {line vg vds value} [regexp -all -inline -line {^noise_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text] {
    if {![betsi::is_number $value] || $value <= 0} {
      error "the noise density at VGS = $vg V, VDS = $vds V is \"$value\""
    }
    if {[dict exists $found "$vg $vds"]} {
      error "the log gives the noise at VGS = $vg V, VDS = $vds V twice"
    }
    dict set found "$vg $vds" $value
  }
  set rows {}
  foreach vds [grid noise_vds] {
    foreach vg [grid noise_vgs] {
      if {![dict exists $found "$vg $vds"]} {
        error "the log lacks the noise at VGS = $vg V, VDS = $vds V"
      }
      lappend rows [list $vg $vds [dict get $found "$vg $vds"]]
    }
  }
  if {[dict size $found] != [llength $rows]} {
    error "the log gives noise at [dict size $found] points, and the noise grid has [llength $rows]"
  }
  return $rows
}

proc betsi::devices::header {device key version} {
  set lines {}
  foreach field {flavour polarity nfin temp noise_hz} {
    lappend lines "# $field [dict get $device $field]"
  }
  lappend lines "# deck $key" "# ngspice $version"
  return $lines
}

# The worker's part: the table file, written only from a run whose every row checks
proc betsi::devices::job_table {folder meta key} {
  variable columns
  set device [dict get $meta device]
  set sign [check_polarity [dict get $device polarity]]
  set lines [header $device $key [betsi::spice::ngspice_version]]
  lappend lines "table dc" [join $columns \t]
  set rows [read_sweeps [file join $folder dc.txt] $sign]
  foreach row $rows {
    lappend lines [join [table_row $row $sign] \t]
  }
  set noise [read_noise [betsi::spice::read_file [file join $folder ngspice.log]]]
  lappend lines "table noise" [join [list vgs vds noise] \t]
  foreach row $noise {
    lappend lines [join $row \t]
  }
  betsi::spice::write_file [file join $folder table.tsv] [join $lines \n]\n
  file delete [file join $folder dc.txt]
  return [dict create rows [llength $rows] noise_points [llength $noise]]
}

# Step

# Every table of a set, in one batch of jobs; the table files go to folder
proc betsi::devices::build {flavours nfins folder} {
  variable temperatures
  set checked [check_temperatures [file join $betsi::root signoff devices.limits.toml]]
  set grid {}
  foreach celsius $temperatures {
    set grid [add_temperature $grid $celsius $checked]
  }
  set keys [dict create]
  betsi::spice::write_file [file join $folder devices.sp] [netlist $flavours $nfins]
  foreach member [members $flavours $nfins] {
    set netlist [subcircuit_file [file join $folder netlist] {*}$member]
    foreach celsius $grid {
      dict set keys [name {*}$member $celsius] [job {*}$member $celsius $netlist]
    }
  }
  betsi::spice::run_jobs devices
  # A table equal to the one in place is left alone, so that its playback file stays valid.
  dict for {table key} $keys {
    set source [betsi::spice::kept $key table.tsv]
    set target [file join $folder $table.tsv]
    if {![file isfile $target] || [file size $target] != [file size $source]
        || [betsi::spice::read_file $target] ne [betsi::spice::read_file $source]} {
      file copy -force $source $target
    }
  }
  return [dict keys $keys]
}

# A device or one of its quantities that missed its playback bound is held back from every
# use. It stands in signoff/pending as betsi:devices/NAME or betsi:devices/NAME/QUANTITY, with
# its measured error as the reason.
proc betsi::devices::withheld {pending} {
  set found [dict create]
  foreach row [betsi::pending::rows $pending] {
    set key [dict get $row key]
    if {![string match betsi:devices/* $key]} {
      continue
    }
    set parts [split [string range $key 14 end] /]
    lassign $parts device quantity
    if {[llength $parts] > 2 || ![regexp {^(R|L|SL)_(n|p)_f[1-9]$} $device]
        || ($quantity ne "" && $quantity ni {id gm_id gds cgs cgd cgg noise})} {
      error "signoff/pending line [dict get $row line]: $key names no device table or quantity"
    }
    dict lappend found $device [expr {$quantity eq "" ? "all" : $quantity}]
  }
  return $found
}
