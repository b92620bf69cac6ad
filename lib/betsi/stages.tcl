# Switch-level stages of a cell's arc, read from its extracted netlist

namespace eval betsi::stages {}

# Netlist view

# Every device with its nets in place of its nodes, in netlist order
proc betsi::stages::devices {parsed} {
  set found {}
  foreach device [dict get $parsed devices] {
    lappend found [dict create name [dict get $device name] polarity [dict get $device polarity] \
      nfin [dict get $device nfin] model [dict get $device model] \
      gate [betsi::pincap::net_of $parsed [dict get $device g]] \
      drain [betsi::pincap::net_of $parsed [dict get $device d]] \
      source [betsi::pincap::net_of $parsed [dict get $device s]]]
  }
  return $found
}

proc betsi::stages::rails {parsed} {
  return [list [betsi::pincap::net_of $parsed vss] [betsi::pincap::net_of $parsed vdd]]
}

# Every net once, ports first
proc betsi::stages::net_names {parsed} {
  set found [dict get $parsed ports]
  foreach net [dict values [dict get $parsed nets]] {
    if {$net ni $found} {
      lappend found $net
    }
  }
  return $found
}

# The ports other than the rails, by role: one that reaches a drain or source is an output,
# any other an input
proc betsi::stages::pins {parsed} {
  set channel {}
  foreach device [devices $parsed] {
    lappend channel [dict get $device drain] [dict get $device source]
  }
  set inputs {}
  set outputs {}
  foreach port [dict get $parsed ports] {
    if {$port in [rails $parsed]} {
      continue
    }
    if {$port in $channel} {
      lappend outputs $port
    } else {
      lappend inputs $port
    }
  }
  return [dict create inputs $inputs outputs $outputs]
}

# The net of a named port, or an error naming the cell
proc betsi::stages::port {parsed pin role} {
  set cell [dict get $parsed cell]
  set nets [dict get $parsed nets]
  set node [string tolower $pin]
  if {![dict exists $nets $node] || [dict get $nets $node] ni [dict get $parsed ports]} {
    error "$cell has no pin $pin"
  }
  set net [dict get $nets $node]
  if {$net ni [dict get [pins $parsed] ${role}s]} {
    error "$cell pin $pin is no $role"
  }
  return $net
}

proc betsi::stages::conducts {device level} {
  return [expr {[dict get $device polarity] eq "n" ? $level == 1 : $level == 0}]
}

# Levels

# Switch-level value of every net for the given input levels. Each round joins the nets that
# conducting devices connect and gives each group the level of the rails or pins in it; a device
# conducts once its gate has a level, so the rounds only grow. A stack node that floats and gates
# nothing (NAND3's net 7 with A = B = 0) reads z; any other net that floats, and any group
# that holds both levels, is an error.
proc betsi::stages::levels {parsed inputs} {
  set cell [dict get $parsed cell]
  lassign [rails $parsed] vss vdd
  set sources [dict create $vss 0 $vdd 1]
  dict for {pin level} $inputs {
    set net [port $parsed $pin input]
    if {$level ni {0 1}} {
      error "$cell pin $pin has level \"$level\", not 0 or 1"
    }
    dict set sources $net $level
  }
  foreach pin [dict get [pins $parsed] inputs] {
    if {![dict exists $sources $pin]} {
      error "$cell input $pin has no level"
    }
  }

  set devices [devices $parsed]
  set known $sources
  while 1 {
    # groups joined by conducting devices
    set links [dict create]
    foreach device $devices {
      set gate [dict get $device gate]
      if {[dict exists $known $gate] && [conducts $device [dict get $known $gate]]} {
        dict lappend links [dict get $device drain] [dict get $device source]
        dict lappend links [dict get $device source] [dict get $device drain]
      }
    }
    set grown 0
    set grouped {}
    foreach start [net_names $parsed] {
      if {$start in $grouped} {
        continue
      }
      set group [list $start]
      for {set k 0} {$k < [llength $group]} {incr k} {
        set net [lindex $group $k]
        if {[dict exists $links $net]} {
          foreach next [dict get $links $net] {
            if {$next ni $group} {
              lappend group $next
            }
          }
        }
      }
      lappend grouped {*}$group
      set values {}
      set inner {}
      foreach net $group {
        if {[dict exists $sources $net]} {
          lappend values [dict get $sources $net]
        } else {
          lappend inner $net
        }
      }
      set values [lsort -unique $values]
      if {[llength $values] > 1} {
        switch -- [llength $inner] {
          0 {set driven "VDD is shorted to VSS"}
          1 {set driven "net $inner is driven both to VDD and to VSS"}
          default {set driven "nets [join $inner {, }] are driven both to VDD and to VSS"}
        }
        error "$cell: $driven with [input_text $inputs]"
      }
      if {[llength $values] == 1} {
        foreach net $inner {
          if {![dict exists $known $net]} {
            dict set known $net [lindex $values 0]
            set grown 1
          }
        }
      }
    }
    if {!$grown} {
      break
    }
  }

  # floating nets
  set gates [lmap device $devices {dict get $device gate}]
  set found [dict create]
  foreach net [net_names $parsed] {
    if {[dict exists $known $net]} {
      dict set found $net [dict get $known $net]
    } elseif {$net in $gates || $net in [dict get $parsed ports]} {
      error "$cell: net $net is driven by neither rail with [input_text $inputs]"
    } else {
      dict set found $net z
    }
  }
  return $found
}

proc betsi::stages::input_text {inputs} {
  return [join [lmap {pin level} $inputs {string cat $pin = $level}] {, }]
}

# Pull paths

# Every simple path from net to rail through the given devices, each a list of
# {index near far}, found depth first with the devices in netlist order. A path never passes
# through a port other than its rail.
proc betsi::stages::walk {devices usable net rail blocked {visited {}} {taken {}}} {
  lappend visited $net
  set found {}
  foreach index $usable {
    set device [lindex $devices $index]
    foreach {near far} {drain source source drain} {
      if {[dict get $device $near] ne $net} {
        continue
      }
      set next [dict get $device $far]
      if {$next in $visited} {
        continue
      }
      set path [concat $taken [list [list $index $net $next]]]
      if {$next eq $rail} {
        lappend found $path
      } elseif {$next ni $blocked} {
        lappend found {*}[walk $devices $usable $next $rail $blocked $visited $path]
      }
    }
  }
  return $found
}

# The pull path of one moving net after the edge: the shortest conducting path to its new rail
# that holds a device whose gate moved, the first in netlist order among equals. Only devices of
# the rail's polarity count (NMOS to VSS, PMOS to VDD) because these are static CMOS cells.
# Returns the path and the moved nets that gate it, nearest the net first.
proc betsi::stages::pull {parsed devices net after moved} {
  lassign [rails $parsed] vss vdd
  set level [dict get $after $net]
  set rail [expr {$level ? $vdd : $vss}]
  set polarity [expr {$level ? "p" : "n"}]
  set usable {}
  set index 0
  foreach device $devices {
    if {[dict get $device polarity] eq $polarity && [conducts $device [dict get $after [dict get $device gate]]]
        && [dict get $device drain] ne [dict get $device source]} {
      lappend usable $index
    }
    incr index
  }
  set blocked [lsearch -all -inline -exact -not [dict get $parsed ports] $rail]

  set candidates {}
  foreach path [walk $devices $usable $net $rail $blocked] {
    set gates {}
    foreach step $path {
      set gate [dict get [lindex $devices [lindex $step 0]] gate]
      if {$gate in $moved && $gate ni $gates} {
        lappend gates $gate
      }
    }
    if {[llength $gates]} {
      lappend candidates [list $path $gates]
    }
  }
  if {![llength $candidates]} {
    set kind [expr {$polarity eq "n" ? "NMOS" : "PMOS"}]
    error "[dict get $parsed cell]: net $net moves, and no conducting $kind path to $rail holds a device whose gate moved"
  }
  # lsort is stable, so equal lengths keep the walk's netlist order
  set best [lindex [lsort -command {apply {{a b} {
    expr {[llength [lindex $a 0]] - [llength [lindex $b 0]]}
  }}} $candidates] 0]
  return [dict create path [lindex $best 0] gates [lindex $best 1] rail $rail polarity $polarity \
    conducting [lmap index $usable {dict get [lindex $devices $index] name}]]
}

# Arcs

# The stages from pin related (edge rise or fall) to output, with the other inputs at sides.
# A stage is a net that moves with the pin on the way to the output. Its input is the moved net
# that gates its pull path, and where two moved nets gate that path, the one more stages from
# the pin, because it settles last. Each stage's path runs from its net to the rail, and each
# entry's drain_net is the side toward the net and source_net the side toward the rail,
# whichever terminal the netlist calls the drain, so for a PMOS too the drain_net is the one
# nearer the driven net. parallel holds the other conducting devices that join the same two
# nets (the fingers of BUFx8, B1's and B2's PMOS of AOI22xp5 when both are on), which the path
# leaves out but which carry part of the stage's current. others names the devices of the
# path's polarity with a drain or source on the net, parallel ones included, and opposing those
# of the other polarity.
proc betsi::stages::arc {parsed related output sides edge} {
  set cell [dict get $parsed cell]
  if {$edge ni {rise fall}} {
    error "an edge is rise or fall, not \"$edge\""
  }
  set related [port $parsed $related input]
  set output [port $parsed $output output]
  foreach pin [dict keys $sides] {
    if {[port $parsed $pin input] eq $related} {
      error "$cell pin $related is the arc's own pin and can't be a side input"
    }
  }
  set start [expr {$edge eq "rise" ? 0 : 1}]
  set before [levels $parsed [dict merge $sides [list $related $start]]]
  set after [levels $parsed [dict merge $sides [list $related [expr {1 - $start}]]]]
  if {[dict get $before $output] == [dict get $after $output]} {
    error "$cell $output stays at [dict get $after $output] when $related [string map {rise rises fall falls} $edge] with [input_text $sides]"
  }
  set moved {}
  dict for {net level} $after {
    set was [dict get $before $net]
    if {$level ne "z" && $was ne "z" && $level != $was} {
      lappend moved $net
    }
  }

  # pull paths back from the output
  set devices [devices $parsed]
  set pulls [dict create]
  set todo [list $output]
  while {[llength $todo]} {
    set todo [lassign $todo net]
    if {$net eq $related || [dict exists $pulls $net]} {
      continue
    }
    dict set pulls $net [pull $parsed $devices $net $after $moved]
    lappend todo {*}[dict get $pulls $net gates]
  }

  # stage counts from the pin
  set depth [dict create $related 0]
  set inputs [dict create]
  while {[dict size $depth] <= [dict size $pulls]} {
    set grown 0
    dict for {net pull} $pulls {
      if {[dict exists $depth $net]} {
        continue
      }
      set gates [dict get $pull gates]
      if {![all_known $depth $gates]} {
        continue
      }
      set input [lindex $gates 0]
      foreach gate $gates {
        if {[dict get $depth $gate] > [dict get $depth $input]} {
          set input $gate
        }
      }
      dict set inputs $net $input
      dict set depth $net [expr {[dict get $depth $input] + 1}]
      set grown 1
    }
    if {!$grown} {
      set waiting [lmap net [dict keys $pulls] {if {[dict exists $depth $net]} continue; set net}]
      error "$cell: the nets [join $waiting {, }] drive each other"
    }
  }

  set chain [list $output]
  while {[dict get $inputs [lindex $chain 0]] ne $related} {
    set chain [linsert $chain 0 [dict get $inputs [lindex $chain 0]]]
  }
  return [lmap net $chain {
    stage $devices $net [dict get $inputs $net] [dict get $pulls $net] \
      [expr {[dict get $after $net] ? "rise" : "fall"}]
  }]
}

proc betsi::stages::all_known {depth nets} {
  foreach net $nets {
    if {![dict exists $depth $net]} {
      return 0
    }
  }
  return 1
}

proc betsi::stages::entry {device input} {
  return [dict create name [dict get $device name] polarity [dict get $device polarity] nfin [dict get $device nfin] \
    model [dict get $device model] gate_net [dict get $device gate] switching [expr {[dict get $device gate] eq $input}]]
}

proc betsi::stages::stage {devices net input pull edge} {
  set path {}
  set on_path {}
  foreach step [dict get $pull path] {
    lassign $step index near far
    set device [lindex $devices $index]
    lappend on_path [dict get $device name]
    set parallel {}
    foreach other $devices {
      if {[dict get $other name] ne [dict get $device name] && [dict get $other name] in [dict get $pull conducting]
          && [lsort [list [dict get $other drain] [dict get $other source]]] eq [lsort [list $near $far]]} {
        lappend parallel [entry $other $input]
      }
    }
    lappend path [dict merge [entry $device $input] [dict create drain_net $near source_net $far parallel $parallel]]
  }

  set loads {}
  set others {}
  set opposing {}
  foreach device $devices {
    if {[dict get $device gate] eq $net} {
      lappend loads [dict create name [dict get $device name] polarity [dict get $device polarity] \
        nfin [dict get $device nfin] model [dict get $device model]]
    }
    if {$net ni [list [dict get $device drain] [dict get $device source]] || [dict get $device name] in $on_path} {
      continue
    }
    if {[dict get $device polarity] eq [dict get $pull polarity]} {
      lappend others [dict get $device name]
    } else {
      lappend opposing [dict get $device name]
    }
  }
  return [dict create input $input net $net edge $edge path $path rail [string tolower [dict get $pull rail]] \
    loads $loads others $others opposing $opposing]
}
