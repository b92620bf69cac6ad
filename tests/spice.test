# Simulation layer: templates, temperatures, the cache and failed runs

source [file join [file dirname [info script]] common.tcl]

set build [test_build spice]
betsi::spice::configure -build $build
set models [betsi::kit::model_card]
set osdi [betsi::kit::osdi]
set netlists [file join $project build netlists R]

# one nmos_rvt fin biased at 0.3 V gate, 0.7 V drain
proc nmos_deck {title controls} {
  return "* $title
.include \"$::models\"

vd d 0 0.7
vg g 0 0.3
nm1 d g 0 0 nmos_rvt L=2e-08 nfin=1

.control
[join $controls \n]
quit
.endc
.end
"
}

# the drain current at each temperature, one op apiece
proc current_controls {temps} {
  set lines {}
  foreach celsius $temps {
    set name id[string map {. p - m} $celsius]
    lappend lines "option temp=$celsius" op "let $name = -i(vd)" "print $name"
  }
  return $lines
}

# INVx1_R with its input low, one op at one temperature
proc inverter_deck {celsius} {
  return "* INVx1_ASAP7_75t_R operating point at $celsius C
.include \"$::models\"
.include \"[file join $::netlists INVx1_ASAP7_75t_R.sp]\"

vvdd vdd 0 0.7
va a 0 0
xinv 0 vdd a y INVx1_ASAP7_75t_R

.control
option temp=$celsius
op
let vy = v(y)
print vy
quit
.endc
.end
"
}

# run_jobs must stop; gives its message
proc failed_step {step} {
  if {![catch {betsi::spice::run_jobs $step} message]} {
    error "step $step ran without an error"
  }
  return $message
}

proc names_run {message key} {
  set run [file join $::build runs $key]
  return [expr {[string first [file join $run deck.sp] $message] >= 0
    && [string first [file join $run ngspice.log] $message] >= 0}]
}

proc nothing_cached {key} {
  return [list [betsi::spice::cached $key] [file exists [file join $::build cache $key]]]
}

# Templates

set op_values [list title "render test" models $models netlist [file join $netlists INVx1_ASAP7_75t_R.sp] \
  vdd 0.7 sources "va a 0 0" instance "xdut 0 vdd a y INVx1_ASAP7_75t_R" temp 25 vectors op]

test spice-render-1.1 {op.sp renders when every token is given} -body {
  set text [betsi::spice::render op.sp $op_values]
  list [regexp {@\w+@} $text] [string match "*option temp=25\nop\n*" $text]
} -result {0 1}

test spice-render-1.2 {a token of the template that is not given fails} -body {
  betsi::spice::render op.sp [dict remove $op_values vectors]
} -returnCodes error -result {deck template op.sp: @vectors@ was not given}

test spice-render-1.3 {a value for a token the template lacks fails} -body {
  betsi::spice::render op.sp [dict merge $op_values {pwl "0 0 1n 0.7"}]
} -returnCodes error -result {deck template op.sp has no @pwl@}

# Temperatures in one control block (finding 14)

test spice-temp-2.1 {option temp before each op gives a different current at 25 C and 125 C} -body {
  betsi::spice::reset_step
  set temps [betsi::spice::deck_temperatures {25 125}]
  set deck [nmos_deck "nmos_rvt at 25 C and 125 C" [current_controls $temps]]
  set key [betsi::spice::job $deck [list $models $osdi] [dict create temps $temps measures {id25 id125}]]
  betsi::spice::run_jobs temp2
  set values [betsi::spice::results $key]
  set id25 [dict get $values id25]
  set id125 [dict get $values id125]
  list [expr {$id25 > 0 && $id125 > 0}] [near $id25 $id125 0.10]
} -result {1 0}

test spice-temp-2.2 {a deck that loses its second option temp is a failed run that names both temperatures} -body {
  betsi::spice::reset_step
  set temps [betsi::spice::deck_temperatures {25 125}]
  set lines [current_controls $temps]
  set lines [lreplace $lines 4 4]
  set deck [nmos_deck "nmos_rvt with one option temp" $lines]
  set key [betsi::spice::job $deck [list $models $osdi] [dict create temps $temps measures {id25 id125}]]
  set message [failed_step temp2b]
  list [regexp {analyses at 25(\.0*)? C, and the deck asked for 25, 125 C} $message] [names_run $message $key] \
    {*}[nothing_cached $key]
} -result {1 1 0 0}

# Forged logs

set forged "Circuit: * forged\n\nDoing analysis at TEMP = %s and TNOM = 27.000000\n\nNo. of Data Rows : 1\n"

test spice-log-3.1 {a log at 27 C is refused when 25 C was asked for} -body {
  betsi::spice::check_log [format $forged 27.000000] {temps 25}
} -returnCodes error -result {the log shows an analysis at 27.000000 C, and the deck asked for 25 C}

test spice-log-3.2 {a log at 25 C passes} -body {
  betsi::spice::check_log [format $forged 25.000000] {temps 25}
} -result {}

test spice-log-3.3 {a log with no analysis temperature is refused} -body {
  betsi::spice::check_log "Circuit: * forged\n\nNo. of Data Rows : 1\n" {temps 25}
} -returnCodes error -result {the log names no analysis temperature}

test spice-log-3.4 {a log just inside 1 mC of the asked temperature passes and one just past fails} -body {
  list [catch {betsi::spice::check_log [format $forged 25.000900] {temps 25}}] \
    [catch {betsi::spice::check_log [format $forged 25.001100] {temps 25}}]
} -result {0 1}

test spice-log-3.5 {two temperatures in the wrong order are refused} -body {
  set text [format $forged 125.000000][format $forged 25.000000]
  list [catch {betsi::spice::check_log $text {temps {25 125}}} message] $message
} -result {1 {the log shows an analysis at 125.000000 C, and the deck asked for 25 C}}

# Cache

test spice-cache-4.1 {the same deck runs once and is then a cache hit} -body {
  betsi::spice::reset_step
  set deck [nmos_deck "nmos_rvt for the cache" [current_controls 25]]
  set meta {temps 25 measures id25}
  set first [betsi::spice::job $deck [list $models $osdi] $meta]
  set queued [dict size $betsi::spice::jobs]
  betsi::spice::run_jobs cache4
  set after_run [dict get $betsi::spice::counts run]
  betsi::spice::reset_step
  set second [betsi::spice::job $deck [list $models $osdi] $meta]
  list $queued $after_run [dict get $betsi::spice::counts cached] [dict get $betsi::spice::counts run] \
    [dict size $betsi::spice::jobs] [expr {$first eq $second}] [betsi::spice::cached $second]
} -result {1 1 1 0 0 1 1}

test spice-cache-4.2 {a changed included file gives a new key} -body {
  betsi::spice::reset_step
  set copy [file join $build cards 7nm_TT.pm]
  file mkdir [file dirname $copy]
  file copy -force $models $copy
  set deck [nmos_deck "nmos_rvt against a copied card" [current_controls 25]]
  set before [betsi::spice::key $deck [list $copy $osdi]]
  set handle [open $copy a]
  puts $handle "* one more comment line"
  close $handle
  betsi::spice::forget_digests
  set after [betsi::spice::key $deck [list $copy $osdi]]
  list [string length $before] [expr {$before ne $after}]
} -result {64 1}

# The key also holds the ngspice version, but this machine has one ngspice, so no
# test changes it.

# Failed runs

test spice-fail-5.1 {an element with an unknown model is a failed run and is not cached} -body {
  betsi::spice::reset_step
  set deck [nmos_deck "nmos_rvt beside an unknown model" [current_controls 25]]
  set deck [string map [list "nm1 d g 0 0 nmos_rvt L=2e-08 nfin=1\n" \
    "nm1 d g 0 0 nmos_rvt L=2e-08 nfin=1\nnm2 d g 0 0 nosuchmodel L=2e-08 nfin=1\n"] $deck]
  set key [betsi::spice::job $deck [list $models $osdi] {temps 25 measures id25}]
  set message [failed_step fail5]
  list [string match "step fail5: ngspice run failed: *" $message] [names_run $message $key] {*}[nothing_cached $key]
} -result {1 1 0 0}

test spice-fail-5.2 {a measure that the deck never prints is a failed run and is not cached} -body {
  betsi::spice::reset_step
  set deck [nmos_deck "nmos_rvt with a measure left out" [current_controls 25]]
  set key [betsi::spice::job $deck [list $models $osdi] {temps 25 measures {id25 id85}}]
  set message [failed_step fail5b]
  list [string match "*the log lacks the measure id85*" $message] [names_run $message $key] {*}[nothing_cached $key]
} -result {1 1 0 0}

test spice-fail-5.3 {INVx1 at 398.15 C, where the cards give NaN, is a failed run and is not cached} -body {
  betsi::spice::reset_step
  set temps [betsi::spice::deck_temperatures 398.15]
  set includes [list $models [file join $netlists INVx1_ASAP7_75t_R.sp] $osdi]
  set key [betsi::spice::job [inverter_deck $temps] $includes [dict create temps $temps measures vy]]
  set message [failed_step fail5c]
  list [names_run $message $key] {*}[nothing_cached $key]
} -result {1 0 0}

test spice-fail-5.4 {INVx1 at 298.15 C runs and the step notes the extrapolation} -body {
  betsi::spice::reset_step
  set temps [betsi::spice::deck_temperatures 298.15]
  set includes [list $models [file join $netlists INVx1_ASAP7_75t_R.sp] $osdi]
  set key [betsi::spice::job [inverter_deck $temps] $includes [dict create temps $temps measures vy]]
  set notes $betsi::spice::notes
  betsi::spice::run_jobs fail5d
  set vy [dict get [betsi::spice::results $key] vy]
  list [expr {$vy > 0.69 && $vy <= 0.7}] $notes
} -result {1 {{298.15 C lies outside -40 C to 125 C and extrapolates the models}}}

test spice-note-5.5 {the temperature note at and just past each limit} -body {
  list [betsi::spice::temperature_note 298.15] [betsi::spice::temperature_note 125] \
    [betsi::spice::temperature_note -40] [betsi::spice::temperature_note 125.01] \
    [betsi::spice::temperature_note -40.01]
} -result {{298.15 C lies outside -40 C to 125 C and extrapolates the models} {} {} {125.01 C lies outside -40 C to 125 C and extrapolates the models} {-40.01 C lies outside -40 C to 125 C and extrapolates the models}}

# Stored operating point against the transient's own (finding 7)

test spice-stored-6.1 {NAND3xp33 A to Y from the stored operating point agrees with its own within 0.5%} -body {
  betsi::spice::reset_step
  set ctx [betsi::charz::context asap7 R tt [file join $project build netlists R]]
  set op [betsi::charz::op_job $ctx NAND3xp33]
  betsi::spice::run_jobs stored6.op
  set arc [lindex [betsi::cells::arcs NAND3xp33] 0]
  set states [dict get $arc states]
  if {[llength $states] != 1 || [dict get $arc related] ne "A" || [dict get $arc pin] ne "Y"} {
    error "the first arc of NAND3xp33 is not A to Y in one side state: $arc"
  }
  set side [lindex $states 0]
  set points {{20e-12 1.44e-15}}
  set stored [betsi::charz::arc_job $ctx NAND3xp33 $arc $side $points 1e-9 $op]
  # stored 0 leaves the .ic out; the op job still gives the output's settled levels
  set own [betsi::charz::arc_job $ctx NAND3xp33 $arc $side $points 1e-9 $op 0 0]
  betsi::spice::run_jobs stored6.arcs
  set sense [dict get $arc sense]
  set a [betsi::charz::point_values $stored 0 $sense]
  set b [betsi::charz::point_values $own 0 $sense]
  set wrong {}
  foreach name {cell_rise cell_fall rise_transition fall_transition} {
    if {![near [dict get $a $name] [dict get $b $name] 0.005]} {
      lappend wrong "$name [dict get $a $name] [dict get $b $name]"
    }
  }
  list [expr {$stored ne $own}] $wrong
} -result {1 {}}

cleanupTests
