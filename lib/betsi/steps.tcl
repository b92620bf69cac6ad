# One procedure per command of bin/betsi, each taking the parsed options as a dict

namespace eval betsi::steps {}

proc betsi::steps::words {text} {
  return [split [string map {, " "} $text]]
}

proc betsi::steps::load_cells {} {
  betsi::cells::load [file join $betsi::root cells asap7.tcl]
}

proc betsi::steps::cell_list {set_name cells} {
  set members [betsi::cells::members $set_name]
  set bases [words $cells]
  if {![llength $bases]} {
    return $members
  }
  foreach base $bases {
    if {$base ni $members} {
      error "$base is not in the $set_name set ([join $members {, }])"
    }
  }
  return $bases
}

proc betsi::steps::elapsed {started} {
  return [expr {([clock milliseconds] - $started) / 1000.0}]
}

proc betsi::steps::netlists {opts} {
  load_cells
  set bases [words [dict get $opts cells]]
  if {![llength $bases]} {
    set bases [expr {[dict get $opts set] ne "" ? [betsi::cells::members [dict get $opts set]] : [betsi::cells::names]}]
  }
  foreach base $bases {
    betsi::cells::get $base
  }
  foreach flavour [words [dict get $opts flavours]] {
    set folder [file join [dict get $opts build] netlists $flavour]
    set written [betsi::kit::write_netlists [dict get $opts kit] $flavour $bases $folder]
    puts "netlists $flavour: [llength $written] cells in $folder"
  }
}

# A library per flavour and corner. Members not named by --cells are read back from their stored
# tables; with --stale keep, stored tables made before a change of netlist, models, corner,
# thresholds or code are read back too, and the library and its report say which.
proc betsi::steps::liberty {opts} {
  load_cells
  set set_name [dict get $opts set]
  set members [betsi::cells::members $set_name]
  set bases [cell_list $set_name [dict get $opts cells]]
  if {[dict get $opts stale] ni {again keep}} {
    error "--stale is again or keep, not \"[dict get $opts stale]\""
  }
  set keep [expr {[dict get $opts stale] eq "keep"}]
  set build [dict get $opts build]
  betsi::spice::configure -build $build -cores [dict get $opts jobs]
  set command "bin/betsi liberty --set $set_name"
  foreach flavour [words [dict get $opts flavours]] {
    foreach corner [words [dict get $opts corners]] {
      set started [clock milliseconds]
      betsi::spice::reset_step
      set tag ${flavour}_$corner
      set ctx [betsi::charz::context [dict get $opts kit] $flavour $corner [file join $build netlists $flavour]]
      set library [betsi::charz::library $ctx [file join $build charz $set_name $tag] $members $bases $keep]
      dict for {base reason} [dict get $library again] {
        puts "liberty $tag: characterising $base again: $reason"
      }
      dict for {base reason} [dict get $library kept] {
        set text "$base is read back from stored tables although $reason"
        betsi::spice::note $text
        puts "liberty $tag: $text"
      }
      set cells [dict get $library cells]
      set found [dict get $library found]
      set lib [file join $build lib $set_name $tag.lib]
      betsi::liberty::write $lib $ctx $cells $command
      set counts $betsi::spice::counts
      set seconds [elapsed $started]
      betsi::spice::write_file [file join $build lib $set_name $tag.md] \
        [betsi::report::library $ctx $cells $found $counts $seconds [dict keys [dict get $found cells]]]
      puts [format "liberty %s: %d transients simulated, %d from the cache, %.0f CPU s in %d jobs, %.0f s elapsed, %d time points; wrote %s" \
        $tag [dict get $counts transients] [dict get $counts cached_transients] [dict get $counts seconds] \
        [dict get $counts run] $seconds [dict get $counts points] $lib]
      foreach note $betsi::spice::notes {
        puts "liberty $tag: note: $note"
      }
    }
  }
}

proc betsi::steps::devices {opts} {
  set build [dict get $opts build]
  betsi::spice::configure -build $build -cores [dict get $opts jobs]
  betsi::spice::reset_step
  set started [clock milliseconds]
  set folder [file join $build devices]
  set tables [betsi::devices::build [words [dict get $opts flavours]] [betsi::devices::nfins [dict get $opts set]] $folder]
  set written 0
  foreach table $tables {
    set path [file join $folder $table.tsv]
    if {[catch {betsi::table::read_playback $path [betsi::table::file_stamp $path]} table] || $table eq ""} {
      betsi::table::write_playback $path
      incr written
    }
  }
  set counts $betsi::spice::counts
  puts [format "devices: %d tables in %s (%d playback files written); %d ngspice sessions run, %d from the cache, %.1f CPU s, %.1f s elapsed" \
    [llength $tables] $folder $written [dict get $counts run] [dict get $counts cached] [dict get $counts seconds] [elapsed $started]]

  # table devices of every cell of the study at the temperatures asked, for the LUT predictor
  betsi::spice::reset_step
  set started [clock milliseconds]
  load_cells
  set found [betsi::tabledev::build [words [dict get $opts flavours]] [betsi::cells::names] $build [words [dict get $opts table-temps]]]
  set counts $betsi::spice::counts
  set worst [dict create]
  dict for {name miss} [dict get $found worst] {
    set quantity [lindex [split $name /] end]
    if {![dict exists $worst $quantity] || $miss > [lindex [dict get $worst $quantity] 0]} {
      dict set worst $quantity [list $miss [lindex [split $name /] 0]]
    }
  }
  puts [format "devices: %d table device files in %s; worst centre: current %.3f%% (%s), qg %.3g C (%s), qd %.3g C (%s); %d ngspice runs, %d from the cache, %.1f CPU s, %.1f s elapsed" \
    [llength [dict get $found tables]] [betsi::tabledev::folder $build] \
    [expr {100 * [lindex [dict get $worst id] 0]}] [lindex [dict get $worst id] 1] \
    [lindex [dict get $worst qg] 0] [lindex [dict get $worst qg] 1] [lindex [dict get $worst qd] 0] [lindex [dict get $worst qd] 1] \
    [dict get $counts run] [dict get $counts cached] [dict get $counts seconds] [elapsed $started]]
}

# Pin capacitance of the set's cells by the method, at the corners of the cell table
proc betsi::steps::pincap {opts} {
  load_cells
  set bases [cell_list [dict get $opts set] [dict get $opts cells]]
  set build [dict get $opts build]
  betsi::spice::configure -build $build -cores [dict get $opts jobs]
  foreach flavour [words [dict get $opts flavours]] {
    foreach corner [words [dict get $opts corners]] {
      betsi::spice::reset_step
      set spec [betsi::cells::corner_spec $corner]
      set ctx [betsi::pincap::context $flavour [dict get $spec vdd] [dict get $spec temp] $build]
      set records [betsi::pincap::capacitances $ctx $bases]
      set path [file join $build pincap [dict get $opts set] ${flavour}_$corner.tsv]
      betsi::spice::write_file $path [betsi::report::pincap_lines $records]
      set counts $betsi::spice::counts
      puts [format "pincap %s_%s: %d pins and edges of %d cells; %d DC jobs run, %d from the cache; %.1f s in the method; wrote %s" \
        $flavour $corner [llength $records] [llength $bases] [dict get $counts run] [dict get $counts cached] \
        [dict get $betsi::pincap::timing seconds] $path]
    }
  }
}

# Every device's VGS and VDS in every input vector of the cells, at each supply and temperature
proc betsi::steps::biases {opts} {
  load_cells
  set bases [words [dict get $opts cells]]
  if {![llength $bases]} {
    set bases [betsi::cells::names]
  }
  set build [dict get $opts build]
  betsi::spice::configure -build $build -cores [dict get $opts jobs]
  betsi::spice::reset_step
  set started [clock milliseconds]
  set extremes [betsi::pincap::extremes [betsi::pincap::sweep [words [dict get $opts flavours]] $bases \
    [words [dict get $opts supplies]] [words [dict get $opts temps]] [file join $build netlists]]]
  set path [file join $build biases lowest_vgs.tsv]
  betsi::spice::write_file $path [betsi::report::bias_lines $extremes]
  foreach entry $extremes {
    set low [dict get $entry lowest]
    set high [dict get $entry highest]
    puts [format "biases %s_%s: lowest VGS %.4f V at %s (%s) %s V %s C; highest VDS %.4f V at %s (%s) %s V %s C; %d of %d off the tables' axes" \
      [dict get $entry base] [dict get $entry flavour] [dict get $low vgs] [dict get $low device] [dict get $low vector] \
      [dict get $low vdd] [dict get $low temp] [dict get $high vds] [dict get $high device] [dict get $high vector] \
      [dict get $high vdd] [dict get $high temp] [dict get $entry off_axis] [dict get $entry points]]
  }
  set counts $betsi::spice::counts
  puts [format "biases: %d operating-point jobs run, %d from the cache, %.1f CPU s, %.1f s elapsed; wrote %s" \
    [dict get $counts run] [dict get $counts cached] [dict get $counts seconds] [elapsed $started] $path]
  foreach note $betsi::spice::notes {
    puts "biases: note: $note"
  }
}

proc betsi::steps::pending_check {opts} {
  set text [betsi::spice::read_file [file join $betsi::root signoff pending]]
  set wrong [betsi::pending::faults $text [betsi::pending::configs [file join $betsi::root signoff]]]
  foreach line $wrong {
    puts stderr "pending: $line"
  }
  if {[llength $wrong]} {
    error "[llength $wrong] of [llength [betsi::pending::rows $text]] rows break the rules"
  }
  puts "pending: [llength [betsi::pending::rows $text]] rows keep to the rules"
}

proc betsi::steps::playback_benchmark {opts} {
  puts [join [betsi::table::benchmark_report [dict get $opts tables]] \n]
}

# The ngspice, LUT and ieff predictors of the set's cells at each supply and temperature, with k
# and each cell's critical arc from 0.7 V and 25 C
proc betsi::steps::predict {opts} {
  load_cells
  set build [dict get $opts build]
  betsi::spice::configure -build $build -cores [dict get $opts jobs]
  set bases [cell_list [dict get $opts set] [dict get $opts cells]]
  foreach base $betsi::predict::support {
    if {$base ni $bases} {
      lappend bases $base
    }
  }
  foreach flavour [words [dict get $opts flavours]] {
    betsi::spice::reset_step
    set started [clock milliseconds]
    set shipped [betsi::predict::predictors [betsi::predict::context $flavour 0.7 25 $build] $bases]
    set k [dict get $shipped k]
    set arcs [dict map {base cell} [dict get $shipped cells] {dict get $cell item}]
    set rows {}
    foreach vdd [words [dict get $opts supplies]] {
      foreach celsius [words [dict get $opts temps]] {
        set found [expr {$vdd == 0.7 && $celsius == 25 ? $shipped
          : [betsi::predict::predictors [betsi::predict::context $flavour $vdd $celsius $build] $bases $k $arcs]}]
        dict for {base cell} [dict get $found cells] {
          lappend rows [betsi::report::predict_row $flavour $base $vdd $celsius $cell]
        }
      }
    }
    set path [file join $build predict ${flavour}_[dict get $opts set].tsv]
    betsi::spice::write_file $path [betsi::report::predict_lines $k $rows]
    betsi::spice::write_file [file join $build predict ${flavour}_[dict get $opts set]_ratio.tsv] \
      [betsi::report::ratio_lines $rows]
    set counts $betsi::spice::counts
    puts [format "predict %s: k of ieff rise %.4f, fall %.4f; %d rows; %d ngspice jobs run, %d from the cache, %.0f CPU s, %.0f s elapsed; wrote %s" \
      $flavour [dict get $k rise] [dict get $k fall] [llength $rows] [dict get $counts run] [dict get $counts cached] \
      [dict get $counts seconds] [elapsed $started] $path]
    foreach kind {ngspice lut} {
      set cost [dict get $betsi::predict::costs $kind]
      puts [format "predict %s: the %s predictor's benches ran %d jobs in %.0f CPU s%s" $flavour $kind \
        [dict get $cost runs] [dict get $cost seconds] [expr {$kind eq "lut" ? ", table loading included" : ""}]]
    }
    set betsi::predict::costs {ngspice {runs 0 seconds 0.0} lut {runs 0 seconds 0.0}}
  }
}

# The supply search of the study cells in each flavour, by the ngspice, LUT and ieff predictors
proc betsi::steps::tid {opts} {
  load_cells
  set build [dict get $opts build]
  betsi::spice::configure -build $build -cores [dict get $opts jobs]
  betsi::spice::reset_step
  set started [clock milliseconds]
  set study [lmap base [betsi::cells::names] {expr {$base in $betsi::predict::support ? [continue] : $base}}]
  set cells [words [dict get $opts cells]]
  if {![llength $cells]} {
    set cells $study
  }
  foreach base $cells {
    if {$base ni $study} {
      error "$base is no study cell ([join $study {, }])"
    }
  }
  set predictors [words [dict get $opts predictors]]
  foreach predictor $predictors {
    if {$predictor ni {ngspice lut ieff}} {
      error "a predictor is ngspice, lut or ieff, not \"$predictor\"; the model predictor is not built"
    }
  }
  if {"ngspice" ni $predictors} {
    error "the search needs the ngspice predictor, which the others are judged against"
  }
  set check [dict get $opts check]
  if {[dict get $opts commit] ni {0 1}} {
    error "--commit is 0 or 1, not \"[dict get $opts commit]\""
  }
  if {$check ne "" && [dict get $opts commit]} {
    error "--check compares with the committed file and --commit writes it; give one"
  }
  set all_cells [expr {[lsort $cells] eq [lsort $study]}]
  if {[dict get $opts commit] && !$all_cells} {
    error "only a search of all six study cells writes results/ and reports/"
  }
  set committed [expr {$check eq "" ? "" : [betsi::tid::read_supplies $check]}]

  set flavours [words [dict get $opts flavours]]
  set studies [dict create]
  set keys {}
  foreach flavour $flavours {
    dict set studies $flavour [betsi::tid::study $flavour $cells $build]
    foreach base $cells {
      foreach predictor $predictors {
        lappend keys [list $flavour $base $predictor]
      }
    }
  }
  set searches [betsi::tid::run $keys [list betsi::tid::evaluate $studies]]

  set command "bin/betsi tid --flavours [join $flavours ,] --cells [join $cells ,] --predictors [join $predictors ,]"
  set run [betsi::report::run_line $command]
  set tables [betsi::report::tid_tables $studies $searches $all_cells]
  set folder [file join $build tid]
  betsi::spice::write_file [file join $folder supply.tsv] [betsi::report::tid_supply_lines $run $tables]
  betsi::spice::write_file [file join $folder scan.tsv] [betsi::report::tid_scan_lines $run $searches]
  foreach row [dict get $tables rows] {
    puts "tid [join [lrange $row 0 4] { }] V, crossings [lindex $row 7], [lindex $row 10] mV from ngspice, finds [lindex $row 11]"
  }
  dict for {flavour entry} [dict get $tables flavours] {
    puts [format "tid %s: flavour supply %s V, the median %.4f V of %d ngspice supplies%s" $flavour [dict get $entry supply] \
      [dict get $entry median] [dict get $entry counted] \
      [expr {[llength [dict get $entry missing]] ? ", no crossing for [join [dict get $entry missing] {, }]" : ""}]]
  }
  set counts $betsi::spice::counts
  puts [format "tid: %d searches; %d ngspice runs, %d from the cache, %.0f CPU s, %.0f s elapsed; wrote %s" \
    [llength $keys] [dict get $counts run] [dict get $counts cached] [dict get $counts seconds] [elapsed $started] $folder]
  if {[dict get $opts commit]} {
    betsi::spice::write_file [file join $betsi::root results tid_supply.tsv] [betsi::report::tid_supply_lines $run $tables]
    betsi::spice::write_file [file join $betsi::root reports tid.md] [betsi::report::tid_report $run $studies $tables]
    puts "tid: wrote results/tid_supply.tsv and reports/tid.md"
  }
  if {$committed ne ""} {
    set searched [dict create]
    dict for {key search} $searches {
      dict set searched $key [dict get $search supply]
    }
    set wrong [betsi::tid::compare $searched $committed]
    foreach line $wrong {
      puts stderr "tid: $line"
    }
    if {[llength $wrong]} {
      error "[llength $wrong] of [dict size $searched] supplies differ from $check by more than 1 mV"
    }
    puts "tid: all [dict size $searched] supplies match $check within 1 mV"
  }
}
