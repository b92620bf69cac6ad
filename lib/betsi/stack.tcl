# Series stacks solved on the device tables, and the effective current of a stack

namespace eval betsi::stack {
  # most steps of each search
  variable steps 60
  # most steps of any VDS search since solve began
  variable deepest 0
  # A search ends once the current it matches is this close, as a share, or once it has
  # bracketed its unknown (a current or a VDS) this closely, as a share.
  variable tolerance 1e-9
}

# Devices

# Every device is a dict of its table set and its gate voltage. Without gates, only the sets are
# checked, for callers that place the gates themselves.
proc betsi::stack::check {devices {gates 1}} {
  if {[catch {llength $devices} count] || !$count} {
    error "a stack needs a list of one device or more, not \"$devices\""
  }
  set wanted [expr {$gates ? {gate set} : {set}}]
  set index 0
  foreach device $devices {
    set what "device $index of the stack (0 is the top)"
    if {[catch {dict size $device}]} {
      error "$what is not a dict: \"$device\""
    }
    if {![dict exists $device set]} {
      error "$what has no table set: \"$device\""
    }
    set keys [lsort [dict keys [dict remove $device parallel]]]
    if {$keys ne $wanted && ($gates || $keys ne {gate set})} {
      error "$what has the keys \"$keys\", not \"$wanted\""
    }
    check_set [dict get $device set] $what
    if {$gates && ![betsi::is_number [dict get $device gate]]} {
      error "$what has the gate voltage \"[dict get $device gate]\""
    }
    if {[dict exists $device parallel]} {
      foreach other [dict get $device parallel] {
        if {[catch {dict size $other}] || ![dict exists $other set]} {
          error "a parallel device of $what is no dict with a set: \"$other\""
        }
        check_set [dict get $other set] "a device in parallel with $what"
        if {$gates && (![dict exists $other gate] || ![betsi::is_number [dict get $other gate]])} {
          error "a device in parallel with $what has no gate voltage"
        }
      }
    }
    incr index
  }
}

proc betsi::stack::check_set {set what} {
  if {[catch {dict size $set}] || ![dict exists $set id] || ![dict exists $set tables]
      || ![dict exists $set withheld] || ![dict exists $set temps]} {
    error "$what has a set that is not a loaded device table: \"[string range $set 0 80]\""
  }
}

# The current of a place in the stack with its source at node: its device and any devices in
# parallel with it, each at its own gate
proc betsi::stack::carried {device node vds celsius} {
  set sum [betsi::table::query [dict get $device set] id [expr {[dict get $device gate] - $node}] $vds $celsius]
  if {[dict exists $device parallel]} {
    foreach other [dict get $device parallel] {
      set vgs [expr {[dict get $other gate] - $node}]
      if {$vgs < $betsi::devices::current_vgs} {
        error [format "the stack's solution needs a device in parallel at VGS = %.4g V, below the tables' %g V" \
          $vgs $betsi::devices::current_vgs]
      }
      set sum [expr {$sum + [betsi::table::query [dict get $other set] id $vgs $vds $celsius]}]
    }
  }
  return $sum
}

proc betsi::stack::check_voltage {name value} {
  if {![betsi::is_number $value] || $value <= 0} {
    error "$name must be above 0 V, not \"$value\""
  }
}

# Search

# The x > 0 at which a rising function of x crosses 0, given high, where its value (above) is
# not below 0. The function is a command prefix that is given x and returns {value done extra},
# done once its value is close enough to 0; its value may be Inf. Returns {x extra steps}.
#
# Both searches run in ln x with values that are logs of currents, because a stack's current
# spans decades and its inner VDS falls to microvolts, where the current is nearly proportional
# to VDS. The search first steps x down by a factor of 1000 until the value falls below 0. Then
# it takes ITP steps ("An Enhancement of the Bisection Method Average Performance Preserving
# Minmax Optimality", Oliveira and Takahashi, ACM TOMS 2020): regula falsi, truncated and kept
# within reach of bisection, so that it ends at most one step after bisection would however
# steep the function is. The current of a stack is nearly a step function where a device sits in
# saturation under a strong one, and plain regula falsi, even with the Illinois halving, crawls
# there.
proc betsi::stack::settle {function high above what} {
  variable steps
  variable tolerance
  set step 0
  set low 0.0
  while {$low == 0} {
    if {[incr step] > $steps} {
      error [format "%s did not settle within %d steps (nothing below %.9g)" $what $steps $high]
    }
    set x [expr {1e-3 * $high}]
    lassign [{*}$function $x] value done extra
    if {$done} {
      return [list $x $extra $step]
    }
    if {$value < 0} {
      set low $x
      set below $value
    } else {
      set high $x
      set above $value
    }
  }

  # ITP with its usual constants: k1 = 0.2 / width, k2 = 2, n0 = 1
  set a [expr {log($low)}]
  set b [expr {log($high)}]
  set half [expr {$tolerance / 2}]
  set width [expr {$b - $a}]
  set most [expr {$width > 2 * $half ? int(ceil(log($width / (2 * $half)) / log(2))) + 1 : 1}]
  set scale [expr {0.2 / $width}]
  set x ""
  for {set j 0} {$b - $a > 2 * $half || $x eq ""} {incr j} {
    if {[incr step] > $steps} {
      error [format "%s did not settle within %d steps (last bracket %.9g to %.9g)" $what $steps \
        [expr {exp($a)}] [expr {exp($b)}]]
    }
    set middle [expr {0.5 * ($a + $b)}]
    set reach [expr {$half * 2.0 ** ($most - $j) - 0.5 * ($b - $a)}]
    if {$above == Inf} {
      set t $middle
    } else {
      set falsi [expr {($above * $a - $below * $b) / ($above - $below)}]
      set sense [expr {$middle >= $falsi ? 1 : -1}]
      set shift [expr {$scale * ($b - $a) ** 2}]
      set trial [expr {$shift <= abs($middle - $falsi) ? $falsi + $sense * $shift : $middle}]
      set t [expr {abs($trial - $middle) <= $reach ? $trial : $middle - $sense * $reach}]
    }
    set x [expr {exp($t)}]
    lassign [{*}$function $x] value done extra
    if {$done} {
      break
    }
    if {$value < 0} {
      set a $t
      set below $value
    } else {
      set b $t
      set above $value
    }
  }
  return [list $x $extra $step]
}

# One device

# The VDS at which a device carries a current, found between 0 and room, and the steps the
# search took; or "" when the device can't carry that much with room across it
proc betsi::stack::drain {device node current room celsius} {
  variable tolerance
  if {$current == 0} {
    return {0.0 0}
  }
  set vgs [expr {[dict get $device gate] - $node}]
  set floor $betsi::devices::current_vgs
  if {$vgs < $floor} {
    # The current only falls below the floor, so a current above the floor's is out of reach.
    if {$current >= [betsi::table::query [dict get $device set] id $floor $room $celsius]} {
      return ""
    }
    error [format "the stack's solution needs a device at VGS = %.4g V, below the tables' %g V" $vgs $floor]
  }
  set most [carried $device $node $room $celsius]
  if {$most < $current} {
    return ""
  }
  set above [expr {log($most / $current)}]
  if {$above <= $tolerance} {
    return [list $room 0]
  }
  lassign [settle [list betsi::stack::drain_miss $device $node $current $celsius] $room $above \
    [format "the VDS for %.6g A at VGS = %.6g V" $current $vgs]] vds - count
  return [list $vds $count]
}

proc betsi::stack::drain_miss {device node current celsius vds} {
  variable tolerance
  set miss [expr {log([carried $device $node $vds $celsius] / $current)}]
  return [list $miss [expr {abs($miss) <= $tolerance}] {}]
}

# Stacks

# The node voltages at which the stack carries a current, walking up from the rail: each
# device's VDS, top first, and the top node's voltage. A device that can't carry the current
# with its drain at most vmax is an error.
proc betsi::stack::voltage {devices current vmax celsius} {
  check $devices
  check_voltage "the stack's largest top voltage" $vmax
  if {![betsi::is_number $current] || $current < 0} {
    error "a stack's current must be 0 or more, not \"$current\""
  }
  set walk [walk [lreverse $devices] $current $vmax $celsius]
  if {[dict exists $walk short]} {
    error [format "device %d of the stack (0 is the top) can't carry %.6g A with its drain at %.6g V or below" \
      [expr {[llength $devices] - 1 - [dict get $walk short]}] $current $vmax]
  }
  return [dict create top [dict get $walk node] vds [lreverse [dict get $walk vds]]]
}

# Up the devices from the rail (bottom first) at one current. The walk stops at the first
# device that can't carry the current, which it names by its place from the bottom as short.
proc betsi::stack::walk {rising current vmax celsius} {
  variable deepest
  set node 0.0
  set found {}
  set index 0
  foreach device $rising {
    set search [drain $device $node $current [expr {$vmax - $node}] $celsius]
    if {$search eq ""} {
      return [dict create node $node vds $found short $index]
    }
    lassign $search vds count
    lappend found $vds
    set node [expr {$node + $vds}]
    if {$count > $deepest} {
      set deepest $count
    }
    incr index
  }
  return [dict create node $node vds $found]
}

# How far a current exceeds what the top device carries when every device below it carries
# that current, as ln(current / top device's current), and the walk below. It rises with the
# current, and where the devices below need the whole of vtop, the top device has no VDS left,
# so it is then Inf.
proc betsi::stack::shortfall {rising top vtop celsius current} {
  variable tolerance
  set walk [walk $rising $current $vtop $celsius]
  if {[dict exists $walk short]} {
    return [list Inf 0 $walk]
  }
  set node [dict get $walk node]
  set vgs [expr {[dict get $top gate] - $node}]
  set room [expr {$vtop - $node}]
  set floor $betsi::devices::current_vgs
  if {$vgs < $floor} {
    if {$current >= [betsi::table::query [dict get $top set] id $floor $room $celsius]} {
      return [list Inf 0 $walk]
    }
    error [format "the stack's solution needs its top device at VGS = %.4g V, below the tables' %g V" $vgs $floor]
  }
  set carried [carried $top $node $room $celsius]
  if {$carried <= 0} {
    return [list Inf 0 $walk]
  }
  set value [expr {log($current / $carried)}]
  return [list $value [expr {abs($value) <= $tolerance}] $walk]
}

# The current of a stack with its top node at vtop, every device carrying the same current,
# with each device's VDS and VGS (top first), the steps of the current's search and the most
# steps any VDS search took. Voltages are magnitudes from the stack's rail.
proc betsi::stack::solve {devices vtop celsius} {
  variable deepest
  set deepest 0
  check $devices
  check_voltage "the stack's top voltage" $vtop
  set top [lindex $devices 0]
  set most [carried $top 0.0 $vtop $celsius]
  if {[llength $devices] == 1} {
    return [dict create current $most vds [list $vtop] vgs [list [dict get $top gate]] steps 0 searched 0]
  }
  set rising [lreverse [lrange $devices 1 end]]

  # The stack can't carry more than the top device with the whole of vtop across it.
  set function [list betsi::stack::shortfall $rising $top $vtop $celsius]
  lassign [{*}$function $most] above done walk
  if {$done} {
    set found [list $most $walk 0]
  } else {
    set found [settle $function $most $above [format "the current of the stack with its top at %g V" $vtop]]
  }
  lassign $found current walk count

  set node [dict get $walk node]
  set vds [lreverse [concat [dict get $walk vds] [expr {$vtop - $node}]]]
  set vgs {}
  set source $vtop
  foreach device $devices drop $vds {
    set source [expr {$source - $drop}]
    lappend vgs [expr {[dict get $device gate] - $source}]
  }
  return [dict create current $current vds $vds vgs $vgs steps $count searched $deepest]
}

proc betsi::stack::current {devices vtop celsius} {
  return [dict get [solve $devices $vtop $celsius] current]
}

# Na's effective current of a stack (Na et al., IEDM 2002), the mean of two currents. At the
# first (high) every gate is at vdd and the top at vdd/2; at the second (low) the gate of the
# switching device (its index in the list, 0 at the top) is at vdd/2 and the top at vdd. The
# other gates stay at vdd, and any gate a device brings is replaced. A device in parallel
# ({set S switching 0|1}) moves with the switching device when it switches too.
proc betsi::stack::ieff {devices vdd celsius switching} {
  check $devices 0
  check_voltage "the supply" $vdd
  if {![string is integer -strict $switching] || $switching < 0 || $switching >= [llength $devices]} {
    error "the switching device must be an index from 0 to [expr {[llength $devices] - 1}], not \"$switching\""
  }
  set half [expr {$vdd / 2.0}]
  set high {}
  set low {}
  set index 0
  foreach device $devices {
    set up [dict create set [dict get $device set] gate $vdd]
    set down [dict create set [dict get $device set] gate [expr {$index == $switching ? $half : $vdd}]]
    if {[dict exists $device parallel]} {
      foreach key {up down} {
        dict set $key parallel {}
      }
      foreach other [dict get $device parallel] {
        set moves [expr {[dict exists $other switching] && [dict get $other switching]}]
        dict lappend up parallel [dict create set [dict get $other set] gate $vdd]
        dict lappend down parallel [dict create set [dict get $other set] gate [expr {$moves ? $half : $vdd}]]
      }
    }
    lappend high $up
    lappend low $down
    incr index
  }
  set first [current $high $half $celsius]
  set second [current $low $vdd $celsius]
  return [dict create ieff [expr {($first + $second) / 2}] high $first low $second]
}
