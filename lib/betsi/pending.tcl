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

# {config: {specs {row: bench} benches {names} variants {sets}}} from signoff/NAME.toml, its limits and sets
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
    set variants {}
    set sets [lsort [glob -nocomplain -directory [file join $folder sets] ${name}_*.toml]]
    foreach path $sets {
      lappend variants [string range [file rootname [file tail $path]] [string length ${name}_] end]
    }
    foreach path [concat [list [file join $folder $name.toml]] $sets] {
      foreach table [tables [read_text $path]] {
        lassign $table kind fields
        if {$kind eq "bench" && [dict exists $fields name]} {
          lappend benches [dict get $fields name]
        }
      }
    }
    dict set found $name [dict create specs $specs benches $benches variants $variants]
  }
  return $found
}

# Only * is special, as in signoff, since item names can hold brackets
proc betsi::pending::matches {pattern name} {
  return [string match [string map {\\ \\\\ ? \\? [ \\[ ] \\]} $pattern] $name]
}

# Configurations a key's name reaches: its base name against each configuration,
# or the whole name against each CONFIG-VARIANT, the way signoff names a run (R-full).
proc betsi::pending::reached {name configs} {
  set found {}
  dict for {config fields} $configs {
    set variants {}
    if {[dict exists $fields variants]} {
      set variants [dict get $fields variants]
    }
    if {[matches [config_of $name] $config]} {
      lappend found $config
      continue
    }
    foreach variant $variants {
      if {[matches $name $config-$variant]} {
        lappend found $config
        break
      }
    }
  }
  return $found
}

# {config spec} pairs of the locked spec rows that a key covers. A key with no item covers them all.
proc betsi::pending::covered_specs {name item configs} {
  set found {}
  foreach config [reached $name $configs] {
    foreach spec [dict keys [dict get $configs $config specs]] {
      if {$item eq "" || [matches $item $spec]} {
        lappend found [list $config $spec]
      }
    }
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

    # signoff splits at the first two colons only
    set parts [split $key :]
    set name [lindex $parts 0]
    set check [lindex $parts 1]
    set item [join [lrange $parts 2 end] :]
    set wild [expr {[string first * $key] >= 0 || $item eq ""}]

    set specs {}
    if {$check eq "spec"} {
      set specs [covered_specs $name $item $configs]
    }
    set accuracy [expr {$check in {arcs reference} || [llength $specs] > 0}]

    set built [expr {![string match "not built:*" $reason]}]
    if {$accuracy && $built && ![string match "tool:*" $reason]} {
      set message "$where: an accuracy check may stand here only as \"not built:\" or \"tool:\"; leave the part that misses out and list it by name"
      if {$wild && [llength $specs]} {
        set names {}
        foreach pair $specs {
          lappend names [lindex $pair 0]:spec:[lindex $pair 1]
        }
        append message " (the key covers [join $names {, }])"
      }
      lappend wrong $message
    }

    if {!$built} {
      foreach pair $specs {
        lassign $pair config spec
        set bench [dict get $configs $config specs $spec]
        if {$bench in [dict get $configs $config benches]} {
          set message "$where: says not built, and the bench $bench exists"
          if {$wild} {
            append message " (for $config:spec:$spec)"
          }
          lappend wrong $message
        }
      }
    }
  }
  return $wrong
}
