# Characterisation: stored operating points, transients on a refined grid, pin charge and leakage

namespace eval betsi::charz {
  variable start_points 7
  # settle before the first edge and hold after each, as shares of the probe's settling time
  variable lead 0.2
  variable hold 1.5
  variable probe_rounds 6
  variable first_window 1e-9
  variable plain_tolerance 0.005
  variable changed "its netlist, models, corner, thresholds or code changed since its tables were stored"
  # A measured transient's largest step is its fastest output edge over step_count. It is set from
  # the expected edge with a fifth to spare, because an edge read on a probe's coarse step runs long.
  variable step_count 40
  variable step_margin 0.8
  # ngspice puts a time point on every vertex of a PWL source, so a ramp of equal segments holds
  # the step within it to a share of the ramp while the rest of the run keeps the output's step.
  variable ramp_segments 20
  # Each round that adds points can need one more to rerun them
  variable round_limit [expr {2 * (2 * $betsi::grid::extra_points + 1)}]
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
proc betsi::charz::op_parts {ctx base} {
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
  set nodes [lmap port [betsi::cells::ports $base] {node $port}]
  return [list $deck [includes $ctx $base] [dict create temps $temps measures $measures files $files ic_nodes $nodes]]
}

proc betsi::charz::op_job {ctx base} {
  return [betsi::spice::job {*}[op_parts $ctx $base]]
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

# Time and level pairs of one straight ramp in ramp_segments equal segments, both end points included
proc betsi::charz::ramp_points {from length low high} {
  variable ramp_segments
  set points {}
  for {set k 0} {$k <= $ramp_segments} {incr k} {
    set share [expr {double($k) / $ramp_segments}]
    lappend points [expr {$from + $share * $length}] [expr {$low + $share * ($high - $low)}]
  }
  return $points
}

proc betsi::charz::pwl {ctx timing} {
  set vdd [dict get $ctx vdd]
  dict with timing {
    set points [concat {0 0} [ramp_points $start $rise 0 $vdd] [ramp_points $second $fall $vdd 0] [list [expr {$end * 10}] 0]]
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

# A point of a transient job: its slew and load, the settling time that spaces its edges, and its
# largest time step
proc betsi::charz::point {slew load settle step} {
  foreach name {settle step} {
    set value [set $name]
    if {![betsi::is_number $value] || $value <= 0} {
      error "a point at [fmt $slew] s and [fmt $load] F needs a positive $name, not \"$value\""
    }
  }
  return [dict create slew $slew load $load settle $settle step $step]
}

# A probe's largest step is a share of its run. A probe only finds how long the output takes and
# about how long its edges are, and no probe figure reaches a table.
proc betsi::charz::probe_step {ctx slew settle} {
  return [expr {[dict get [timing $ctx $slew $settle] end] / 200.0}]
}

# A measured transient's largest step: the output edge expected over step_count, with step_margin
# to spare. The ramp's own vertices resolve the input.
proc betsi::charz::largest_step {expected} {
  variable step_count
  variable step_margin
  return [fmt [expr {$step_margin * [betsi::measure::step_bound [list $expected] $step_count]}]]
}

# A measured point from what is expected there: {settle edge}
proc betsi::charz::planned {slew load expected} {
  return [point $slew $load [dict get $expected settle] [largest_step [dict get $expected edge]]]
}

# A transient job over points of one arc in one side state. The stored operating point goes in as
# .ic without uic: ngspice then holds those nodes while it solves the rest, which brings the devices'
# internal nodes along. With uic they would start at 0 V, since ngspice takes no .ic on an OSDI
# internal node, and a NAND2 stack node fell from 0.67 V to 0.22 V at the first step.
# stored 0 lets the transient solve its own operating point; the stored one still gives the output's levels.
proc betsi::charz::arc_job {ctx base arc side points op_key {probe 0} {stored 1}} {
  variable step_count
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
    set slew [dict get $point slew]
    set step [fmt [dict get $point step]]
    set timing [timing $ctx $slew [dict get $point settle]]
    set end [dict get $timing end]
    set print [expr {min([dict get $timing rise], [dict get $timing fall]) / 20.0}]
    lappend lines "alter @vin\[pwl\] = \[ [pwl $ctx $timing] \]"
    foreach output [betsi::cells::outputs $base] {
      lappend lines "alter cload_[node $output] = [fmt [dict get $point load]]"
    }
    lappend lines "tran [fmt $print] [fmt $end] 0 $step"
    lappend lines "wrdata wave_$k.txt v([node $pin]) v([node $out]) i(vin)" "destroy all"
    set edges [list \
      [dict create name e1 in rise out [out_edge $sense rise] from [dict get $timing start] to [dict get $timing second] level $high_level] \
      [dict create name e2 in fall out [out_edge $sense fall] from [dict get $timing second] to $end level $low_level]]
    set wave [dict create id $k file wave_$k.txt edges $edges probe $probe]
    if {!$probe} {
      dict set wave step $step
      dict set wave count $step_count
    }
    lappend waves $wave
    incr k
  }
  set first [lindex $points 0]
  # Every output carries the point's load, as the kit's tables assume. FAx1's CON drives the gates
  # of its SN stage, and an SN arc read about 41% fast with CON open.
  set loads {}
  foreach output [betsi::cells::outputs $base] {
    lappend loads "cload_[node $output] [node $output] 0 [fmt [dict get $first load]]"
  }
  set temps [betsi::spice::deck_temperatures [list [dict get $ctx temp]]]
  set deck [betsi::spice::render arc.sp [list \
    title "[betsi::kit::cell_name $base [dict get $ctx flavour]] $pin to $out ([betsi::cells::when $side]) at [dict get $ctx corner]" \
    models [dict get $ctx models] netlist [netlist $ctx $base] ic $ic vdd [fmt $vdd] sides [join $sides \n] \
    pin [node $pin] pwl [pwl $ctx [timing $ctx [dict get $first slew] [dict get $first settle]]] \
    instance [instance $ctx $base] loads [join $loads \n] temp [lindex $temps 0] \
    points [join $lines \n]]]
  set meta [dict create temps $temps vdd $vdd thresholds [dict get $ctx thresholds] waves $waves]
  return [betsi::spice::job $deck [includes $ctx $base] $meta]
}

# A measured point's tables and charges, with its settling time, its shorter output edge and
# whether its step resolved the run's fastest edge
proc betsi::charz::point_values {key k sense} {
  set values [betsi::spice::results $key]
  set found [dict create]
  foreach e {e1 e2} in {rise fall} {
    set out [out_edge $sense $in]
    dict set found cell_$out [dict get $values d_${k}_$e]
    dict set found ${out}_transition [dict get $values s_${k}_$e]
    dict set found charge_$in [dict get $values q_${k}_$e]
  }
  dict set found settle [expr {max([dict get $values settle_${k}_e1], [dict get $values settle_${k}_e2])}]
  dict set found edge [expr {min([dict get $values edge_${k}_e1], [dict get $values edge_${k}_e2])}]
  dict set found resolved [dict get $values resolved_$k]
  return $found
}

proc betsi::charz::arc_name {arc} {
  return "[dict get $arc related]>[dict get $arc pin]:[dict get $arc sense]"
}

# A whole library's cells at one corner, stage by stage so that every stage runs its jobs together.
# Returns the cells, the stored-point checks, the job keys of each cell and the grid's round counts.
proc betsi::charz::characterise {ctx bases} {
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  set ops [dict create]
  set keys [dict create]
  foreach base $bases {
    dict set ops $base [op_job $ctx $base]
    dict lappend keys $base [dict get $ops $base]
  }
  betsi::spice::run_jobs $tag.op
  set arcs [probe $ctx $bases $ops]
  lassign [estimate $ctx $arcs $ops] estimates jobs
  set grid [grid_rounds $ctx $arcs $ops $estimates]
  set axes [dict get $grid axes]
  set done [dict get $grid done]
  set plain [plain_check $ctx $bases $arcs $axes $done $ops]
  dict for {name items} $arcs {
    set base [lindex [split $name /] 0]
    foreach item $items {
      dict lappend keys $base {*}[dict get $item probes]
    }
  }
  foreach job [concat $jobs [dict get $grid jobs] [dict get $plain jobs]] {
    lassign $job name key
    dict lappend keys [lindex [split $name /] 0] $key
  }
  set cells [dict create]
  foreach base $bases {
    dict set cells $base [gather $ctx $base $arcs $axes $done [dict get $ops $base]]
  }
  return [dict create cells $cells plain [dict get $plain report] keys $keys \
    rounds [dict get $grid rounds] reruns [dict get $grid reruns]]
}

# What a cell's stored tables must have come from: its operating-point job, which holds the
# netlist, models, corner and code, with the thresholds and the cell table's entry that the
# transients also depend on
proc betsi::charz::stamp {ctx base} {
  set key [betsi::spice::key {*}[op_parts $ctx $base]]
  return [betsi::spice::sha256 [join [list $key [dict get $ctx thresholds] [dict get $ctx header] [betsi::cells::get $base]] \n]]
}

# Why a cell stored in folder can't be used as it is, or "" when it can
proc betsi::charz::stale {ctx folder base} {
  set path [file join $folder $base.tcl]
  if {![file isfile $path]} {
    return "no stored tables"
  }
  set stored [betsi::spice::read_file $path]
  if {[catch {dict size $stored}] || ![dict exists $stored stamp] || ![dict exists $stored cell] || ![dict exists $stored keys]} {
    return "its stored tables carry no record of the jobs they came from"
  }
  if {[dict get $stored stamp] ne [stamp $ctx $base]} {
    variable changed
    return $changed
  }
  return ""
}

# The cells of a library. Those in bases are characterised now. The other members are read back
# from folder, and a member whose stored tables are stale is characterised again, or with keep
# read back as it is.
# Returns {cells found again kept}: again and kept hold each stale member with the reason.
proc betsi::charz::library {ctx folder members bases {keep 0}} {
  set again [dict create]
  set kept [dict create]
  foreach base $members {
    if {$base ni $bases} {
      set reason [stale $ctx $folder $base]
      if {$reason eq ""} {
        continue
      }
      variable changed
      if {$keep && $reason eq $changed} {
        dict set kept $base $reason
      } else {
        dict set again $base $reason
      }
    }
  }
  set run {}
  foreach base $members {
    if {$base in $bases || [dict exists $again $base]} {
      lappend run $base
    }
  }
  set found [characterise $ctx $run]
  dict for {base cell} [dict get $found cells] {
    betsi::spice::write_file [file join $folder $base.tcl] \
      [dict create stamp [stamp $ctx $base] keys [dict get $found keys $base] cell $cell]
  }
  set cells [dict create]
  foreach base $members {
    if {[dict exists $found cells $base]} {
      dict set cells $base [dict get $found cells $base]
    } else {
      dict set cells $base [dict get [betsi::spice::read_file [file join $folder $base.tcl]] cell]
    }
  }
  return [dict create cells $cells found $found again $again kept $kept]
}

# The largest charge of each pin and edge over entries {pin edge charge}, one per arc
proc betsi::charz::largest_charges {entries} {
  set charges [dict create]
  foreach entry $entries {
    lassign $entry pin in charge
    if {![dict exists $charges $pin $in] || $charge > [dict get $charges $pin $in]} {
      dict set charges $pin $in $charge
    }
  }
  return $charges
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
        lappend work [dict create base $base arc $arc side $side slews $slews loads $loads window $first_window probes {}]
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
        set slew [lindex [dict get $item slews] end]
        set window [dict get $item window]
        set point [point $slew [lindex [dict get $item loads] end] $window [probe_step $ctx $slew $window]]
        dict lappend item probes [arc_job $ctx [dict get $item base] [dict get $item arc] [dict get $item side] [list $point] \
          [dict get $ops [dict get $item base]] 1]
      }
      lappend next $item
    }
    betsi::spice::run_jobs $tag.probe$round
    set work {}
    foreach item $next {
      if {![dict exists $item settle]} {
        set values [betsi::spice::results [lindex [dict get $item probes] end]]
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

# Every start point of each arc and side state probed in the probe's window, for the point's own
# settling time and the output edge to expect. A settling time read on a probe's step can be early
# by up to one step, so the step is added. Returns {estimates jobs}: estimates as
# {arc name: {state: {slew: {load: {settle edge}}}}}, jobs as [{arc name, key}].
proc betsi::charz::estimate {ctx arcs ops} {
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  set pending {}
  dict for {name items} $arcs {
    set i 0
    foreach item $items {
      set settle [dict get $item settle]
      set points {}
      foreach slew [dict get $item slews] {
        foreach load [dict get $item loads] {
          lappend points [point $slew $load $settle [probe_step $ctx $slew $settle]]
        }
      }
      lappend pending [list $name $i $points [arc_job $ctx [dict get $item base] [dict get $item arc] \
        [dict get $item side] $points [dict get $ops [dict get $item base]] 1]]
      incr i
    }
  }
  betsi::spice::run_jobs $tag.estimate
  set estimates [dict create]
  set jobs {}
  foreach job $pending {
    lassign $job name i points key
    lappend jobs [list $name $key]
    set values [betsi::spice::results $key]
    set k 0
    foreach point $points {
      set slew [dict get $point slew]
      set load [dict get $point load]
      if {!([dict get $values settled_${k}_e1] && [dict get $values settled_${k}_e2])} {
        error "$tag: $name, side state $i, did not settle at [fmt $slew] s and [fmt $load] F within the probe's window"
      }
      dict set estimates $name $i $slew $load [dict create \
        settle [expr {max([dict get $values settle_${k}_e1], [dict get $values settle_${k}_e2]) + [dict get $point step]}] \
        edge [expr {min([dict get $values edge_${k}_e1], [dict get $values edge_${k}_e2])}]]
      incr k
    }
  }
  return [list $estimates $jobs]
}

# The points of axis on either side of value, or value alone when it lies on the axis
proc betsi::charz::bracket {axis value} {
  set lower ""
  set upper ""
  foreach x $axis {
    if {$x <= $value} {
      set lower $x
    }
    if {$x >= $value && $upper eq ""} {
      set upper $x
    }
  }
  if {$lower eq "" || $upper eq ""} {
    error "[fmt $value] lies outside the axis [fmt [lindex $axis 0]] to [fmt [lindex $axis end]]"
  }
  return [expr {$lower == $upper ? [list $lower] : [list $lower $upper]}]
}

# What to expect at a new point of an arc's state from the measured points around it: the longest
# settling time (with the step it was read on) and the shortest output edge. Both grow with slew
# and load, so the corners bound the point.
proc betsi::charz::neighbours {measured slews loads slew load} {
  set settle 0.0
  set edge ""
  foreach s [bracket $slews $slew] {
    foreach l [bracket $loads $load] {
      set values [dict get $measured $s $l]
      set settle [expr {max($settle, [dict get $values settle] + [dict get $values point step])}]
      if {$edge eq "" || [dict get $values edge] < $edge} {
        set edge [dict get $values edge]
      }
    }
  }
  return [dict create settle $settle edge $edge]
}

# Rounds of measured transients: the start grid, then each arc's refined points, until no interval
# is flagged or the axes are full. Each point's step comes from the edge expected there; a point
# whose step turns out longer than its measured edges allow runs once more with those edges.
# Returns {axes done rounds reruns jobs}: done as {arc name: {slew: {load: [values per state]}}}.
proc betsi::charz::grid_rounds {ctx arcs ops estimates} {
  variable round_limit
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  set measured [dict create]
  set expected $estimates
  set axes [dict create]
  set rerun [dict create]
  set jobs {}
  dict for {name items} $arcs {
    set first [lindex $items 0]
    dict set axes $name [list [dict get $first slews] [dict get $first loads]]
  }
  for {set round 0} {1} {incr round} {
    set pending {}
    dict for {name items} $arcs {
      lassign [dict get $axes $name] slews loads
      set i 0
      foreach item $items {
        set points {}
        foreach slew $slews {
          foreach load $loads {
            if {![dict exists $measured $name $i $slew $load]} {
              lappend points [planned $slew $load [dict get $expected $name $i $slew $load]]
            }
          }
        }
        if {[llength $points]} {
          lappend pending [list $name $i $points [arc_job $ctx [dict get $item base] [dict get $item arc] \
            [dict get $item side] $points [dict get $ops [dict get $item base]]]]
        }
        incr i
      }
    }
    if {![llength $pending]} {
      break
    }
    if {$round >= $round_limit} {
      error "$tag: the tables still had points to run after $round_limit rounds"
    }
    betsi::spice::run_jobs $tag.grid$round
    foreach job $pending {
      lassign $job name i points key
      lappend jobs [list $name $key]
      set sense [dict get [lindex [dict get $arcs $name] $i] arc sense]
      set k 0
      foreach point $points {
        set slew [dict get $point slew]
        set load [dict get $point load]
        set values [point_values $key $k $sense]
        if {[dict get $values resolved]} {
          dict set measured $name $i $slew $load [dict merge $values [dict create point $point]]
        } elseif {[dict exists $rerun $name $i $slew $load]} {
          error "$tag: $name, side state $i, at [fmt $slew] s and [fmt $load] F: a step of [fmt [dict get $point step]] s is still longer than the measured edges allow"
        } else {
          dict set rerun $name $i $slew $load 1
          dict set expected $name $i $slew $load [dict create settle [expr {[dict get $values settle] + [dict get $point step]}] \
            edge [dict get $values edge]]
        }
        incr k
      }
    }
    dict for {name items} $arcs {
      lassign [dict get $axes $name] slews loads
      if {![complete $measured $name [llength $items] $slews $loads]} {
        continue
      }
      set tables [dict values [merged_tables [arc_view $measured $name [llength $items] $slews $loads] $slews $loads]]
      lassign [start_grid $ctx [dict get [lindex $items 0] base]] start_slews start_loads
      set more_slews [betsi::grid::refine_axis $slews $tables [llength $start_slews]]
      set more_loads [betsi::grid::refine_axis $loads [lmap table $tables {betsi::grid::transpose $table}] [llength $start_loads]]
      set new_slews [betsi::grid::merge_axis $slews $more_slews]
      set new_loads [betsi::grid::merge_axis $loads $more_loads]
      dict set axes $name [list $new_slews $new_loads]
      for {set i 0} {$i < [llength $items]} {incr i} {
        foreach slew $new_slews {
          foreach load $new_loads {
            if {![dict exists $measured $name $i $slew $load]} {
              dict set expected $name $i $slew $load [neighbours [dict get $measured $name $i] $slews $loads $slew $load]
            }
          }
        }
      }
    }
  }
  set done [dict create]
  dict for {name items} $arcs {
    lassign [dict get $axes $name] slews loads
    dict set done $name [arc_view $measured $name [llength $items] $slews $loads]
  }
  return [dict create axes $axes done $done rounds $round reruns [dict size $rerun] jobs $jobs]
}

proc betsi::charz::complete {measured name count slews loads} {
  for {set i 0} {$i < $count} {incr i} {
    foreach slew $slews {
      foreach load $loads {
        if {![dict exists $measured $name $i $slew $load]} {
          return 0
        }
      }
    }
  }
  return 1
}

# {slew: {load: [values of each side state]}} of one arc
proc betsi::charz::arc_view {measured name count slews loads} {
  set view [dict create]
  foreach slew $slews {
    foreach load $loads {
      set states {}
      for {set i 0} {$i < $count} {incr i} {
        lappend states [dict get $measured $name $i $slew $load]
      }
      dict set view $slew $load $states
    }
  }
  return $view
}

# Once per cell, a transient that solves its own operating point against one from the stored point,
# at the third slew and load of the cell's first arc in name order, each with that point's window and step
proc betsi::charz::plain_check {ctx bases arcs axes done ops} {
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  set checks [dict create]
  set jobs {}
  foreach base $bases {
    set name [lindex [lsort [lsearch -all -inline -glob [dict keys $arcs] $base/*]] 0]
    set item [lindex [dict get $arcs $name] 0]
    lassign [dict get $axes $name] slews loads
    set at [list [lindex $slews 2] [lindex $loads 2]]
    set point [dict get [lindex [dict get $done $name {*}$at] 0] point]
    set common [list $ctx $base [dict get $item arc] [dict get $item side] [list $point] [dict get $ops $base]]
    set plain [arc_job {*}$common 0 0]
    set stored [arc_job {*}$common]
    lappend jobs [list $name $plain] [list $name $stored]
    dict set checks $base [list $name $at $plain $stored [dict get $item arc sense]]
  }
  betsi::spice::run_jobs $tag.plain
  set report {}
  dict for {base check} $checks {
    lassign $check name at plain stored sense
    set own [point_values $plain 0 $sense]
    set from_stored [point_values $stored 0 $sense]
    if {[catch {same_start $own $from_stored} message]} {
      error "$tag: $name at [join $at {, }]: $message"
    }
    foreach key {cell_rise cell_fall rise_transition fall_transition} {
      lappend report [list $base $name $key [dict get $own $key] [dict get $from_stored $key]]
    }
  }
  return [dict create report $report jobs $jobs]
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
  set charges {}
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
      lappend charges [list $pin $in [max_of [lmap state $states {dict get $state charge_$in}]]]
    }
  }
  set pins [dict create]
  dict for {pin both} [largest_charges $charges] {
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
