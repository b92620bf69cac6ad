# Input pin capacitance from the C-V tables: the gate charge of every device a pin drives,
# integrated along the cell's quasi-static trajectory, plus the layout capacitance of the pin's net

namespace eval betsi::pincap {
  # The method's DC sweep of the pin, and the largest move of any node within one integration step
  variable sweep_step 0.005
  variable sub_step 0.005
  # A table coordinate at most this far beyond the tables' bias range (a stack node microvolts
  # past its rail) is read at the end of the range; one further out lies outside the table and fails.
  variable edge_slack 0.001
  variable timing [dict create seconds 0.0 records 0]
}

proc betsi::pincap::fmt {value} {
  return [format %.9g $value]
}

# Netlist

proc betsi::pincap::polarity {model} {
  switch -glob -- [string tolower $model] {
    nmos_* {return n}
    pmos_* {return p}
  }
  error "the model $model is neither nmos_* nor pmos_*"
}

# One cell of an extracted netlist: its ports, its devices, the net of every node, each net's
# capacitance to ground (the capacitors of its PM_ subcircuit) and the coupling capacitors
# between nets. ngspice ignores case, so nodes are kept in lower case.
proc betsi::pincap::parse {text cell} {
  set bodies [dict create]
  set heads [dict create]
  set name ""
  # the netlist step's text: continuations joined, comments and $ annotations dropped
  foreach line [split [betsi::kit::for_ngspice $text] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> word rest]} {
      if {$name ne ""} {
        error ".subckt $word starts inside $name"
      }
      set name [string tolower $word]
      dict set heads $name [regexp -all -inline {\S+} $rest]
      dict set bodies $name {}
      continue
    }
    if {[regexp -nocase {^\.ends\M} $line]} {
      set name ""
      continue
    }
    if {$name ne ""} {
      dict lappend bodies $name $line
    }
  }
  set key [string tolower $cell]
  if {![dict exists $bodies $key]} {
    error "the netlist has no cell $cell"
  }
  set ports [dict get $heads $key]
  set nets [dict create]
  foreach port $ports {
    dict set nets [string tolower $port] $port
  }
  foreach rail {VDD VSS} {
    if {[string tolower $rail] ni [dict keys $nets]} {
      error "$cell has no port $rail"
    }
  }
  set devices {}
  set couplings {}
  set ground [dict create]
  set prefix pm_$key%
  foreach line [dict get $bodies $key] {
    set words [regexp -all -inline {\S+} $line]
    switch -regexp -- [string index $line 0] {
      {[MmNn]} {
        set nfin ""
        foreach word [lrange $words 6 end] {
          regexp -nocase {^nfin=(\S+)$} $word -> nfin
        }
        if {[llength $words] < 6 || ![string is integer -strict $nfin] || $nfin < 1} {
          error "$cell: the device line \"$line\" gives no fin count"
        }
        lassign [lmap word [lrange $words 0 5] {string tolower $word}] device d g s b model
        lappend devices [dict create name $device d $d g $g s $s b $b model $model nfin $nfin \
          polarity [polarity $model]]
      }
      {[Xx]} {
        set model [string tolower [lindex $words end]]
        set nodes [lmap word [lrange $words 1 end-1] {string tolower $word}]
        if {[string first $prefix $model] != 0 || [llength $nodes] < 2} {
          error "$cell: the instance \"$line\" is no PM_$cell% subcircuit"
        }
        set net [string range [lindex $words end] [string length $prefix] end]
        if {[lindex $nodes 0] ne "vss"} {
          error "$cell: the PM_ subcircuit of net $net has its ground on [lindex $nodes 0], not VSS"
        }
        foreach node [lrange $nodes 1 end] {
          if {[dict exists $nets $node] && [dict get $nets $node] ne $net} {
            error "$cell: node $node lies on net [dict get $nets $node] and on net $net"
          }
          dict set nets $node $net
        }
        if {![dict exists $bodies $model]} {
          error "$cell: the netlist has no subcircuit $model"
        }
        dict set ground $net [net_ground $model [dict get $heads $model] [dict get $bodies $model]]
      }
      {[Cc]} {
        if {[llength $words] != 4} {
          error "$cell: can't read the capacitor \"$line\""
        }
        lappend couplings [list [string tolower [lindex $words 1]] [string tolower [lindex $words 2]] \
          [betsi::kit::number [lindex $words 3]]]
      }
      default {
        error "$cell: can't read the line \"$line\""
      }
    }
  }
  # A diffusion node shared by devices and left out of the extraction (noxref_9) is a net of its
  # own. One that only a single terminal touches would leave that terminal floating.
  set touched [dict create]
  foreach device $devices {
    foreach terminal {d g s b} {
      dict incr touched [dict get $device $terminal]
    }
  }
  dict for {node count} $touched {
    if {![dict exists $nets $node]} {
      if {$count < 2} {
        error "$cell: $node lies on no net, and only one device terminal touches it"
      }
      dict set nets $node $node
    }
  }
  foreach coupling $couplings {
    foreach node [lrange $coupling 0 1] {
      if {![dict exists $nets $node]} {
        error "$cell: a coupling capacitor ends on $node, which lies on no net"
      }
    }
  }
  return [dict create cell $cell ports $ports devices $devices nets $nets ground $ground couplings $couplings]
}

# The capacitance to ground in one PM_ subcircuit; its first port is the ground. A capacitor
# between two of its other nodes lies within the net and carries no charge from the pin.
proc betsi::pincap::net_ground {name ports body} {
  set sum 0.0
  set earth [string tolower [lindex $ports 0]]
  foreach line $body {
    set words [lmap word [regexp -all -inline {\S+} $line] {string tolower $word}]
    switch -regexp -- [string index $line 0] {
      {[Rr]} {
        if {[llength $words] != 4} {
          error "$name: can't read the resistor \"$line\""
        }
      }
      {[Cc]} {
        if {[llength $words] != 4} {
          error "$name: can't read the capacitor \"$line\""
        }
        if {$earth in [lrange $words 1 2]} {
          set sum [expr {$sum + [betsi::kit::number [lindex $words 3]]}]
        }
      }
      default {
        error "$name: can't read the line \"$line\""
      }
    }
  }
  return $sum
}

proc betsi::pincap::net_of {parsed node} {
  return [dict get $parsed nets [string tolower $node]]
}

# The devices whose gate lies on the pin's net. A pin that reaches a drain or source would
# carry channel charge, which the C-V tables don't hold, so the method refuses it.
proc betsi::pincap::driven {parsed pin} {
  set found {}
  foreach device [dict get $parsed devices] {
    foreach terminal {d s} {
      if {[net_of $parsed [dict get $device $terminal]] eq $pin} {
        error "[dict get $parsed cell] pin $pin reaches the $terminal of [dict get $device name]; the method holds gate charge only"
      }
    }
    if {[net_of $parsed [dict get $device g]] eq $pin} {
      lappend found $device
    }
  }
  if {![llength $found]} {
    error "[dict get $parsed cell] pin $pin drives no device"
  }
  return $found
}

# Coupling capacitors with one end on the pin's net: {value node-across}
proc betsi::pincap::across {parsed pin} {
  set found {}
  foreach coupling [dict get $parsed couplings] {
    lassign $coupling a b value
    set on_a [expr {[net_of $parsed $a] eq $pin}]
    set on_b [expr {[net_of $parsed $b] eq $pin}]
    if {$on_a && !$on_b} {
      lappend found [list $value $b]
    } elseif {$on_b && !$on_a} {
      lappend found [list $value $a]
    }
  }
  return $found
}

# The nodes whose voltages the method reads for one pin
proc betsi::pincap::needed {parsed pin} {
  set nodes [list [string tolower $pin]]
  foreach device [driven $parsed $pin] {
    foreach terminal {g d s} {
      lappend nodes [dict get $device $terminal]
    }
  }
  foreach pair [across $parsed $pin] {
    lappend nodes [lindex $pair 1]
  }
  return [lsort -unique $nodes]
}

# Layout part over one edge, from the voltages at its two ends: the net's capacitance to ground,
# and each coupling capacitor weighted by how far the net moves against the node across it, so
# one to an output that switches the other way counts twice. An inner net without a PM_
# subcircuit (noxref) has no capacitance to ground.
proc betsi::pincap::net_layout {parsed net first last} {
  set nodes [dict keys [dict filter [dict get $parsed nets] value $net]]
  if {![llength $nodes]} {
    error "[dict get $parsed cell] has no net $net"
  }
  set node [expr {[string tolower $net] in $nodes ? [string tolower $net] : [lindex $nodes 0]}]
  set swing [expr {[dict get $last $node] - [dict get $first $node]}]
  if {abs($swing) < 1e-6} {
    error "[dict get $parsed cell] net $net does not move along its trajectory"
  }
  set coupling 0.0
  foreach pair [across $parsed $net] {
    lassign $pair value other
    set moved [expr {[dict get $last $other] - [dict get $first $other]}]
    set coupling [expr {$coupling + $value * (1 - $moved / $swing)}]
  }
  set ground [expr {[dict exists $parsed ground $net] ? [dict get $parsed ground $net] : 0.0}]
  return [dict create ground $ground coupling $coupling]
}

# A pin's layout part; every pin has a PM_ subcircuit
proc betsi::pincap::layout {parsed pin first last} {
  set node [string tolower $pin]
  if {abs([dict get $last $node] - [dict get $first $node]) < 1e-6} {
    error "[dict get $parsed cell] pin $pin does not move along its trajectory"
  }
  if {![dict exists $parsed ground $pin]} {
    error "[dict get $parsed cell] pin $pin has no PM_ subcircuit"
  }
  return [net_layout $parsed $pin $first $last]
}

# Gate charge

# The bias range of a table set's capacitances: VGS low and high, VDS low and high
proc betsi::pincap::bias_range {set} {
  set surface [dict get [lindex [dict get $set tables] 0] surfaces cgg]
  set vgs [dict get $surface vgs]
  set vds [dict get $surface vds]
  return [list [lindex $vgs 0] [lindex $vgs end] [lindex $vds 0] [lindex $vds end]]
}

proc betsi::pincap::clamp {value low high} {
  variable edge_slack
  if {$value < $low && $value >= $low - $edge_slack} {
    return $low
  }
  if {$value > $high && $value <= $high + $edge_slack} {
    return $high
  }
  return $value
}

# Table coordinates of a device from its gate, drain and source voltages: VGS, VDS and whether
# the netlist's drain serves as the source (the one nearer its rail)
proc betsi::pincap::bias {polarity vg vd vs} {
  if {$polarity eq "n"} {
    if {$vd >= $vs} {
      return [list [expr {$vg - $vs}] [expr {$vd - $vs}] 0]
    }
    return [list [expr {$vg - $vd}] [expr {$vs - $vd}] 1]
  }
  if {$vs >= $vd} {
    return [list [expr {$vs - $vg}] [expr {$vs - $vd}] 0]
  }
  return [list [expr {$vd - $vg}] [expr {$vd - $vs}] 1]
}

# The gate charge that one device gathers along a trajectory (a dict of node voltages per point):
# dQg = cgg dVg - cgd dVd - cgs dVs, with drain and source taken from the voltages at each step.
# Its bulk sits on a rail. Each step between points is cut so that no terminal moves by more
# than sub_step, and read at its middle.
proc betsi::pincap::gate_charge {device set rows celsius} {
  variable sub_step
  lassign [bias_range $set] g_low g_high d_low d_high
  set nodes [lmap terminal {g d s} {dict get $device $terminal}]
  set charge 0.0
  for {set i 1} {$i < [llength $rows]} {incr i} {
    set from [lmap node $nodes {dict get [lindex $rows $i-1] $node}]
    set to [lmap node $nodes {dict get [lindex $rows $i] $node}]
    set moves [lmap a $from b $to {expr {$b - $a}}]
    set largest [tcl::mathfunc::max {*}[lmap move $moves {expr {abs($move)}}]]
    set count [expr {max(1, int(ceil($largest / $sub_step - 1e-9)))}]
    lassign [lmap move $moves {expr {$move / $count}}] dg dd ds
    for {set j 0} {$j < $count} {incr j} {
      set share [expr {($j + 0.5) / $count}]
      lassign [lmap a $from move $moves {expr {$a + $share * $move}}] vg vd vs
      lassign [bias [dict get $device polarity] $vg $vd $vs] vgs vds swapped
      set vgs [clamp $vgs $g_low $g_high]
      set vds [clamp $vds $d_low $d_high]
      if {[catch {
        set cgg [betsi::table::query $set cgg $vgs $vds $celsius]
        set cgd [betsi::table::query $set cgd $vgs $vds $celsius]
        set cgs [betsi::table::query $set cgs $vgs $vds $celsius]
      } message]} {
        error "[dict get $device name] at VG [fmt $vg] V, VD [fmt $vd] V, VS [fmt $vs] V: $message"
      }
      if {$swapped} {
        lassign [list $cgd $cgs] cgs cgd
      }
      set charge [expr {$charge + $cgg * $dg - $cgd * $dd - $cgs * $ds}]
    }
  }
  return $charge
}

# Table sets of the devices a cell uses, keyed flavour/polarity/nfin
proc betsi::pincap::device_key {flavour device} {
  set polarity [dict get $device polarity]
  set model [betsi::kit::model $flavour [expr {$polarity eq "n" ? "nmos" : "pmos"}]]
  if {[dict get $device model] ne [string tolower $model]} {
    error "[dict get $device name] uses [dict get $device model], and the $flavour flavour's $polarity device is $model"
  }
  return $flavour/$polarity/[dict get $device nfin]
}

proc betsi::pincap::load_sets {flavour parsed tables {sets {}}} {
  foreach device [dict get $parsed devices] {
    set key [device_key $flavour $device]
    if {![dict exists $sets $key]} {
      dict set sets $key [betsi::table::load $tables {*}[split $key /]]
    }
  }
  return $sets
}

# One pin's capacitance over one edge, split into devices, layout to ground and coupling (F)
proc betsi::pincap::method {flavour parsed sets pin rows celsius} {
  set node [string tolower $pin]
  set swing [expr {[dict get [lindex $rows end] $node] - [dict get [lindex $rows 0] $node]}]
  set parts [layout $parsed $pin [lindex $rows 0] [lindex $rows end]]
  set charge 0.0
  foreach device [driven $parsed $pin] {
    set set [dict get $sets [device_key $flavour $device]]
    set charge [expr {$charge + [gate_charge $device $set $rows $celsius]}]
  }
  dict set parts devices [expr {$charge / $swing}]
  dict set parts total [expr {[dict get $parts devices] + [dict get $parts ground] + [dict get $parts coupling]}]
  return $parts
}

# Cases and decks

# Each input pin with each side state that an arc of it names, without repeats
proc betsi::pincap::cases {base} {
  set found {}
  foreach arc [betsi::cells::arcs $base] {
    foreach state [dict get $arc states] {
      set case [list [dict get $arc related] $state]
      if {$case ni $found} {
        lappend found $case
      }
    }
  }
  return $found
}

# Instance n of a case: the pin on node PIN_NODE, the side pins on their rails, each output on
# its own node
proc betsi::pincap::instance {parsed base n case pin_node} {
  lassign $case pin state
  set nodes {}
  foreach port [dict get $parsed ports] {
    set lower [string tolower $port]
    if {$lower in {vdd vss}} {
      lappend nodes $lower
    } elseif {$port eq $pin} {
      lappend nodes $pin_node
    } elseif {[dict exists $state $port]} {
      lappend nodes [expr {[dict get $state $port] ? "vdd" : "vss"}]
    } elseif {$port in [betsi::cells::outputs $base]} {
      lappend nodes ${lower}_$n
    } else {
      error "[dict get $parsed cell] port $port is neither a supply nor a pin of the cell table"
    }
  }
  return "x$n [join $nodes] [dict get $parsed cell]"
}

# What instance n's node reads as in the deck: a rail or side level (a number) or a vector
proc betsi::pincap::source {parsed base n case node vdd} {
  lassign $case pin state
  foreach port [dict get $parsed ports] {
    if {[string tolower $port] ne $node} {
      continue
    }
    if {$node eq "vdd"} {
      return [list level $vdd]
    }
    if {$node eq "vss"} {
      return [list level 0.0]
    }
    if {$port eq $pin} {
      return [list vector in]
    }
    if {[dict exists $state $port]} {
      return [list level [expr {[dict get $state $port] * $vdd}]]
    }
    return [list vector ${node}_$n]
  }
  return [list vector x$n.$node]
}

proc betsi::pincap::vectors {parsed base cases vdd} {
  set found {}
  set n 0
  foreach case $cases {
    incr n
    foreach node [needed $parsed [lindex $case 0]] {
      lassign [source $parsed $base $n $case $node $vdd] kind name
      if {$kind eq "vector" && $name ni $found} {
        lappend found $name
      }
    }
  }
  return $found
}

# ctx: flavour, vdd, temp, models (the card), netlists (folder), tables (folder)
proc betsi::pincap::read_cell {ctx base} {
  set path [betsi::charz::netlist $ctx $base]
  if {[catch {parse [betsi::spice::read_file $path] [betsi::kit::cell_name $base [dict get $ctx flavour]]} parsed]} {
    error "$path: $parsed"
  }
  return $parsed
}

# One DC job per cell: the pin swept up and then down in every case at once
proc betsi::pincap::dc_parts {ctx base parsed cases} {
  variable sweep_step
  set vdd [dict get $ctx vdd]
  set instances {}
  set n 0
  foreach case $cases {
    lappend instances [instance $parsed $base [incr n] $case in]
  }
  set saved [lmap name [vectors $parsed $base $cases $vdd] {string cat v( $name )}]
  set temps [betsi::spice::deck_temperatures [list [dict get $ctx temp]]]
  set path [betsi::charz::netlist $ctx $base]
  set deck [betsi::spice::render pincap_dc.sp [list \
    title "pin trajectories of [dict get $parsed cell] at [fmt $vdd] V" models [dict get $ctx models] \
    netlist $path vdd [fmt $vdd] instances [join $instances \n] temp [lindex $temps 0] \
    saved [join $saved] step [format %.12g [step_for $vdd]]]]
  return [list $deck [list [dict get $ctx models] $path [betsi::kit::osdi]] \
    [dict create temps $temps files {rise.txt fall.txt}]]
}

# A wrdata file of the sweep: the header v-sweep and the saved vectors, then one row per step
# from one rail to the other
# The sweep's step: sweep_step, or a little less at a supply that is no multiple of it. It is cut
# to whole picovolts below, because ngspice drops a last point that lies past the sweep's end by
# rounding.
proc betsi::pincap::step_for {vdd} {
  variable sweep_step
  set count [expr {ceil($vdd / $sweep_step - 1e-6)}]
  if {abs($count * $sweep_step - $vdd) < 1e-12} {
    return $sweep_step
  }
  return [expr {floor(1e12 * $vdd / $count) / 1e12}]
}

proc betsi::pincap::read_sweep {path names vdd edge} {
  set sweep_step [step_for $vdd]
  if {![file isfile $path]} {
    error "no sweep file $path"
  }
  set lines [split [string trim [betsi::spice::read_file $path]] \n]
  set header [concat v-sweep $names]
  if {[string tolower [join [lindex $lines 0]]] ne [string tolower [join $header]]} {
    error "[file tail $path] has the columns \"[lindex $lines 0]\", not \"[join $header]\""
  }
  set count [expr {int(round($vdd / $sweep_step)) + 1}]
  if {[llength $lines] - 1 != $count} {
    error "[file tail $path] holds [expr {[llength $lines] - 1}] rows, and the sweep has $count"
  }
  set rows {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    if {[llength $line] != [llength $header]} {
      error "[file tail $path] line $number has [llength $line] fields, not [llength $header]"
    }
    foreach value $line {
      if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "[file tail $path] line $number holds \"$value\""
      }
    }
    set at [expr {$number - 2}]
    set want [expr {$edge eq "rise" ? min($at * $sweep_step, $vdd) : max($vdd - $at * $sweep_step, 0.0)}]
    if {abs([lindex $line 0] - $want) > 1e-6} {
      error "[file tail $path] line $number lies at [lindex $line 0] V, not at [fmt $want] V"
    }
    set row [dict create]
    foreach name [lrange $header 1 end] value [lrange $line 1 end] {
      dict set row $name $value
    }
    lappend rows $row
  }
  return $rows
}

# The trajectory of case n: for every node the method reads, its voltage at each sweep point
proc betsi::pincap::trajectory {parsed base n case vdd sweep} {
  set nodes [needed $parsed [lindex $case 0]]
  set rows {}
  foreach point $sweep {
    set row [dict create]
    foreach node $nodes {
      lassign [source $parsed $base $n $case $node $vdd] kind value
      dict set row $node [expr {$kind eq "level" ? $value : [dict get $point v($value)]}]
    }
    lappend rows $row
  }
  return $rows
}

# Every case of a cell, for a rising and a falling input, from its finished DC job
proc betsi::pincap::cell_method {ctx base parsed sets cases key} {
  set vdd [dict get $ctx vdd]
  set names [lmap name [vectors $parsed $base $cases $vdd] {string cat v( $name )}]
  set found {}
  foreach edge {rise fall} {
    set sweep [read_sweep [betsi::spice::kept $key $edge.txt] $names $vdd $edge]
    set n 0
    foreach case $cases {
      set rows [trajectory $parsed $base [incr n] $case $vdd $sweep]
      set parts [method [dict get $ctx flavour] $parsed $sets [lindex $case 0] $rows [dict get $ctx temp]]
      lappend found [dict merge [dict create cell [dict get $parsed cell] pin [lindex $case 0] edge $edge \
        state [state_text [lindex $case 1]]] $parts]
    }
  }
  return $found
}

# What the method reads: the corner, the models and the folders of the netlists and tables
proc betsi::pincap::context {flavour vdd celsius build} {
  return [dict create flavour $flavour vdd $vdd temp $celsius models [betsi::kit::model_card] \
    netlists [file join $build netlists $flavour] tables [file join $build devices]]
}

# The pin capacitance of cells by the method, a record per pin, side state and edge. timing
# holds the method's own time and count of pins and edges, runs and table loads aside.
proc betsi::pincap::capacitances {ctx bases} {
  variable timing
  set work {}
  set sets {}
  foreach base $bases {
    set parsed [read_cell $ctx $base]
    set sets [load_sets [dict get $ctx flavour] $parsed [dict get $ctx tables] $sets]
    set cases [cases $base]
    lappend work [list $base $parsed $cases [betsi::spice::job {*}[dc_parts $ctx $base $parsed $cases]]]
  }
  betsi::spice::run_jobs pincap
  set found {}
  set started [clock microseconds]
  foreach entry $work {
    lassign $entry base parsed cases key
    lappend found {*}[cell_method $ctx $base $parsed $sets $cases $key]
  }
  set timing [dict create seconds [expr {([clock microseconds] - $started) * 1e-6}] records [llength $found]]
  return $found
}

# A pin that missed its bound is held back from the predictors and the check. It stands in
# signoff/pending as betsi:pincap/FLAVOUR/CELL/PIN with its measured error as the reason.
proc betsi::pincap::withheld {pending} {
  set found {}
  foreach row [betsi::pending::rows $pending] {
    set key [dict get $row key]
    if {![string match betsi:pincap/* $key]} {
      continue
    }
    set parts [split [string range $key 13 end] /]
    lassign $parts flavour cell pin
    if {[llength $parts] != 3 || $flavour ni {R L SL} || ![regexp {^[A-Za-z0-9]+_ASAP7_75t_(R|L|SL)$} $cell -> tail]
        || $tail ne $flavour || ![regexp {^[A-Z][A-Z0-9]*$} $pin]} {
      error "signoff/pending line [dict get $row line]: $key names no pin as betsi:pincap/FLAVOUR/CELL/PIN"
    }
    lappend found [list $cell $pin]
  }
  return $found
}

# A side state as Liberty writes it, or - for a pin with no side pins
proc betsi::pincap::state_text {state} {
  return [expr {[dict size $state] ? [betsi::cells::when $state] : "-"}]
}

# Bias sweep

# What charz::op_parts reads, at any supply and temperature; the corner only names the deck
proc betsi::pincap::op_ctx {flavour vdd celsius netlists} {
  betsi::kit::check asap7 $flavour
  if {![betsi::is_number $vdd] || $vdd <= 0} {
    error "a supply must be a positive number of volts, not \"$vdd\""
  }
  if {![betsi::is_number $celsius]} {
    error "a temperature must be a number, not \"$celsius\""
  }
  return [dict create flavour $flavour corner "[fmt $vdd] V, [fmt $celsius] C" vdd $vdd temp $celsius \
    models [betsi::kit::model_card] netlists [file join $netlists $flavour]]
}

# A node file from wrnodev as {node: volts}, nodes in lower case
proc betsi::pincap::read_ic {path} {
  if {![file isfile $path]} {
    error "no node file $path"
  }
  if {[catch {betsi::spice::node_voltages [betsi::spice::read_file $path]} found]} {
    error "[file tail $path]: $found"
  }
  return $found
}

# The name wrnodev gives a node of the cell. charz::instance ties each port to a deck node of the
# port's own name, and every other node lies inside xdut.
proc betsi::pincap::ic_node {parsed node} {
  if {$node in [lmap port [dict get $parsed ports] {string tolower $port}]} {
    return $node
  }
  return xdut.$node
}

# VGS and VDS of every device in one operating point, in the tables' magnitude form
proc betsi::pincap::device_biases {parsed voltages} {
  set found {}
  foreach device [dict get $parsed devices] {
    set levels [dict create]
    foreach terminal {g d s b} role {gate drain source bulk} {
      set node [ic_node $parsed [dict get $device $terminal]]
      if {![dict exists $voltages $node]} {
        error "no voltage for $node, the $role of [dict get $device name]"
      }
      dict set levels $terminal [dict get $voltages $node]
    }
    lassign [bias [dict get $device polarity] [dict get $levels g] [dict get $levels d] [dict get $levels s]] vgs vds
    lappend found [dict create device [dict get $device name] polarity [dict get $device polarity] \
      nfin [dict get $device nfin] gate [net_of $parsed [dict get $device g]] vgs $vgs vds $vds]
  }
  return $found
}

proc betsi::pincap::vector_biases {parsed path} {
  if {[catch {device_biases $parsed [read_ic $path]} found]} {
    error "[dict get $parsed cell] in $path: $found"
  }
  return $found
}

# Every device in every input vector of the cells, at each flavour, supply and temperature. One
# operating-point job per cell and condition, all run as one step. netlists holds a folder per flavour.
proc betsi::pincap::sweep {flavours bases supplies temps netlists} {
  foreach name {flavours bases supplies temps} {
    if {![llength [set $name]]} {
      error "the bias sweep has no $name"
    }
  }
  foreach base $bases {
    betsi::cells::get $base
  }
  set work {}
  foreach flavour $flavours {
    set parsed [dict create]
    foreach vdd $supplies {
      foreach celsius $temps {
        set ctx [op_ctx $flavour $vdd $celsius $netlists]
        foreach base $bases {
          if {![dict exists $parsed $base]} {
            dict set parsed $base [read_cell $ctx $base]
          }
          lappend work [list $ctx $base [dict get $parsed $base] [betsi::charz::op_job $ctx $base]]
        }
      }
    }
  }
  betsi::spice::run_jobs biases
  set found {}
  foreach entry $work {
    lassign $entry ctx base parsed key
    set n 0
    foreach levels [betsi::charz::vectors $base] {
      foreach record [vector_biases $parsed [betsi::spice::kept $key op_$n.ic]] {
        lappend found [dict merge [dict create base $base cell [dict get $parsed cell] flavour [dict get $ctx flavour] \
          vdd [dict get $ctx vdd] temp [dict get $ctx temp] vector [betsi::cells::when $levels]] $record]
      }
      incr n
    }
  }
  return $found
}

proc betsi::pincap::lowest_vgs {records} {
  return [betsi::extreme $records vgs low bias]
}

proc betsi::pincap::highest_vds {records} {
  return [betsi::extreme $records vds high bias]
}

# Records whose VGS or VDS lies beyond the device tables' axes
proc betsi::pincap::off_axis {records} {
  set vgs [betsi::devices::grid vgs]
  set vds [betsi::devices::grid vds]
  set found {}
  foreach record $records {
    if {[dict get $record vgs] < [lindex $vgs 0] || [dict get $record vgs] > [lindex $vgs end]
        || [dict get $record vds] < [lindex $vds 0] || [dict get $record vds] > [lindex $vds end]} {
      lappend found $record
    }
  }
  return $found
}

# Per cell and flavour, in the order first seen: {cell lowest highest off_axis}
proc betsi::pincap::extremes {records} {
  set groups [dict create]
  foreach record $records {
    dict lappend groups [dict get $record cell] $record
  }
  set found {}
  dict for {cell group} $groups {
    lappend found [dict create cell $cell base [dict get [lindex $group 0] base] \
      flavour [dict get [lindex $group 0] flavour] lowest [lowest_vgs $group] highest [highest_vds $group] \
      points [llength $group] off_axis [llength [off_axis $group]]]
  }
  return $found
}
