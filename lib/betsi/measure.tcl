# Delay, slew, charge and settling measured on ngspice waves

namespace eval betsi::measure {}

# wrdata with wr_singlescale and wr_vecnames: a header row, then one row per time point
proc betsi::measure::read_wave {path names} {
  if {![file isfile $path]} {
    error "no wave file $path"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  set lines [split [string trim $text] \n]
  if {[llength $lines] < 3} {
    error "$path holds no wave"
  }
  set header [lindex $lines 0]
  if {[llength $header] != [llength $names]} {
    error "$path has columns \"$header\", and [llength $names] were asked for"
  }
  set columns [lrepeat [llength $names] {}]
  set row 1
  foreach line [lrange $lines 1 end] {
    incr row
    if {[llength $line] != [llength $names]} {
      error "$path line $row has [llength $line] fields, not [llength $names]"
    }
    set at 0
    foreach value $line {
      if {![betsi::is_number $value]} {
        error "$path line $row holds \"$value\""
      }
      lset columns $at end+1 $value
      incr at
    }
  }
  set wave [dict create]
  foreach name $names column $columns {
    dict set wave $name $column
  }
  return $wave
}

# Times at which values cross level in a direction (rise or fall), by linear interpolation
proc betsi::measure::crossings {times values level direction {from -1e300} {to 1e300}} {
  if {$direction ni {rise fall}} {
    error "a crossing is rise or fall, not $direction"
  }
  set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
  set found {}
  set previous ""
  foreach time $times value $values {
    set over [expr {$sign * ($value - $level)}]
    if {$previous ne "" && $time > $from && $last_time < $to && $previous < 0 && $over >= 0} {
      set at [expr {$last_time + ($time - $last_time) * $previous / ($previous - $over)}]
      if {$at >= $from && $at <= $to} {
        lappend found $at
      }
    }
    set previous $over
    set last_time $time
  }
  return $found
}

proc betsi::measure::value_at {times values time} {
  set last_time ""
  foreach t $times v $values {
    if {$t >= $time} {
      if {$last_time eq "" || $t == $last_time} {
        return $v
      }
      return [expr {$last_value + ($v - $last_value) * ($time - $last_time) / ($t - $last_time)}]
    }
    set last_time $t
    set last_value $v
  }
  # the deck writes its stop time to nine digits
  if {$last_time ne "" && $time - $last_time <= 1e-6 * abs($time)} {
    return $last_value
  }
  error "time $time lies after the wave's end at $last_time"
}

proc betsi::measure::one_crossing {times values level direction from to what} {
  set found [crossings $times $values $level $direction $from $to]
  if {![llength $found]} {
    error "$what never crosses [format %.4g $level] V ($direction) between [format %.4g $from] s and [format %.4g $to] s"
  }
  if {[llength $found] > 1} {
    error "$what crosses [format %.4g $level] V ($direction) [llength $found] times between [format %.4g $from] s and [format %.4g $to] s"
  }
  return [lindex $found 0]
}

# One edge: the input crosses once, the output crosses once and settles at its level.
# th holds fractions of the swing: in_rise in_fall out_rise out_fall lower_rise upper_rise lower_fall upper_fall, and derate.
proc betsi::measure::edge {wave vdd th edge} {
  set times [dict get $wave time]
  set from [dict get $edge from]
  set to [dict get $edge to]
  set in [dict get $edge in]
  set out [dict get $edge out]
  set t_in [one_crossing $times [dict get $wave vin] [expr {[dict get $th in_$in] * $vdd}] $in $from $to input]
  set t_out [one_crossing $times [dict get $wave vout] [expr {[dict get $th out_$out] * $vdd}] $out $from $to output]
  set lower [one_crossing $times [dict get $wave vout] [expr {[dict get $th lower_$out] * $vdd}] $out $from $to "output (slew)"]
  set upper [one_crossing $times [dict get $wave vout] [expr {[dict get $th upper_$out] * $vdd}] $out $from $to "output (slew)"]
  set slew [expr {$out eq "rise" ? $upper - $lower : $lower - $upper}]
  if {$slew <= 0} {
    error "output slew between [format %.4g $from] s and [format %.4g $to] s is not positive"
  }
  set level [final_level $edge $vdd]
  set end [value_at $times [dict get $wave vout] $to]
  if {abs($end - $level) > 0.02 * $vdd} {
    error "output is [format %.4g $end] V at [format %.4g $to] s, not settled at its DC level of [format %.4g $level] V"
  }
  return [list delay [expr {$t_out - $t_in}] slew [expr {$slew / [dict get $th derate]}]]
}

# Where the output settles after an edge: its DC level when the edge gives one, which must lie
# within 10% of the supply from the rail, else the rail
proc betsi::measure::final_level {edge vdd} {
  set rail [expr {[dict get $edge out] eq "rise" ? $vdd : 0.0}]
  if {![dict exists $edge level]} {
    return $rail
  }
  set level [dict get $edge level]
  if {abs($level - $rail) > 0.1 * $vdd} {
    error "the output's DC level of [format %.4g $level] V lies more than 10% of the supply from its rail of [format %g $rail] V"
  }
  return $level
}

# Charge into the input over an edge, less the standing current at the edge's end
proc betsi::measure::charge {wave edge} {
  set times [dict get $wave time]
  set current [dict get $wave iin]
  set from [dict get $edge from]
  set to [dict get $edge to]
  set standing [value_at $times $current $to]
  set total 0.0
  set last_time ""
  foreach t $times i $current {
    if {$t > $from && $last_time ne "" && $last_time < $to} {
      set a [expr {max($last_time, $from)}]
      set b [expr {min($t, $to)}]
      set ia [expr {$last_i + ($i - $last_i) * ($a - $last_time) / ($t - $last_time)}]
      set ib [expr {$last_i + ($i - $last_i) * ($b - $last_time) / ($t - $last_time)}]
      set total [expr {$total + 0.5 * ($ia + $ib - 2 * $standing) * ($b - $a)}]
    }
    set last_time $t
    set last_i $i
  }
  # ngspice's source current flows into its positive node, so a rising input draws a negative one
  set delivered [expr {[dict get $edge in] eq "rise" ? -$total : $total}]
  if {$delivered <= 0} {
    error "the input took no charge over its [dict get $edge in] edge (net [format %.4g $delivered] C)"
  }
  return $delivered
}

# Time after the input's crossing at which the output last stood outside 0.5% of the supply from its level
proc betsi::measure::settle {wave vdd th edge} {
  set times [dict get $wave time]
  set in [dict get $edge in]
  set out [dict get $edge out]
  set from [dict get $edge from]
  set to [dict get $edge to]
  set t_in [one_crossing $times [dict get $wave vin] [expr {[dict get $th in_$in] * $vdd}] $in $from $to input]
  set level [final_level $edge $vdd]
  set last $from
  foreach t $times v [dict get $wave vout] {
    if {$t >= $from && $t <= $to && abs($v - $level) > 0.005 * $vdd} {
      set last $t
    }
  }
  set end [value_at $times [dict get $wave vout] $to]
  return [list settle [expr {$last - $t_in}] settled [expr {abs($end - $level) <= 0.005 * $vdd}]]
}

# The largest step that resolves a run's fastest output edge (each between its slew thresholds),
# divided by count. The input ramps are written in segments whose vertices ngspice steps on.
proc betsi::measure::step_bound {edges count} {
  if {![llength $edges] || !($count >= 1)} {
    error "a step bound needs edge times and a count of one or more"
  }
  foreach time $edges {
    if {![betsi::is_number $time] || $time <= 0} {
      error "an edge of \"$time\" s can't bound a time step"
    }
  }
  return [expr {[tcl::mathfunc::min {*}$edges] / $count}]
}

# What a job's waves give, per wave w and edge e. A measuring wave gives d_w_e, s_w_e, q_w_e,
# settle_w_e and edge_w_e (the output's time between its slew thresholds), and for the wave bound_w
# and resolved_w (1 when its largest step lay within the bound). A probe wave gives settle_w_e and
# settled_w_e, and edge_w_e once settled. Every wave gives points_w, its count of time points.
proc betsi::measure::job_waves {folder meta} {
  set values [dict create]
  if {![dict exists $meta waves]} {
    return $values
  }
  set th [dict get $meta thresholds]
  set vdd [dict get $meta vdd]
  foreach spec [dict get $meta waves] {
    set w [dict get $spec id]
    set path [file join $folder [dict get $spec file]]
    set wave [read_wave $path {time vin vout iin}]
    set probe [expr {[dict exists $spec probe] && [dict get $spec probe]}]
    set edges {}
    foreach edge [dict get $spec edges] {
      set e [dict get $edge name]
      if {[catch {
        set found [settle $wave $vdd $th $edge]
        dict set values settle_${w}_$e [dict get $found settle]
        if {$probe} {
          dict set values settled_${w}_$e [dict get $found settled]
          if {[dict get $found settled]} {
            dict set values edge_${w}_$e [expr {[dict get [edge $wave $vdd $th $edge] slew] * [dict get $th derate]}]
          }
        } else {
          set found [edge $wave $vdd $th $edge]
          dict set values d_${w}_$e [dict get $found delay]
          dict set values s_${w}_$e [dict get $found slew]
          dict set values q_${w}_$e [charge $wave $edge]
          dict set values edge_${w}_$e [expr {[dict get $found slew] * [dict get $th derate]}]
          lappend edges [dict get $values edge_${w}_$e]
        }
      } message]} {
        error "wave [dict get $spec file], edge $e: $message"
      }
    }
    if {!$probe && [dict exists $spec step]} {
      set bound [step_bound $edges [dict get $spec count]]
      dict set values bound_$w $bound
      # the deck carries the step to nine digits
      dict set values resolved_$w [expr {[dict get $spec step] <= $bound * (1 + 1e-9)}]
    }
    dict set values points_$w [llength [dict get $wave time]]
    file delete $path
  }
  return $values
}
