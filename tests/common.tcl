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
