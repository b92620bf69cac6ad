# BETSI: characterisation of the ASAP7 cells in ngspice

namespace eval betsi {
  variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# A finite number: Tcl's string is double also takes Inf and NaN
proc betsi::is_number {value} {
  return [expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value]}]
}

foreach module {kit spice measure cells grid charz liberty pending devices table pincap} {
  source [file join [file dirname [info script]] $module.tcl]
}

package provide betsi 0.1
