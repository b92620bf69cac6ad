# The pincap bench: pin capacitance by the method against ngspice charge over swing, with the
# written Liberty's rise_capacitance and fall_capacitance beside it

namespace eval betsi::bench::pincap {
  # The reference: the pin ramps up, holds, ramps down and holds; one ammeter per instance.
  # It reads charge, not edge times, so its step is a fixed share of the ramp.
  variable ramp 1e-9
  variable hold 1e-9
  variable max_step 1e-11
}

proc betsi::bench::pincap::times {} {
  variable ramp
  variable hold
  set t1 $hold
  set t2 [expr {$t1 + $ramp}]
  set t3 [expr {$t2 + $hold}]
  set t4 [expr {$t3 + $ramp}]
  set t5 [expr {$t4 + $hold}]
  return [list $t1 $t2 $t3 $t4 $t5]
}

# One transient per cell from the header and netlist that signoff gives: every case on its own
# instance behind its own ammeter, all driven by one ramp up and down
proc betsi::bench::pincap::reference_parts {header netlist cell base vdd celsius} {
  variable max_step
  set files [betsi::spice::included $netlist]
  set text [join [lmap path $files {betsi::spice::read_file $path}] \n]
  if {[catch {betsi::pincap::parse $text $cell} parsed]} {
    error "$netlist: $parsed"
  }
  set cases [betsi::pincap::cases $base]
  set instances {}
  set measures {}
  set names {}
  lassign [times] t1 t2 t3 t4 t5
  set n 0
  foreach case $cases {
    incr n
    lappend instances "vp$n in p$n 0" [betsi::pincap::instance $parsed $base $n $case p$n]
    lappend measures "meas tran q_rise_$n integ i(vp$n) from=[betsi::pincap::fmt $t1] to=[betsi::pincap::fmt $t3]" \
      "meas tran q_fall_$n integ i(vp$n) from=[betsi::pincap::fmt $t3] to=[betsi::pincap::fmt $t5]"
    lappend names q_rise_$n q_fall_$n
  }
  set points [concat {0 0} [betsi::charz::ramp_points $t1 [expr {$t2 - $t1}] 0 $vdd] \
    [betsi::charz::ramp_points $t3 [expr {$t4 - $t3}] $vdd 0] [list $t5 0]]
  set pwl [join [lmap value $points {betsi::pincap::fmt $value}]]
  set deck [betsi::spice::render pincap_ref.sp [list title "charge over swing of $cell at [betsi::pincap::fmt $vdd] V" \
    header $header netlist $netlist vdd [betsi::pincap::fmt $vdd] pwl $pwl instances [join $instances \n] \
    step [betsi::pincap::fmt $max_step] stop [betsi::pincap::fmt $t5] max_step [betsi::pincap::fmt $max_step] measures [join $measures \n]]]
  set meta [dict create temps [betsi::spice::deck_temperatures $celsius] measures $names]
  set includes [lsort -unique [concat [betsi::spice::included $header] $files [betsi::kit::osdi]]]
  return [list $deck $includes $meta $cases]
}

# Reference capacitances of the cases: charge into the pin over its swing, rising and falling
proc betsi::bench::pincap::reference_values {cell cases values vdd} {
  set found {}
  set n 0
  foreach case $cases {
    incr n
    set rise [expr {[dict get $values q_rise_$n] / $vdd}]
    set fall [expr {-[dict get $values q_fall_$n] / $vdd}]
    foreach edge {rise fall} value [list $rise $fall] {
      if {$value <= 0} {
        error "$cell pin [lindex $case 0] takes [format %.4g [expr {$value * $vdd}]] C on a $edge of its input, against the input's sense"
      }
      dict set found [list [lindex $case 0] [betsi::pincap::state_text [lindex $case 1]] $edge] $value
    }
  }
  return $found
}

# Liberty

# rise_capacitance and fall_capacitance of every input pin of a cell in a library we wrote, in F
proc betsi::bench::pincap::liberty_caps {path cell} {
  if {![file isfile $path]} {
    error "no library $path"
  }
  set text [betsi::spice::read_file $path]
  if {![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*ff\s*\)} $text]} {
    error "$path gives no capacitive_load_unit (1,ff)"
  }
  set found [dict create]
  set in_cell 0
  set pin ""
  foreach line [split $text \n] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
      set in_cell [expr {$name eq $cell}]
      set pin ""
      continue
    }
    if {!$in_cell} {
      continue
    }
    if {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
      continue
    }
    if {$pin ne "" && [regexp {^\s*(rise|fall)_capacitance\s*:\s*(\S+?)\s*;} $line -> edge value]} {
      if {![betsi::is_number $value]} {
        error "$path: $cell pin $pin has the ${edge}_capacitance \"$value\""
      }
      dict set found $pin $edge [expr {$value * 1e-15}]
    }
  }
  return $found
}

# Judging

# The record with the largest error; the first of equals
proc betsi::bench::pincap::worst {records} {
  return [betsi::worst $records pin]
}

# The records of pins not held back
proc betsi::bench::pincap::judged {records} {
  return [lmap record $records {expr {[dict get $record withheld] ? [continue] : $record}}]
}

# The pincap bench: the method against the reference for every case and edge of the cells
proc betsi::bench::pincap::check {ctx bases header netlist liberty withheld} {
  set celsius [betsi::bench::header_temperature $header]
  if {abs($celsius - [dict get $ctx temp]) > 1e-9} {
    error "the header sets .temp $celsius, and the corner is at [dict get $ctx temp] C"
  }
  set vdd [dict get $ctx vdd]
  set references {}
  foreach base $bases {
    set cell [betsi::kit::cell_name $base [dict get $ctx flavour]]
    lassign [reference_parts $header $netlist $cell $base $vdd $celsius] deck includes meta cases
    lappend references [list $base $cell $cases [betsi::spice::job $deck $includes $meta]]
  }
  set records [betsi::pincap::capacitances $ctx $bases]
  set measured [dict create]
  set written [dict create]
  foreach entry $references {
    lassign $entry base cell cases key
    dict set measured $cell [reference_values $cell $cases [betsi::spice::results $key] $vdd]
    dict set written $cell [liberty_caps $liberty $cell]
  }
  set out {}
  foreach record $records {
    set cell [dict get $record cell]
    set pin [dict get $record pin]
    set edge [dict get $record edge]
    set reference [dict get $measured $cell [list $pin [dict get $record state] $edge]]
    set lib [dict get $written $cell]
    dict set record reference $reference
    dict set record error [betsi::bench::error_pct [dict get $record total] $reference]
    dict set record liberty [expr {[dict exists $lib $pin $edge] ? [dict get $lib $pin $edge] : "-"}]
    dict set record withheld [expr {[list $cell $pin] in $withheld}]
    lappend out $record
  }
  return $out
}

# bin/betsi check pincap, run by signoff at each corner of a flavour's configuration
proc betsi::bench::pincap::run {opts} {
  betsi::steps::load_cells
  betsi::bench::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_CORNER}
  set flavour [dict get $opts flavour]
  betsi::kit::check asap7 $flavour
  set bases [betsi::steps::cell_list [dict get $opts set] [dict get $opts cells]]
  set build [dict get $opts build]
  betsi::spice::configure -build [file join $::env(SIGNOFF_DIR) betsi]
  betsi::spice::reset_step
  set withheld [betsi::pincap::withheld [betsi::spice::read_file [betsi::bench::pending_file $opts]]]
  foreach entry $withheld {
    puts "withheld after a miss, and not judged: [join $entry { pin }]"
  }
  set liberty [file join $build lib [dict get $opts set] ${flavour}_$::env(SIGNOFF_CORNER).lib]
  set ctx [betsi::pincap::context $flavour $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP) $build]
  set records [check $ctx $bases [file normalize $::env(SIGNOFF_HEADER)] [file normalize $::env(SIGNOFF_NETLIST)] \
    $liberty $withheld]
  betsi::spice::write_file [file join $::env(SIGNOFF_DIR) pincap.tsv] [betsi::report::pincap_lines $records]
  foreach record $records {
    set lib [dict get $record liberty]
    puts [format "%s %s (%s) %s: method %.4f fF (devices %.4f, ground %.4f, coupling %.4f), ngspice %.4f fF, error %.2f%%; Liberty %s%s" \
      [dict get $record cell] [dict get $record pin] [dict get $record state] [dict get $record edge] \
      [expr {[dict get $record total] * 1e15}] [expr {[dict get $record devices] * 1e15}] \
      [expr {[dict get $record ground] * 1e15}] [expr {[dict get $record coupling] * 1e15}] \
      [expr {[dict get $record reference] * 1e15}] [dict get $record error] \
      [expr {$lib eq "-" ? "not written" : [format "%.4f fF" [expr {$lib * 1e15}]]}] \
      [expr {[dict get $record withheld] ? ", withheld" : ""}]]
  }
  set judged [judged $records]
  set worst [worst $judged]
  puts [format "worst: %s pin %s (%s), %s input: method %.4f fF, ngspice %.4f fF" [dict get $worst cell] \
    [dict get $worst pin] [dict get $worst state] [dict get $worst edge] [expr {[dict get $worst total] * 1e15}] \
    [expr {[dict get $worst reference] * 1e15}]]
  puts [format "error_pct = %.4f" [dict get $worst error]]
  puts "[llength $judged] pins and edges judged; every one, with the written Liberty's value, in [file join $::env(SIGNOFF_DIR) pincap.tsv]"
}
