# Device tables against second simulations, and the playback bench's refusals

source [file join [file dirname [info script]] common.tcl]

set build [test_build devices]
betsi::spice::configure -build $build
betsi::spice::reset_step
set tables [file join $build devices]
betsi::devices::build R 1 $tables
set sets [dict create]
foreach polarity {n p} {
  dict set sets $polarity [betsi::table::load $tables R $polarity 1]
}


# Capacitances against small-signal currents
#
# Three copies of the device at the same bias, each with one terminal driven at 1 MHz. The gate
# current of the copy whose gate is driven gives Cgg; the copies whose source or drain is driven
# give Cgs = -dQg/dVs and Cgd = -dQg/dVd, so their gate currents carry the opposite sign.
proc ac_caps {polarity vgs vds} {
  set sign [expr {$polarity eq "n" ? 1 : -1}]
  set cell betsi_R_${polarity}_f1
  set g [expr {$sign * $vgs}]
  set d [expr {$sign * $vds}]
  set lines [list "* $cell capacitances from AC currents" \
    ".include \"[betsi::kit::model_card]\"" ".include \"[file join $::tables netlist $cell.sp]\""]
  foreach {copy driven} {1 g 2 s 3 d} {
    foreach {terminal level} [list g $g s 0 d $d] {
      set ac [expr {$terminal eq $driven ? "ac 1" : ""}]
      lappend lines "v$terminal$copy $terminal$copy 0 dc $level $ac"
    }
    lappend lines "x$copy d$copy g$copy s$copy 0 $cell"
  }
  lappend lines .control "option temp=25" "ac lin 1 1e6 1e6" \
    "let cgg = -imag(i(vg1)) / (2 * pi * 1e6)" "let cgs = imag(i(vg2)) / (2 * pi * 1e6)" \
    "let cgd = imag(i(vg3)) / (2 * pi * 1e6)" "print cgg cgs cgd" quit .endc .end
  set log [own_deck [file join $::build ac_$polarity] ac [join $lines \n]\n]
  set wrong [betsi::spice::log_errors $log]
  if {[llength $wrong]} {
    error "the AC deck failed: [join $wrong { | }]"
  }
  return [dict values [betsi::spice::measures $log {cgg cgs cgd}]]
}

foreach polarity {n p} {
  test devices-1.[expr {$polarity eq "n" ? 1 : 2}] "Cgg, Cgs and Cgd of the $polarity table against AC gate currents" -body {
    set found {}
    foreach name {cgg cgs cgd} ac [ac_caps $polarity 0.45 0.3] {
      set table [betsi::table::query [dict get $sets $polarity] $name 0.45 0.3 25]
      if {![near $table $ac 0.005]} {
        lappend found "$name: table $table, AC $ac"
      }
    }
    set found
  } -result {}
}

test devices-1.3 {at this bias Cgs and Cgd differ, so a swap is seen} -body {
  set set [dict get $sets n]
  expr {[betsi::table::query $set cgs 0.45 0.3 25] > 1.3 * [betsi::table::query $set cgd 0.45 0.3 25]}
} -result 1

# gm against the slope of the current table, off the grid in bias and temperature

foreach polarity {n p} index {1 2} {
  test devices-2.$index "gm of the $polarity table against the slope of its current" -body {
    set set [dict get $sets $polarity]
    set found {}
    foreach {vgs vds} {-0.095 0.3125 0.205 0.3125 0.455 0.4625 0.655 0.0375} {
      set gm [expr {[betsi::table::query $set gm_id $vgs $vds 50] * [betsi::table::query $set id $vgs $vds 50]}]
      set slope [expr {([betsi::table::query $set id [expr {$vgs + 0.001}] $vds 50] \
        - [betsi::table::query $set id [expr {$vgs - 0.001}] $vds 50]) / 0.002}]
      if {![near $gm $slope 0.01]} {
        lappend found "VGS $vgs, VDS $vds: gm $gm, slope $slope"
      }
    }
    set found
  } -result {}
}

# The built tables below VGS = 0

test devices-2.3 {a built table runs from VGS = -0.9 V over 117 VGS and 42 VDS values} -body {
  set table [betsi::table::load_file [file join $tables R_p_f1_25C.tsv]]
  set surface [dict get $table surfaces cgg]
  list [llength [dict get $surface vgs]] [lindex [dict get $surface vgs] 0] [llength [dict get $surface vds]]
} -result {117 -0.9 42}

test devices-2.4 {the built tables give capacitances at -0.875 V and refuse current at -0.105 V} -body {
  set found {}
  foreach polarity {n p} {
    set set [dict get $sets $polarity]
    lappend found [expr {[betsi::table::query $set cgg -0.875 0.3125 50] > 0}] \
      [catch {betsi::table::query $set id -0.105 0.3125 50}]
  }
  set found
} -result {1 1 1 1}

# Noise at 1 MHz against full shot noise
#
# In weak inversion with VDS well above VT the channel noise tends to 2 q ID. The card reads
# 0.90 of sqrt(2 q ID) there at 1 MHz, so a table off by a factor of 2 in density or in power,
# or holding input-referred noise, falls outside 0.8 to 1.05.
test devices-3.1 {noise density at 1 MHz in weak inversion against sqrt(2 q ID)} -setup {
  set saved $betsi::devices::noise_hz
  set betsi::devices::noise_hz 1e6
  betsi::spice::reset_step
  set netlist [file join $tables netlist betsi_R_n_f1.sp]
  set key [betsi::devices::job R n 1 25 $netlist]
  betsi::spice::run_jobs noise_1mhz
} -body {
  set table [betsi::table::load_file [betsi::spice::kept $key table.tsv]]
  set set [betsi::table::from_tables [list $table]]
  set found {}
  foreach {vgs vds} {0.1 0.5 0.15 0.35} {
    set density [betsi::table::query $set noise $vgs $vds 25]
    set shot [expr {sqrt(2 * $betsi::devices::charge * [betsi::table::query $set id $vgs $vds 25])}]
    lappend found [expr {$density / $shot > 0.8 && $density / $shot < 1.05}]
  }
  list [dict get $table noise_hz] $found
} -cleanup {
  set betsi::devices::noise_hz $saved
} -result {1e6 {1 1}}

# The playback bench

set header [file join $build header.spice]
betsi::spice::write_file $header "* t50\n.include [betsi::kit::model_card]\n.temp 50\n.param vdd=0.7\n"

proc bench {kind folder args} {
  set dir [file join $::build bench [incr ::bench_runs]]
  file mkdir $dir
  set settings [dict create SIGNOFF_HEADER $::header SIGNOFF_NETLIST [file join $::tables devices.sp] \
    SIGNOFF_TEMP 50 SIGNOFF_DIR $dir]
  foreach {name value} $args {
    dict set settings $name $value
  }
  set status [catch {
    exec env {*}[lmap {name value} $settings {string cat $name = $value}] \
      tclsh [file join $::project bin betsi] check $kind --flavours R --nfins 1 --tables $folder 2>@1
  } output]
  return [list $status $output]
}

# Figures a bench printed, each checked to lie above 0 and within the specification's 5%
proc figures {output names} {
  set found {}
  foreach name $names {
    if {![regexp -line "^${name}_error_pct = (\\S+)\$" $output -> value]} {
      lappend found $name missing
      continue
    }
    lappend found $name [expr {[string is double -strict $value] && $value > 0 && $value < 5}]
  }
  return $found
}

test devices-4.1 {the lut bench on good tables prints each figure within 5%, and how many points had capacitances only} -body {
  lassign [bench lut $tables] status output
  list $status [figures $output {id gm_id gds cgs cgd cgg}] \
    [regexp -line {^656 of 4756 bias points per device lie below VGS -0.1 V and were checked for Cgs, Cgd and Cgg only: } $output]
} -result {0 {id 1 gm_id 1 gds 1 cgs 1 cgd 1 cgg 1} 1}

test devices-4.2 {the noise bench on good tables prints its figure within 5%} -body {
  lassign [bench noise $tables] status output
  list $status [figures $output density]
} -result {0 {density 1}}

proc copy_tables {name} {
  set folder [file join $::build copies $name]
  file delete -force $folder
  file mkdir $folder
  foreach path [glob [file join $::tables *.tsv]] {
    file copy $path $folder
  }
  return $folder
}

test devices-4.3 {a missing table stops the bench} -body {
  set folder [copy_tables missing]
  file delete [file join $folder R_p_f1_75C.tsv]
  lassign [bench lut $folder] status output
  list $status [string match "*no device table *R_p_f1_75C.tsv*" $output]
} -result {1 1}

test devices-4.4 {a garbled row stops the bench} -body {
  set folder [copy_tables garbled]
  set path [file join $folder R_n_f1_25C.tsv]
  set text [betsi::spice::read_file $path]
  betsi::spice::write_file $path [regsub -line {^(0\.3\t0\.45\t)\S+} $text {\1garbled}]
  lassign [bench noise $folder] status output
  list $status [string match {*holds "garbled" for id*} $output]
} -result {1 1}

test devices-4.5 {a failed simulation stops the bench: the header's model file holds no models} -body {
  set broken [file join $build broken_header.spice]
  betsi::spice::write_file [file join $build nokit.pm] "* no models\n"
  betsi::spice::write_file $broken "* t50\n.include [file join $build nokit.pm]\n.temp 50\n"
  lassign [bench lut $tables SIGNOFF_HEADER $broken] status output
  list $status [string match "*ngspice run failed*" $output]
} -result {1 1}

test devices-4.5.1 {a header that includes a missing file stops the bench before any run} -body {
  set broken [file join $build missing_header.spice]
  betsi::spice::write_file $broken "* t50\n.include [file join $build none.pm]\n.temp 50\n"
  lassign [bench lut $tables SIGNOFF_HEADER $broken] status output
  list $status [string match "*an included file is missing: */none.pm*" $output] [string match "*ngspice run failed*" $output]
} -result {1 1 0}

test devices-4.6 {a header at another temperature than the corner stops the bench} -body {
  lassign [bench lut $tables SIGNOFF_TEMP 100] status output
  list $status [string match "*sets .temp 50, and the corner is at 100 C*" $output]
} -result {1 1}

test devices-4.7 {a netlist without the device stops the bench} -body {
  set partial [file join $build partial.sp]
  betsi::spice::write_file $partial [betsi::devices::netlist R 2]
  lassign [bench lut $tables SIGNOFF_NETLIST $partial] status output
  list $status [string match "*betsi_devices does not hold R_n_f1*" $output]
} -result {1 1}

test devices-4.8 {a netlist with more devices, included as signoff includes it, serves the bench} -body {
  set wider [file join $build wider devices.sp]
  betsi::spice::write_file $wider [betsi::devices::netlist {R L} {1 2}]
  set top [file join $build cells.spice]
  betsi::spice::write_file $top "* The cells of bench lut\n.include \"$wider\"\n"
  lassign [bench noise $tables SIGNOFF_NETLIST $top] status output
  list $status [regexp -all -line {^density_error_pct = [0-9.]+$} $output]
} -result {0 1}

test devices-4.9 {the bench refuses to run outside signoff} -body {
  lassign [bench lut $tables SIGNOFF_HEADER none] status output
  list $status [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1}

test devices-1.4 {a table temperature on a check corner stops the build before any run} -setup {
  set saved $betsi::devices::temperatures
  set betsi::devices::temperatures {0 25 50 125}
} -body {
  betsi::devices::build R 1 [file join $build refused]
} -cleanup {
  set betsi::devices::temperatures $saved
} -returnCodes error -result {50 C is a temperature that the tables are checked at, so it can't be a table point}

# Devices withheld after a playback miss

test devices-5.1 {pending rows withhold a device or one quantity} -body {
  betsi::devices::withheld "# open items\nbetsi:devices/R_n_f1/noise  missed: 5.3% at VGS 0.4125 V\nbetsi:devices/L_p_f2  missed: id 6% at 100 C\nR:spec:paths  not built: the paths bench\n"
} -result {R_n_f1 noise L_p_f2 all}

test devices-5.2 {a pending row that names no device or quantity fails} -body {
  lmap key {betsi:devices/R_x_f1 betsi:devices/R_n_f1/vth betsi:devices/R_n_f1/id/extra} {
    catch {betsi::devices::withheld "$key  missed: by a wide margin"} message
    set message
  }
} -result {{signoff/pending line 1: betsi:devices/R_x_f1 names no device table or quantity} {signoff/pending line 1: betsi:devices/R_n_f1/vth names no device table or quantity} {signoff/pending line 1: betsi:devices/R_n_f1/id/extra names no device table or quantity}}

test devices-5.3 {a withheld quantity is refused and the others answer} -body {
  set set [betsi::table::load $tables R n 1 "" {cgd id}]
  list [catch {betsi::table::query $set cgd 0.3 0.3 50} message] $message \
    [catch {betsi::table::query $set id_reduced 0.3 0 50}] [expr {[betsi::table::query $set cgs 0.3 0.3 50] > 0}]
} -result {1 {cgd of R_n_f1 is withheld after a playback miss} 1 1}

test devices-5.4 {the bench leaves withheld quantities out and judges the rest} -body {
  set pending [file join $build pending]
  betsi::spice::write_file $pending "betsi:devices/R_n_f1/cgd  missed: 6% at VGS 0.205 V, VDS 37.5 mV\n"
  set dir [file join $build bench withheld]
  file mkdir $dir
  set status [catch {
    exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file join $tables devices.sp] SIGNOFF_TEMP=50 \
      SIGNOFF_DIR=$dir tclsh [file join $project bin betsi] check lut --flavours R --nfins 1 --tables $tables \
      --pending $pending 2>@1
  } output]
  set rows [split [betsi::spice::read_file [file join $dir lut.tsv]] \n]
  list $status [string match "*withheld after a playback miss, and not checked: R_n_f1 cgd*" $output] \
    [llength [lsearch -all -regexp $rows {^R_n_f1_50C\tcgd\t}]] [expr {[llength [lsearch -all -regexp $rows {^R_p_f1_50C\tcgd\t}]] > 0}] \
    [regexp -all -line {^cgd_error_pct = [0-9.]+$} $output]
} -result {0 1 0 1 1}

cleanupTests
