# Runs every tests/*.test in a tclsh of its own and ends with "N passed, N failed".
# A test named in tests/known_misses.txt is a listed miss: it is printed and does not fail the run,
# and one that passes again fails the run until it leaves the list.

set folder [file normalize [file dirname [info script]]]
set misses {}
set path [file join $folder known_misses.txt]
if {[file isfile $path]} {
  set handle [open $path]
  foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
      lappend misses [lindex $line 0]
    }
  }
  close $handle
}

set passed 0
set failed 0
set listed {}
foreach file [lsort [glob -directory $folder *.test]] {
  set started [clock milliseconds]
  catch {exec tclsh $file -verbose pe 2>@1} output
  set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
  if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
    puts "[file tail $file]: did not finish\n$output"
    incr failed
    continue
  }
  set wrong 0
  set missed 0
  set failing {}
  foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED\s*$} $output] {
    if {$name ni $failing} {
      lappend failing $name
    }
  }
  foreach name $failing {
    if {$name in $misses} {
      lappend listed $name
      incr missed
    } else {
      incr wrong
    }
  }
  foreach {- name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED} $output] {
    if {$name in $misses} {
      puts "$name is a listed miss and passes now: take it off tests/known_misses.txt"
      incr wrong
      incr good -1
    }
  }
  incr passed $good
  incr failed [expr {$wrong + $skipped}]
  puts [format "%-26s %4d passed, %d failed, %d skipped, %d listed misses, %6.1f s" [file tail $file] $good $wrong $skipped $missed $seconds]
  if {$wrong || $skipped} {
    puts [join [lsearch -all -inline -not [split $output \n] {++++ *}] \n]
  }
}
foreach name $listed {
  puts "listed miss: $name"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
