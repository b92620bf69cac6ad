# The noise bench: drain-current noise density at the tables' frequency against a direct .noise
# run at the middle of every interval of the noise grid

namespace eval betsi::bench::noise {
  variable figures {noise density}
}

proc betsi::bench::noise::points {} {
  set found {}
  foreach vds [betsi::bench::midpoints [betsi::devices::grid noise_vds]] {
    foreach vgs [betsi::bench::midpoints [betsi::devices::grid noise_vgs]] {
      lappend found [list $vgs $vds]
    }
  }
  return $found
}

proc betsi::bench::noise::checked {vgs vds} {
  return {noise}
}

# One .noise analysis per point, since a noise run can't sweep a source
proc betsi::bench::noise::analyses {sign device} {
  set lines {}
  set names {}
  set n 0
  foreach point [points] {
    lassign $point vgs vds
    incr n
    lappend lines "alter vg dc=[betsi::devices::fmt [expr {$sign * $vgs}]]" "alter vd dc=[betsi::devices::fmt [expr {$sign * $vds}]]" \
      "noise v(out) vg lin 1 $betsi::devices::noise_hz $betsi::devices::noise_hz" "let noise_$n = onoise_spectrum" "print noise_$n"
    lappend names noise_$n
  }
  return [list $lines [dict create measures $names]]
}

proc betsi::bench::noise::references {key sign device} {
  set values [betsi::spice::results $key]
  set found {}
  set n 0
  foreach point [points] {
    lappend found [list {*}$point [dict create noise [dict get $values noise_[incr n]]]]
  }
  return $found
}

# bin/betsi check noise, run by signoff at each corner of the devices configuration
proc betsi::bench::noise::run {opts} {
  variable figures
  betsi::bench::device_run noise $opts $figures
}
