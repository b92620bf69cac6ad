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
  set row [list $flavour $base [betsi::predict::arc_name $arc $side] $vdd $celsius]
  foreach predictor {ngspice lut ieff} {
    if {![dict exists $cell $predictor]} {
      lappend row - - -
      continue
    }
    set delays [dict get $cell $predictor]
    if {$predictor eq "ieff"} {
      lappend row [apply $ps [dict get $delays rise]] [apply $ps [dict get $delays fall]]
    } else {
      lappend row [apply $ps [dict get $delays rise delay]] [apply $ps [dict get $delays fall delay]]
    }
    lappend row [apply $ps [dict get $delays delay]]
  }
  return [concat $row [format %.4f [dict get $cell implied rise]] [format %.4f [dict get $cell implied fall]]]
}

# The predictors' table: a row per flavour, cell, supply and temperature, delays in ps
proc betsi::report::predict_lines {k rows} {
  set lines [list [format "# k of the ieff form, from the support cells at 0.7 V and 25 C: rise %.6f, fall %.6f" [dict get $k rise] [dict get $k fall]] \
    "# the model predictor is not built: it needs the weak-inversion fit" \
    [join {flavour cell arc vdd temp ngspice_rise_ps ngspice_fall_ps ngspice_ps lut_rise_ps lut_fall_ps lut_ps
      ieff_rise_ps ieff_fall_ps ieff_ps implied_k_rise implied_k_fall} \t]]
  foreach row $rows {
    lappend lines [join $row \t]
  }
  return [join $lines \n]\n
}

# d(125 C) / d(25 C) of each predictor at each supply where the table gives both temperatures
proc betsi::report::ratio_lines {rows} {
  set delays [dict create]
  foreach row $rows {
    lassign $row flavour base arc vdd celsius - - ngspice - - lut - - ieff
    dict set delays [list $flavour $base $arc $vdd] [format %g $celsius] [list $ngspice $lut $ieff]
  }
  set lines [list [join {flavour cell arc vdd ngspice_ratio lut_ratio ieff_ratio lut_minus_ngspice ieff_minus_ngspice} \t]]
  dict for {key temps} $delays {
    if {![dict exists $temps 25] || ![dict exists $temps 125]} {
      continue
    }
    set ratios {}
    foreach cold [dict get $temps 25] hot [dict get $temps 125] {
      lappend ratios [expr {$cold eq "-" || $hot eq "-" ? "-" : $hot / $cold}]
    }
    set reference [lindex $ratios 0]
    set row $key
    foreach ratio $ratios {
      lappend row [expr {$ratio eq "-" ? "-" : [format %.5f $ratio]}]
    }
    foreach ratio [lrange $ratios 1 end] {
      lappend row [expr {$ratio eq "-" ? "-" : [format %+.5f [expr {$ratio - $reference}]]}]
    }
    lappend lines [join $row \t]
  }
  return [join $lines \n]\n
}

# The run that made a file: command, commit and date
proc betsi::report::run_line {command} {
  set commit [expr {[catch {exec git -C $betsi::root rev-parse --short HEAD} head] ? "no git commit" : "commit $head"}]
  if {![catch {exec git -C $betsi::root status --porcelain -- lib bin decks cells} changes] && $changes ne ""} {
    append commit " with local changes"
  }
  return "`$command` at $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [betsi::spice::ngspice_version]"
}

# Rows of the supply table per search, and the flavour supplies when every study cell was searched
proc betsi::report::tid_tables {studies searches all_cells} {
  set rows {}
  set flavours [dict create]
  dict for {key search} $searches {
    lassign $key flavour base predictor
    set supply [dict get $search supply]
    set reference [dict get $searches [list $flavour $base ngspice] supply]
    set minus -
    set finds -
    if {$predictor ne "ngspice"} {
      set finds no
      if {$supply ne "" && $reference ne ""} {
        set minus [format %.1f [expr {1000 * ($supply - $reference)}]]
        set finds [expr {abs($supply - $reference) <= $betsi::tid::within + 1e-9 ? "yes" : "no"}]
      }
    }
    lassign [dict get $studies $flavour arcs $base] - arc side
    set ps {value {format %.3f [expr {1e12 * $value}]}}
    lappend rows [list $flavour $base [betsi::predict::arc_name $arc $side] $predictor \
      [expr {$supply eq "" ? "none" : [format %.4f $supply]}] \
      [expr {$supply eq "" ? "-" : [apply $ps [dict get $search cold]]}] \
      [expr {$supply eq "" ? "-" : [apply $ps [dict get $search hot]]}] \
      [llength [dict get $search changes]] [format %.5f [dict get $search f_low]] [format %.5f [dict get $search f_high]] \
      $minus $finds]
  }
  if {$all_cells} {
    foreach flavour [dict keys $studies] {
      set found [dict create]
      dict for {key search} $searches {
        lassign $key f base predictor
        if {$f eq $flavour && $predictor eq "ngspice"} {
          dict set found $base [dict get $search supply]
        }
      }
      dict set flavours $flavour [betsi::tid::flavour_supply $found]
    }
  }
  return [dict create rows $rows flavours $flavours]
}

proc betsi::report::tid_supply_lines {run tables} {
  set lines [list "# Supplies at which the critical-arc delay is the same at 25 C and 125 C, written by $run." \
    "# supply_v is none where f(V) = d(125 C)/d(25 C) - 1 has no sign change from 0.25 V to 0.85 V; f_at_low and f_at_high are f there." \
    "# The model predictor is not built." [join [betsi::tid::columns] \t]]
  foreach row [dict get $tables rows] {
    lappend lines [join $row \t]
  }
  dict for {flavour entry} [dict get $tables flavours] {
    lappend lines [join [list $flavour median - ngspice [dict get $entry supply] - - [dict get $entry counted] - - - -] \t]
  }
  return [join $lines \n]\n
}

# Every point each search evaluated, for the error histograms
proc betsi::report::tid_scan_lines {run searches} {
  set lines [list "# Every supply each search evaluated, written by $run." \
    [join {flavour cell predictor vdd delay_25c_ps delay_125c_ps f} \t]]
  dict for {key search} $searches {
    foreach point [dict get $search scan] {
      lassign $point v f cold hot
      lappend lines [join [concat $key $v [format %.4f [expr {1e12 * $cold}]] [format %.4f [expr {1e12 * $hot}]] [format %.6f $f]] \t]
    }
  }
  return [join $lines \n]\n
}

proc betsi::report::tid_report {run studies tables} {
  set lines [list "# Supply for temperature-insensitive delay" "" "Run: $run." ""]
  lappend lines "For each study cell and flavour, f(V) = d(V, 125 C) / d(V, 25 C) - 1 of the critical arc's delay is\
    scanned from 0.25 V to 0.85 V in 50 mV steps, and its first sign change bisected to 1 mV. The ngspice predictor runs the\
    predictors' bench with the kit's BSIM-CMG devices, the lut predictor runs the same bench with every device a table device\
    played back from the device step's table2d files, and the ieff predictor sums k * C * V / Ieff over the arc's stages. A\
    predictor finds the supply when its crossing lies within 10 mV of the ngspice one. The flavour supply is the median of\
    the six cells' ngspice supplies, rounded to 5 mV. The model predictor and the hand check of equation (6) of \"A 2.6 nW,\
    0.45 V Temperature-Compensated Subthreshold CMOS Voltage Reference\" are not built, because the weak-inversion fit is not." ""
  dict for {flavour study} $studies {
    lappend lines [format "k of the ieff form, from INVx1 and NAND2xp33 at 0.7 V and 25 C in %s: rise %.4f, fall %.4f." $flavour \
      [dict get $study k rise] [dict get $study k fall]]
  }
  lappend lines "" "| flavour | cell | critical arc | predictor | supply (V) | delay at 25 C / 125 C (ps) | sign changes | from ngspice (mV) | finds it |" \
    "|---|---|---|---|---|---|---|---|---|"
  foreach row [dict get $tables rows] {
    lassign $row flavour base arc predictor supply cold hot changes - - minus finds
    lappend lines "| $flavour | $base | $arc | $predictor | $supply | $cold / $hot | $changes | $minus | $finds |"
  }
  lappend lines "" "| flavour | supply (V) | median (V) | cells counted | no crossing |" "|---|---|---|---|---|"
  dict for {flavour entry} [dict get $tables flavours] {
    lappend lines [format "| %s | %s | %.4f | %d | %s |" $flavour [dict get $entry supply] [dict get $entry median] \
      [dict get $entry counted] [expr {[llength [dict get $entry missing]] ? [join [dict get $entry missing] {, }] : "-"}]]
  }
  return [join $lines \n]\n
}
