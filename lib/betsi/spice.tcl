# ngspice runs: decks from templates, a cache keyed by content, jobs through GNU parallel

namespace eval betsi::spice {
  variable build build
  variable code_root $betsi::root
  # Modules that reach a run only through files the key holds by content (the netlists, the
  # header's thresholds in the meta) or through the deck text alone (pincap.tcl writes its decks
  # and reads their sweeps after the run, and the worker never calls it), or never touch one
  # (table.tcl reads the tables after their runs, stages.tcl reads netlists and simulates nothing,
  # report.tcl writes reports, steps.tcl sequences the commands). The cell table reaches a run through the deck. The benches in lib/betsi/bench
  # and bin/betsi, which only parses options, lie outside the glob. Leaving them out lets a fault
  # planted in the netlist step rebuild only the cell it changes, and a bench or report edit rerun
  # nothing.
  variable outside_key {lib/betsi/kit.tcl lib/betsi/liberty.tcl lib/betsi/pending.tcl lib/betsi/table.tcl
    lib/betsi/stack.tcl lib/betsi/pincap.tcl lib/betsi/stages.tcl lib/betsi/tid.tcl lib/betsi/report.tcl lib/betsi/steps.tcl}
  variable decks [file join $betsi::root decks]
  variable digests
  array set digests {}
  variable version ""
  variable notes {}
  variable jobs [dict create]
  variable counts [dict create run 0 cached 0 transients 0 cached_transients 0 seconds 0.0 points 0]
  # CPU seconds of each job run in this process, by key, from GNU parallel's job log
  variable job_seconds [dict create]
  variable cores ""
  # Lines of an ngspice log that void its results. The asap7 cards set version, coremod, capmod
  # and nseg, which ngspice ignores with a warning on every run, so those four alone pass.
  variable errors {
    {^\s*error\M}
    {\merror:}
    {^\s*fatal\M}
    {aborted}
    {timestep too small}
    {no such command}
    {unable to open}
    {could not be simulated}
    {solution failed}
    {is not a valid}
    {undefined parameter}
    {too (few|many) parameters}
    {^\s*\S+\s*=\s*failed\s*$}
    {\mmeas\w*\M.*\mfailed}
    {No such file or directory}
    {exceeds table limits}
    {cannot open file}
    {(too many|not enough) numbers in}
    {not enough data in file}
    {unrecognized parameter(?! \((version|coremod|capmod|nseg)\) - ignored\s*$)}
  }
}

proc betsi::spice::configure {args} {
  foreach {key value} $args {
    switch -- $key {
      -build {variable build; set build $value}
      -cores {
        variable cores
        set cores $value
        # a bad count from -j or BETSI_JOBS stops here, before any deck is written
        job_cores
      }
      default {error "unknown option $key"}
    }
  }
}

# GNU parallel runs with any -j it is given (0, -3, abc, 1.5), so we let only 1, 2, 3 ... through.
proc betsi::spice::check_cores {value source} {
  if {![regexp {^[0-9]+$} $value] || [string trimleft $value 0] eq ""} {
    error "the number of parallel jobs from $source must be a whole number of 1 or more, not \"$value\""
  }
  return $value
}

proc betsi::spice::read_file {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

proc betsi::spice::write_file {path text} {
  file mkdir [file dirname $path]
  set handle [open $path.tmp w]
  puts -nonewline $handle $text
  close $handle
  file rename -force $path.tmp $path
}

# Templates hold @name@ tokens; every token must be given and every value used.
proc betsi::spice::render {template values} {
  variable decks
  set path [file join $decks $template]
  if {![file isfile $path]} {
    error "no deck template $template in $decks"
  }
  set text [read_file $path]
  foreach {name value} $values {
    if {[string first @$name@ $text] < 0} {
      error "deck template $template has no @$name@"
    }
    set text [string map [list @$name@ $value] $text]
  }
  if {[regexp {@(\w+)@} $text -> left]} {
    error "deck template $template: @$left@ was not given"
  }
  return $text
}

proc betsi::spice::temperature_note {celsius} {
  if {$celsius < -40 || $celsius > 125} {
    return "[format %g $celsius] C lies outside -40 C to 125 C and extrapolates the models"
  }
  return ""
}

# Temperatures as the decks write them and the log must show them
proc betsi::spice::deck_temperatures {celsius} {
  set found {}
  foreach value $celsius {
    if {![betsi::is_number $value]} {
      error "temperature \"$value\" is not a number"
    }
    lappend found [format %.10g $value]
  }
  return $found
}

proc betsi::spice::note {text} {
  variable notes
  if {$text ne "" && $text ni $notes} {
    lappend notes $text
  }
}

# Digests come from sha256sum in one call, once per step.
proc betsi::spice::digests {files} {
  variable digests
  set wanted {}
  foreach path $files {
    if {![info exists digests($path)]} {
      if {![file isfile $path]} {
        error "an included file is missing: $path"
      }
      lappend wanted $path
    }
  }
  if {[llength $wanted]} {
    set text [exec sha256sum {*}$wanted]
    foreach line [split $text \n] {
      if {[regexp {^([0-9a-f]{64})\s+\*?(.*)$} $line -> sum path]} {
        set digests($path) $sum
      }
    }
  }
  set found {}
  foreach path $files {
    if {![info exists digests($path)]} {
      error "sha256sum gave no digest for $path"
    }
    lappend found $digests($path)
  }
  return $found
}

proc betsi::spice::forget_digests {} {
  variable digests
  array unset digests
  array set digests {}
}

proc betsi::spice::ngspice_version {} {
  variable version
  if {$version eq ""} {
    if {[catch {exec ngspice -v} text] && ![regexp {ngspice-\S+} $text]} {
      error "ngspice is not installed or does not run: $text"
    }
    if {![regexp {(ngspice-\S+)} $text -> version]} {
      error "ngspice -v printed no version"
    }
  }
  return $version
}

# A deck file and every file it includes, depth first, for the key and for readers that need the
# text behind an include (signoff hands benches a file of .include lines)
proc betsi::spice::included {path {depth 0}} {
  if {![file isfile $path]} {
    error "an included file is missing: $path"
  }
  if {$depth > 4} {
    error "$path is included more than four levels deep"
  }
  set found [list $path]
  foreach {- quoted bare} [regexp -all -inline -line -nocase {^\s*\.include\s+(?:"([^"]+)"|(\S+))\s*$} [read_file $path]] {
    set name [expr {$quoted ne "" ? $quoted : $bare}]
    lappend found {*}[included [file join [file dirname $path] $name] [expr {$depth + 1}]]
  }
  return $found
}

proc betsi::spice::sha256 {text} {
  return [lindex [exec sha256sum << $text] 0]
}

# Code that builds, runs, measures or judges a job
proc betsi::spice::code_files {} {
  variable code_root
  variable outside_key
  set files {}
  foreach {pattern what} {lib/betsi/*.tcl modules decks/* "deck templates"} {
    set found [lsort [glob -nocomplain -types f -directory $code_root -- $pattern]]
    if {![llength $found]} {
      error "no $what ($pattern) under $code_root"
    }
    foreach path $found {
      if {[string range $path [string length $code_root]+1 end] ni $outside_key} {
        lappend files $path
      }
    }
  }
  return $files
}

# The cache keeps measured figures and not waves, so the key holds the deck, what the worker
# measures (the meta), its includes, the code and the ngspice version. The includes count by
# content, not by folder, so a copy of the project (signoff builds its faults in one) still
# finds the runs it shares.
proc betsi::spice::key {deck includes {meta ""}} {
  variable code_root
  set code [code_files]
  set sums [digests [concat $includes $code]]
  set places {}
  foreach path $includes {
    lappend places $path [file tail $path]
  }
  set parts [list [string map $places $deck] $meta]
  foreach path $includes sum [lrange $sums 0 [llength $includes]-1] {
    lappend parts "[file tail $path] $sum"
  }
  set skip [expr {[string length $code_root] + 1}]
  foreach path $code sum [lrange $sums [llength $includes] end] {
    lappend parts "[string range $path $skip end] $sum"
  }
  lappend parts [ngspice_version]
  return [sha256 [join $parts \n]]
}

proc betsi::spice::cache_folder {key} {
  variable build
  return [file join $build cache $key]
}

proc betsi::spice::cached {key} {
  return [file isfile [file join [cache_folder $key] results.tcl]]
}

# A job is a deck with what its run must show: the temperatures of its analyses,
# the measures it prints, the waves it writes and the files it keeps.
proc betsi::spice::job {deck includes meta} {
  variable build
  variable jobs
  variable counts
  foreach needed {temps} {
    if {![dict exists $meta $needed]} {
      error "a job needs $needed"
    }
  }
  foreach celsius [dict get $meta temps] {
    note [temperature_note $celsius]
  }
  set key [key $deck $includes $meta]
  set transients [llength [dict_get $meta waves {}]]
  if {[cached $key]} {
    dict incr counts cached
    dict incr counts cached_transients $transients
  } else {
    set folder [file join $build jobs $key]
    file mkdir $folder
    write_file [file join $folder deck.sp] $deck
    write_file [file join $folder meta.tcl] $meta
    dict set jobs $key $transients
  }
  return $key
}

proc betsi::spice::dict_get {table key default} {
  if {[dict exists $table $key]} {
    return [dict get $table $key]
  }
  return $default
}

proc betsi::spice::job_cores {} {
  variable cores
  if {$cores ne ""} {
    return [check_cores $cores -j]
  }
  if {[info exists ::env(BETSI_JOBS)] && $::env(BETSI_JOBS) ne ""} {
    return [check_cores $::env(BETSI_JOBS) BETSI_JOBS]
  }
  return [string trim [exec nproc]]
}

# The runs and CPU seconds of those of keys that ran in this process; a job taken from the cache
# counts for nothing
proc betsi::spice::cost_of {keys} {
  variable job_seconds
  set runs 0
  set seconds 0.0
  foreach key [lsort -unique $keys] {
    if {[dict exists $job_seconds $key]} {
      incr runs
      set seconds [expr {$seconds + [dict get $job_seconds $key]}]
    }
  }
  return [dict create runs $runs seconds $seconds]
}

# Run every job not yet cached, through GNU parallel, and stop at the first failure.
proc betsi::spice::run_jobs {step} {
  variable build
  variable jobs
  variable counts
  variable job_seconds
  if {![dict size $jobs]} {
    return
  }
  set betsi [file join $betsi::root bin betsi]
  set lines {}
  foreach key [lsort [dict keys $jobs]] {
    lappend lines "tclsh $betsi job [file join $build jobs $key]"
  }
  set list [file join $build jobs $step.list]
  set joblog [file join $build jobs $step.joblog]
  write_file $list [join $lines \n]\n
  file delete $joblog
  if {[auto_execok parallel] eq ""} {
    error "GNU parallel is not installed (apt-get install parallel)"
  }
  set status [catch {
    exec parallel --will-cite -j [job_cores] --halt soon,fail=1 --joblog $joblog < $list >@ stdout 2>@ stderr
  } message]
  set seconds 0.0
  set failed {}
  if {[file isfile $joblog]} {
    foreach line [lrange [split [string trim [read_file $joblog]] \n] 1 end] {
      set fields [split $line \t]
      set seconds [expr {$seconds + [lindex $fields 3]}]
      dict set job_seconds [file tail [lindex [lindex $fields 8] end]] [lindex $fields 3]
      if {[lindex $fields 6] != 0} {
        lappend failed [lindex [lindex $fields 8] end]
      }
    }
  }
  dict set counts seconds [expr {[dict get $counts seconds] + $seconds}]
  set done [dict create]
  foreach key [dict keys $jobs] {
    if {[cached $key]} {
      dict incr counts run
      dict incr counts transients [dict get $jobs $key]
      dict for {name value} [results $key] {
        if {[string match points_* $name]} {
          dict incr counts points $value
        }
      }
    } else {
      dict set done $key 1
    }
  }
  set jobs [dict create]
  if {$status || [llength $failed] || [dict size $done]} {
    set reasons {}
    foreach folder $failed {
      set key [file tail $folder]
      set reason [file join $build runs $key FAILED]
      if {[file isfile $reason]} {
        lappend reasons [string trim [read_file $reason]]
      } else {
        lappend reasons "job $key failed; deck [file join $build runs $key deck.sp]"
      }
    }
    if {![llength $reasons]} {
      lappend reasons "parallel stopped: $message"
    }
    error "step $step: [join $reasons "\n"]"
  }
}

proc betsi::spice::results {key} {
  set path [file join [cache_folder $key] results.tcl]
  if {![file isfile $path]} {
    error "no cached results for job $key"
  }
  return [read_file $path]
}

proc betsi::spice::kept {key name} {
  set path [file join [cache_folder $key] $name]
  if {![file isfile $path]} {
    error "job $key kept no file $name"
  }
  return $path
}

# Log checks

proc betsi::spice::log_errors {text} {
  variable errors
  set found {}
  foreach line [split $text \n] {
    foreach pattern $errors {
      if {[regexp -nocase -- $pattern $line]} {
        lappend found [string trim $line]
        break
      }
    }
  }
  return $found
}

proc betsi::spice::collapse {values} {
  set out {}
  foreach value $values {
    if {![llength $out] || abs([lindex $out end] - $value) > 1e-6} {
      lappend out $value
    }
  }
  return $out
}

proc betsi::spice::log_temperatures {text} {
  return [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+)} $text]
}

proc betsi::spice::check_temperatures {text wanted} {
  set seen {}
  foreach {- value} [log_temperatures $text] {
    lappend seen $value
  }
  if {![llength $seen]} {
    error "the log names no analysis temperature"
  }
  set seen [collapse $seen]
  set wanted [collapse $wanted]
  if {[llength $seen] != [llength $wanted]} {
    error "the log shows analyses at [join $seen {, }] C, and the deck asked for [join $wanted {, }] C"
  }
  foreach got $seen asked $wanted {
    if {abs($got - $asked) > 1e-3} {
      error "the log shows an analysis at $got C, and the deck asked for $asked C"
    }
  }
}

proc betsi::spice::measures {text names} {
  set values [dict create]
  foreach name $names {
    set pattern "(?n)^\\s*[string tolower $name]\\s*=\\s*(\\S+)"
    set found [regexp -all -inline -nocase -- $pattern $text]
    if {![llength $found]} {
      error "the log lacks the measure $name"
    }
    set value [lindex $found end]
    if {![betsi::is_number $value]} {
      error "the measure $name is \"$value\", not a number"
    }
    dict set values $name $value
  }
  return $values
}

# A node file from wrnodev as {node: volts}, nodes in lower case: comments and
# ".ic v(NODE) = VALUE" lines with finite values, at least one
proc betsi::spice::node_voltages {text} {
  set found [dict create]
  set number 0
  foreach line [split $text \n] {
    incr number
    set line [string trimright $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
      continue
    }
    if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> node value]} {
      error "line $number is neither a comment nor an .ic line: \"$line\""
    }
    if {![betsi::is_number $value]} {
      error "line $number sets v($node) to \"$value\", not a number"
    }
    dict set found [string tolower $node] $value
  }
  if {![dict size $found]} {
    error "it sets no node"
  }
  return $found
}

# A node file that sets at least the given nodes
proc betsi::spice::check_ic {text nodes} {
  set found [node_voltages $text]
  set missing {}
  foreach node $nodes {
    if {![dict exists $found [string tolower $node]]} {
      lappend missing $node
    }
  }
  if {[llength $missing]} {
    error "it lacks the nodes [join $missing {, }]"
  }
}

proc betsi::spice::check_log {text meta} {
  set wrong [log_errors $text]
  if {[llength $wrong]} {
    error "ngspice reported: [join [lrange $wrong 0 2] { | }]"
  }
  check_temperatures $text [dict get $meta temps]
  return [measures $text [dict_get $meta measures {}]]
}

# The worker: one run folder per job, never cached unless every check passed.
proc betsi::spice::run_job {folder} {
  variable build
  set folder [file normalize $folder]
  set key [file tail $folder]
  set build [file dirname [file dirname $folder]]
  set meta [read_file [file join $folder meta.tcl]]
  set run [file join $build runs $key]
  file delete -force $run
  file mkdir $run
  file copy [file join $folder deck.sp] [file join $run deck.sp]
  write_file [file join $run .spiceinit] "set num_threads=1\nosdi [betsi::kit::osdi]\n"
  set log [file join $run ngspice.log]
  set status [catch {
    exec env SPICE_USERINIT_DIR=$run sh -c "cd '$run' && exec ngspice -b deck.sp > ngspice.log 2>&1"
  } message options]
  set failure ""
  if {$status} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
      set failure "ngspice exited with code [lindex $code 2]"
    } else {
      set failure "ngspice did not run: $message"
    }
  }
  set text [expr {[file isfile $log] ? [read_file $log] : ""}]
  if {$failure eq "" && [catch {
    set values [check_log $text $meta]
    set values [dict merge $values [betsi::measure::job_waves $run $meta]]
    if {[dict exists $meta device]} {
      set values [dict merge $values [betsi::devices::job_table $run $meta $key]]
    }
    if {[dict exists $meta tabledev]} {
      set values [dict merge $values [betsi::tabledev::job_result $run $meta $key]]
    }
  } message]} {
    set failure $message
  }
  set kept [concat deck.sp ngspice.log [dict_get $meta files {}]]
  if {$failure eq ""} {
    foreach name $kept {
      set path [file join $run $name]
      if {![file isfile $path]} {
        set failure "it wrote no $name"
        break
      }
      if {[string match *.ic $name] && [catch {check_ic [read_file $path] [dict_get $meta ic_nodes {}]} message]} {
        set failure "$name: $message"
        break
      }
    }
  }
  if {$failure ne ""} {
    set reason "ngspice run failed: $failure; deck [file join $run deck.sp], log $log"
    write_file [file join $run FAILED] $reason\n
    puts stderr $reason
    return 1
  }

  set keep [file join $build cache $key.part]
  file delete -force $keep
  file mkdir $keep
  foreach name $kept {
    file copy [file join $run $name] [file join $keep $name]
  }
  write_file [file join $keep results.tcl] $values
  file delete -force [file join $build cache $key]
  file rename $keep [file join $build cache $key]
  file delete -force $run
  file delete -force $folder
  return 0
}

proc betsi::spice::reset_step {} {
  variable notes
  variable counts
  variable jobs
  set notes {}
  set jobs [dict create]
  set counts [dict create run 0 cached 0 transients 0 cached_transients 0 seconds 0.0 points 0]
  forget_digests
}
