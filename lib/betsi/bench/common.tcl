# What the signoff benches share: their environment, the pending file, relative errors and the
# device-table playback against fresh ngspice runs

namespace eval betsi::bench {}

proc betsi::bench::environment {names} {
  foreach name $names {
    if {![info exists ::env($name)] || $::env($name) in {"" none}} {
      error "$name is not set; signoff runs this bench"
    }
  }
}

proc betsi::bench::pending_file {opts} {
  set path [dict get $opts pending]
  return [expr {$path eq "" ? [file join $betsi::root signoff pending] : $path}]
}

# The header's temperature is the one the log must show.
proc betsi::bench::header_temperature {header} {
  set found [regexp -all -inline -line -nocase {^\.temp\s+(\S+)\s*$} [betsi::spice::read_file $header]]
  if {[llength $found] != 2 || ![betsi::is_number [lindex $found 1]]} {
    error "$header sets no single .temp"
  }
  return [lindex $found 1]
}

proc betsi::bench::error_pct {value reference} {
  if {![betsi::is_number $reference] || $reference == 0} {
    error "a reference of \"$reference\" can't give a relative error"
  }
  return [expr {100.0 * abs($value - $reference) / abs($reference)}]
}

# Middles of every interval of a grid
proc betsi::bench::midpoints {axis} {
  set found {}
  foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
    lappend found [betsi::devices::fmt [expr {round(1e9 * ($low + $high) / 2.0) / 1e9}]]
  }
  return $found
}

# Device tables

# The devices that betsi_devices holds, in port order, from a netlist or the files it includes
proc betsi::bench::wrapper {netlist {depth 0}} {
  if {![file isfile $netlist]} {
    error "no device netlist $netlist"
  }
  set text [betsi::spice::read_file $netlist]
  if {[regexp -line -nocase {^\.subckt\s+betsi_devices\s+(.*)$} $text -> ports]} {
    set tags {}
    foreach {drain gate} [lrange $ports 0 end-1] {
      if {![regexp {^d_(\S+)$} $drain -> tag] || $gate ne "g_$tag"} {
        error "$netlist: betsi_devices has the ports $drain $gate, not d_NAME g_NAME"
      }
      lappend tags $tag
    }
    return $tags
  }
  if {$depth < 4} {
    foreach {- path} [regexp -all -inline -line -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $text] {
      if {[catch {wrapper [file join [file dirname $netlist] $path] [expr {$depth + 1}]} tags] == 0} {
        return $tags
      }
    }
  }
  error "$netlist holds no betsi_devices"
}

# One reference run of a device; the kind's own procedures give its analyses. The reference takes
# its models and temperature from the header alone.
proc betsi::bench::device_deck {kind flavour polarity nfin header netlist} {
  set sign [betsi::devices::check_polarity $polarity]
  set celsius [header_temperature $header]
  set tag [betsi::devices::name $flavour $polarity $nfin]
  set members [wrapper $netlist]
  if {$tag ni $members} {
    error "$netlist: betsi_devices does not hold $tag"
  }
  set ports {}
  foreach member $members {
    lappend ports {*}[expr {$member eq $tag ? {drain g} : {0 0}}]
  }
  lassign [${kind}::analyses $sign @n.xdut.x$tag.n1] lines meta
  set text [betsi::spice::render device_check.sp [list \
    title "$tag $kind check" header $header netlist $netlist ports [join $ports] points [join $lines \n]]]
  dict set meta temps [betsi::spice::deck_temperatures $celsius]
  set includes [lsort -unique [concat [betsi::spice::included $header] [betsi::spice::included $netlist] [betsi::kit::osdi]]]
  return [list $text $includes $meta]
}

# Errors of one table set against its reference run, a record per point and quantity
proc betsi::bench::device_compare {kind set flavour polarity nfin celsius key} {
  set sign [betsi::devices::check_polarity $polarity]
  set records {}
  foreach entry [${kind}::references $key $sign @n.xdut.x[betsi::devices::name $flavour $polarity $nfin].n1] {
    lassign $entry vgs vds reference
    foreach quantity [${kind}::checked $vgs $vds] {
      if {$quantity in [dict get $set withheld]} {
        continue
      }
      set table [betsi::table::query $set $quantity $vgs $vds $celsius]
      set ref [dict get $reference $quantity]
      lappend records [dict create table [betsi::devices::name $flavour $polarity $nfin $celsius] quantity $quantity \
        vgs $vgs vds $vds value $table reference $ref error [error_pct $table $ref]]
    }
  }
  return $records
}

proc betsi::bench::device_playback {kind flavours nfins folder header netlist celsius {withheld {}}} {
  set sets [dict create]
  set keys [dict create]
  if {abs([header_temperature $header] - $celsius) > 1e-9} {
    error "the header sets .temp [header_temperature $header], and the corner is at $celsius C"
  }
  foreach member [betsi::devices::members $flavours $nfins] {
    set name [betsi::devices::name {*}$member]
    set held [expr {[dict exists $withheld $name] ? [dict get $withheld $name] : {}}]
    if {"all" in $held} {
      continue
    }
    set id [join $member /]
    dict set sets $id [betsi::table::load $folder {*}$member "" $held]
    dict set keys $id [betsi::spice::job {*}[device_deck $kind {*}$member $header $netlist]]
  }
  betsi::spice::run_jobs $kind
  set records {}
  dict for {id key} $keys {
    lappend records {*}[device_compare $kind [dict get $sets $id] {*}[split $id /] $celsius $key]
  }
  return $records
}

# The lut and noise benches: every point to KIND.tsv in the signoff folder, and the worst error
# of each quantity as FIGURE_error_pct
proc betsi::bench::device_run {kind opts figures} {
  environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_DIR}
  betsi::spice::configure -build [file join $::env(SIGNOFF_DIR) betsi]
  betsi::spice::reset_step
  set withheld [betsi::devices::withheld [betsi::spice::read_file [pending_file $opts]]]
  dict for {device quantities} $withheld {
    puts "withheld after a playback miss, and not checked: $device [join $quantities {, }]"
  }
  set records [device_playback $kind [betsi::steps::words [dict get $opts flavours]] \
    [betsi::steps::words [dict get $opts nfins]] [dict get $opts tables] [file normalize $::env(SIGNOFF_HEADER)] \
    [file normalize $::env(SIGNOFF_NETLIST)] $::env(SIGNOFF_TEMP) $withheld]
  set lines [list [join {table quantity vgs vds value reference error_pct} \t]]
  foreach record $records {
    lappend lines [join [dict values $record] \t]
  }
  betsi::spice::write_file [file join $::env(SIGNOFF_DIR) $kind.tsv] [join $lines \n]\n
  foreach {quantity figure} $figures {
    set worst [betsi::worst [lmap record $records {
      expr {[dict get $record quantity] eq $quantity ? $record : [continue]}
    }] playback]
    puts [format "worst %s: %s at VGS %s V, VDS %s V: table %.6g, ngspice %.6g" $quantity [dict get $worst table] \
      [dict get $worst vgs] [dict get $worst vds] [dict get $worst value] [dict get $worst reference]]
    puts [format "%s_error_pct = %.4f" $figure [dict get $worst error]]
  }
  puts "[llength $records] points compared; every point in [file join $::env(SIGNOFF_DIR) $kind.tsv]"
  return $records
}
