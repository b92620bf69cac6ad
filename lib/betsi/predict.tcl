# Delay predictors: ngspice on the predictors' bench, and k*C*V/Ieff summed over the stages of the
# critical arc with currents and charges from the device tables

namespace eval betsi::predict {
  variable support {INVx1 NAND2xp33}
  variable loads 4
  # The driver's input ramp (10-90%) at every supply; the driver sets the slew the cell sees.
  variable ramp_slew 2e-11
  variable lead 1e-11
  variable first_window 2e-10
  variable probe_rounds 12
  # A measured edge ends this many of the probe's settling times after the ramp.
  variable tail 2.0
  variable step_count 40
  variable step_margin 0.8
}

proc betsi::predict::fmt {value} {
  return [format %.9g $value]
}

# The characteriser's context at any supply and temperature: thresholds from the kit's header
proc betsi::predict::context {flavour vdd celsius build} {
  set ctx [betsi::charz::context asap7 $flavour tt [file normalize [file join $build netlists $flavour]]]
  foreach {name value} [list vdd $vdd temp $celsius] {
    if {![betsi::is_number $value]} {
      error "the predictors need a number for $name, not \"$value\""
    }
  }
  dict set ctx vdd $vdd
  dict set ctx temp $celsius
  dict set ctx corner [format "%g V, %g C" $vdd $celsius]
  dict set ctx build $build
  dict set ctx tables [file join $build devices]
  return $ctx
}

# Bench

# The netlist files a bench includes for its cells: signoff's netlist when the context names one,
# else the netlist step's files of the cell and INVx1
proc betsi::predict::netlist_files {ctx base} {
  if {[dict exists $ctx spice_netlist]} {
    return [list [dict get $ctx spice_netlist]]
  }
  return [lsort -unique [list [betsi::charz::netlist $ctx $base] [betsi::charz::netlist $ctx INVx1]]]
}

# The text that holds a cell's .subckt: the files the bench's netlist includes, or the netlist step's file
proc betsi::predict::cell_text {ctx base} {
  if {[dict exists $ctx spice_netlist]} {
    return [join [lmap path [betsi::spice::included [dict get $ctx spice_netlist]] {betsi::spice::read_file $path}] \n]
  }
  return [betsi::spice::read_file [betsi::charz::netlist $ctx $base]]
}

proc betsi::predict::read_cell {ctx base} {
  set cell [betsi::kit::cell_name $base [dict get $ctx flavour]]
  if {[catch {betsi::pincap::parse [cell_text $ctx $base] $cell} parsed]} {
    error "[lindex [netlist_files $ctx $base] 0]: $parsed"
  }
  return $parsed
}

# An instance of base with its ports on the nodes that map names
proc betsi::predict::instance {ctx name base map} {
  set cell [betsi::kit::cell_name $base [dict get $ctx flavour]]
  if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [cell_text $ctx $base] -> ports]} {
    error "[lindex [netlist_files $ctx $base] 0] has no .subckt $cell"
  }
  set nodes {}
  foreach port [string trim $ports] {
    if {[dict exists $map $port]} {
      lappend nodes [dict get $map $port]
    } elseif {[string toupper $port] in {VDD VSS}} {
      lappend nodes [string tolower $port]
    } else {
      error "$cell port $port is no supply, and the bench gives it no node"
    }
  }
  return "$name [join $nodes] $cell"
}

# The ramp at the driver's input: low, then one straight edge up (rise) or down (fall)
proc betsi::predict::ramp_pwl {ctx edge} {
  variable lead
  variable ramp_slew
  set vdd [dict get $ctx vdd]
  set length [betsi::charz::ramp $ctx $ramp_slew $edge]
  lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] low high
  set points [concat [list 0 $low] [betsi::charz::ramp_points $lead $length $low $high]]
  return [list [join [lmap value $points {fmt $value}]] [expr {$lead + $length}]]
}

# The bench's circuit: driver, side sources, the cell and its loads, and the files it includes
proc betsi::predict::bench_parts {ctx base arc side} {
  variable loads
  set related [dict get $arc related]
  set output [dict get $arc pin]
  set sides {}
  set map [dict create $related cin $output out]
  dict for {pin level} $side {
    lappend sides "vside_[string tolower $pin] side_[string tolower $pin] 0 [fmt [expr {$level * [dict get $ctx vdd]}]]"
    dict set map $pin side_[string tolower $pin]
  }
  set load_lines {}
  for {set n 1} {$n <= $loads} {incr n} {
    lappend load_lines [instance $ctx xload$n INVx1 [dict create A out Y l$n]]
  }

  # every other output carries the same loads
  foreach other [betsi::cells::outputs $base] {
    if {$other eq $output} {
      continue
    }
    set node out_[string tolower $other]
    dict set map $other $node
    for {set n 1} {$n <= $loads} {incr n} {
      lappend load_lines [instance $ctx xload_[string tolower $other]$n INVx1 [dict create A $node Y l_[string tolower $other]$n]]
    }
  }

  set netlists [netlist_files $ctx $base]
  set models [expr {[dict exists $ctx spice_header] ? [dict get $ctx spice_header] : [dict get $ctx models]}]
  set includes [concat [betsi::spice::included $models] [betsi::kit::osdi]]
  foreach path $netlists {
    lappend includes {*}[betsi::spice::included $path]
  }
  set temps [betsi::spice::deck_temperatures [list [dict get $ctx temp]]]
  return [dict create models $models \
    netlists [join [lmap path $netlists {string cat ".include \"" $path "\""}] \n] \
    vdd [fmt [dict get $ctx vdd]] driver [instance $ctx xdriver INVx1 [dict create A ramp Y cin]] \
    sides [join $sides \n] dut [instance $ctx xdut $base $map] loads [join $load_lines \n] temp [lindex $temps 0] \
    includes [lsort -unique $includes] temps $temps \
    title "[betsi::kit::cell_name $base [dict get $ctx flavour]] [arc_name $arc $side] in the predictors' bench at [dict get $ctx corner]"]
}

# The bench's operating points with the ramp low and high, solved at ngspice's default reltol and
# stored for .ic. A transient of FAx1_R's bench that solves its own point under the characteriser's
# reltol=1e-4 fails (A to SN with B = CI = 1, at the driver's output).
proc betsi::predict::op_job {ctx base arc side} {
  set parts [bench_parts $ctx $base $arc $side]
  set values [list title "operating points of [dict get $parts title]"]
  foreach name {models netlists vdd driver sides dut loads temp} {
    lappend values $name [dict get $parts $name]
  }
  set meta [dict create temps [dict get $parts temps] files {low.ic high.ic} ic_nodes {ramp cin out}]
  return [betsi::spice::job [betsi::spice::render predict_op.sp $values] [dict get $parts includes] $meta]
}

# One transient of one edge of the driver's input, from the stored operating point of its start.
# window is the time after the ramp that the run covers; step is the largest time step.
proc betsi::predict::bench_job {ctx base arc side ramp_edge op_key window step} {
  set parts [bench_parts $ctx $base $arc $side]
  lassign [ramp_pwl $ctx $ramp_edge] pwl ended
  set stop [expr {$ended + $window}]
  set start [expr {$ramp_edge eq "rise" ? "low" : "high"}]
  set ic {}
  foreach line [split [betsi::spice::read_file [betsi::spice::kept $op_key $start.ic]] \n] {
    if {[string match .ic* $line]} {
      lappend ic $line
    }
  }
  set points [list "tran [fmt [expr {$step / 2.0}]] [fmt $stop] 0 [fmt $step]" "wrdata wave.txt v(ramp) v(cin) v(out)"]
  set values [list title "[dict get $parts title], ramp $ramp_edge" ic [join $ic \n] pwl $pwl points [join $points \n]]
  foreach name {models netlists vdd driver sides dut loads temp} {
    lappend values $name [dict get $parts $name]
  }
  set meta [dict create temps [dict get $parts temps] files {wave.txt}]
  return [betsi::spice::job [betsi::spice::render predict.sp $values] [dict get $parts includes] $meta]
}

# A node's level in a stored operating point (low or high)
proc betsi::predict::op_level {key state node} {
  set text [betsi::spice::read_file [betsi::spice::kept $key $state.ic]]
  if {![regexp -line -nocase "^\\.ic v\\($node\\) = (\\S+)" $text -> level] || ![betsi::is_number $level]} {
    error "the bench's operating point ($state) of job $key gives no level for $node"
  }
  return $level
}

# The cell's input and output edges of one wave: the driver inverts the ramp
proc betsi::predict::wave_edges {arc ramp_edge from to} {
  set in [expr {$ramp_edge eq "rise" ? "fall" : "rise"}]
  return [dict create in $in out [betsi::charz::out_edge [dict get $arc sense] $in] from $from to $to]
}

# Delay and slews of the waves of both edges' finished jobs, keys {rise fall} of the ramp. Each
# value is keyed by the cell's output edge.
proc betsi::predict::bench_values {ctx keys arc op {probe 0}} {
  variable lead
  set vdd [dict get $ctx vdd]
  set th [dict get $ctx thresholds]
  set found [dict create]
  foreach ramp_edge {rise fall} key $keys {
    set wave [betsi::measure::read_wave [betsi::spice::kept $key wave.txt] {time ramp vin vout}]
    set times [dict get $wave time]
    # each edge settles at the DC levels of the other stored point, off the rails by leakage
    set end [expr {$ramp_edge eq "rise" ? "high" : "low"}]
    set edge [dict merge [wave_edges $arc $ramp_edge $lead [lindex $times end]] \
      [dict create level [op_level $op $end out]]]
    set out [dict get $edge out]
    # A probe window too short for the driver's own edge is doubled like any other.
    if {$probe && ![llength [betsi::measure::crossings $times [dict get $wave vin] \
        [expr {[dict get $th in_[dict get $edge in]] * $vdd}] [dict get $edge in] $lead [lindex $times end]]]} {
      dict set found $out [dict create settled 0 points [llength $times]]
      continue
    }
    set settle [betsi::measure::settle $wave $vdd $th $edge]
    set values [dict create settle [dict get $settle settle] settled [dict get $settle settled] points [llength $times]]
    if {$probe && ![dict get $settle settled]} {
      dict set found $out $values
      continue
    }
    set cell [betsi::measure::edge $wave $vdd $th $edge]
    set driver_wave [dict create time $times vin [dict get $wave ramp] vout [dict get $wave vin]]
    set driver [betsi::measure::edge $driver_wave $vdd $th [dict create in $ramp_edge out [dict get $edge in] \
      from $lead to [lindex $times end] level [op_level $op $end cin]]]
    dict set values delay [dict get $cell delay]
    dict set values slew_out [dict get $cell slew]
    dict set values slew_in [dict get $driver slew]
    dict set values in [dict get $edge in]
    # the fastest edge of the run, between slew thresholds: the cell's input or its output
    dict set values fastest [expr {min([dict get $cell slew], [dict get $driver slew]) * [dict get $th derate]}]
    dict set found $out $values
  }
  return $found
}

# The ngspice predictor for items {base arc side}, run together: probes double their window until
# both output edges settle, then each item runs once with its window and step from its probe.
# Returns per item {rise {delay slew_in slew_out ...} fall {...} delay MEAN}.
proc betsi::predict::ngspice {ctx items} {
  return [ngspice_runs [lmap item $items {linsert $item 0 $ctx}]]
}

# The probe's first window grows with the fourth power of 0.7 V over the supply, since a window
# too long costs the probe no more time points while one too short costs a round.
proc betsi::predict::first_window {ctx} {
  variable first_window
  return [expr {$first_window * max(1.0, (0.7 / [dict get $ctx vdd]) ** 4)}]
}

# The same for items {ctx base arc side}, each at its own corner, all run together
proc betsi::predict::ngspice_runs {items} {
  variable probe_rounds
  variable tail
  variable step_count
  variable step_margin
  set ops {}
  foreach item $items {
    lappend ops [op_job {*}$item]
  }
  betsi::spice::run_jobs predict.op
  set windows [lmap item $items {first_window [lindex $item 0]}]
  set settles [lrepeat [llength $items] ""]
  for {set round 1} {"" in $settles} {incr round} {
    if {$round > $probe_rounds} {
      set late [lsearch -exact $settles ""]
      lassign [lindex $items $late] ctx base arc side
      error "$base [arc_name $arc $side] in the predictors' bench at [dict get $ctx corner] did not settle in $probe_rounds probes"
    }
    set keys {}
    foreach item $items window $windows settle $settles op $ops {
      lassign $item ctx base arc side
      lappend keys [expr {$settle eq "" ? [lmap edge {rise fall} {
        bench_job $ctx $base $arc $side $edge $op $window [expr {$window / 200.0}]
      }] : ""}]
    }
    betsi::spice::run_jobs predict.probe$round
    set next {}
    set found_settles {}
    foreach item $items window $windows settle $settles key $keys op $ops {
      if {$settle eq ""} {
        set values [bench_values [lindex $item 0] $key [lindex $item 2] $op 1]
        if {[dict get $values rise settled] && [dict get $values fall settled]} {
          set settle [dict create settle [expr {max([dict get $values rise settle], [dict get $values fall settle])}] \
            fastest [expr {min([dict get $values rise fastest], [dict get $values fall fastest])}] window $window]
        } else {
          set window [expr {2 * $window}]
        }
      }
      lappend next $window
      lappend found_settles $settle
    }
    set windows $next
    set settles $found_settles
  }
  set keys {}
  foreach item $items settle $settles op $ops {
    lassign $item ctx base arc side
    set window [expr {$tail * [dict get $settle settle] + [dict get $settle window] / 200.0}]
    set step [expr {$step_margin * [dict get $settle fastest] / $step_count}]
    lappend keys [list [lmap edge {rise fall} {bench_job $ctx $base $arc $side $edge $op $window $step}] $step]
  }
  betsi::spice::run_jobs predict
  set found {}
  foreach item $items entry $keys op $ops {
    lassign $item ctx base arc side
    lassign $entry key step
    set values [bench_values $ctx $key $arc $op]
    check_step $step [expr {min([dict get $values rise fastest], [dict get $values fall fastest])}] \
      "$base [arc_name $arc $side] at [dict get $ctx corner]"
    dict set values delay [expr {([dict get $values rise delay] + [dict get $values fall delay]) / 2.0}]
    dict set values step $step
    lappend found $values
  }
  return $found
}

# A run's largest step must resolve its fastest edge in step_count steps
proc betsi::predict::check_step {step fastest what} {
  variable step_count
  if {$step > $fastest / $step_count * (1 + 1e-9)} {
    error "$what: a step of [fmt $step] s does not resolve its fastest edge of [fmt $fastest] s"
  }
}

proc betsi::predict::arc_name {arc side} {
  set when [betsi::cells::when $side]
  return "[dict get $arc related] to [dict get $arc pin][expr {$when eq "" ? "" : " ($when)"}]"
}

# Every arc and side state of a cell, each as {base arc side}
proc betsi::predict::arc_items {base} {
  set found {}
  foreach arc [betsi::cells::arcs $base] {
    foreach side [dict get $arc states] {
      lappend found [list $base $arc $side]
    }
  }
  return $found
}

# The critical arc of each cell: the arc and side state of largest mean ngspice delay; the first of equals
proc betsi::predict::critical {ctx bases} {
  set items {}
  foreach base $bases {
    lappend items {*}[arc_items $base]
  }
  return [pick_critical $items [ngspice $ctx $items]]
}

proc betsi::predict::pick_critical {items delays} {
  set found [dict create]
  foreach item $items values $delays {
    dict lappend records [lindex $item 0] [dict create item $item delay [dict get $values delay] values $values]
  }
  dict for {base list} $records {
    dict set found $base [betsi::extreme $list delay high "critical arc"]
  }
  return $found
}

# LUT predictor

# Node voltages of a cell for net levels (0 or 1), every node at its net's rail. A stack node
# that no device drives (level z) keeps its level from other, the cell's state on the other side
# of the edge, or else sits at half the supply.
proc betsi::predict::node_voltages {parsed levels vdd {other {}}} {
  set found [dict create]
  dict for {node net} [dict get $parsed nets] {
    if {![dict exists $levels $net]} {
      error "[dict get $parsed cell]: net $net has no level"
    }
    set level [dict get $levels $net]
    if {$level eq "z"} {
      set level [expr {[dict exists $other $net] && [dict get $other $net] ne "z" ? [dict get $other $net] : 0.5}]
    }
    dict set found $node [expr {$level * $vdd}]
  }
  return $found
}

# Gate capacitance of a device toward one of its terminals, at the voltages given, from the C-V tables
proc betsi::predict::terminal_cap {device set voltages terminal celsius} {
  lassign [lmap name {g d s} {dict get $voltages [dict get $device $name]}] vg vd vs
  lassign [betsi::pincap::bias [dict get $device polarity] $vg $vd $vs] vgs vds swapped
  lassign [betsi::pincap::bias_range $set] g_low g_high d_low d_high
  set vgs [betsi::pincap::clamp $vgs $g_low $g_high]
  set vds [betsi::pincap::clamp $vds $d_low $d_high]
  set drain_side [expr {($terminal eq "d") != $swapped}]
  return [betsi::table::query $set [expr {$drain_side ? "cgd" : "cgs"}] $vgs $vds $celsius]
}

# The last stage's own part: the gate capacitance toward the output of every device with a
# terminal on it, read after the edge with the output at half the supply
proc betsi::predict::output_cgd {ctx parsed sets net after} {
  set vdd [dict get $ctx vdd]
  set voltages [node_voltages $parsed $after $vdd]
  dict for {node owner} [dict get $parsed nets] {
    if {$owner eq $net} {
      dict set voltages $node [expr {$vdd / 2.0}]
    }
  }
  set sum 0.0
  foreach device [dict get $parsed devices] {
    foreach terminal {d s} {
      if {[betsi::pincap::net_of $parsed [dict get $device $terminal]] eq $net} {
        set set [dict get $sets [betsi::pincap::device_key [dict get $ctx flavour] $device]]
        set sum [expr {$sum + [terminal_cap $device $set $voltages $terminal [dict get $ctx temp]]}]
      }
    }
  }
  return $sum
}

# An inner stage's load: the gate charge that its net moves in the devices it drives, over the
# swing, with the net's layout capacitance
proc betsi::predict::inner_cap {ctx parsed sets net before after} {
  set vdd [dict get $ctx vdd]
  set rows [list [node_voltages $parsed $before $vdd $after] [node_voltages $parsed $after $vdd $before]]
  set swing [expr {([dict get $after $net] - [dict get $before $net]) * $vdd}]
  if {$swing == 0} {
    error "[dict get $parsed cell]: net $net does not move"
  }
  set charge 0.0
  foreach device [dict get $parsed devices] {
    if {[betsi::pincap::net_of $parsed [dict get $device g]] eq $net} {
      set set [dict get $sets [betsi::pincap::device_key [dict get $ctx flavour] $device]]
      set charge [expr {$charge + [betsi::pincap::gate_charge $device $set $rows [dict get $ctx temp]]}]
    }
  }
  set layout [betsi::pincap::net_layout $parsed $net [lindex $rows 0] [lindex $rows end]]
  return [expr {$charge / $swing + [dict get $layout ground] + [dict get $layout coupling]}]
}

# Table sets of every device of the cells, keyed flavour/polarity/nfin
proc betsi::predict::table_sets {ctx parsed_cells {sets {}}} {
  foreach parsed $parsed_cells {
    set sets [betsi::pincap::load_sets [dict get $ctx flavour] $parsed [dict get $ctx tables] $sets]
  }
  return $sets
}

# The load's pin capacitance by the pin method, per edge of the cell's output: the INVx1 inputs
# see that edge
proc betsi::predict::load_caps {ctx} {
  return [lindex [load_caps_many [list $ctx]] 0]
}

# The same for many corners, with the pin method's DC runs of all of them run together
proc betsi::predict::load_caps_many {ctxs} {
  variable loads
  set work {}
  foreach ctx $ctxs {
    set pctx [betsi::pincap::context [dict get $ctx flavour] [dict get $ctx vdd] [dict get $ctx temp] [dict get $ctx build]]
    set parsed [betsi::pincap::read_cell $pctx INVx1]
    set sets [betsi::pincap::load_sets [dict get $ctx flavour] $parsed [dict get $pctx tables]]
    set cases [betsi::pincap::cases INVx1]
    lappend work [list $pctx $parsed $sets $cases [betsi::spice::job {*}[betsi::pincap::dc_parts $pctx INVx1 $parsed $cases]]]
  }
  betsi::spice::run_jobs pincap
  set all {}
  foreach entry $work {
    lassign $entry pctx parsed sets cases key
    set found [dict create]
    foreach record [betsi::pincap::cell_method $pctx INVx1 $parsed $sets $cases $key] {
      if {[dict get $record pin] eq "A"} {
        dict set found [dict get $record edge] [expr {$loads * [dict get $record total]}]
      }
    }
    foreach edge {rise fall} {
      if {![dict exists $found $edge]} {
        error "the pin method gave no $edge capacitance of INVx1 pin A"
      }
    }
    lappend all $found
  }
  return $all
}

proc betsi::predict::input_edge {arc out_edge} {
  return [expr {[dict get $arc sense] eq "positive_unate" ? $out_edge : ($out_edge eq "rise" ? "fall" : "rise")}]
}

# The stages of one output edge of an arc, each {net edge C ieff}: C and Ieff from the tables
proc betsi::predict::lut_stages {ctx parsed sets arc side out_edge load_caps} {
  set vdd [dict get $ctx vdd]
  set related [dict get $arc related]
  set in_edge [input_edge $arc $out_edge]
  set start [expr {$in_edge eq "rise" ? 0 : 1}]
  set before [betsi::stages::levels $parsed [dict merge $side [list $related $start]]]
  set after [betsi::stages::levels $parsed [dict merge $side [list $related [expr {1 - $start}]]]]
  set stages [betsi::stages::arc $parsed $related [dict get $arc pin] $side $in_edge]
  set found {}
  foreach stage $stages {
    set path [dict get $stage path]
    set devices {}
    set switching {}
    set at 0
    foreach entry $path {
      set place [dict create set [device_set $ctx $parsed $sets [dict get $entry name]]]
      foreach other [dict get $entry parallel] {
        dict lappend place parallel [dict create set [device_set $ctx $parsed $sets [dict get $other name]] \
          switching [dict get $other switching]]
      }
      lappend devices $place
      if {[dict get $entry switching]} {
        lappend switching $at
      }
      incr at
    }
    if {[llength $switching] != 1} {
      error "[dict get $parsed cell] stage to [dict get $stage net]: [llength $switching] switching devices on its path, and Ieff takes one"
    }
    set current [dict get [betsi::stack::ieff $devices $vdd [dict get $ctx temp] [lindex $switching 0]] ieff]
    if {[dict get $stage net] eq [dict get $arc pin]} {
      set cap [expr {[dict get $load_caps [dict get $stage edge]] + [output_cgd $ctx $parsed $sets [dict get $stage net] $after]}]
    } else {
      set cap [inner_cap $ctx $parsed $sets [dict get $stage net] $before $after]
      # another output of the cell (FAx1's CON) carries the bench's loads too
      if {[dict get $stage net] in [dict get [betsi::stages::pins $parsed] outputs]} {
        set cap [expr {$cap + [dict get $load_caps [dict get $stage edge]]}]
      }
    }
    lappend found [dict create net [dict get $stage net] edge [dict get $stage edge] cap $cap ieff $current \
      form [expr {$cap * $vdd / $current}]]
  }
  return $found
}

# The LUT predictor's delays of one arc: {rise fall delay}
proc betsi::predict::lut_delay {ctx parsed sets caps arc side k} {
  set found [dict create]
  foreach edge {rise fall} {
    dict set found $edge [stage_sum [lut_stages $ctx $parsed $sets $arc $side $edge $caps] $k]
  }
  dict set found delay [expr {([dict get $found rise] + [dict get $found fall]) / 2.0}]
  return $found
}

# k per output edge from the support cells: the mean of their ngspice delay over C*V/Ieff
proc betsi::predict::scale {ratios} {
  set found [dict create]
  foreach edge {rise fall} {
    set values [lmap entry $ratios {dict get $entry $edge}]
    if {![llength $values]} {
      error "no support cell gives k for the $edge edge"
    }
    dict set found $edge [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
  }
  return $found
}

# A predicted edge delay: k of each stage's own edge times its C*V/Ieff
proc betsi::predict::stage_sum {stages k} {
  set sum 0.0
  foreach stage $stages {
    set sum [expr {$sum + [dict get $k [dict get $stage edge]] * [dict get $stage form]}]
  }
  return $sum
}

proc betsi::predict::device_set {ctx parsed sets name} {
  return [dict get $sets [betsi::pincap::device_key [dict get $ctx flavour] [device_named $parsed $name]]]
}

proc betsi::predict::device_named {parsed name} {
  foreach device [dict get $parsed devices] {
    if {[dict get $device name] eq [string tolower $name]} {
      return $device
    }
  }
  error "[dict get $parsed cell] has no device $name"
}

# The median of a list; the mean of the middle two for an even count
proc betsi::predict::median {values} {
  foreach value $values {
    if {![betsi::is_number $value]} {
      error "a median of \"$value\""
    }
  }
  if {![llength $values]} {
    error "a median of nothing"
  }
  set sorted [lsort -real $values]
  set middle [expr {[llength $sorted] / 2}]
  if {[llength $sorted] % 2} {
    return [lindex $sorted $middle]
  }
  return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# The ngspice and LUT predictors of every cell at one corner. Without k, k comes from the support
# cells at this corner; without arcs, each cell's critical arc is found at this corner, else arcs
# gives each cell's {base arc side}. Returns {k {rise fall} cells {base {item ngspice lut stages implied}}}.
proc betsi::predict::predictors {ctx bases {k ""} {arcs ""}} {
  variable support
  if {$arcs eq ""} {
    set critical [critical $ctx $bases]
  } else {
    set items [lmap base $bases {dict get $arcs $base}]
    set critical [pick_critical $items [ngspice $ctx $items]]
  }
  set parsed [dict create]
  foreach base $bases {
    dict set parsed $base [read_cell $ctx $base]
  }
  set sets [table_sets $ctx [dict values $parsed]]
  set caps [load_caps $ctx]
  set cells [dict create]
  dict for {base record} $critical {
    lassign [dict get $record item] - arc side
    set stages [dict create]
    foreach edge {rise fall} {
      dict set stages $edge [lut_stages $ctx [dict get $parsed $base] $sets $arc $side $edge $caps]
    }
    dict set cells $base [dict create item [dict get $record item] ngspice [dict get $record values] stages $stages]
  }
  if {$k eq ""} {
    set ratios {}
    foreach base $support {
      if {![dict exists $cells $base]} {
        error "k needs the support cell $base"
      }
      set entry [dict create]
      foreach edge {rise fall} {
        dict set entry $edge [expr {[dict get $cells $base ngspice $edge delay] / [stage_sum [dict get $cells $base stages $edge] {rise 1.0 fall 1.0}]}]
      }
      lappend ratios $entry
    }
    set k [scale $ratios]
  }
  dict for {base cell} $cells {
    set lut [dict create]
    foreach edge {rise fall} {
      dict set lut $edge [stage_sum [dict get $cell stages $edge] $k]
      dict set cells $base implied $edge [expr {[dict get $cell ngspice $edge delay] / [stage_sum [dict get $cell stages $edge] {rise 1.0 fall 1.0}]}]
    }
    dict set lut delay [expr {([dict get $lut rise] + [dict get $lut fall]) / 2.0}]
    dict set cells $base lut $lut
  }
  return [dict create k $k cells $cells]
}
