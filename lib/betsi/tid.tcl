# The supply at which a cell's delay is the same at 25 C and 125 C, after section 4 of "A Design
# Methodology for Temperature Variation Insensitive Low Power Circuits"

namespace eval betsi::tid {
  variable low 0.25
  variable high 0.85
  variable step 0.05
  variable resolution 0.001
  variable most_steps 12
  variable cold 25
  variable hot 125
  # a predictor finds the supply when its crossing lies this close to the ngspice one
  variable within 0.010
  variable rounding 0.005
  # a sample supply must match the committed one this closely
  variable match 0.001
}

proc betsi::tid::supplies {} {
  variable low
  variable high
  variable step
  set found {}
  set count [expr {round(($high - $low) / $step)}]
  for {set i 0} {$i <= $count} {incr i} {
    lappend found [format %.3f [expr {$low + $i * $step}]]
  }
  return $found
}

# f(V) = d(V, 125 C) / d(V, 25 C) - 1
proc betsi::tid::ratio {cold hot} {
  foreach value [list $cold $hot] {
    if {![betsi::is_number $value] || $value <= 0} {
      error "a delay of \"$value\" gives no ratio"
    }
  }
  return [expr {$hot / $cold - 1.0}]
}

# Search

# A search from its scan, points {v f ...}: the sign changes, and the bracket of the first
proc betsi::tid::begin {points} {
  set sorted [lsort -real -index 0 $points]
  if {[llength $sorted] < 2} {
    error "a scan of [llength $sorted] points can't bracket a crossing"
  }
  foreach point $sorted {
    lassign $point v f
    if {![betsi::is_number $v] || ![betsi::is_number $f]} {
      error "the scan point \"$point\" is not a supply and a number"
    }
  }
  set changes {}
  foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
    set fa [lindex $a 1]
    set fb [lindex $b 1]
    if {$fa == 0 || $fa * $fb < 0} {
      lappend changes [list [lindex $a 0] [lindex $b 0]]
    }
  }
  if {[lindex $sorted end 1] == 0} {
    lappend changes [list [lindex $sorted end 0] [lindex $sorted end 0]]
  }
  set search [dict create points $sorted changes $changes steps 0 f_low [lindex $sorted 0 1] \
    f_high [lindex $sorted end 1] supply ""]
  if {![llength $changes]} {
    dict set search state done
    return $search
  }
  lassign [lindex $changes 0] a b
  set fa [lindex [lsearch -inline -real -index 0 $sorted $a] 1]
  set fb [lindex [lsearch -inline -real -index 0 $sorted $b] 1]
  if {$fa == 0} {
    return [dict merge $search [dict create state done supply $a]]
  }
  return [dict merge $search [dict create state bisect a $a b $b fa $fa fb $fb]]
}

# The supply a search wants next, or "" once it is done
proc betsi::tid::wanted {search} {
  if {[dict get $search state] eq "done"} {
    return ""
  }
  return [expr {([dict get $search a] + [dict get $search b]) / 2.0}]
}

# A search after f(v) at the supply it wanted. Once the bracket is within the resolution, the
# supply is where the straight line through its ends crosses.
proc betsi::tid::advance {search v f} {
  variable resolution
  variable most_steps
  if {![betsi::is_number $f]} {
    error "f is \"$f\" at [format %.4f $v] V"
  }
  dict incr search steps
  if {[dict get $search steps] > $most_steps} {
    error [format "the bisection between %.4f V and %.4f V needs more than %d steps" \
      [dict get $search a] [dict get $search b] $most_steps]
  }
  dict lappend search points [list $v $f]
  if {$f == 0} {
    return [dict merge $search [dict create state done supply $v]]
  }
  if {$f * [dict get $search fa] < 0} {
    dict set search b $v
    dict set search fb $f
  } else {
    dict set search a $v
    dict set search fa $f
  }
  dict with search {
    if {$b - $a <= $resolution * (1 + 1e-9)} {
      set supply [expr {$a + ($b - $a) * $fa / ($fa - $fb)}]
      set state done
    }
  }
  return $search
}

# Searches of many keys at once. evaluate is a command prefix given a list of {key v} and
# returning one {f cold hot} per entry; every supply of the scan, then every bisection step of
# all searches, is one call.
proc betsi::tid::run {keys evaluate} {
  set asked {}
  foreach key $keys {
    foreach v [supplies] {
      lappend asked [list $key $v]
    }
  }
  set values [{*}$evaluate $asked]
  set scans [dict create]
  foreach entry $asked value $values {
    lassign $entry key v
    dict lappend scans $key [concat $v $value]
  }
  set searches [dict create]
  dict for {key points} $scans {
    dict set searches $key [dict merge [begin [lmap point $points {lrange $point 0 1}]] [dict create scan $points]]
  }
  while 1 {
    set asked {}
    dict for {key search} $searches {
      set v [wanted $search]
      if {$v ne ""} {
        lappend asked [list $key $v]
      }
    }
    if {![llength $asked]} {
      break
    }
    foreach entry $asked value [{*}$evaluate $asked] {
      lassign $entry key v
      dict set searches $key [advance [dict get $searches $key] $v [lindex $value 0]]
    }
  }

  # the delays at each supply found
  set asked {}
  dict for {key search} $searches {
    if {[dict get $search supply] ne ""} {
      lappend asked [list $key [format %.4f [dict get $search supply]]]
    }
  }
  if {[llength $asked]} {
    foreach entry $asked value [{*}$evaluate $asked] {
      lassign $entry key v
      lassign $value - cold hot
      dict set searches $key cold $cold
      dict set searches $key hot $hot
    }
  }
  return $searches
}

# Flavour supply

# The median of the supplies found, rounded to the rounding step; a search without a supply
# counts for nothing and is named
proc betsi::tid::flavour_supply {supplies} {
  variable rounding
  set found {}
  set missing {}
  dict for {cell supply} $supplies {
    if {$supply eq ""} {
      lappend missing $cell
    } elseif {![betsi::is_number $supply]} {
      error "$cell has the supply \"$supply\""
    } else {
      lappend found $supply
    }
  }
  if {![llength $found]} {
    error "no cell has a crossing, so there is no flavour supply"
  }
  set median [betsi::predict::median $found]
  return [dict create supply [format %.3f [expr {$rounding * round($median / $rounding)}]] median $median \
    counted [llength $found] missing $missing]
}

# Committed supplies

proc betsi::tid::columns {} {
  return {flavour cell arc predictor supply_v delay_25c_ps delay_125c_ps crossings f_at_low f_at_high minus_ngspice_mv finds}
}

# The rows of a supply file as a dict {flavour cell predictor} to the row's dict
proc betsi::tid::read_supplies {path} {
  if {![file isfile $path]} {
    error "no supply file $path"
  }
  set found [dict create]
  set header ""
  set number 0
  foreach line [split [betsi::spice::read_file $path] \n] {
    incr number
    if {$line eq "" || [string index $line 0] eq "#"} {
      continue
    }
    set fields [split $line \t]
    if {$header eq ""} {
      if {$fields ne [columns]} {
        error "$path line $number has the columns \"$line\", not [join [columns] {, }]"
      }
      set header $fields
      continue
    }
    if {[llength $fields] != [llength $header]} {
      error "$path line $number has [llength $fields] fields, not [llength $header]"
    }
    set row [dict create]
    foreach name $header value $fields {
      dict set row $name $value
    }
    set supply [dict get $row supply_v]
    if {$supply ne "none" && (![betsi::is_number $supply] || $supply <= 0)} {
      error "$path line $number gives the supply \"$supply\""
    }
    set key [list [dict get $row flavour] [dict get $row cell] [dict get $row predictor]]
    if {[dict exists $found $key]} {
      error "$path line $number repeats [join $key { }]"
    }
    dict set found $key $row
  }
  if {$header eq ""} {
    error "$path holds no supply table"
  }
  return $found
}

# Differences of searched supplies from committed ones: one entry per key, "" when it matches
proc betsi::tid::compare {searched committed} {
  variable match
  set wrong {}
  dict for {key supply} $searched {
    if {![dict exists $committed $key]} {
      lappend wrong "[join $key { }]: not in the committed file"
      continue
    }
    set other [dict get $committed $key supply_v]
    set mine none
    if {$supply ne ""} {
      set mine [format %.4f $supply]
    }
    if {($mine eq "none") != ($other eq "none")} {
      lappend wrong "[join $key { }]: $mine here, $other committed"
    } elseif {$mine ne "none" && abs($mine - $other) > $match + 1e-9} {
      lappend wrong [format "%s: %.4f V here, %.4f V committed" [join $key { }] $mine $other]
    }
  }
  return $wrong
}

# Predictors

# What the searches of one flavour share: k and each cell's critical arc from 0.7 V and 25 C,
# the cells' netlists and their table sets
proc betsi::tid::study {flavour bases build} {
  set shipped [betsi::predict::predictors [betsi::predict::context $flavour 0.7 25 $build] \
    [lsort -unique [concat $betsi::predict::support $bases]] "" "" {}]
  set parsed [dict create]
  set ctx [betsi::predict::context $flavour 0.7 25 $build]
  foreach base $bases {
    dict set parsed $base [betsi::predict::read_cell $ctx $base]
  }
  return [dict create build $build k [dict get $shipped k] shipped $shipped parsed $parsed \
    sets [betsi::predict::table_sets $ctx [dict values $parsed]] \
    arcs [dict map {base cell} [dict get $shipped cells] {dict get $cell item}]]
}

# {f cold hot} of every {key v}, key {flavour base predictor}, from studies per flavour
proc betsi::tid::evaluate {studies asked} {
  variable cold
  variable hot
  set ctxs [dict create]
  foreach entry $asked {
    lassign $entry key v
    set flavour [lindex $key 0]
    foreach celsius [list $cold $hot] {
      if {![dict exists $ctxs $flavour $v $celsius]} {
        dict set ctxs $flavour $v $celsius [betsi::predict::context $flavour $v $celsius \
          [dict get $studies $flavour build]]
      }
    }
  }

  # the benches' runs of both transient predictors, and the corners at which the ieff form needs
  # the load's pin capacitance, each set run at once
  set items [dict create ngspice {} lut {}]
  set wanted {}
  foreach entry $asked {
    lassign $entry key v
    lassign $key flavour base predictor
    foreach celsius [list $cold $hot] {
      if {$predictor in {ngspice lut}} {
        dict lappend items $predictor [concat [list [dict get $ctxs $flavour $v $celsius]] [dict get $studies $flavour arcs $base]]
      } elseif {$predictor eq "ieff"} {
        lappend wanted [list $flavour $v $celsius]
      } else {
        error "no predictor $predictor"
      }
    }
  }
  set runs [dict create]
  foreach predictor {ngspice lut} {
    set list [dict get $items $predictor]
    dict set runs $predictor [expr {![llength $list] ? {} : $predictor eq "ngspice"
      ? [betsi::predict::ngspice_runs $list] : [betsi::predict::lut_runs $list]}]
  }
  set wanted [lsort -unique $wanted]
  set caps [dict create]
  if {[llength $wanted]} {
    foreach corner $wanted found [betsi::predict::load_caps_many [lmap corner $wanted {dict get $ctxs {*}$corner}]] {
      dict set caps $corner $found
    }
  }

  set found {}
  set at [dict create ngspice 0 lut 0]
  foreach entry $asked {
    lassign $entry key v
    lassign $key flavour base predictor
    set delays {}
    foreach celsius [list $cold $hot] {
      if {$predictor eq "ieff"} {
        lassign [dict get $studies $flavour arcs $base] - arc side
        lappend delays [dict get [betsi::predict::ieff_delay [dict get $ctxs $flavour $v $celsius] \
          [dict get $studies $flavour parsed $base] [dict get $studies $flavour sets] \
          [dict get $caps [list $flavour $v $celsius]] $arc $side [dict get $studies $flavour k]] delay]
      } else {
        lappend delays [dict get [lindex [dict get $runs $predictor] [dict get $at $predictor]] delay]
        dict incr at $predictor
      }
    }
    lappend found [list [ratio {*}$delays] {*}$delays]
  }
  return $found
}
