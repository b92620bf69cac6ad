# The predict bench: the LUT predictor's critical-arc delay of the set's study cells against the
# kit's own tables at the bench's input slew and load, with the ngspice and ieff predictors beside it

namespace eval betsi::bench::predict {}

# The kit's delay of an arc for one output edge, at the bench's input slew into the cell and the
# kit's own capacitance of the load
proc betsi::bench::predict::kit_delay {flavour base arc side out_edge slew load} {
  set group [kit_group [betsi::kit::arc_tables $flavour $base [dict get $arc pin] [dict get $arc related]] $side \
    [dict get $arc sense]]
  set value [betsi::kit::table_at [dict get $group cell_$out_edge] [expr {$slew / [dict get $group time_scale]}] \
    [expr {$load / [dict get $group capacitance_scale]}]]
  return [expr {$value * [dict get $group time_scale]}]
}

# The kit's timing group for a side state: the one whose when holds, else the only one of the
# arc's sense without a when
proc betsi::bench::predict::kit_group {groups side sense} {
  set held {}
  set plain {}
  foreach group $groups {
    if {[dict get $group timing_sense] ne $sense} {
      continue
    }
    if {[dict get $group when] eq ""} {
      lappend plain $group
    } elseif {[betsi::cells::evaluate [dict get $group when] $side]} {
      lappend held $group
    }
  }
  foreach found [list $held $plain] {
    if {[llength $found] == 1} {
      return [lindex $found 0]
    }
    if {[llength $found] > 1} {
      error "the kit has [llength $found] $sense timing groups for the side state [betsi::cells::when $side]"
    }
  }
  error "the kit has no $sense timing group for the side state [betsi::cells::when $side]"
}

# Judged records must be study cells
proc betsi::bench::predict::judged_median {records} {
  foreach record $records {
    if {[dict get $record base] in $betsi::predict::support} {
      error "[dict get $record base] sets k, so it can't be judged"
    }
  }
  return [betsi::predict::median [lmap record $records {dict get $record error}]]
}

# bin/betsi check predict, run by signoff at each corner of a flavour's configuration. The
# ngspice and LUT predictors simulate the header and netlist that signoff gives, the LUT with every
# device a table device from the build's own table2d files; the pin method and the device tables
# of the ieff form are the build's own too.
proc betsi::bench::predict::run {opts} {
  betsi::bench::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR}
  set flavour [dict get $opts flavour]
  if {$flavour eq ""} {
    error "the predict bench needs --flavour"
  }
  betsi::spice::configure -build [file join $::env(SIGNOFF_DIR) betsi]
  betsi::spice::reset_step
  betsi::steps::load_cells
  set members [betsi::cells::members [dict get $opts set]]
  set study [lmap base $members {expr {$base in $betsi::predict::support ? [continue] : $base}}]
  if {![llength $study]} {
    error "the [dict get $opts set] set holds no study cell"
  }
  set ctx [betsi::predict::context $flavour $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP) [dict get $opts build]]
  set header [file normalize $::env(SIGNOFF_HEADER)]
  if {abs([betsi::bench::header_temperature $header] - $::env(SIGNOFF_TEMP)) > 1e-9} {
    error "the header sets .temp [betsi::bench::header_temperature $header], and the corner is at $::env(SIGNOFF_TEMP) C"
  }
  dict set ctx spice_header $header
  dict set ctx spice_netlist [file normalize $::env(SIGNOFF_NETLIST)]
  # the jobs run under signoff's folder, the table devices' netlists too
  dict set ctx table_netlists [file join $::env(SIGNOFF_DIR) betsi]
  set found [betsi::predict::predictors $ctx $members "" "" $study]
  set k [dict get $found k]
  puts [format "k of the ieff form from %s at %s: rise %.4f, fall %.4f" [join $betsi::predict::support " and "] \
    [dict get $ctx corner] [dict get $k rise] [dict get $k fall]]

  set load [expr {$betsi::predict::loads * [betsi::kit::pin_capacitance $flavour INVx1 A]}]
  set records [dict create lut {} ngspice {} ieff {}]
  dict for {base cell} [dict get $found cells] {
    lassign [dict get $cell item] - arc side
    set kit {}
    foreach edge {rise fall} {
      lappend kit [kit_delay $flavour $base $arc $side $edge [dict get $cell ngspice $edge slew_in] $load]
    }
    set kit_delay [expr {([lindex $kit 0] + [lindex $kit 1]) / 2.0}]
    set delays [dict create ngspice [dict get $cell ngspice delay] ieff [dict get $cell ieff delay]]
    if {[dict exists $cell lut]} {
      dict set delays lut [dict get $cell lut delay]
    }
    set parts {}
    foreach predictor {ngspice lut ieff} {
      if {[dict exists $delays $predictor]} {
        set delay [dict get $delays $predictor]
        lappend parts [format "%s %.2f ps (%+.1f%%)" $predictor [expr {1e12 * $delay}] [expr {100 * ($delay / $kit_delay - 1)}]]
      }
    }
    set role [expr {$base in $betsi::predict::support ? "support cell, sets k, not judged" : "judged"}]
    puts [format "%s %s: kit %.2f ps, %s, implied k rise %.4f fall %.4f; %s" $base [betsi::predict::arc_name $arc $side] \
      [expr {1e12 * $kit_delay}] [join $parts ", "] [dict get $cell implied rise] [dict get $cell implied fall] $role]
    if {[dict exists $cell lut]} {
      puts [format "%s cost of the critical arc's bench at %s: ngspice %d runs, %.1f CPU s; lut %d runs, %.1f CPU s, table loading included" \
        $base [dict get $ctx corner] {*}[dict values [dict get $cell ngspice cost]] {*}[dict values [dict get $cell lut cost]]]
    }
    if {$base in $study} {
      dict for {predictor delay} $delays {
        dict lappend records $predictor [dict create base $base error [betsi::bench::error_pct $delay $kit_delay]]
      }
    }
  }
  puts "the model predictor writes no delay at [dict get $ctx corner]: [format %g [dict get $ctx vdd]] V lies far above the weak-inversion fit's window, and the fit is not built"
  set counts $betsi::spice::counts
  puts [format "cost: %d ngspice runs, %d from the cache, %.1f CPU s, %d cells at %s" [dict get $counts run] \
    [dict get $counts cached] [dict get $counts seconds] [llength $members] [dict get $ctx corner]]
  foreach kind {ngspice lut} {
    set cost [dict get $betsi::predict::costs $kind]
    puts [format "cost of every %s bench of this corner: %d runs, %.1f CPU s%s" $kind [dict get $cost runs] [dict get $cost seconds] \
      [expr {$kind eq "ngspice" ? " (the critical-arc search over every arc of every cell)" : ", table loading included"}]]
  }
  puts [format "ngspice predictor against the kit, median over %d study cells: %.4f%%" [llength [dict get $records ngspice]] \
    [judged_median [dict get $records ngspice]]]
  puts [format "ieff form against the kit, median over %d study cells: %.4f%%" [llength [dict get $records ieff]] \
    [judged_median [dict get $records ieff]]]
  if {[llength [dict get $records lut]] != [llength $study]} {
    error "the LUT predictor gave [llength [dict get $records lut]] of the [llength $study] study cells' delays"
  }
  puts [format "lut_kit_median_pct = %.4f" [judged_median [dict get $records lut]]]
}
