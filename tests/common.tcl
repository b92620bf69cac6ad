# Shared set-up of the test files

package require tcltest 2.5
namespace import ::tcltest::*

set project [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $project lib]
package require betsi
betsi::cells::load [file join $project cells asap7.tcl]

# A build folder of the test file's own, under build/test
proc test_build {name} {
  set folder [file join $::project build test $name]
  file delete -force $folder
  file mkdir $folder
  return $folder
}

proc case_file {name} {
  return [file join $::project tests cases $name]
}

proc near {a b share} {
  return [expr {abs($a - $b) <= $share * max(abs($a), abs($b))}]
}

# A deck of our own, run outside the simulation layer: name.sp and its log name.log in folder,
# with a .spiceinit that loads the OSDI library. Returns the log.
proc own_deck {folder name text} {
  file mkdir $folder
  foreach {file content} [list $name.sp $text .spiceinit "set num_threads=1\nosdi [betsi::kit::osdi]\n"] {
    set handle [open [file join $folder $file] w]
    puts -nonewline $handle $content
    close $handle
  }
  # ngspice reads .spiceinit from its working folder
  if {[catch {
    exec env SPICE_USERINIT_DIR=$folder sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name
  } message]} {
    error "ngspice failed on $name.sp ($message); log [file join $folder $name.log]"
  }
  set handle [open [file join $folder $name.log]]
  set log [read $handle]
  close $handle
  return $log
}

# A cell's netlist as the netlist step writes it but with the kit's resistors as they stand, in
# folder. Returns its path.
proc raw_netlist {folder flavour base} {
  set cell [betsi::kit::cell_name $base $flavour]
  set kit_path [betsi::kit::netlist_file asap7 $flavour]
  set text [betsi::kit::for_ngspice [betsi::kit::extract [betsi::spice::read_file $kit_path] $cell]]
  set path [file join $folder $cell.sp]
  betsi::spice::write_file $path "* $cell from [file tail $kit_path], resistors as the kit has them\n$text"
  return $path
}
