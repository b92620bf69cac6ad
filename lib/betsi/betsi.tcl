# BETSI: characterisation of the ASAP7 cells in ngspice

namespace eval betsi {
  variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# A finite number: Tcl's string is double also takes Inf and NaN
proc betsi::is_number {value} {
  return [expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value]}]
}

# The record with the greatest value of key, or with sense low the least; the first of equals.
# what names the records in messages.
proc betsi::extreme {records key sense what} {
  if {$sense ni {low high}} {
    error "an extreme is low or high, not $sense"
  }
  set found ""
  foreach record $records {
    if {![dict exists $record $key] || ![betsi::is_number [dict get $record $key]]} {
      error "a $what record has no number for $key: $record"
    }
    set value [dict get $record $key]
    if {$found eq "" || ($sense eq "low" ? $value < [dict get $found $key] : $value > [dict get $found $key])} {
      set found $record
    }
  }
  if {$found eq ""} {
    error "no $what record to pick from"
  }
  return $found
}

# The record with the largest error
proc betsi::worst {records what} {
  return [extreme $records error high $what]
}

foreach module {kit spice measure cells grid charz liberty pending devices tabledev table stack pincap stages predict tid report steps
                bench/common bench/lut bench/noise bench/pincap bench/predict} {
  source [file join [file dirname [info script]] $module.tcl]
}

package provide betsi 0.1
