# Reports and tables of the steps: text only, after the runs

namespace eval betsi::report {}

# A library's report in Markdown
proc betsi::report::library {ctx cells found counts elapsed bases} {
  set lines {}
  set tag [dict get $ctx flavour]_[dict get $ctx corner]
  lappend lines "# $tag characterisation" ""
  lappend lines "Run: [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC on [info hostname], [exec nproc] cores, [betsi::spice::ngspice_version]."
  lappend lines "Corner: [dict get $ctx vdd] V, [dict get $ctx temp] C. Characterised now: [join $bases {, }]."
  lappend lines [format "Transients: %d simulated, %d from the cache; %d time points in those simulated; %.0f CPU s in %d jobs; %.0f s elapsed." \
    [dict get $counts transients] [dict get $counts cached_transients] [dict get $counts points] [dict get $counts seconds] \
    [dict get $counts run] $elapsed]
  lappend lines "Grid: [dict get $found rounds] rounds of measured transients, [dict get $found reruns] points run again because their step was longer than their measured edges allow."
  lappend lines ""
  foreach note $betsi::spice::notes {
    lappend lines "Note: $note." ""
  }
  lappend lines "| cell | arc | side states | grid (slew x load) | predicted midpoint error, slew / load |" "|---|---|---|---|---|"
  dict for {base cell} $cells {
    foreach arc [dict get $cell arcs] {
      lassign [dict get $arc predicted] slew load
      lappend lines [format "| %s | %s to %s, %s | %d | %d x %d | %.2f%% / %.2f%% |" $base [dict get $arc related] \
        [dict get $arc pin] [dict get $arc sense] [dict get $arc states] [llength [dict get $arc slews]] \
        [llength [dict get $arc loads]] [expr {100 * $slew}] [expr {100 * $load}]]
    }
  }
  lappend lines "" "Stored operating point against a transient that solves its own (one point per cell characterised now):" ""
  lappend lines "| cell | arc | table | own op (ps) | stored op (ps) |" "|---|---|---|---|---|"
  foreach entry [dict get $found plain] {
    lassign $entry base name key a b
    lappend lines [format "| %s | %s | %s | %.4f | %.4f |" $base [lindex [split $name /] end] $key [expr {$a * 1e12}] [expr {$b * 1e12}]]
  }
  return [join $lines \n]\n
}

# Pin capacitance records as a tab-separated table, in fF
proc betsi::report::pincap_lines {records} {
  set lines [list [join {cell pin side_state edge method_fF devices_fF ground_fF coupling_fF reference_fF error_pct liberty_fF withheld} \t]]
  foreach record $records {
    set row [list [dict get $record cell] [dict get $record pin] [dict get $record state] [dict get $record edge]]
    foreach key {total devices ground coupling} {
      lappend row [format %.6f [expr {[dict get $record $key] * 1e15}]]
    }
    if {[dict exists $record reference]} {
      set lib [dict get $record liberty]
      lappend row [format %.6f [expr {[dict get $record reference] * 1e15}]] [format %.4f [dict get $record error]] \
        [expr {$lib eq "-" ? "-" : [format %.6f [expr {$lib * 1e15}]]}] [dict get $record withheld]
    } else {
      lappend row - - - -
    }
    lappend lines [join $row \t]
  }
  return [join $lines \n]\n
}

# The bias sweep's extremes as a tab-separated table
proc betsi::report::bias_lines {extremes} {
  set lines [list [join {cell flavour lowest_vgs_V vgs_device vgs_vector vgs_vdd_V vgs_temp_C
    highest_vds_V vds_device vds_vector vds_vdd_V vds_temp_C points off_axis} \t]]
  foreach entry $extremes {
    set row [list [dict get $entry base] [dict get $entry flavour]]
    foreach {which key} {lowest vgs highest vds} {
      set record [dict get $entry $which]
      lappend row [format %.6f [dict get $record $key]] [dict get $record device] [dict get $record vector] \
        [dict get $record vdd] [dict get $record temp]
    }
    lappend row [dict get $entry points] [dict get $entry off_axis]
    lappend lines [join $row \t]
  }
  return [join $lines \n]\n
}

proc betsi::report::predict_row {flavour base vdd celsius cell} {
  lassign [dict get $cell item] - arc side
  set ps {value {format %.4f [expr {1e12 * $value}]}}
  return [list $flavour $base [betsi::predict::arc_name $arc $side] $vdd $celsius \
    [apply $ps [dict get $cell ngspice rise delay]] [apply $ps [dict get $cell ngspice fall delay]] \
    [apply $ps [dict get $cell ngspice delay]] [apply $ps [dict get $cell lut rise]] [apply $ps [dict get $cell lut fall]] \
    [apply $ps [dict get $cell lut delay]] [format %.4f [dict get $cell implied rise]] [format %.4f [dict get $cell implied fall]]]
}

# The predictors' table: a row per flavour, cell, supply and temperature, delays in ps
proc betsi::report::predict_lines {k rows} {
  set lines [list [format "# k from the support cells at 0.7 V and 25 C: rise %.6f, fall %.6f" [dict get $k rise] [dict get $k fall]] \
    "# the model predictor is not built: it needs the weak-inversion fit" \
    [join {flavour cell arc vdd temp ngspice_rise_ps ngspice_fall_ps ngspice_ps lut_rise_ps lut_fall_ps lut_ps implied_k_rise implied_k_fall} \t]]
  foreach row $rows {
    lappend lines [join $row \t]
  }
  return [join $lines \n]\n
}

# d(125 C) / d(25 C) of the ngspice and LUT predictors at each supply where a table row gives both
proc betsi::report::ratio_lines {rows} {
  set delays [dict create]
  foreach row $rows {
    lassign $row flavour base arc vdd celsius - - ngspice - - lut
    dict set delays [list $flavour $base $arc $vdd] [format %g $celsius] [list $ngspice $lut]
  }
  set lines [list [join {flavour cell arc vdd ngspice_ratio lut_ratio lut_minus_ngspice} \t]]
  dict for {key temps} $delays {
    if {![dict exists $temps 25] || ![dict exists $temps 125]} {
      continue
    }
    lassign [dict get $temps 25] ngspice_cold lut_cold
    lassign [dict get $temps 125] ngspice_hot lut_hot
    set ngspice [expr {$ngspice_hot / $ngspice_cold}]
    set lut [expr {$lut_hot / $lut_cold}]
    lappend lines [join [concat $key [format %.5f $ngspice] [format %.5f $lut] [format %+.5f [expr {$lut - $ngspice}]]] \t]
  }
  return [join $lines \n]\n
}
