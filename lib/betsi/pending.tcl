# Rules for signoff/pending: an accuracy check stands there only as not built or as a tool fault,
# and a not-built row may not name a bench that exists.

namespace eval betsi::pending {}

proc betsi::pending::rows {text} {
  set found {}
  set number 0
  foreach line [split $text \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
      continue
    }
    if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
      error "signoff/pending line $number has a key and no reason: $line"
    }
    lappend found [dict create line $number key $key reason [string trim $reason]]
  }
  return $found
}

# The [[spec]] and [[bench]] tables of a TOML file, as {kind {key value ...}} with string values
proc betsi::pending::tables {text} {
  set found {}
  set current ""
  foreach line [split $text \n] {
    set line [string trim $line]
    if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
      if {$current ne ""} {
        lappend found $current
      }
      set current [list $kind [dict create]]
    } elseif {[regexp {^\[} $line]} {
      if {$current ne ""} {
        lappend found $current
      }
      set current ""
    } elseif {$current ne "" && [regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
      set fields [lindex $current 1]
      dict set fields $key $value
      lset current 1 $fields
    }
  }
  if {$current ne ""} {
    lappend found $current
  }
  return $found
}

proc betsi::pending::config_of {name} {
  return [lindex [split $name -] 0]
}

proc betsi::pending::read_text {path} {
  if {![file isfile $path]} {
    return ""
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# {config: {specs {row: bench} benches {names}}} from signoff/NAME.toml and its limits
proc betsi::pending::configs {folder} {
  set found [dict create]
  foreach path [glob -nocomplain -directory $folder *.limits.toml] {
    set name [string map {.limits.toml ""} [file tail $path]]
    set specs [dict create]
    foreach table [tables [read_text $path]] {
      lassign $table kind fields
      if {$kind eq "spec" && [dict exists $fields name] && [dict exists $fields figure]} {
        dict set specs [dict get $fields name] [lindex [split [dict get $fields figure] .] 0]
      }
    }
    set benches {}
    foreach path [concat [list [file join $folder $name.toml]] [glob -nocomplain -directory [file join $folder sets] ${name}_*.toml]] {
      foreach table [tables [read_text $path]] {
        lassign $table kind fields
        if {$kind eq "bench" && [dict exists $fields name]} {
          lappend benches [dict get $fields name]
        }
      }
    }
    dict set found $name [dict create specs $specs benches $benches]
  }
  return $found
}

proc betsi::pending::faults {text configs} {
  set wrong {}
  foreach row [rows $text] {
    set key [dict get $row key]
    set reason [dict get $row reason]
    set where "signoff/pending line [dict get $row line] ($key)"
    if {[llength [regexp -all -inline {\S+} $reason]] < 3} {
      lappend wrong "$where: the reason needs three words or more"
    }
    lassign [split $key :] name check item
    set config [config_of $name]
    set accuracy 0
    if {$check in {arcs reference}} {
      set accuracy 1
    }
    if {$check eq "spec" && [dict exists $configs $config specs $item]} {
      set accuracy 1
    }
    set built [expr {![string match "not built:*" $reason]}]
    if {$accuracy && $built && ![string match "tool:*" $reason]} {
      lappend wrong "$where: an accuracy check may stand here only as \"not built:\" or \"tool:\"; leave the part that misses out and list it by name"
    }
    if {!$built && $check eq "spec" && [dict exists $configs $config specs $item]} {
      set bench [dict get $configs $config specs $item]
      if {$bench in [dict get $configs $config benches]} {
        lappend wrong "$where: says not built, and the bench $bench exists"
      }
    }
  }
  return $wrong
}
