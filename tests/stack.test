# Stack currents from the device tables against hand bisection and direct operating points

source [file join [file dirname [info script]] common.tcl]

set build [test_build stack]
betsi::spice::configure -build $build
betsi::spice::reset_step
set tables [file join $build devices]
betsi::devices::build R 3 $tables
set n3 [betsi::table::load $tables R n 3]
set p3 [betsi::table::load $tables R p 3]

proc device {set gate} {
  return [dict create set $set gate $gate]
}

# One device

test stack-1.1 {a one-device stack gives exactly the table's current, off the grid in bias and temperature} -body {
  set found {}
  foreach {set gate vtop celsius} [list $n3 0.7 0.7 25 $n3 0.437 0.2125 50 $p3 0.3 0.65 100] {
    set solved [betsi::stack::solve [list [device $set $gate]] $vtop $celsius]
    lappend found [expr {[dict get $solved current] == [betsi::table::query $set id $gate $vtop $celsius]}] \
      [dict get $solved vds]
  }
  set found
} -result {1 0.7 1 0.2125 1 0.65}

test stack-1.2 {a one-device effective current is exactly Na's mean of the two table currents} -body {
  set result [betsi::stack::ieff [list [dict create set $n3]] 0.55 75 0]
  set high [betsi::table::query $n3 id 0.55 0.275 75]
  set low [betsi::table::query $n3 id 0.275 0.55 75]
  list [expr {[dict get $result high] == $high}] [expr {[dict get $result low] == $low}] \
    [expr {[dict get $result ieff] == ($high + $low) / 2}]
} -result {1 1 1}

# Two devices against a bisection of the middle node
#
# With the bottom device's VDS at v, the bottom carries I(G1, v) and the top I(G2 - v, vtop - v).
# The first rises with v and the second falls, so 200 halvings of 0 to vtop settle v to the
# last bit, by a route that shares nothing with the solver but the table.

proc hand_pair {set top bottom vtop celsius} {
  set low 0.0
  set high $vtop
  for {set step 0} {$step < 200} {incr step} {
    set v [expr {0.5 * ($low + $high)}]
    if {$v == $low || $v == $high} {
      break
    }
    set lower [betsi::table::query $set id $bottom $v $celsius]
    set upper [betsi::table::query $set id [expr {$top - $v}] [expr {$vtop - $v}] $celsius]
    if {$lower < $upper} {
      set low $v
    } else {
      set high $v
    }
  }
  return [list [betsi::table::query $set id $bottom $v $celsius] $v]
}

test stack-2.1 {two identical devices against the hand bisection: unequal gates in both orders, off-grid temperatures, both polarities} -body {
  set found {}
  foreach {name set top bottom vtop celsius} [list \
      n_full $n3 0.7 0.7 0.7 25 \
      n_na_high $n3 0.7 0.7 0.35 25 \
      n_top_low $n3 0.25 0.5 0.5 25 \
      n_bottom_low $n3 0.5 0.25 0.5 50 \
      n_weak_hot $n3 0.4 0.4 0.4 125 \
      n_odd $n3 0.613 0.587 0.4625 10 \
      p_na_high $p3 0.7 0.7 0.35 75 \
      p_top_low $p3 0.35 0.7 0.7 100] {
    lassign [hand_pair $set $top $bottom $vtop $celsius] current middle
    set solved [betsi::stack::solve [list [device $set $top] [device $set $bottom]] $vtop $celsius]
    set vds [lindex [dict get $solved vds] 1]
    if {![near [dict get $solved current] $current 1e-6] || ![near $vds $middle 1e-6]} {
      lappend found "$name: solved [dict get $solved current] A, bottom VDS $vds V; in the test $current A, $middle V"
    }
  }
  set found
} -result {}

test stack-2.2 {a solved stack's current, walked up from the rail, reaches its top voltage again, and each VGS is its gate less its source} -body {
  set devices [list [device $n3 0.25] [device $n3 0.5] [device $n3 0.5]]
  set solved [betsi::stack::solve $devices 0.5 25]
  set back [betsi::stack::voltage $devices [dict get $solved current] 0.6 25]
  lassign [dict get $solved vds] top middle bottom
  lassign [dict get $solved vgs] top_vgs middle_vgs bottom_vgs
  list [expr {abs([dict get $back top] - 0.5) < 1e-6}] [expr {abs($top + $middle + $bottom - 0.5) < 1e-12}] \
    [expr {abs($bottom_vgs - 0.5) < 1e-12}] [expr {abs($middle_vgs - (0.5 - $bottom)) < 1e-12}] \
    [expr {abs($top_vgs - (0.25 - $bottom - $middle)) < 1e-12}]
} -result {1 1 1 1 1}

# Direct operating points
#
# Each stack is its own circuit in one deck, so one op solves them all. Bodies sit on the
# rail, as in the cells.

proc op_deck {name lines controls names} {
  set text [join [concat [list "* $name" ".include \"[betsi::kit::model_card]\""] $lines \
    [list .control "option temp=25" op] $controls [list "print [join $names]" quit .endc .end]] \n]
  set log [own_deck [file join $::build $name] $name $text\n]
  set wrong [betsi::spice::log_errors $log]
  if {[llength $wrong]} {
    error "$name failed: [join $wrong { | }]"
  }
  betsi::spice::check_temperatures $log 25
  return [betsi::spice::measures $log $names]
}

# A stack of betsi_R_n_f3 instances, top first, with its top node at vtop and every body on the
# rail, or on its own source: its lines, the lets after the op and their names. Its current is
# tag_i and its inner nodes tag_1 (above the bottom device) and up.
proc n3_stack {tag gates vtop {bodies rail}} {
  set lines [list "v${tag}_top ${tag}_t 0 dc $vtop"]
  set controls {}
  set names [list ${tag}_i]
  set count [llength $gates]
  set drain ${tag}_t
  set index 0
  foreach gate $gates {
    set level [expr {$count - 1 - $index}]
    set source [expr {$level == 0 ? 0 : "${tag}_n$level"}]
    set body [expr {$bodies eq "rail" ? 0 : $source}]
    lappend lines "v${tag}_g$index ${tag}_g$index 0 dc $gate" "x${tag}_$index $drain ${tag}_g$index $source $body betsi_R_n_f3"
    set drain $source
    incr index
  }
  lappend controls "let ${tag}_i = -i(v${tag}_top)"
  for {set level 1} {$level < $count} {incr level} {
    lappend controls "let ${tag}_$level = v(${tag}_n$level)"
    lappend names ${tag}_$level
  }
  return [list $lines $controls $names]
}

test stack-3.1 {a three-high nmos_rvt stack, nfin 3, 25 C, against a direct operating point, within 2%, and the same current with the bodies on the sources} -body {
  set lines [list ".include \"[file join $tables netlist betsi_R_n_f3.sp]\""]
  set controls {}
  set names {}
  set stacks [dict create]
  foreach {tag gates vtop} {
      full {0.7 0.7 0.7} 0.7
      high {0.7 0.7 0.7} 0.35
      low {0.7 0.7 0.35} 0.7
      all_low {0.35 0.35 0.35} 0.7
      one_high {0.7} 0.35
      one_low {0.35} 0.7} {
    lassign [n3_stack $tag $gates $vtop] more lets measured
    lappend lines {*}$more
    lappend controls {*}$lets
    lappend names {*}$measured
    dict set stacks $tag [list $gates $vtop]
  }
  # The tables hold each device with its body on its source. The card carries the same current
  # with the body on the rail, so the stack needs no body term.
  lassign [n3_stack own {0.7 0.7 0.7} 0.7 source] more lets measured
  lappend lines {*}$more
  lappend controls {*}$lets
  lappend names {*}$measured
  set ngspice [op_deck three_high $lines $controls $names]

  set found {}
  set solved [dict create]
  dict for {tag stack} $stacks {
    lassign $stack gates vtop
    set result [betsi::stack::solve [lmap gate $gates {device $n3 $gate}] $vtop 25]
    dict set solved $tag [dict get $result current]
    if {![near [dict get $result current] [dict get $ngspice ${tag}_i] 0.02]} {
      lappend found "$tag: table [dict get $result current] A, ngspice [dict get $ngspice ${tag}_i] A"
    }
    set node 0.0
    set level 0
    foreach vds [lreverse [lrange [dict get $result vds] 1 end]] {
      set node [expr {$node + $vds}]
      incr level
      if {![near $node [dict get $ngspice ${tag}_$level] 0.02]} {
        lappend found "$tag node $level: table $node V, ngspice [dict get $ngspice ${tag}_$level] V"
      }
    }
  }

  # Na's Ieff with C's bottom device switching, and with every gate at V/2 at the second point
  set ieff [betsi::stack::ieff [lmap gate {0.7 0.7 0.7} {dict create set $n3}] 0.7 25 2]
  set single [betsi::stack::ieff [list [dict create set $n3]] 0.7 25 0]
  set ratio [expr {[dict get $ieff ieff] / [dict get $single ieff]}]
  set direct [expr {([dict get $ngspice high_i] + [dict get $ngspice low_i]) / ([dict get $ngspice one_high_i] + [dict get $ngspice one_low_i])}]
  set every [expr {([dict get $solved high] + [dict get $solved all_low]) / ([dict get $solved one_high] + [dict get $solved one_low])}]
  set every_direct [expr {([dict get $ngspice high_i] + [dict get $ngspice all_low_i]) / ([dict get $ngspice one_high_i] + [dict get $ngspice one_low_i])}]
  puts [format "stack-3.1: three-high Ieff %.4g A, one device %.4g A, ratio %.4f (ngspice %.4f); every gate at V/2 at the second point: ratio %.4f (ngspice %.4f)" \
    [dict get $ieff ieff] [dict get $single ieff] $ratio $direct $every $every_direct]
  foreach {what table spice} [list ratio $ratio $direct "ratio with every gate moving" $every $every_direct] {
    if {![near $table $spice 0.02]} {
      lappend found "$what: table $table, ngspice $spice"
    }
  }
  if {![near [dict get $ngspice own_i] [dict get $ngspice full_i] 1e-4]} {
    lappend found "bodies on the sources: [dict get $ngspice own_i] A, on the rail [dict get $ngspice full_i] A"
  }
  set found
} -result {}

# XNOR2xp5_R, A to Y falling with B = 1
#
# Once X (the cell's inner NAND of A and B) has risen, Y falls through the nmos under it, whose
# gate is X, and the B device below that. The cell's A device beside B is off and left out.

proc xnor_pull_down {} {
  set cell XNOR2xp5_ASAP7_75t_R
  set path [file join $::project build netlists R $cell.sp]
  if {![file isfile $path]} {
    error "no netlist $path; run bin/betsi netlists first"
  }
  set text [betsi::spice::read_file $path]
  set parsed [betsi::pincap::parse $text $cell]
  set nets [dict get $parsed nets]
  set tops {}
  set bottoms {}
  foreach device [dict get $parsed devices] {
    if {[dict get $device polarity] ne "n"} {
      continue
    }
    set ends [lmap terminal {d s} {dict get $nets [dict get $device $terminal]}]
    if {"Y" in $ends} {
      lappend tops $device
    }
    if {"VSS" in $ends && [dict get $nets [dict get $device g]] eq "B"} {
      lappend bottoms $device
    }
  }
  if {[llength $tops] != 1 || [llength $bottoms] != 1} {
    error "$cell: [llength $tops] nmos devices on Y and [llength $bottoms] from B to VSS, not one each"
  }
  set top [lindex $tops 0]
  set bottom [lindex $bottoms 0]
  set middle ""
  foreach terminal {d s} {
    if {[dict get $nets [dict get $top $terminal]] ne "Y"} {
      set middle [dict get $top $terminal]
    }
  }
  if {$middle ni [list [dict get $bottom d] [dict get $bottom s]]} {
    error "$cell: the device on Y ([dict get $top name]) does not sit on the B device ([dict get $bottom name])"
  }

  # each device as its netlist line has it, the nodes named by role: y, mid or 0, and gx or gb
  set found {}
  foreach device [list $top $bottom] role {top bottom} gate {gx gb} {
    set name [dict get $device name]
    if {![regexp -nocase -line "^$name\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(.*)\$" $text -> rest]} {
      error "$cell: no line for $name"
    }
    set ends {}
    foreach terminal {d s} {
      set node [dict get $device $terminal]
      lappend ends [expr {$node eq $middle ? "mid" : ([dict get $nets $node] eq "VSS" ? "0" : "y")}]
    }
    dict set found $role [dict merge $device [dict create ends $ends gate $gate rest $rest]]
  }
  return $found
}

test stack-4.1 {XNOR2xp5_R pull-down at 0.5 V, 25 C: current and the B device's VDS (below 1 mV at the second point) against a direct operating point, within 2%} -body {
  set pair [xnor_pull_down]
  set sets [dict create]
  foreach role {top bottom} {
    set device [dict get $pair $role]
    if {[dict get $device model] ne [betsi::kit::model R nmos]} {
      error "the $role device is [dict get $device model], not [betsi::kit::model R nmos]"
    }
    dict set sets $role [betsi::table::load $tables R n [dict get $device nfin]]
  }
  set lines {}
  set controls {}
  set names {}
  # first point: both gates at V and Y at V/2; second: X at V/2 and Y at V
  foreach {tag x y} {high 0.5 0.25 low 0.25 0.5} {
    foreach role {top bottom} {
      set device [dict get $pair $role]
      lassign [lmap end [dict get $device ends] {expr {$end eq "0" ? 0 : "${tag}_$end"}}] d s
      lappend lines "[dict get $device name]_$tag $d ${tag}_[dict get $device gate] $s 0 [dict get $device rest]"
    }
    lappend lines "v${tag}_y ${tag}_y 0 dc $y" "v${tag}_gx ${tag}_gx 0 dc $x" "v${tag}_gb ${tag}_gb 0 dc 0.5"
    lappend controls "let ${tag}_i = -i(v${tag}_y)" "let ${tag}_mid = v(${tag}_mid)"
    lappend names ${tag}_i ${tag}_mid
  }
  set ngspice [op_deck xnor_pair $lines $controls $names]

  set found {}
  set result [betsi::stack::ieff [list [dict create set [dict get $sets top]] [dict create set [dict get $sets bottom]]] 0.5 25 0]
  foreach {tag x y} {high 0.5 0.25 low 0.25 0.5} {
    set solved [betsi::stack::solve [list [device [dict get $sets top] $x] [device [dict get $sets bottom] 0.5]] $y 25]
    set vds [lindex [dict get $solved vds] 1]
    if {[dict get $solved current] != [dict get $result $tag]} {
      lappend found "$tag: ieff gives [dict get $result $tag] A, solve [dict get $solved current] A"
    }
    if {![near [dict get $solved current] [dict get $ngspice ${tag}_i] 0.02]} {
      lappend found "$tag: table [dict get $solved current] A, ngspice [dict get $ngspice ${tag}_i] A"
    }
    if {![near $vds [dict get $ngspice ${tag}_mid] 0.02]} {
      lappend found "$tag: B device VDS table $vds V, ngspice [dict get $ngspice ${tag}_mid] V"
    }
    if {$tag eq "low"} {
      puts [format "stack-4.1: second point %.4g A (ngspice %.4g A), B device VDS %.4f mV (ngspice %.4f mV)" \
        [dict get $solved current] [dict get $ngspice low_i] [expr {1000 * $vds}] [expr {1000 * [dict get $ngspice low_mid]}]]
      if {$vds >= 0.001} {
        lappend found "the B device's VDS at the second point is $vds V, not below 1 mV"
      }
    }
  }
  set found
} -result {}

# Refusals

# Devices in parallel

test stack-4.2 {a place with a device in parallel carries the sum of both currents, each at its own gate} -body {
  set place [dict create set $n3 gate 0.6 parallel [list [device $n3 0.45]]]
  set alone [betsi::stack::solve [list $place] 0.3 25]
  set sum [expr {[betsi::table::query $n3 id 0.6 0.3 25] + [betsi::table::query $n3 id 0.45 0.3 25]}]
  near [dict get $alone current] $sum 1e-12
} -result 1

test stack-4.3 {two identical devices in parallel under a third give the stack of one double device, against a bisection written in the test} -body {
  set top [dict create set $n3 gate 0.7 parallel [list [device $n3 0.7]]]
  set solved [betsi::stack::solve [list $top [device $n3 0.7]] 0.7 25]
  set current [dict get $solved current]
  set inner [lindex [dict get $solved vds] 1]
  list [near [expr {2 * [betsi::table::query $n3 id [expr {0.7 - $inner}] [expr {0.7 - $inner}] 25]}] $current 1e-6] \
    [near [betsi::table::query $n3 id 0.7 $inner 25] $current 1e-6]
} -result {1 1}

test stack-4.4 {in Ieff a device in parallel moves with the switching device only when it switches too} -body {
  set moving [betsi::stack::ieff [list [dict create set $n3 parallel [list [dict create set $n3 switching 1]]]] 0.6 25 0]
  set still [betsi::stack::ieff [list [dict create set $n3 parallel [list [dict create set $n3 switching 0]]]] 0.6 25 0]
  set one [betsi::stack::ieff [list [dict create set $n3]] 0.6 25 0]
  list [near [dict get $moving low] [expr {2 * [dict get $one low]}] 1e-12] \
    [near [dict get $still low] [expr {[dict get $one low] + [betsi::table::query $n3 id 0.6 0.6 25]}] 1e-12] \
    [near [dict get $still high] [dict get $moving high] 1e-12]
} -result {1 1 1}

test stack-4.5 {a device in parallel without a table set or a gate is refused} -body {
  list [catch {betsi::stack::solve [list [dict create set $n3 gate 0.7 parallel {{gate 0.7}}]] 0.7 25} a] $a \
    [catch {betsi::stack::solve [list [dict create set $n3 gate 0.7 parallel [list [dict create set $n3]]]] 0.7 25} b] $b
} -result {1 {a parallel device of device 0 of the stack (0 is the top) is no dict with a set: "gate 0.7"} 1 {a device in parallel with device 0 of the stack (0 is the top) has no gate voltage}}

test stack-5.1 {a current just past what the stack carries is refused, and one just inside is carried} -body {
  set devices [list [device $n3 0.7] [device $n3 0.7]]
  set most [betsi::table::query $n3 id 0.7 0.7 25]
  set inside [betsi::table::query $n3 id 0.7 0.6 25]
  set carried [betsi::stack::voltage [list [device $n3 0.7]] $inside 0.7 25]
  list [expr {abs([dict get $carried top] - 0.6) < 1e-6}] \
    [catch {betsi::stack::voltage [list [device $n3 0.7]] [expr {$most * 1.000001}] 0.7 25} one] $one \
    [catch {betsi::stack::voltage $devices $most 0.7 25} two] $two
} -match glob -result {1 1 {device 0 of the stack (0 is the top) can't carry * A with its drain at 0.7 V or below} 1 {device 0 of the stack (0 is the top) can't carry * A with its drain at 0.7 V or below}}

test stack-5.2 {a solution that needs a device below the tables' VGS floor is refused} -body {
  set current [betsi::table::query $n3 id -0.1 0.2 25]
  betsi::stack::voltage [list [device $n3 0.05] [device $n3 -0.1]] $current 0.7 25
} -returnCodes error -match glob -result {the stack's solution needs a device at VGS = -0.15 V, below the tables' -0.1 V}

test stack-5.3 {a device without a table set is refused} -body {
  betsi::stack::current [list [device $n3 0.7] [dict create gate 0.7]] 0.7 25
} -returnCodes error -result {device 1 of the stack (0 is the top) has no table set: "gate 0.7"}

test stack-5.4 {garbled devices and stacks are refused} -body {
  set found {}
  foreach devices [list {} "a \"b" [list set] [list [device $n3 0.7] [dict create set nonsense gate 0.7]] \
      [list [dict create set $n3 gate 0.7 nfin 3]] [list [device $n3 abc]] [list [device $n3 NaN]]] {
    lappend found [catch {betsi::stack::current $devices 0.7 25} message]
    lappend found [regsub {(loaded device table: ).*} $message {\1...}]
  }
  set found
} -result {1 {a stack needs a list of one device or more, not ""} 1 {a stack needs a list of one device or more, not "a "b"} 1 {device 0 of the stack (0 is the top) is not a dict: "set"} 1 {device 1 of the stack (0 is the top) has a set that is not a loaded device table: ...} 1 {device 0 of the stack (0 is the top) has the keys "gate nfin set", not "gate set"} 1 {device 0 of the stack (0 is the top) has the gate voltage "abc"} 1 {device 0 of the stack (0 is the top) has the gate voltage "NaN"}}

test stack-5.5 {a top voltage or supply of 0, below 0 or not a number is refused} -body {
  set devices [list [device $n3 0.7]]
  list [catch {betsi::stack::current $devices 0 25} a] $a [catch {betsi::stack::current $devices -0.1 25} b] $b \
    [catch {betsi::stack::ieff $devices x 25 0} c] $c
} -result {1 {the stack's top voltage must be above 0 V, not "0"} 1 {the stack's top voltage must be above 0 V, not "-0.1"} 1 {the supply must be above 0 V, not "x"}}

test stack-5.6 {the switching device is an index into the stack: the last one is taken, one past it and -1 are refused} -body {
  set devices [lrepeat 3 [dict create set $n3]]
  list [dict exists [betsi::stack::ieff $devices 0.7 25 2] ieff] \
    [catch {betsi::stack::ieff $devices 0.7 25 3} a] $a [catch {betsi::stack::ieff $devices 0.7 25 -1} b] $b
} -result {1 1 {the switching device must be an index from 0 to 2, not "3"} 1 {the switching device must be an index from 0 to 2, not "-1"}}

# The step limit

# a log current that jumps by a decade within 0.1% of 1.3e-6 A, as a saturated device's does
proc steep {x} {
  set value [expr {log($x / 1.3e-6) + 2.3 * tanh(1000 * log($x / 1.3e-6))}]
  return [list $value [expr {abs($value) <= $betsi::stack::tolerance}] {}]
}

test stack-6.1 {a search settles within exactly the steps it needs and fails one step short of them} -setup {
  set saved $betsi::stack::steps
} -body {
  lassign [betsi::stack::settle steep 1e-3 [lindex [steep 1e-3] 0] "the steep current"] x - needed
  set betsi::stack::steps $needed
  set again [lindex [betsi::stack::settle steep 1e-3 [lindex [steep 1e-3] 0] "the steep current"] 0]
  set betsi::stack::steps [expr {$needed - 1}]
  set short [catch {betsi::stack::settle steep 1e-3 [lindex [steep 1e-3] 0] "the steep current"} message]
  list [expr {abs($x / 1.3e-6 - 1) < 1e-8}] [expr {$again == $x}] [expr {$needed > 3 && $needed <= 40}] $short \
    [string match "the steep current did not settle within [expr {$needed - 1}] steps *" $message]
} -cleanup {
  set betsi::stack::steps $saved
} -result {1 1 1 1 1}

test stack-6.2 {a stack whose search runs out of steps is an error, not a result} -setup {
  set saved $betsi::stack::steps
  set betsi::stack::steps 3
} -body {
  betsi::stack::current [list [device $n3 0.7] [device $n3 0.7] [device $n3 0.7]] 0.7 25
} -cleanup {
  set betsi::stack::steps $saved
} -returnCodes error -match glob -result {* did not settle within 3 steps *}

test stack-6.3 {a three-high effective current stays within the search limit: at most 40 steps in any search} -body {
  set found {}
  foreach {vdd celsius} {0.25 125 0.5 0 0.7 25 0.85 125} {
    foreach {gates vtop} [list [list $vdd $vdd $vdd] [expr {$vdd / 2}] [list $vdd $vdd [expr {$vdd / 2}]] $vdd \
        [list [expr {$vdd / 2}] $vdd $vdd] $vdd] {
      set solved [betsi::stack::solve [lmap gate $gates {device $n3 $gate}] $vtop $celsius]
      if {[dict get $solved steps] > 40 || [dict get $solved searched] > 40} {
        lappend found "$gates at $vtop V, $celsius C: [dict get $solved steps] and [dict get $solved searched] steps"
      }
    }
  }
  set found
} -result {}

cleanupTests
