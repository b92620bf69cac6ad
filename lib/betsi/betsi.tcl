# BETSI: characterisation of the ASAP7 cells in ngspice

namespace eval betsi {
  variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach module {kit spice measure cells grid charz liberty pending} {
  source [file join [file dirname [info script]] $module.tcl]
}

package provide betsi 0.1
