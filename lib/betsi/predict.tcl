# Delay predictors: ngspice on the predictors' bench, the same bench with table devices (LUT), and
# k*C*V/Ieff summed over the stages of the critical arc with currents and charges from the device
# tables (ieff)

namespace eval betsi::predict {
  variable support {INVx1 NAND2xp33}
  # runs and CPU seconds of each transient predictor's benches in this process
  variable costs {ngspice {runs 0 seconds 0.0} lut {runs 0 seconds 0.0}}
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
  set cells {}
  if {[dict exists $ctx devices]} {
    lassign [table_netlist $ctx $base] netlist table_files cells
    set netlists [list $netlist]
    lappend includes {*}$table_files
  }
  foreach path $netlists {
    lappend includes {*}[betsi::spice::included $path]
  }
  set temps [betsi::spice::deck_temperatures [list [dict get $ctx temp]]]
  return [dict create models $models \
    netlists [join [lmap path $netlists {string cat ".include \"" $path "\""}] \n] \
    vdd [fmt [dict get $ctx vdd]] driver [instance $ctx xdriver INVx1 [dict create A ramp Y cin]] \
    sides [join $sides \n] dut [instance $ctx xdut $base $map] loads [join $load_lines \n] temp [lindex $temps 0] \
    includes [lsort -unique $includes] temps $temps cells $cells \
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

# A node's level in a stored operating point (low or high), or in levels {low {node volts} high ...}
# read from a table run's own wave
proc betsi::predict::op_level {key state node} {
  if {[llength $key] > 1} {
    if {![dict exists $key $state $node]} {
      error "the table bench's wave gives no $state level for $node"
    }
    return [dict get $key $state $node]
  }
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

# Delay and slews of the waves of both edges' finished jobs, keys {rise fall} of the ramp, each a
# job, or a table job and its wave {file F} or the part of its one wave that holds the edge
# {split S edge E} (table_part). Each value is keyed by the cell's output edge.
proc betsi::predict::bench_values {ctx keys arc op {probe 0}} {
  variable lead
  set vdd [dict get $ctx vdd]
  set th [dict get $ctx thresholds]
  set found [dict create]
  foreach ramp_edge {rise fall} key $keys {
    lassign $key key part
    set file [expr {[dict exists $part file] ? [dict get $part file] : "wave.txt"}]
    set wave [betsi::measure::read_wave [betsi::spice::kept $key $file] {time ramp vin vout}]
    if {[dict exists $part split]} {
      set wave [table_part $wave $part]
    }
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
  return [bench_runs ngspice $items]
}

# The LUT predictor: the same bench and measurement with every device a table device
proc betsi::predict::lut_runs {items} {
  return [bench_runs table [lmap item $items {lset item 0 [dict merge [lindex $item 0] {devices table}]}]]
}

# The jobs of one round of an item, as {keys op}: keys for the rise and fall of the ramp, op the
# job that holds the operating points. BSIM-CMG benches run each edge from a point stored by a
# run of its own. ngspice parses every table2d file again at each analysis, so a table bench runs
# both edges in one deck, each transient solving its own point, and a table probe, which only
# times the edges, runs both in one transient. Their levels come from the waves (table_levels).
proc betsi::predict::round_jobs {kind item op window step probe} {
  lassign $item ctx base arc side
  if {$kind eq "table" && $probe} {
    lassign [table_probe_job $ctx $base $arc $side $window $step] key split
    set part [dict create split $split]
    return [list [list [list $key [dict merge $part {edge rise}]] [list $key [dict merge $part {edge fall}]]] [list $key $split]]
  }
  if {$kind eq "table"} {
    set key [table_job $ctx $base $arc $side $window $step]
    return [list [list [list $key {file wave_rise.txt}] [list $key {file wave_fall.txt}]] [list $key]]
  }
  return [list [lmap edge {rise fall} {bench_job $ctx $base $arc $side $edge $op $window $step}] $op]
}

# An item's cost added to its predictor's total in this process
proc betsi::predict::add_cost {kind cost} {
  variable costs
  set name [expr {$kind eq "table" ? "lut" : $kind}]
  foreach field {runs seconds} {
    dict set costs $name $field [expr {[dict get $costs $name $field] + [dict get $cost $field]}]
  }
}

proc betsi::predict::bench_runs {kind items} {
  variable probe_rounds
  variable tail
  variable step_count
  variable step_margin
  set ops [lrepeat [llength $items] ""]
  if {$kind eq "ngspice"} {
    set ops [lmap item $items {op_job {*}$item}]
    betsi::spice::run_jobs predict.op
  }
  set windows [lmap item $items {first_window [lindex $item 0]}]
  set settles [lrepeat [llength $items] ""]
  # every job of each item, for its cost
  set used [lmap op $ops {lindex $op 0}]
  for {set round 1} {"" in $settles} {incr round} {
    if {$round > $probe_rounds} {
      set late [lsearch -exact $settles ""]
      lassign [lindex $items $late] ctx base arc side
      error "$base [arc_name $arc $side] in the predictors' bench at [dict get $ctx corner] did not settle in $probe_rounds probes"
    }
    set jobs {}
    foreach item $items window $windows settle $settles op $ops {
      lappend jobs [expr {$settle eq "" ? [round_jobs $kind $item $op $window [expr {$window / 200.0}] 1] : ""}]
    }
    betsi::spice::run_jobs predict.$kind.probe$round
    set next {}
    set found_settles {}
    set at 0
    foreach item $items window $windows settle $settles entry $jobs {
      if {$settle eq ""} {
        lassign $entry keys op
        lset used $at [concat [lindex $used $at] [lmap key $keys {lindex $key 0}]]
        set values [bench_values [lindex $item 0] $keys [lindex $item 2] [levels $kind $op] 1]
        if {[dict get $values rise settled] && [dict get $values fall settled]} {
          set settle [dict create settle [expr {max([dict get $values rise settle], [dict get $values fall settle])}] \
            fastest [fastest $values] window $window]
        } else {
          set window [expr {2 * $window}]
        }
      }
      lappend next $window
      lappend found_settles $settle
      incr at
    }
    set windows $next
    set settles $found_settles
  }
  set jobs {}
  foreach item $items settle $settles op $ops {
    set window [expr {$tail * [dict get $settle settle] + [dict get $settle window] / 200.0}]
    set step [expr {$step_margin * [dict get $settle fastest] / $step_count}]
    lappend jobs [list {*}[round_jobs $kind $item $op $window $step 0] $step]
  }
  betsi::spice::run_jobs predict.$kind
  set found {}
  foreach item $items entry $jobs keys_used $used {
    lassign $item ctx base arc side
    lassign $entry keys op step
    set values [bench_values $ctx $keys $arc [levels $kind $op]]
    dict set values cost [betsi::spice::cost_of [concat $keys_used [lmap key $keys {lindex $key 0}]]]
    add_cost $kind [dict get $values cost]
    if {$kind eq "table"} {
      dict set values bias_peak [check_biases [betsi::spice::results [lindex $op 0]] "$base [arc_name $arc $side] at [dict get $ctx corner]"]
    }
    check_step $step [fastest $values] "$base [arc_name $arc $side] at [dict get $ctx corner]"
    dict set values delay [expr {([dict get $values rise delay] + [dict get $values fall delay]) / 2.0}]
    dict set values step $step
    lappend found $values
  }
  return $found
}

# Table devices

# The bench's netlist with every device a table device of its flavour, polarity and fins at the
# corner's temperature, written once per content under build/predict/tables. Returns the netlist,
# the table files it reads, which the run's key must hold, and its subcircuits (table_text).
proc betsi::predict::table_netlist {ctx base} {
  set flavour [dict get $ctx flavour]
  set celsius [dict get $ctx temp]
  if {[lsearch -exact -real $betsi::tabledev::temperatures $celsius] < 0} {
    error "the table devices are built at [join $betsi::tabledev::temperatures { C and }] C, not at [format %g $celsius] C"
  }
  set folder [betsi::tabledev::folder [dict get $ctx build]]
  set library [betsi::tabledev::library_file $folder $flavour $celsius]
  if {![file isfile $library]} {
    error "no table devices $library; run bin/betsi devices first"
  }
  set texts {}
  foreach path [netlist_files $ctx $base] {
    foreach file [betsi::spice::included $path] {
      lappend texts [betsi::spice::read_file $file]
    }
  }
  lassign [table_text [join $texts \n] $flavour] text devices cells
  set files [list $library]
  foreach device $devices {
    lassign $device polarity nfin
    foreach quantity $betsi::tabledev::quantities {
      set table [betsi::tabledev::table_file $folder [list $flavour $polarity $nfin $celsius] $quantity]
      betsi::tabledev::check_table $table
      lappend files $table
    }
  }
  set text "* $base and INVx1 with table devices of $flavour at [format %g $celsius] C, written by the LUT predictor\n.include \"[file normalize $library]\"\n$text"
  set place [expr {[dict exists $ctx table_netlists] ? [dict get $ctx table_netlists] : [file join [dict get $ctx build] predict]}]
  set path [file join $place tables [betsi::spice::sha256 $text].sp]
  if {![file isfile $path]} {
    betsi::spice::write_file $path $text
  }
  return [list [file normalize $path] $files $cells]
}

# Netlist text with each device line an instance of its table device. Returns the text, the
# {polarity nfin} pairs it uses, and per subcircuit its ports and each device's {d g s} nodes.
proc betsi::predict::table_text {text flavour} {
  set out {}
  set used {}
  set number 0
  set subckt ""
  set cells [dict create]
  foreach line [split $text \n] {
    incr number
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> subckt ports]} {
      dict set cells $subckt [dict create ports [string tolower $ports] devices {}]
    }
    if {[regexp -nocase {^(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name d g s b model params]} {
      if {$subckt eq ""} {
        error "netlist line $number holds a device outside any subcircuit: $line"
      }
      dict with cells $subckt {
        lappend devices [string tolower [list $d $g $s]]
      }
      if {![regexp -nocase {\mnfin=(\d+)} $params -> nfin] || ![regexp -nocase {\mL=(\S+)} $params -> length]} {
        error "netlist line $number gives no nfin or L: $line"
      }
      if {abs($length - $betsi::devices::length) > 1e-12} {
        error "netlist line $number has L = $length, and the table devices are drawn at $betsi::devices::length"
      }
      set polarity [betsi::tabledev::device_polarity $flavour $model]
      lappend used [list $polarity $nfin]
      lappend out "x$name $d $g $s $b [betsi::tabledev::subcircuit_name $flavour $polarity $nfin]"
    } else {
      lappend out $line
    }
  }
  if {![llength $used]} {
    error "the bench's netlist holds no device"
  }
  return [list [join $out \n] [lsort -unique $used] $cells]
}

proc betsi::predict::table_probe_job {ctx base arc side window step} {
  variable lead
  set parts [bench_parts $ctx $base $arc $side]
  set vdd [dict get $ctx vdd]
  set rise [betsi::charz::ramp $ctx $betsi::predict::ramp_slew rise]
  set fall [betsi::charz::ramp $ctx $betsi::predict::ramp_slew fall]
  set split [expr {$lead + $rise + $window}]
  set points [concat [list 0 0] [betsi::charz::ramp_points $lead $rise 0 $vdd] \
    [betsi::charz::ramp_points [expr {$split + $lead}] $fall $vdd 0]]
  set stop [expr {2 * $lead + $rise + $fall + 2 * $window}]
  set lines [list "tran [fmt [expr {$step / 2.0}]] [fmt $stop] 0 [fmt $step]" "wrdata wave.txt v(ramp) v(cin) v(out)"]
  set values [list title "[dict get $parts title], table devices" ic "* the transient solves its own operating point" \
    pwl [join [lmap value $points {fmt $value}]] points [join $lines \n]]
  foreach name {models netlists vdd driver sides dut loads temp} {
    lappend values $name [dict get $parts $name]
  }
  set meta [dict create temps [dict get $parts temps] files {wave.txt}]
  return [list [betsi::spice::job [betsi::spice::render predict.sp $values] [dict get $parts includes] $meta] $split]
}

# Both edges of the bench with table devices, each its own transient from the operating point
# that it solves, in one deck
proc betsi::predict::table_job {ctx base arc side window step} {
  set parts [bench_parts $ctx $base $arc $side]
  set lines {}
  foreach ramp_edge {rise fall} {
    lassign [ramp_pwl $ctx $ramp_edge] pwl ended
    lappend lines "alter @vramp\[pwl\] = \[ $pwl \]" \
      "tran [fmt [expr {$step / 2.0}]] [fmt [expr {$ended + $window}]] 0 [fmt $step]" \
      "wrdata wave_$ramp_edge.txt v(ramp) v(cin) v(out)" {*}[bias_peak_lines $parts bias_peak_$ramp_edge] "destroy all"
  }
  set values [list title "[dict get $parts title], table devices" ic "* each transient solves its own operating point" \
    pwl [lindex [ramp_pwl $ctx rise] 0] points [join $lines \n]]
  foreach name {models netlists vdd driver sides dut loads temp} {
    lappend values $name [dict get $parts $name]
  }
  set meta [dict create temps [dict get $parts temps] files {wave_rise.txt wave_fall.txt} measures {bias_peak_rise bias_peak_fall}]
  return [betsi::spice::job [betsi::spice::render predict.sp $values] [dict get $parts includes] $meta]
}

# Control lines that print as name the largest |VGS| or |VDS| that any table device of the bench
# saw at an accepted time point. table2d leaves its output unset outside its table without a word
# at the default verbosity, and at a higher one it also speaks of Newton's trial points, so the
# bench reads the peak off the solution instead.
proc betsi::predict::bias_peak_lines {parts name} {
  set lines [list "let $name = 0"]
  foreach line [split [join [lmap key {driver dut loads} {dict get $parts $key}] \n] \n] {
    if {[string trim $line] eq ""} {
      continue
    }
    set words [string tolower $line]
    set instance [lindex $words 0]
    set cell [lindex $line end]
    set nodes [lrange $words 1 end-1]
    if {![dict exists $parts cells $cell]} {
      error "the bench's netlist has no subcircuit $cell"
    }
    set ports [dict get $parts cells $cell ports]
    if {[llength $ports] != [llength $nodes]} {
      error "$instance gives [llength $nodes] nodes to $cell, which has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports node $nodes {
      dict set map $port $node
    }
    foreach device [dict get $parts cells $cell devices] {
      lassign [lmap local $device {expr {[dict exists $map $local] ? [dict get $map $local] : "$instance.$local"}}] d g s
      foreach terminal [list $d $g] {
        lappend lines "let bias_now = vecmax(abs(v($terminal) - v($s)))" \
          "let $name = $name + (bias_now - $name) * (bias_now gt $name)"
      }
    }
  }
  lappend lines "echo $name = \$&$name"
  return $lines
}

# One edge of a table run's wave, {split edge}: the rising half up to the split, or the falling
# half from the split on, its times moved so that its ramp starts after the lead as in a run of
# its own
proc betsi::predict::table_part {wave part} {
  set split [dict get $part split]
  set times [dict get $wave time]
  set at [lsearch -real -bisect $times $split]
  lassign [expr {[dict get $part edge] eq "rise" ? [list 0 $at 0.0] : [list $at [llength $times]-1 $split]}] first last shift
  set out [dict create]
  dict for {name values} $wave {
    set values [lrange $values $first $last]
    if {$name eq "time"} {
      set values [lmap value $values {expr {$value - $shift}}]
    }
    dict set out $name $values
  }
  return $out
}

# Levels of a table run, {key} or a probe's {key split}: each state from the operating point that
# a transient solved at its start. A probe's high state is where the ramp has held high for the
# window, just before it falls.
proc betsi::predict::table_levels {key {split ""}} {
  set found [dict create]
  foreach state {low high} file {wave_rise.txt wave_fall.txt} {
    if {$split ne ""} {
      set file wave.txt
    }
    set wave [betsi::measure::read_wave [betsi::spice::kept $key $file] {time ramp cin out}]
    set index [expr {$split ne "" && $state eq "high" ? [lsearch -real -bisect [dict get $wave time] $split] : 0}]
    foreach node {cin out} {
      dict set found $state $node [lindex [dict get $wave $node] $index]
    }
  }
  return $found
}

proc betsi::predict::levels {kind op} {
  return [expr {$kind eq "table" ? [table_levels {*}$op] : $op}]
}

# A table run's devices must stay inside their tables' range. Returns the larger peak.
proc betsi::predict::check_biases {results what} {
  set peak 0.0
  foreach name {bias_peak_rise bias_peak_fall} {
    if {![dict exists $results $name] || ![betsi::is_number [dict get $results $name]]} {
      error "$what: the table run gives no $name"
    }
    if {[dict get $results $name] > $betsi::tabledev::range} {
      error [format "%s: a table device saw %.4f V across its terminals, beyond the tables' %.2f V" $what \
        [dict get $results $name] $betsi::tabledev::range]
    }
    set peak [expr {max($peak, [dict get $results $name])}]
  }
  return $peak
}

# The faster of the two runs' fastest edges, from bench_values
proc betsi::predict::fastest {values} {
  foreach edge {rise fall} {
    if {![dict exists $values $edge fastest] || ![betsi::is_number [dict get $values $edge fastest]]} {
      error "the bench's $edge output gives no fastest edge"
    }
  }
  return [expr {min([dict get $values rise fastest], [dict get $values fall fastest])}]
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

# Effective-current form (ieff)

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
    lappend all [load_per_edge [betsi::pincap::cell_method $pctx INVx1 $parsed $sets $cases $key]]
  }
  return $all
}

# The loads' capacitance per edge from the pin method's records of INVx1
proc betsi::predict::load_per_edge {records} {
  variable loads
  set found [dict create]
  foreach record $records {
    if {[dict get $record pin] eq "A"} {
      set total [dict get $record total]
      if {![betsi::is_number $total]} {
        error "the pin method gave INVx1 pin A a [dict get $record edge] capacitance of \"$total\""
      }
      dict set found [dict get $record edge] [expr {$loads * $total}]
    }
  }
  foreach edge {rise fall} {
    if {![dict exists $found $edge]} {
      error "the pin method gave no $edge capacitance of INVx1 pin A"
    }
  }
  return $found
}

proc betsi::predict::input_edge {arc out_edge} {
  return [expr {[dict get $arc sense] eq "positive_unate" ? $out_edge : ($out_edge eq "rise" ? "fall" : "rise")}]
}

# The stages of one output edge of an arc, each {net edge C ieff}: C and Ieff from the tables
proc betsi::predict::ieff_stages {ctx parsed sets arc side out_edge load_caps} {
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

# The effective-current form's delays of one arc: {rise fall delay}
proc betsi::predict::ieff_delay {ctx parsed sets caps arc side k} {
  set found [dict create]
  foreach edge {rise fall} {
    dict set found $edge [stage_sum [ieff_stages $ctx $parsed $sets $arc $side $edge $caps] $k]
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

# The ngspice, LUT and ieff predictors of every cell at one corner. Without k, k comes from the
# support cells at this corner; without arcs, each cell's critical arc is found at this corner, else
# arcs gives each cell's {base arc side}. The LUT predictor runs for the cells of lut_bases (all
# when "all"). Returns {k {rise fall} cells {base {item ngspice lut ieff stages implied}}}.
proc betsi::predict::predictors {ctx bases {k ""} {arcs ""} {lut_bases all}} {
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
      dict set stages $edge [ieff_stages $ctx [dict get $parsed $base] $sets $arc $side $edge $caps]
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
    set ieff [dict create]
    foreach edge {rise fall} {
      dict set ieff $edge [stage_sum [dict get $cell stages $edge] $k]
      dict set cells $base implied $edge [expr {[dict get $cell ngspice $edge delay] / [stage_sum [dict get $cell stages $edge] {rise 1.0 fall 1.0}]}]
    }
    dict set ieff delay [expr {([dict get $ieff rise] + [dict get $ieff fall]) / 2.0}]
    dict set cells $base ieff $ieff
  }

  # the table-device bench of each cell's critical arc
  set lut_cells [expr {$lut_bases eq "all" ? [dict keys $cells] : [lmap base $lut_bases {expr {[dict exists $cells $base] ? $base : [continue]}}]}]
  set runs [expr {[llength $lut_cells] ? [lut_runs [lmap base $lut_cells {linsert [dict get $cells $base item] 0 $ctx}]] : {}}]
  foreach base $lut_cells values $runs {
    dict set cells $base lut $values
  }
  return [dict create k $k cells $cells]
}
