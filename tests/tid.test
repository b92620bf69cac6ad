# The supply search: scan, bisection, the flavour's median and the committed supply file

source [file join [file dirname [info script]] common.tcl]

set build [test_build tid]

# An evaluation of f(v) = function for every asked {key v}, with delays that give that f
proc stub {function asked} {
  lmap entry $asked {
    set f [apply [list v $function] [lindex $entry 1]]
    list $f 1.0 [expr {1.0 + $f}]
  }
}

proc search {function} {
  dict get [betsi::tid::run {only} [list stub $function]] only
}

test tid-1.1 {the scan runs from 0.25 V to 0.85 V in 50 mV steps} -body {
  betsi::tid::supplies
} -result {0.250 0.300 0.350 0.400 0.450 0.500 0.550 0.600 0.650 0.700 0.750 0.800 0.850}

test tid-1.2 {a known root is found within the resolution, in 6 bisection steps, with the delays there} -body {
  set found [search {expr {0.5347 - $v}}]
  list [format %.4f [dict get $found supply]] [dict get $found steps] [llength [dict get $found changes]] \
    [format %.4f [expr {[dict get $found hot] / [dict get $found cold] - 1}]]
} -result {0.5347 6 1 0.0000}

test tid-1.3 {a curved f: the supply lies within 1 mV of its root} -body {
  set found [search {expr {exp(-4 * $v) - exp(-4 * 0.4123)}}]
  expr {abs([dict get $found supply] - 0.4123) < 0.001}
} -result 1

test tid-1.4 {no sign change gives no supply and f at both ends} -body {
  set found [search {expr {$v + 1}}]
  list [dict get $found supply] [llength [dict get $found changes]] [format %.2f [dict get $found f_low]] \
    [format %.2f [dict get $found f_high]] [dict get $found steps]
} -result {{} 0 1.25 1.85 0}

test tid-1.5 {two sign changes are both reported, and the first is bisected} -body {
  set found [search {expr {($v - 0.42) * ($v - 0.71)}}]
  list [dict get $found changes] [format %.3f [dict get $found supply]]
} -result {{{0.400 0.450} {0.700 0.750}} 0.420}

test tid-1.6 {a root in the last scan interval} -body {
  format %.4f [dict get [search {expr {$v - 0.8312}}] supply]
} -result 0.8312

test tid-1.7 {f exactly 0 at a scan point is the supply, with no bisection} -body {
  set found [search {expr {$v == 0.6 ? 0.0 : 0.6 - $v}}]
  list [dict get $found supply] [dict get $found steps]
} -result {0.600 0}

test tid-1.8 {a bisection one step past its limit is an error, not a supply} -setup {
  set kept $betsi::tid::most_steps
} -body {
  set betsi::tid::most_steps 6
  set passed [format %.4f [dict get [search {expr {0.5347 - $v}}] supply]]
  set betsi::tid::most_steps 5
  list $passed [catch {search {expr {0.5347 - $v}}} message] $message
} -cleanup {
  set betsi::tid::most_steps $kept
} -result {0.5347 1 {the bisection between 0.5344 V and 0.5359 V needs more than 5 steps}}

test tid-1.9 {an evaluation that gives no number stops the search} -body {
  betsi::tid::advance [betsi::tid::begin {{0.5 1} {0.55 -1}}] 0.525 nan
} -returnCodes error -result {f is "nan" at 0.5250 V}

test tid-1.10 {a delay of zero or a word gives no ratio} -body {
  list [catch {betsi::tid::ratio 0 1e-11} a] $a [catch {betsi::tid::ratio 1e-11 x} b] $b [betsi::tid::ratio 2.0 3.0]
} -result {1 {a delay of "0" gives no ratio} 1 {a delay of "x" gives no ratio} 0.5}

# Flavour supply

test tid-2.1 {the median of six supplies, an even count, rounded to 5 mV, in any order} -body {
  set cells {a 0.401 b 0.517 c 0.522 d 0.538 e 0.561 f 0.590}
  set again {f 0.590 c 0.522 a 0.401 e 0.561 d 0.538 b 0.517}
  list [dict get [betsi::tid::flavour_supply $cells] supply] [dict get [betsi::tid::flavour_supply $again] supply] \
    [format %.4f [dict get [betsi::tid::flavour_supply $cells] median]]
} -result {0.530 0.530 0.5300}

test tid-2.2 {a missing crossing is named and never counted} -body {
  set found [betsi::tid::flavour_supply {a 0.401 b 0.517 c {} d 0.538 e 0.561 f 0.590}]
  list [dict get $found supply] [dict get $found counted] [dict get $found missing]
} -result {0.540 5 c}

test tid-2.3 {no crossing at all gives no flavour supply; a word is an error} -body {
  list [catch {betsi::tid::flavour_supply {a {} b {}}} a] $a [catch {betsi::tid::flavour_supply {a 0.5 b half}} b] $b
} -result {1 {no cell has a crossing, so there is no flavour supply} 1 {b has the supply "half"}}

# Committed file

proc supply_file {name lines} {
  set path [file join $::build $name]
  betsi::spice::write_file $path [join $lines \n]\n
  return $path
}

set header [join [betsi::tid::columns] \t]
set good [supply_file good.tsv [list "# a committed file" $header \
  [join {R NAND3xp33 {C to Y} ngspice 0.5347 30 30 1 -0.1 0.2 0 -} \t] \
  [join {R NAND3xp33 {C to Y} lut 0.5401 31 31 1 -0.1 0.2 5.4 yes} \t] \
  [join {R XNOR2xp5 {A to Y (B)} ngspice none - - 0 0.1 0.2 - -} \t]]]

test tid-3.1 {a committed file is read by flavour, cell and predictor} -body {
  set rows [betsi::tid::read_supplies $good]
  list [dict size $rows] [dict get $rows {R NAND3xp33 lut} supply_v] [dict get $rows {R XNOR2xp5 ngspice} supply_v]
} -result {3 0.5401 none}

test tid-3.2 {supplies within 1 mV match, one just past does not, and a crossing against none does not} -body {
  set rows [betsi::tid::read_supplies $good]
  list [betsi::tid::compare {{R NAND3xp33 ngspice} 0.5357} $rows] \
    [betsi::tid::compare {{R NAND3xp33 ngspice} 0.5358} $rows] \
    [betsi::tid::compare {{R XNOR2xp5 ngspice} 0.5} $rows] \
    [betsi::tid::compare {{R XNOR2xp5 ngspice} {}} $rows] \
    [betsi::tid::compare {{L NAND3xp33 ngspice} 0.5} $rows]
} -result {{} {{R NAND3xp33 ngspice: 0.5358 V here, 0.5347 V committed}} {{R XNOR2xp5 ngspice: 0.5000 here, none committed}} {} {{L NAND3xp33 ngspice: not in the committed file}}}

test tid-3.3 {a missing or garbled committed file fails} -body {
  set found {}
  lappend found [catch {betsi::tid::read_supplies [file join $build nowhere.tsv]} message] $message
  foreach {name lines} [list \
      columns [list "flavour cell supply"] \
      fields [list $header [join {R NAND3xp33 {C to Y} ngspice 0.5347} \t]] \
      number [list $header [join {R NAND3xp33 {C to Y} ngspice half 30 30 1 -0.1 0.2 0 -} \t]] \
      repeat [list $header [join {R NAND3xp33 {C to Y} ngspice 0.5 30 30 1 -0.1 0.2 0 -} \t] [join {R NAND3xp33 {C to Y} ngspice 0.5 30 30 1 -0.1 0.2 0 -} \t]] \
      empty [list "# nothing"]] {
    lappend found [catch {betsi::tid::read_supplies [supply_file $name.tsv $lines]} message] [regsub {^.*/} $message {}]
  }
  set found
} -match glob -result {1 {no supply file */nowhere.tsv} 1 {columns.tsv line 1 has the columns "flavour cell supply", not flavour, cell, arc, predictor, supply_v, delay_25c_ps, delay_125c_ps, crossings, f_at_low, f_at_high, minus_ngspice_mv, finds} 1 {fields.tsv line 2 has 5 fields, not 12} 1 {number.tsv line 2 gives the supply "half"} 1 {repeat.tsv line 3 repeats R NAND3xp33 ngspice} 1 {empty.tsv holds no supply table}}

# The step's refusals, all before any run

proc tid_step {args} {
  set status [catch {exec tclsh [file join $::project bin betsi] tid {*}$args 2>@1} output]
  set lines [lsearch -all -inline -exact -not [split [string trim $output] \n] "child process exited abnormally"]
  list $status [lindex $lines end]
}

test tid-4.1 {the step refuses a support cell, the model predictor, a search without ngspice, --check with --commit, and --commit of fewer than six cells} -body {
  list [tid_step --cells INVx1] [tid_step --predictors ngspice,model] [tid_step --predictors lut] \
    [tid_step --check results/tid_supply.tsv --commit 1] [tid_step --cells NAND3xp33 --commit 1] [tid_step --commit yes]
} -result {{1 {bin/betsi tid: INVx1 is no study cell (NAND3xp33, AOI22xp5, XNOR2xp5, MAJIxp5, FAx1, BUFx8)}} {1 {bin/betsi tid: a predictor is ngspice, lut or ieff, not "model"; the model predictor is not built}} {1 {bin/betsi tid: the search needs the ngspice predictor, which the others are judged against}} {1 {bin/betsi tid: --check compares with the committed file and --commit writes it; give one}} {1 {bin/betsi tid: only a search of all six study cells writes results/ and reports/}} {1 {bin/betsi tid: --commit is 0 or 1, not "yes"}}}

test tid-4.2 {a missing committed file stops the step before any run} -body {
  tid_step --cells NAND3xp33 --check [file join $build nowhere.tsv]
} -match glob -result {1 {bin/betsi tid: no supply file */nowhere.tsv}}

cleanupTests
