# BETSI: characterisation of the ASAP7 cells in ngspice

namespace eval betsi {
  variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# A finite number: Tcl's string is double also takes Inf and NaN
proc betsi::is_number {value} {
  return [expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value]}]
}

# The record with the largest error; the first of equals. what names the records in messages.
proc betsi::worst {records what} {
  set found ""
  foreach record $records {
    if {![dict exists $record error] || ![betsi::is_number [dict get $record error]]} {
      error "a $what record has no error: $record"
    }
    if {$found eq "" || [dict get $record error] > [dict get $found error]} {
      set found $record
    }
  }
  if {$found eq ""} {
    error "no $what record to judge"
  }
  return $found
}

foreach module {kit spice measure cells grid charz liberty pending devices table pincap} {
  source [file join [file dirname [info script]] $module.tcl]
}

package provide betsi 0.1
