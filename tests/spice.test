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

test spice-log-3.6 {the four parameters the asap7 cards leave to BSIM-CMG are passed over, tox is not} -body {
  set found {}
  foreach name {version coremod capmod nseg tox} {
    lappend found [betsi::spice::log_errors "unrecognized parameter ($name) - ignored"]
  }
  set found
} -result {{} {} {} {} {{unrecognized parameter (tox) - ignored}}}

test spice-log-3.7 {a name that only starts like an accepted one is refused} -body {
  betsi::spice::log_errors "unrecognized parameter (versions) - ignored\nunrecognized parameter (nseg) - ignored twice"
} -result {{unrecognized parameter (versions) - ignored} {unrecognized parameter (nseg) - ignored twice}}

test spice-log-3.8 {a file that wrnodev could not open is an error line} -body {
  betsi::spice::log_errors "Doing analysis at TEMP = 25.000000\nnodir/op.ic: No such file or directory\n"
} -result {{nodir/op.ic: No such file or directory}}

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

# Every code file in the key: the copy's list against the real tree, then one line more in each
test spice-cache-4.3 {one more line in any module in the key or any deck template gives a new key} -setup {
  set root $betsi::spice::code_root
} -body {
  betsi::spice::reset_step
  set tree [file join $build tree]
  set names {}
  foreach pattern {lib/betsi/*.tcl decks/*} {
    foreach path [glob -types f -directory $project -- $pattern] {
      set name [string range $path [string length $project]+1 end]
      # the modules left out of the key, which test 4.5 names one by one
      if {$name in $betsi::spice::outside_key} {
        continue
      }
      lappend names $name
      file mkdir [file dirname [file join $tree $name]]
      file copy -force $path [file join $tree $name]
    }
  }
  set betsi::spice::code_root $tree
  set listed {}
  foreach path [betsi::spice::code_files] {
    lappend listed [string range $path [string length $tree]+1 end]
  }
  set deck [nmos_deck "nmos_rvt against a copied tree" [current_controls 25]]
  set before [betsi::spice::key $deck [list $models $osdi] {temps 25}]
  set unchanged {}
  foreach name $names {
    set path [file join $tree $name]
    set text [betsi::spice::read_file $path]
    set mark [expr {[string match *.sp $name] ? "*" : "#"}]
    betsi::spice::write_file $path "$text$mark one more line\n"
    betsi::spice::forget_digests
    if {[betsi::spice::key $deck [list $models $osdi] {temps 25}] eq $before} {
      lappend unchanged $name
    }
    betsi::spice::write_file $path $text
    betsi::spice::forget_digests
  }
  set again [betsi::spice::key $deck [list $models $osdi] {temps 25}]
  list [expr {[llength $names] > 5}] [expr {[lsort $listed] eq [lsort $names]}] $unchanged [expr {$again eq $before}]
} -cleanup {
  set betsi::spice::code_root $root
  betsi::spice::forget_digests
} -result {1 1 {} 1}

test spice-cache-4.5 {a bench, bin/betsi and the netlist, Liberty, pending, table, stack, pincap, stages, tid, report and steps modules are outside the key; a measuring module and a new module are in it} -setup {
  set root $betsi::spice::code_root
} -body {
  set tree [file join $build tree_outside]
  foreach pattern {lib/betsi/*.tcl lib/betsi/bench/*.tcl decks/* bin/betsi} {
    foreach path [glob -types f -directory $project -- $pattern] {
      set name [string range $path [string length $project]+1 end]
      file mkdir [file dirname [file join $tree $name]]
      file copy -force $path [file join $tree $name]
    }
  }
  set betsi::spice::code_root $tree
  betsi::spice::forget_digests
  set deck [nmos_deck "nmos_rvt against another copied tree" [current_controls 25]]
  set before [betsi::spice::key $deck [list $models $osdi] {temps 25}]
  set outside [concat [lmap name {kit liberty pending table stack pincap stages tid report steps} {string cat lib/betsi/ $name .tcl}] \
    [lmap path [lsort [glob -directory [file join $tree lib betsi bench] *.tcl]] {string range $path [string length $tree]+1 end}] \
    bin/betsi]
  set same {}
  foreach name [concat $outside lib/betsi/measure.tcl lib/betsi/extra.tcl] {
    set path [file join $tree $name]
    set text [expr {[file exists $path] ? [betsi::spice::read_file $path] : ""}]
    betsi::spice::write_file $path "$text# one more line\n"
    betsi::spice::forget_digests
    lappend same [file tail $name] [expr {[betsi::spice::key $deck [list $models $osdi] {temps 25}] eq $before}]
    betsi::spice::write_file $path $text
  }
  set same
} -cleanup {
  set betsi::spice::code_root $root
  betsi::spice::forget_digests
} -result {kit.tcl 1 liberty.tcl 1 pending.tcl 1 table.tcl 1 stack.tcl 1 pincap.tcl 1 stages.tcl 1 tid.tcl 1 report.tcl 1 steps.tcl 1 common.tcl 1 lut.tcl 1 noise.tcl 1 pincap.tcl 1 predict.tcl 1 betsi 1 measure.tcl 0 extra.tcl 0}

test spice-cache-4.4 {a code root without the modules fails} -setup {
  set root $betsi::spice::code_root
} -body {
  set betsi::spice::code_root [file join $build empty]
  file mkdir $betsi::spice::code_root
  betsi::spice::key "* empty" {}
} -cleanup {
  set betsi::spice::code_root $root
} -returnCodes error -match glob -result {no modules (lib/betsi/\*.tcl) under */empty}

test spice-cache-4.6 {a deck whose includes moved to another folder keeps its key while their content does} -body {
  betsi::spice::reset_step
  set copy [file join $build moved 7nm_TT.pm]
  file mkdir [file dirname $copy]
  file copy -force $models $copy
  set here [string map [list $models $copy] [nmos_deck "nmos_rvt against a moved card" [current_controls 25]]]
  set there [nmos_deck "nmos_rvt against a moved card" [current_controls 25]]
  set moved [betsi::spice::key $here [list $copy $osdi] {temps 25}]
  set first [betsi::spice::key $there [list $models $osdi] {temps 25}]
  set handle [open $copy a]
  puts $handle "* one more comment line"
  close $handle
  betsi::spice::forget_digests
  list [expr {$moved eq $first}] [expr {[betsi::spice::key $here [list $copy $osdi] {temps 25}] eq $first}]
} -result {1 0}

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

test spice-fail-5.6 {a deck that quits with status 3 names code 3 and is not cached} -body {
  betsi::spice::reset_step
  set deck [nmos_deck "nmos_rvt that quits with status 3" [concat [current_controls 25] {{quit 3}}]]
  set key [betsi::spice::job $deck [list $models $osdi] {temps 25 measures id25}]
  set message [failed_step fail5f]
  list [string match "*: ngspice exited with code 3; deck *" $message] [names_run $message $key] {*}[nothing_cached $key]
} -result {1 1 0 0}

test spice-fail-5.7 {wrnodev to a missing folder is a failed run and is not cached} -body {
  betsi::spice::reset_step
  set deck [nmos_deck "nmos_rvt written to a missing folder" [concat [current_controls 25] {{wrnodev nodir/x.ic}}]]
  set key [betsi::spice::job $deck [list $models $osdi] {temps 25 measures id25}]
  set message [failed_step fail5g]
  list [string match "*nodir/x.ic: No such file or directory*" $message] [names_run $message $key] {*}[nothing_cached $key]
} -result {1 1 0 0}

# Kept node files

set good_ic "* Intermediate Transient Solution
* Circuit: * one inverter
.ic v(vdd) = 0.7
.ic v(vss) = 0
.ic v(a) = 0
.ic v(xdut.x_pm_invx1_asap7_75t_r%y.3) = 0.699997
.ic v(y) = 6.92e-06
"

test spice-ic-7.1 {a node file that sets every listed node passes} -body {
  betsi::spice::check_ic $good_ic {vss vdd a y}
} -result {}

test spice-ic-7.2 {a garbled value, NaN, an unparsed line and a missing node each fail} -body {
  set found {}
  foreach {from to} {
    {v(a) = 0} {v(a) = 0.7x}
    {v(a) = 0} {v(a) = nan}
    {.ic v(a) = 0} {.ic v(a) 0}
    {.ic v(y) = 6.92e-06} {}
  } {
    catch {betsi::spice::check_ic [string map [list $from $to] $good_ic] {vss vdd a y}} message
    lappend found $message
  }
  set found
} -result {{line 5 sets v(a) to "0.7x", not a number} {line 5 sets v(a) to "nan", not a number} {line 5 is neither a comment nor an .ic line: ".ic v(a) 0"} {it lacks the nodes y}}

test spice-ic-7.3 {a node file with comments only fails} -body {
  betsi::spice::check_ic "* Intermediate Transient Solution\n" {}
} -returnCodes error -result {it sets no node}

test spice-ic-7.4 {a kept node file that lacks a listed node is a failed run and is not cached} -body {
  betsi::spice::reset_step
  set deck [nmos_deck "nmos_rvt node file" [concat [current_controls 25] {{wrnodev op.ic}}]]
  set key [betsi::spice::job $deck [list $models $osdi] {temps 25 measures id25 files op.ic ic_nodes {d g b}}]
  set message [failed_step ic7]
  list [string match "*ngspice run failed: op.ic: it lacks the nodes b; deck *" $message] [names_run $message $key] \
    {*}[nothing_cached $key]
} -result {1 1 0 0}

test spice-ic-7.5 {the same deck with the nodes it sets is cached with its node file} -body {
  betsi::spice::reset_step
  set deck [nmos_deck "nmos_rvt node file" [concat [current_controls 25] {{wrnodev op.ic}}]]
  set key [betsi::spice::job $deck [list $models $osdi] {temps 25 measures id25 files op.ic ic_nodes {d g}}]
  betsi::spice::run_jobs ic7b
  betsi::spice::check_ic [betsi::spice::read_file [betsi::spice::kept $key op.ic]] {d g}
} -result {}

# Parallel jobs

test spice-jobs-8.1 {-j takes 1 and refuses 0, -3, abc, 1.5 and " 2"} -body {
  set found {}
  foreach value {1 0 -3 abc 1.5 { 2}} {
    lappend found [catch {betsi::spice::configure -cores $value} message]
  }
  list $found $message
} -cleanup {
  set betsi::spice::cores ""
} -result {{0 1 1 1 1 1} {the number of parallel jobs from -j must be a whole number of 1 or more, not " 2"}}

test spice-jobs-8.2 {BETSI_JOBS takes 1 and refuses 0, -3, abc, 1.5 and " 2", when configured and when read} -setup {
  set saved [array get env BETSI_JOBS]
} -body {
  set found {}
  foreach value {1 0 -3 abc 1.5 { 2}} {
    set env(BETSI_JOBS) $value
    lappend found [catch {betsi::spice::configure -cores ""}] [catch {betsi::spice::job_cores} message]
  }
  list $found $message
} -cleanup {
  unset -nocomplain env(BETSI_JOBS)
  array set env $saved
  set betsi::spice::cores ""
} -result {{0 0 1 1 1 1 1 1 1 1 1 1} {the number of parallel jobs from BETSI_JOBS must be a whole number of 1 or more, not " 2"}}

# bin/betsi liberty in a build folder of its own; the exit status, the first line it printed, whether it wrote jobs
proc liberty_run {prefix options} {
  set cli [test_build spice_cli]
  catch {exec {*}$prefix tclsh [file join $::project bin betsi] liberty --cells INVx1 --flavours R --build $cli \
    {*}$options 2>@1} message status
  list [lindex [dict get $status -errorcode] 2] [lindex [split $message \n] 0] [file exists [file join $cli jobs]]
}

test spice-jobs-8.3 {bin/betsi liberty with -j 0 or BETSI_JOBS=0 stops before it writes a deck} -body {
  list [liberty_run {env -u BETSI_JOBS} {-j 0}] [liberty_run {env BETSI_JOBS=0} {}]
} -result {{1 {bin/betsi liberty: the number of parallel jobs from -j must be a whole number of 1 or more, not "0"} 0} {1 {bin/betsi liberty: the number of parallel jobs from BETSI_JOBS must be a whole number of 1 or more, not "0"} 0}}

test spice-jobs-8.4 {bin/betsi liberty with --stale other than again or keep stops before it writes a deck} -body {
  liberty_run {} {--stale maybe}
} -result {1 {bin/betsi liberty: --stale is again or keep, not "maybe"} 0}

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
  set points [list [betsi::charz::point 20e-12 1.44e-15 1e-9 [betsi::charz::largest_step 20e-12]]]
  set stored [betsi::charz::arc_job $ctx NAND3xp33 $arc $side $points $op]
  # stored 0 leaves the .ic out; the op job still gives the output's settled levels
  set own [betsi::charz::arc_job $ctx NAND3xp33 $arc $side $points $op 0 0]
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

# Files behind a deck's includes

set include_build [test_build spice_included]
betsi::spice::write_file [file join $include_build models.pm] "* models\n"
betsi::spice::write_file [file join $include_build cell.sp] "* cell\n.include \"models.pm\"\n"
betsi::spice::write_file [file join $include_build cells.spice] \
  "* cells\n.include \"[file join $include_build cell.sp]\"\n.INCLUDE models.pm\n"

test spice-include-9.1 {a file of include lines gives itself and every file behind it, quoted or bare, relative or not} -body {
  lmap path [betsi::spice::included [file join $include_build cells.spice]] {file tail $path}
} -result {cells.spice cell.sp models.pm models.pm}

test spice-include-9.2 {an included file that is missing is an error that names it} -body {
  betsi::spice::write_file [file join $include_build broken.spice] "* broken\n.include \"gone.sp\"\n"
  betsi::spice::included [file join $include_build broken.spice]
} -returnCodes error -match glob -result {an included file is missing: */spice_included/gone.sp}

test spice-include-9.3 {includes four levels deep are read, and a fifth level is refused} -body {
  foreach level {1 2 3 4 5} {
    betsi::spice::write_file [file join $include_build level$level.sp] "* level $level\n.include level[expr {$level + 1}].sp\n"
  }
  betsi::spice::write_file [file join $include_build level6.sp] "* level 6\n"
  betsi::spice::write_file [file join $include_build level5.sp] "* level 5\n"
  set four [llength [betsi::spice::included [file join $include_build level1.sp]]]
  betsi::spice::write_file [file join $include_build level5.sp] "* level 5\n.include level6.sp\n"
  list $four [catch {betsi::spice::included [file join $include_build level1.sp]} message] [string match {*level6.sp is included more than four levels deep} $message]
} -result {5 1 1}

test spice-include-9.4 {a change in a file behind an include changes the key of a deck that includes its parent} -body {
  set deck "* deck\n.include \"[file join $include_build cells.spice]\"\n"
  set before [betsi::spice::key $deck [betsi::spice::included [file join $include_build cells.spice]]]
  betsi::spice::write_file [file join $include_build models.pm] "* models, changed\n"
  betsi::spice::forget_digests
  set after [betsi::spice::key $deck [betsi::spice::included [file join $include_build cells.spice]]]
  expr {$before ne $after}
} -result 1

test spice-13.1 {a job's cost counts each key once, and a key taken from the cache counts for nothing} -setup {
  set saved $betsi::spice::job_seconds
  set betsi::spice::job_seconds [dict create a 1.5 b 2.0]
} -body {
  list [betsi::spice::cost_of {a b a c}] [betsi::spice::cost_of {c}]
} -cleanup {
  set betsi::spice::job_seconds $saved
} -result {{runs 2 seconds 3.5} {runs 0 seconds 0.0}}

test spice-13.2 {table2d's own complaints about its file or its inputs void a run} -body {
  lmap line {
    "Instance: a.xdut.xnm0.aid   Message: cannot open file /nowhere/R_n_f3_25C_id.tbl"
    "Instance: a.xdut.xnm0.aid   Message: Not enough numbers in y row no. 12."
    "Instance: a.xdut.xnm0.aqg   Message: Too many numbers in x row."
    "Instance: a.xdut.xnm0.aqd   Message: Not enough data in file /nowhere/R_n_f3_25C_qd.tbl"
    "Instance: a.xdut.xnm0.aid   Message: x value -1.2 exceeds table limits,"
    "Reducing trtol to 1 for xspice 'A' devices"
  } {llength [betsi::spice::log_errors $line]}
} -result {1 1 1 1 1 0}

cleanupTests
