# The lut bench: every quantity of the DC tables against fresh ngspice operating points at the
# middle of every VGS and VDS interval of the grid

namespace eval betsi::bench::lut {
  variable probes {ids gm gds cgs cgd cgg}
  variable figures {id id gm_id gm_id gds gds cgs cgs cgd cgd cgg cgg}
}

# DC sweeps over the middles of the VGS intervals: each table sweep but the last also takes the
# interval up to the next sweep's first point
proc betsi::bench::lut::sweeps {} {
  set tables [betsi::devices::vgs_sweeps]
  set found {}
  foreach sweep $tables next [lrange $tables 1 end] {
    lassign $sweep first last step
    set half [expr {$step / 2.0}]
    if {$next ne ""} {
      if {abs([lindex $next 0] - ($last + $step)) > 1e-9} {
        error "the table sweeps leave a gap from $last V to [lindex $next 0] V"
      }
      set top [expr {$last + $half}]
    } else {
      set top [expr {$last - $half}]
    }
    lappend found [lmap value [list [expr {$first + $half}] $top $step] {betsi::devices::fmt [expr {round(1e9 * $value) / 1e9}]}]
  }
  return $found
}

proc betsi::bench::lut::vds_values {} {
  return [betsi::bench::midpoints [betsi::devices::grid vds]]
}

# Every bias point in the order of the run
proc betsi::bench::lut::points {} {
  set found {}
  foreach vds [vds_values] {
    foreach sweep [sweeps] {
      foreach vgs [betsi::devices::steps {*}$sweep] {
        lappend found [list $vgs $vds]
      }
    }
  }
  return $found
}

# Below current_vgs only the capacitances are played back, and gm/ID only from its floor
proc betsi::bench::lut::checked {vgs vds} {
  if {$vgs < $betsi::devices::current_vgs} {
    return {cgs cgd cgg}
  }
  if {$vds < $betsi::devices::floor} {
    return {id gds cgs cgd cgg}
  }
  return {id gm_id gds cgs cgd cgg}
}

proc betsi::bench::lut::analyses {sign device} {
  variable probes
  set saved [concat v(g) v(d) [lmap probe $probes {string cat $device \[ $probe \]}]]
  set lines [list "set wr_singlescale" "set wr_vecnames" "set appendwrite" "save [join $saved]"]
  foreach vds [vds_values] {
    lappend lines "alter vd dc=[betsi::devices::fmt [expr {$sign * $vds}]]"
    foreach sweep [sweeps] {
      lappend lines "dc vg [join [lmap value $sweep {betsi::devices::fmt [expr {$sign * $value}]}]]" \
        "wrdata lut.txt [join $saved]"
    }
  }
  return [list $lines [dict create files lut.txt]]
}

# {vgs vds {quantity value ...}} for every point, as magnitudes
proc betsi::bench::lut::references {key sign device} {
  variable probes
  set rows [betsi::devices::read_sweeps [betsi::spice::kept $key lut.txt] $sign \
    [dict create sweeps [sweeps] vds [vds_values] device $device probes $probes]]
  set found {}
  foreach row $rows {
    lassign $row vgs vds ids gm gds cgs cgd cgg
    set id [expr {$sign * $ids}]
    if {$id <= 0} {
      error "ngspice gives ids = $ids at VGS = $vgs V, VDS = $vds V, against the device's polarity"
    }
    lappend found [list $vgs $vds [dict create id $id gm_id [expr {$gm / $id}] gds $gds cgs $cgs cgd $cgd cgg $cgg]]
  }
  return $found
}

# bin/betsi check lut, run by signoff at each corner of the devices configuration
proc betsi::bench::lut::run {opts} {
  variable figures
  betsi::bench::device_run lut $opts $figures
  set points [points]
  set low [llength [lmap point $points {expr {[checked {*}$point] eq {cgs cgd cgg} ? $point : [continue]}}]]
  puts "$low of [llength $points] bias points per device lie below VGS [format %g $betsi::devices::current_vgs] V and were checked\
    for Cgs, Cgd and Cgg only: the tables don't play back current, gm/ID or gds there, because the card's channel current\
    has a floor below and a cubic can't follow its corner"
}
