# Characterisation: stored operating points, transients on a refined grid, pin charge and leakage

namespace eval betsi::charz {
  variable start_points 7
  # settle before the first edge and hold after each, as shares of the probe's settling time
  variable lead 0.2
  variable hold 1.5
  variable probe_rounds 6
  variable first_window 1e-9
  variable plain_tolerance 0.005
}

proc betsi::charz::fmt {value} {
  return [format %.9g $value]
}

# Everything that the decks of one flavour and corner share
proc betsi::charz::context {kit flavour corner netlists} {
  set spec [betsi::cells::corner_spec $corner]
  set header [betsi::kit::liberty_header $flavour]
  set thresholds [dict create derate [dict get $header slew_derate_from_library]]
  foreach edge {rise fall} {
    dict set thresholds in_$edge [expr {[dict get $header input_threshold_pct_$edge] / 100.0}]
    dict set thresholds out_$edge [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
    dict set thresholds lower_$edge [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    dict set thresholds upper_$edge [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
  }
  return [dict create kit $kit flavour $flavour corner $corner vdd [dict get $spec vdd] temp [dict get $spec temp] \
    header $header thresholds $thresholds models [betsi::kit::model_card] netlists $netlists]
}

proc betsi::charz::netlist {ctx base} {
  set path [file join [dict get $ctx netlists] [betsi::kit::cell_name $base [dict get $ctx flavour]].sp]
  if {![file isfile $path]} {
    error "no netlist $path; run bin/betsi netlists first"
  }
  return [file normalize $path]
}

proc betsi::charz::includes {ctx base} {
  return [list [dict get $ctx models] [netlist $ctx $base] [betsi::kit::osdi]]
}

proc betsi::charz::node {pin} {
  return [string tolower $pin]
}

# The instance follows the port order of the netlist's .subckt line, which must hold
# the supplies and exactly the pins of the cell table
proc betsi::charz::instance {ctx base} {
  set cell [betsi::kit::cell_name $base [dict get $ctx flavour]]
  set text [betsi::spice::read_file [netlist $ctx $base]]
  if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
    error "[netlist $ctx $base] has no .subckt $cell"
  }
  set ports [string trim $ports]
  if {[lsort $ports] ne [lsort [betsi::cells::ports $base]]} {
    error "$cell has ports $ports in its netlist and [betsi::cells::ports $base] in the cell table"
  }
  set nodes {}
  foreach port $ports {
    lappend nodes [node $port]
  }
  return "xdut [join $nodes] $cell"
}

proc betsi::charz::start_grid {ctx base} {
  variable start_points
  set vdd [dict get $ctx vdd]
  set drive [dict get [betsi::cells::get $base] drive]
  set slews [betsi::grid::geometric [expr {5e-12 * 0.7 / $vdd}] $start_points]
  set loads [betsi::grid::geometric [expr {0.72e-15 * $drive}] $start_points]
  return [list $slews $loads]
}

proc betsi::charz::vectors {base} {
  return [betsi::cells::assignments [betsi::cells::inputs $base]]
}

proc betsi::charz::vector_index {base levels} {
  set n 0
  foreach pin [betsi::cells::inputs $base] {
    set n [expr {2 * $n + [dict get $levels $pin]}]
  }
  return $n
}

# Operating points of every input vector, each written for .ic, with the leakage power that
# the supply and the input sources deliver
proc betsi::charz::op_job {ctx base} {
  set vdd [dict get $ctx vdd]
  set sources {}
  foreach pin [betsi::cells::inputs $base] {
    lappend sources "v[node $pin] [node $pin] 0 0"
  }
  set lines {}
  set measures {}
  set files {}
  set n 0
  foreach levels [vectors $base] {
    dict for {pin level} $levels {
      lappend lines "alter v[node $pin] dc = [fmt [expr {$level * $vdd}]]"
    }
    set power "-i(vvdd) * [fmt $vdd]"
    dict for {pin level} $levels {
      append power " - i(v[node $pin]) * [fmt [expr {$level * $vdd}]]"
    }
    lappend lines "op" "wrnodev op_$n.ic" "let leak_$n = $power" "print leak_$n"
    lappend measures leak_$n
    lappend files op_$n.ic
    incr n
  }
  set temps [betsi::spice::deck_temperatures [list [dict get $ctx temp]]]
  set deck [betsi::spice::render op.sp [list \
    title "operating points of [betsi::kit::cell_name $base [dict get $ctx flavour]] at [dict get $ctx corner]" \
    models [dict get $ctx models] netlist [netlist $ctx $base] vdd [fmt $vdd] \
    sources [join $sources \n] instance [instance $ctx $base] temp [lindex $temps 0] vectors [join $lines \n]]]
  return [betsi::spice::job $deck [includes $ctx $base] [dict create temps $temps measures $measures files $files]]
}

# An output's DC level in input vector n, from the stored operating point
proc betsi::charz::op_level {key n pin} {
  set text [betsi::spice::read_file [betsi::spice::kept $key op_$n.ic]]
  if {![regexp -line "^\\.ic v\\([node $pin]\\) = (\\S+)" $text -> level] || ![betsi::is_number $level]} {
    error "operating point $n of job $key gives no level for $pin"
  }
  return $level
}

proc betsi::charz::ic_lines {key n} {
  set text [betsi::spice::read_file [betsi::spice::kept $key op_$n.ic]]
  set lines {}
  foreach line [split $text \n] {
    if {[string match .ic* $line]} {
      lappend lines $line
    }
  }
  if {![llength $lines]} {
    error "operating point $n of job $key holds no .ic line"
  }
  return [join $lines \n]
}

# One input edge pair per point: the input rises, the output settles, the input falls.
proc betsi::charz::ramp {ctx slew edge} {
  set th [dict get $ctx thresholds]
  set share [expr {[dict get $th upper_$edge] - [dict get $th lower_$edge]}]
  return [expr {$slew * [dict get $th derate] / $share}]
}

proc betsi::charz::timing {ctx slew settle} {
  variable lead
  variable hold
  set rise [ramp $ctx $slew rise]
  set fall [ramp $ctx $slew fall]
  set start [expr {$lead * $settle}]
  set second [expr {$start + $rise + $hold * $settle}]
  set end [expr {$second + $fall + $hold * $settle}]
  return [dict create start $start rise $rise second $second fall $fall end $end]
}

proc betsi::charz::pwl {ctx timing} {
  set vdd [dict get $ctx vdd]
  dict with timing {
    set points [list 0 0 $start 0 [expr {$start + $rise}] $vdd $second $vdd [expr {$second + $fall}] 0 [expr {$end * 10}] 0]
  }
  set words {}
  foreach value $points {
    lappend words [fmt $value]
  }
  return [join $words]
}

proc betsi::charz::out_edge {sense in} {
  if {$sense eq "positive_unate"} {
    return $in
  }
  return [expr {$in eq "rise" ? "fall" : "rise"}]
}

# A transient job over points {slew load} of one arc in one side state.
# settle is the probe's settling time. The stored operating point goes in as .ic without uic:
# ngspice then holds those nodes while it solves the rest, which brings the devices' internal
# nodes along. With uic they would start at 0 V, since ngspice takes no .ic on an OSDI
# internal node, and a NAND2 stack node fell from 0.67 V to 0.22 V at the first step.
# stored 0 lets the transient solve its own operating point; the stored one still gives the output's levels.
proc betsi::charz::arc_job {ctx base arc side points settle op_key {probe 0} {stored 1}} {
  set vdd [dict get $ctx vdd]
  set pin [dict get $arc related]
  set out [dict get $arc pin]
  set sense [dict get $arc sense]
  set sides {}
  dict for {other level} $side {
    lappend sides "v[node $other] [node $other] 0 [fmt [expr {$level * $vdd}]]"
  }
  set start [dict merge $side [list $pin 0]]
  set ic [expr {$stored ? [ic_lines $op_key [vector_index $base $start]] : "* the transient solves its own operating point"}]
  set low_level [op_level $op_key [vector_index $base $start] $out]
  set high_level [op_level $op_key [vector_index $base [dict merge $side [list $pin 1]]] $out]
  set lines {}
  set waves {}
  set k 0
  foreach point $points {
    lassign $point slew load
    set timing [timing $ctx $slew $settle]
    set end [dict get $timing end]
    set step [expr {min([dict get $timing rise], [dict get $timing fall]) / 20.0}]
    set most [expr {$end / 200.0}]
    lappend lines "alter @vin\[pwl\] = \[ [pwl $ctx $timing] \]" "alter cload = [fmt $load]"
    lappend lines "tran [fmt $step] [fmt $end] 0 [fmt $most]"
    lappend lines "wrdata wave_$k.txt v([node $pin]) v([node $out]) i(vin)" "destroy all"
    set edges [list \
      [dict create name e1 in rise out [out_edge $sense rise] from [dict get $timing start] to [dict get $timing second] level $high_level] \
      [dict create name e2 in fall out [out_edge $sense fall] from [dict get $timing second] to $end level $low_level]]
    lappend waves [dict create id $k file wave_$k.txt edges $edges probe $probe]
    incr k
  }
  lassign [lindex $points 0] slew load
  set temps [betsi::spice::deck_temperatures [list [dict get $ctx temp]]]
  set deck [betsi::spice::render arc.sp [list \
    title "[betsi::kit::cell_name $base [dict get $ctx flavour]] $pin to $out ([betsi::cells::when $side]) at [dict get $ctx corner]" \
    models [dict get $ctx models] netlist [netlist $ctx $base] ic $ic vdd [fmt $vdd] sides [join $sides \n] \
    pin [node $pin] pwl [pwl $ctx [timing $ctx $slew $settle]] instance [instance $ctx $base] out [node $out] \
    load [fmt $load] temp [lindex $temps 0] points [join $lines \n]]]
  set meta [dict create temps $temps vdd $vdd thresholds [dict get $ctx thresholds] waves $waves]
  return [betsi::spice::job $deck [includes $ctx $base] $meta]
}

proc betsi::charz::point_values {key k sense} {
  set values [betsi::spice::results $key]
  set found [dict create]
  foreach e {e1 e2} in {rise fall} {
    set out [out_edge $sense $in]
    dict set found cell_$out [dict get $values d_${k}_$e]
    dict set found ${out}_transition [dict get $values s_${k}_$e]
    dict set found charge_$in [dict get $values q_${k}_$e]
  }
  return $found
}

proc betsi::charz::arc_name {arc} {
  return "[dict get $arc related]>[dict get $arc pin]:[dict get $arc sense]"
}

# A whole library's cells at one corner, stage by stage so that every stage runs its jobs together
proc betsi::charz::characterise {ctx bases} {
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  set ops [dict create]
  foreach base $bases {
    dict set ops $base [op_job $ctx $base]
  }
  betsi::spice::run_jobs $tag.op
  set arcs [probe $ctx $bases $ops]
  lassign [grid_rounds $ctx $arcs $ops] axes done
  set plain [plain_check $ctx $bases $arcs $axes $ops]
  set cells [dict create]
  foreach base $bases {
    dict set cells $base [gather $ctx $base $arcs $axes $done [dict get $ops $base]]
  }
  return [dict create cells $cells plain $plain]
}

# The probe: one transient per arc and side state at the slowest start point, its window doubled
# until the output settles. Returns {arc name: [items]}, each item one side state with its settling time.
proc betsi::charz::probe {ctx bases ops} {
  variable probe_rounds
  variable first_window
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  set work {}
  foreach base $bases {
    lassign [start_grid $ctx $base] slews loads
    foreach arc [betsi::cells::arcs $base] {
      foreach side [dict get $arc states] {
        lappend work [dict create base $base arc $arc side $side slews $slews loads $loads window $first_window]
      }
    }
  }
  for {set round 1} {[unsettled $work]} {incr round} {
    if {$round > $probe_rounds} {
      error "$tag: an output did not settle in $probe_rounds probe runs, the window doubling after each"
    }
    set next {}
    foreach item $work {
      if {![dict exists $item settle]} {
        set point [list [list [lindex [dict get $item slews] end] [lindex [dict get $item loads] end]]]
        dict set item probe [arc_job $ctx [dict get $item base] [dict get $item arc] [dict get $item side] $point \
          [dict get $item window] [dict get $ops [dict get $item base]] 1]
      }
      lappend next $item
    }
    betsi::spice::run_jobs $tag.probe$round
    set work {}
    foreach item $next {
      if {![dict exists $item settle]} {
        set values [betsi::spice::results [dict get $item probe]]
        if {[dict get $values settled_0_e1] && [dict get $values settled_0_e2]} {
          dict set item settle [expr {max([dict get $values settle_0_e1], [dict get $values settle_0_e2])}]
          dict set item rounds $round
        } else {
          dict set item window [expr {2 * [dict get $item window]}]
        }
      }
      lappend work $item
    }
  }
  set arcs [dict create]
  foreach item $work {
    dict lappend arcs [dict get $item base]/[arc_name [dict get $item arc]] $item
  }
  return $arcs
}

proc betsi::charz::unsettled {work} {
  set count 0
  foreach item $work {
    incr count [expr {![dict exists $item settle]}]
  }
  return $count
}

# The start grid, then rounds of refinement on the merged tables until no interval is flagged
# or the axes are full. Returns {axes done}: each arc's final axes, and {arc slew load: [per state values]}.
proc betsi::charz::grid_rounds {ctx arcs ops} {
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  set done [dict create]
  set axes [dict create]
  dict for {name items} $arcs {
    set first [lindex $items 0]
    dict set axes $name [list [dict get $first slews] [dict get $first loads]]
  }
  for {set round 0} {1} {incr round} {
    set pending [dict create]
    dict for {name items} $arcs {
      lassign [dict get $axes $name] slews loads
      set points {}
      foreach slew $slews {
        foreach load $loads {
          if {![dict exists $done $name $slew $load]} {
            lappend points [list $slew $load]
          }
        }
      }
      if {[llength $points]} {
        set keys {}
        foreach item $items {
          lappend keys [arc_job $ctx [dict get $item base] [dict get $item arc] [dict get $item side] $points \
            [dict get $item settle] [dict get $ops [dict get $item base]]]
        }
        dict set pending $name [list $points $keys]
      }
    }
    if {![dict size $pending]} {
      return [list $axes $done]
    }
    betsi::spice::run_jobs $tag.grid$round
    dict for {name job} $pending {
      lassign $job points keys
      set k 0
      foreach point $points {
        set states {}
        foreach key $keys item [dict get $arcs $name] {
          lappend states [point_values $key $k [dict get $item arc sense]]
        }
        dict set done $name {*}$point $states
        incr k
      }
    }
    dict for {name items} $arcs {
      lassign [dict get $axes $name] slews loads
      set tables [dict values [merged_tables [dict get $done $name] $slews $loads]]
      lassign [start_grid $ctx [dict get [lindex $items 0] base]] start_slews start_loads
      set more_slews [betsi::grid::refine_axis $slews $tables [llength $start_slews]]
      set more_loads [betsi::grid::refine_axis $loads [lmap table $tables {betsi::grid::transpose $table}] [llength $start_loads]]
      dict set axes $name [list [betsi::grid::merge_axis $slews $more_slews] [betsi::grid::merge_axis $loads $more_loads]]
    }
  }
}

# Once per cell, a transient that solves its own operating point against one from the stored point,
# at the third slew and load of the cell's first arc in name order
proc betsi::charz::plain_check {ctx bases arcs axes ops} {
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  set checks [dict create]
  foreach base $bases {
    set name [lindex [lsort [lsearch -all -inline -glob [dict keys $arcs] $base/*]] 0]
    set item [lindex [dict get $arcs $name] 0]
    lassign [dict get $axes $name] slews loads
    set point [list [lindex $slews 2] [lindex $loads 2]]
    set common [list $ctx $base [dict get $item arc] [dict get $item side] [list $point] [dict get $item settle] [dict get $ops $base]]
    dict set checks $base [list $name $point [arc_job {*}$common 0 0] [arc_job {*}$common] [dict get $item arc sense]]
  }
  betsi::spice::run_jobs $tag.plain
  set report {}
  dict for {base check} $checks {
    lassign $check name point plain stored sense
    set own [point_values $plain 0 $sense]
    set from_stored [point_values $stored 0 $sense]
    if {[catch {same_start $own $from_stored} message]} {
      error "$tag: $name at [join $point {, }]: $message"
    }
    foreach key {cell_rise cell_fall rise_transition fall_transition} {
      lappend report [list $base $name $key [dict get $own $key] [dict get $from_stored $key]]
    }
  }
  return $report
}

proc betsi::charz::same_start {own from_stored} {
  variable plain_tolerance
  foreach key {cell_rise cell_fall rise_transition fall_transition} {
    set share [expr {abs([dict get $from_stored $key] - [dict get $own $key]) / abs([dict get $own $key])}]
    if {$share > $plain_tolerance} {
      error "$key from the stored operating point differs by [format %.3f [expr {100 * $share}]]% from a transient that solves its own"
    }
  }
}

# One cell's arcs with their merged tables, its pins' capacitance and its leakage states
proc betsi::charz::gather {ctx base arcs axes done op_key} {
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  set leakage {}
  set values [betsi::spice::results $op_key]
  set n 0
  foreach levels [vectors $base] {
    set power [dict get $values leak_$n]
    if {$power <= 0} {
      error "$tag: $base draws [format %.4g $power] W in state [betsi::cells::when $levels]; leakage must be positive"
    }
    lappend leakage [list [betsi::cells::when $levels] $power]
    incr n
  }
  lassign [start_grid $ctx $base] start_slews start_loads
  set found {}
  set charges [dict create]
  dict for {name items} $arcs {
    if {![string match $base/* $name]} {
      continue
    }
    lassign [dict get $axes $name] slews loads
    set tables [merged_tables [dict get $done $name] $slews $loads]
    set predicted [list \
      [max_of [betsi::grid::predicted $slews [dict values $tables]]] \
      [max_of [betsi::grid::predicted $loads [lmap table [dict values $tables] {betsi::grid::transpose $table}]]]]
    set arc [dict get [lindex $items 0] arc]
    lappend found [dict merge $arc [dict create slews $slews loads $loads tables $tables predicted $predicted states [llength $items]]]
    # charge over swing at the third slew and the lightest load, the largest over side states and arcs
    set pin [dict get $arc related]
    set states [dict get $done $name [lindex $start_slews 2] [lindex $start_loads 0]]
    foreach in {rise fall} {
      set charge [max_of [lmap state $states {dict get $state charge_$in}]]
      if {![dict exists $charges $pin $in] || $charge > [dict get $charges $pin $in]} {
        dict set charges $pin $in $charge
      }
    }
  }
  set pins [dict create]
  dict for {pin both} $charges {
    dict set pins $pin [dict create rise [expr {[dict get $both rise] / [dict get $ctx vdd]}] \
      fall [expr {[dict get $both fall] / [dict get $ctx vdd]}]]
  }
  return [dict create arcs $found pins $pins leakage $leakage area [betsi::kit::lef_area [dict get $ctx flavour] $base]]
}

proc betsi::charz::max_of {values} {
  set best ""
  foreach value $values {
    if {$best eq "" || $value > $best} {
      set best $value
    }
  }
  if {$best eq ""} {
    error "no value to take the largest of"
  }
  return $best
}

# {table name: rows over slew, columns over load}, each point the slowest side state
proc betsi::charz::merged_tables {done slews loads} {
  set tables [dict create]
  foreach key {cell_rise cell_fall rise_transition fall_transition} {
    set per_state {}
    set first [dict get $done [lindex $slews 0] [lindex $loads 0]]
    for {set s 0} {$s < [llength $first]} {incr s} {
      set rows {}
      foreach slew $slews {
        set row {}
        foreach load $loads {
          lappend row [dict get [lindex [dict get $done $slew $load] $s] $key]
        }
        lappend rows $row
      }
      lappend per_state $rows
    }
    dict set tables $key [betsi::grid::worst $per_state]
  }
  return $tables
}
