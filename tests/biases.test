# Every device's bias in every input vector of the study cells, against the device tables' axes

source [file join [file dirname [info script]] common.tcl]

set build [test_build biases]
betsi::spice::configure -build $build
betsi::spice::reset_step
set netlists [file join $project build netlists]

proc ic_voltage {text node} {
  if {![regexp -line "^\\.ic v\\([string map {. \\.} $node]\\) = (\\S+)$" $text -> value]} {
    error "the node file has no v($node)"
  }
  return $value
}

# AOI22xp5_R with A1 = A2 = B2 = 1 and B1 = 0
#
# Y is low, both A PMOS are off and B1's PMOS is on, so the node between the PMOS pairs leaks up
# from Y to about 42.5 mV. B2's PMOS has its gate at the supply and that node as its source, so its
# VGS is the node's voltage less 0.7 V, about -0.657 V.
test biases-1.1 {AOI22xp5_R: B2's PMOS sits below zero VGS by the node between the PMOS pairs} -body {
  set ctx [betsi::pincap::op_ctx R 0.7 25 $netlists]
  set parsed [betsi::pincap::read_cell $ctx AOI22xp5]
  set pmos [lmap device [dict get $parsed devices] {
    expr {[dict get $device polarity] eq "p" && [betsi::pincap::net_of $parsed [dict get $device g]] eq "B2" ? $device : [continue]}
  }]
  set device [lindex $pmos 0]
  set inner [lmap terminal {d s} {
    set node [dict get $device $terminal]
    expr {[betsi::pincap::net_of $parsed $node] ne "Y" ? $node : [continue]}
  }]
  set outer [lmap terminal {d s} {
    set node [dict get $device $terminal]
    expr {[betsi::pincap::net_of $parsed $node] eq "Y" ? $node : [continue]}
  }]

  set records [betsi::pincap::sweep R AOI22xp5 0.7 25 $netlists]
  set key [betsi::charz::op_job $ctx AOI22xp5]
  set n [betsi::charz::vector_index AOI22xp5 {A1 1 A2 1 B1 0 B2 1}]
  set text [betsi::spice::read_file [betsi::spice::kept $key op_$n.ic]]
  set between [ic_voltage $text xdut.$inner]
  set output [ic_voltage $text xdut.$outer]
  set gate [ic_voltage $text xdut.[dict get $device g]]
  set vgs [expr {$between - 0.7}]
  set vds [expr {$between - $output}]

  set found [lmap record $records {
    expr {[dict get $record device] eq [dict get $device name] && [dict get $record vector] eq "A1 * A2 * !B1 * B2" ? $record : [continue]}
  }]
  set record [lindex $found 0]
  list [llength $pmos] [dict get $device name] $inner [llength $found] [expr {abs($gate - 0.7) < 1e-6}] \
    [expr {abs([dict get $record vgs] - $vgs) < 1e-6}] [expr {abs([dict get $record vds] - $vds) < 1e-9}] \
    [expr {abs($vgs + 0.657) <= 0.010}] [format %.4f $vgs]
} -result {1 nm6 noxref_7 1 1 1 1 1 -0.6575}

# The whole sweep: eight cells, three flavours, three supplies and two temperatures
#
# Until the tables' VGS axis reaches down to -0.9 V, this fails on every cell with an off device
# whose far node sits above its rail.
test biases-2.1 {every device in every vector, supply and temperature lies on the device tables' axes} -body {
  set records [betsi::pincap::sweep {R L SL} [betsi::cells::names] {0.25 0.7 0.85} {25 125} $netlists]
  set wrong {}
  foreach entry [betsi::pincap::extremes $records] {
    if {[dict get $entry off_axis]} {
      set low [dict get $entry lowest]
      set high [dict get $entry highest]
      lappend wrong [format "%s: %d of %d off, VGS %.4f V (%s, %s, %s V, %s C), VDS %.4f V" [dict get $entry cell] \
        [dict get $entry off_axis] [dict get $entry points] [dict get $low vgs] [dict get $low device] \
        [dict get $low vector] [dict get $low vdd] [dict get $low temp] [dict get $high vds]]
    }
  }
  list [llength $records] [join $wrong \n]
} -match glob -result {* {}}

# The tables' axes, read from the device grids

proc bias_record {name vgs vds} {
  return [dict create device $name vgs $vgs vds $vds]
}

test biases-3.1 {a VGS at the axis's lower end and a VDS at its upper end lie on the axes} -body {
  set floor [lindex [betsi::devices::grid vgs] 0]
  set top [lindex [betsi::devices::grid vds] end]
  llength [betsi::pincap::off_axis [list [bias_record m1 $floor 0.1] [bias_record m2 0.3 $top]]]
} -result 0

test biases-3.2 {a VGS 1 uV below the axis and a VDS 1 uV above it lie off the axes} -body {
  set floor [lindex [betsi::devices::grid vgs] 0]
  set top [lindex [betsi::devices::grid vds] end]
  lmap record [betsi::pincap::off_axis [list [bias_record m1 [expr {$floor - 1e-6}] 0.1] \
    [bias_record m2 0.3 0.2] [bias_record m3 0.3 [expr {$top + 1e-6}]]]] {dict get $record device}
} -result {m1 m3}

# Picking the extremes

test biases-4.1 {the lowest of two unequal VGS, in both orders} -body {
  set a [bias_record m1 -0.3 0.2]
  set b [bias_record m2 -0.6 0.1]
  list [dict get [betsi::pincap::lowest_vgs [list $a $b]] device] [dict get [betsi::pincap::lowest_vgs [list $b $a]] device]
} -result {m2 m2}

test biases-4.2 {the highest of two unequal VDS, in both orders} -body {
  set a [bias_record m1 -0.3 0.2]
  set b [bias_record m2 -0.6 0.1]
  list [dict get [betsi::pincap::highest_vds [list $a $b]] device] [dict get [betsi::pincap::highest_vds [list $b $a]] device]
} -result {m1 m1}

test biases-4.3 {no record to pick from fails} -body {
  betsi::pincap::lowest_vgs {}
} -returnCodes error -result {no bias record to pick from}

test biases-4.4 {a record without a number for its VGS fails} -body {
  betsi::pincap::lowest_vgs [list [bias_record m1 -0.3 0.2] [bias_record m2 nan 0.1]]
} -returnCodes error -result {a bias record has no number for vgs: device m2 vgs nan vds 0.1}

test biases-4.5 {an extreme other than low or high is refused} -body {
  betsi::extreme [list [bias_record m1 -0.3 0.2]] vgs middle bias
} -returnCodes error -result {an extreme is low or high, not middle}

# Node files

set inv [betsi::pincap::parse [betsi::spice::read_file [file join $project tests fixtures INVx1_ASAP7_75t_R.sp]] INVx1_ASAP7_75t_R]

set inv_ic "* Intermediate Transient Solution
.ic v(vdd) = 0.7
.ic v(vss) = 0
.ic v(a) = 0.7
.ic v(xdut.n_m0_d) = 6.9e-06
.ic v(xdut.n_m0_g) = 0.7
.ic v(xdut.n_m1_d) = 6.9e-06
.ic v(xdut.n_m1_g) = 0.7
.ic v(y) = 6.9e-06
"

proc ic_case {name text} {
  set path [file join $::build $name.ic]
  betsi::spice::write_file $path $text
  return $path
}

test biases-5.1 {INVx1_R with A high: both devices read from the node file, the PMOS in magnitudes} -body {
  lmap record [betsi::pincap::vector_biases $inv [ic_case good $inv_ic]] {
    list [dict get $record device] [dict get $record gate] [format %.6g [dict get $record vgs]] [format %.6g [dict get $record vds]]
  }
} -result {{nm0 A 0.7 6.9e-06} {nm1 A 0 0.699993}}

test biases-5.2 {a node file that lacks a device's node fails with the node named} -body {
  betsi::pincap::vector_biases $inv [ic_case missing [string map {".ic v(xdut.n_m1_g) = 0.7\n" ""} $inv_ic]]
} -returnCodes error -match glob -result {INVx1_ASAP7_75t_R in */missing.ic: no voltage for xdut.n_m1_g, the gate of nm1}

test biases-5.3 {a garbled value in the node file fails} -body {
  betsi::pincap::vector_biases $inv [ic_case garbled [string map {"n_m0_d) = 6.9e-06" "n_m0_d) = 6.9e-0x6"} $inv_ic]]
} -returnCodes error -match glob -result {INVx1_ASAP7_75t_R in */garbled.ic: garbled.ic: line 5 sets v(xdut.n_m0_d) to "6.9e-0x6", not a number}

test biases-5.4 {a line that is no .ic line fails} -body {
  betsi::pincap::read_ic [ic_case unparsed [string map {".ic v(a) = 0.7" ".ic v(a) 0.7"} $inv_ic]]
} -returnCodes error -result {unparsed.ic: line 4 is neither a comment nor an .ic line: ".ic v(a) 0.7"}

test biases-5.5 {a missing node file fails} -body {
  betsi::pincap::read_ic [file join $build none.ic]
} -returnCodes error -match glob -result {no node file */none.ic}

test biases-5.6 {a supply that is not a positive number fails before any deck is written} -body {
  list [catch {betsi::pincap::op_ctx R 0 25 $netlists} message] $message
} -result {1 {a supply must be a positive number of volts, not "0"}}

test biases-5.7 {a sweep with no supply fails} -body {
  betsi::pincap::sweep R INVx1 {} 25 $netlists
} -returnCodes error -result {the bias sweep has no supplies}

cleanupTests
