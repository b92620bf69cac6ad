# The cell table: pins, functions, the side states of each arc, and the cell sets

namespace eval betsi::cells {
  variable table [dict create]
  variable sets [dict create]
  variable corners [dict create]
  variable loaded ""
}

proc betsi::cells::cell {name body} {
  variable table
  if {![dict exists $body drive] || ![dict exists $body pins]} {
    error "cell $name needs drive and pins"
  }
  dict for {pin spec} [dict get $body pins] {
    set direction [dict get $spec direction]
    if {$direction ni {input output}} {
      error "cell $name: pin $pin has direction $direction"
    }
    if {$direction eq "output"} {
      if {![dict exists $spec function]} {
        error "cell $name: output $pin has no function"
      }
      parse [dict get $spec function]
    }
  }
  dict set table $name $body
}

proc betsi::cells::cell_set {name cells} {
  variable sets
  dict set sets $name $cells
}

proc betsi::cells::corner {name spec} {
  variable corners
  foreach key {vdd temp} {
    if {![dict exists $spec $key] || ![betsi::is_number [dict get $spec $key]]} {
      error "corner $name needs a number for $key"
    }
  }
  dict set corners $name $spec
}

proc betsi::cells::load {path} {
  variable loaded
  if {$loaded eq $path} {
    return
  }
  if {![file isfile $path]} {
    error "no cell table $path"
  }
  namespace eval ::betsi::cells [list source $path]
  set loaded $path
}

proc betsi::cells::get {name} {
  variable table
  if {![dict exists $table $name]} {
    error "the cell table has no cell $name"
  }
  return [dict get $table $name]
}

proc betsi::cells::names {} {
  variable table
  return [dict keys $table]
}

proc betsi::cells::members {set_name} {
  variable sets
  if {![dict exists $sets $set_name]} {
    error "no cell set $set_name; the sets are [join [dict keys $sets] {, }]"
  }
  return [dict get $sets $set_name]
}

proc betsi::cells::corner_spec {name} {
  variable corners
  if {![dict exists $corners $name]} {
    error "no corner $name; the corners are [join [dict keys $corners] {, }]"
  }
  return [dict get $corners $name]
}

proc betsi::cells::pins_of {name direction} {
  set found {}
  dict for {pin spec} [dict get [get $name] pins] {
    if {[dict get $spec direction] eq $direction} {
      lappend found $pin
    }
  }
  return $found
}

proc betsi::cells::inputs {name} {
  return [pins_of $name input]
}

proc betsi::cells::outputs {name} {
  return [pins_of $name output]
}

proc betsi::cells::function {name pin} {
  return [dict get [get $name] pins $pin function]
}

# Netlist port order of the kit's .subckt: VSS VDD, then the pins as the kit lists them
proc betsi::cells::ports {name} {
  return [concat VSS VDD [inputs $name] [outputs $name]]
}

# Liberty boolean expressions

proc betsi::cells::parse {text} {
  set tokens {}
  set rest $text
  while {[string length [string trim $rest]]} {
    set rest [string trimleft $rest]
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> word rest]} {
      lappend tokens [list name $word]
    } elseif {[regexp {^([01])(.*)$} $rest -> digit rest]} {
      lappend tokens [list const $digit]
    } elseif {[regexp {^([!*&+|^()])(.*)$} $rest -> symbol rest]} {
      lappend tokens [list op $symbol]
    } else {
      error "can't read the function \"$text\" at \"$rest\""
    }
  }
  if {![llength $tokens]} {
    error "the function is empty"
  }
  return $tokens
}

proc betsi::cells::names_in {text} {
  set found {}
  foreach token [parse $text] {
    if {[lindex $token 0] eq "name" && [lindex $token 1] ni $found} {
      lappend found [lindex $token 1]
    }
  }
  return $found
}

proc betsi::cells::evaluate {text levels} {
  set expression ""
  foreach token [parse $text] {
    lassign $token kind value
    switch -- $kind {
      name {
        if {![dict exists $levels $value]} {
          error "the function \"$text\" uses $value, which has no level"
        }
        set level [dict get $levels $value]
        if {$level ni {0 1}} {
          error "$value has level $level"
        }
        append expression " $level"
      }
      const {append expression " $value"}
      op {
        append expression " [string map {* && & && + || | ||} $value]"
      }
    }
  }
  if {[catch {expr $expression} result]} {
    error "can't evaluate the function \"$text\": $result"
  }
  return [expr {$result ? 1 : 0}]
}

# Every assignment of the pins, first pin most significant
proc betsi::cells::assignments {pins} {
  set found {}
  set count [llength $pins]
  for {set n 0} {$n < (1 << $count)} {incr n} {
    set levels [dict create]
    for {set k 0} {$k < $count} {incr k} {
      dict set levels [lindex $pins $k] [expr {($n >> ($count - 1 - $k)) & 1}]
    }
    lappend found $levels
  }
  return $found
}

proc betsi::cells::when {levels} {
  set terms {}
  dict for {pin level} $levels {
    lappend terms [expr {$level ? $pin : "!$pin"}]
  }
  return [join $terms " * "]
}

# The arcs of a cell: one per output, input and sense. Each holds the side states
# in which the input controls the output; an arc whose input has both senses gets a when.
proc betsi::cells::arcs {name} {
  set found {}
  set inputs [inputs $name]
  foreach output [outputs $name] {
    set function [function $name $output]
    foreach pin $inputs {
      set others [lsearch -all -inline -exact -not $inputs $pin]
      set by_sense [dict create]
      foreach side [assignments $others] {
        set low [evaluate $function [dict merge $side [list $pin 0]]]
        set high [evaluate $function [dict merge $side [list $pin 1]]]
        if {$low != $high} {
          dict lappend by_sense [expr {$high ? "positive_unate" : "negative_unate"}] $side
        }
      }
      set senses [dict keys $by_sense]
      foreach sense [lsort $senses] {
        set states [dict get $by_sense $sense]
        set condition ""
        if {[llength $senses] > 1} {
          set terms {}
          foreach side $states {
            lappend terms [expr {[dict size $side] > 1 ? "([when $side])" : [when $side]}]
          }
          set condition [join $terms " + "]
        }
        lappend found [dict create pin $output related $pin sense $sense states $states when $condition]
      }
    }
  }
  return $found
}
