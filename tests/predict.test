# Delay predictors: the bench against a second simulation, the critical arc, k and the median

source [file join [file dirname [info script]] common.tcl]

set build [test_build predict]
betsi::spice::configure -build $build
betsi::spice::reset_step
betsi::kit::write_netlists asap7 R {INVx1 NAND2xp33 NAND3xp33 BUFx8 FAx1} [file join $build netlists R]
# the cells use nfin 1 to 3, and the unit tests run before the device tables step
betsi::devices::build R {1 2 3} [file join $build devices]

# The bench against ngspice's own measures

# The same circuit as the bench's falling-ramp run, written here with meas statements at 50% of
# the supply, so a swapped edge, a wrong threshold or a wrong node in the bench shows.
proc second_bench {folder vdd celsius} {
  set netlist [file join $::build netlists R INVx1_ASAP7_75t_R.sp]
  set half [expr {$vdd / 2.0}]
  set lines [list "* INVx1_R in the predictors' bench, measured by ngspice" \
    ".include \"[betsi::kit::model_card]\"" ".include \"$netlist\"" \
    "vvdd vdd 0 $vdd" "vvss vss 0 0" "vramp ramp 0 pwl(0 $vdd 10p $vdd 35p 0)" \
    "xdriver vss vdd ramp cin INVx1_ASAP7_75t_R" "xdut vss vdd cin out INVx1_ASAP7_75t_R"]
  foreach n {1 2 3 4} {
    lappend lines "xload$n vss vdd out l$n INVx1_ASAP7_75t_R"
  }
  lappend lines ".option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1" ".control" "option temp=$celsius" \
    "tran 0.05p 300p 0 0.1p" \
    "meas tran tpd_fall trig v(cin) val=$half rise=1 targ v(out) val=$half fall=1" quit .endc .end
  set log [own_deck $folder second [join $lines \n]\n]
  return [dict get [betsi::spice::measures $log {tpd_fall}] tpd_fall]
}

test predict-1.1 {INVx1_R's falling output delay in the bench against ngspice's own measure of the same circuit} -body {
  set ctx [betsi::predict::context R 0.7 25 $build]
  lassign [betsi::predict::arc_items INVx1] item
  set values [lindex [betsi::predict::ngspice $ctx [list $item]] 0]
  set second [second_bench [file join $build second] 0.7 25]
  list [near [dict get $values fall delay] $second 0.01] [expr {[dict get $values rise delay] != [dict get $values fall delay]}]
} -result {1 1}

test predict-1.2 {the bench's delays differ at 25 C and 125 C} -body {
  set found {}
  foreach celsius {25 125} {
    set ctx [betsi::predict::context R 0.45 $celsius $build]
    lassign [betsi::predict::arc_items INVx1] item
    lappend found [dict get [lindex [betsi::predict::ngspice $ctx [list $item]] 0] delay]
  }
  expr {abs([lindex $found 0] / [lindex $found 1] - 1) > 0.02}
} -result 1

# Loads on every output, read from the rendered decks. A stored bench point of our own stands in
# for the operating points, since the decks are only rendered here.
betsi::spice::write_file [file join $build cache BENCH_OP low.ic] ".ic v(ramp) = 0\n"
betsi::spice::write_file [file join $build cache BENCH_OP high.ic] ".ic v(ramp) = 0.7\n"

proc bench_item {base related output side} {
  foreach arc [betsi::cells::arcs $base] {
    if {[dict get $arc related] eq $related && [dict get $arc pin] eq $output && $side in [dict get $arc states]} {
      return [list $base $arc $side]
    }
  }
  error "$base has no arc from $related to $output in the side state $side"
}

# The bench's op deck and its rising-ramp transient for one item. The jobs are dropped once read,
# so that no later step runs them.
proc bench_decks {item} {
  set ctx [betsi::predict::context R 0.7 25 $::build]
  set keys [list [betsi::predict::op_job $ctx {*}$item] [betsi::predict::bench_job $ctx {*}$item rise BENCH_OP 1e-10 5e-13]]
  set decks [lmap key $keys {betsi::spice::read_file [file join $::build jobs $key deck.sp]}]
  betsi::spice::reset_step
  return $decks
}

# A deck's INVx1 loads by the node they load, their count of output nodes, and the DUT's line
proc deck_loads {deck} {
  set inputs [dict create]
  set outputs {}
  foreach {- name input output} [regexp -all -inline -line {^(xload\S*) vss vdd (\S+) (\S+) INVx1_ASAP7_75t_R$} $deck] {
    dict incr inputs $input
    lappend outputs $output
  }
  regexp -line {^xdut .*$} $deck dut
  list [lsort -stride 2 -index 0 $inputs] [llength [lsort -unique $outputs]] $dut
}

test predict-1.3 {FAx1's bench loads CON like SN, four INVx1 each, in the transient and the op deck} -body {
  lmap deck [bench_decks [bench_item FAx1 B SN {A 1 CI 0}]] {deck_loads $deck}
} -result [lrepeat 2 {{out 4 out_con 4} 8 {xdut vss vdd side_a cin side_ci out_con out FAx1_ASAP7_75t_R}}]

test predict-1.4 {a CON arc of FAx1 loads SN the same way} -body {
  deck_loads [lindex [bench_decks [bench_item FAx1 A CON {B 1 CI 0}]] 1]
} -result {{out 4 out_sn 4} 8 {xdut vss vdd cin side_b side_ci out out_sn FAx1_ASAP7_75t_R}}

test predict-1.5 {a single-output cell's bench holds its four loads alone, in the transient and the op deck} -body {
  lmap deck [bench_decks [bench_item NAND2xp33 A Y {B 1}]] {deck_loads $deck}
} -result [lrepeat 2 {{out 4} 4 {xdut vss vdd cin side_b out NAND2xp33_ASAP7_75t_R}}]

test predict-1.6 {an output that the bench gives no node is an error} -body {
  betsi::predict::instance [betsi::predict::context R 0.7 25 $build] xdut FAx1 {A cin B side_b CI side_ci SN out}
} -returnCodes error -result {FAx1_ASAP7_75t_R port CON is no supply, and the bench gives it no node}

# Critical arc

test predict-2.1 {the critical arc is the one of larger mean delay, in both orders; the first of equals} -body {
  set items {{NAND2xp33 a1 s1} {NAND2xp33 a2 s2}}
  set slow {delay 3e-11}
  set fast {delay 2e-11}
  list [lindex [dict get [betsi::predict::pick_critical $items [list $slow $fast]] NAND2xp33 item] 1] \
    [lindex [dict get [betsi::predict::pick_critical $items [list $fast $slow]] NAND2xp33 item] 1] \
    [lindex [dict get [betsi::predict::pick_critical $items [list $fast $fast]] NAND2xp33 item] 1]
} -result {a1 a2 a1}

test predict-2.2 {a delay that is no number stops the choice} -body {
  betsi::predict::pick_critical {{NAND2xp33 a1 s1}} {{delay nan}}
} -returnCodes error -match glob -result {*has no number for delay*}

# k and the sum over stages

test predict-3.1 {k per edge is the mean over the support cells} -body {
  set k [betsi::predict::scale {{rise 0.3 fall 0.4} {rise 0.5 fall 0.2}}]
  list [format %.3f [dict get $k rise]] [format %.3f [dict get $k fall]]
} -result {0.400 0.300}

test predict-3.2 {no support cell gives no k} -body {
  betsi::predict::scale {}
} -returnCodes error -result {no support cell gives k for the rise edge}

test predict-3.3 {each stage takes the k of its own edge} -body {
  set stages [list {net n1 edge fall form 1e-11} {net Y edge rise form 2e-11}]
  format %.4g [betsi::predict::stage_sum $stages {rise 0.25 fall 0.5}]
} -result 1e-11

# Median

test predict-4.1 {median of an odd and an even count, in any order} -body {
  list [betsi::predict::median {3 1 2}] [betsi::predict::median {4 1 3 2}] [betsi::predict::median {2 4 1 3}]
} -result {2 2.5 2.5}

test predict-4.2 {a median of nothing or of a word fails} -body {
  list [catch {betsi::predict::median {}} a] $a [catch {betsi::predict::median {1 x}} b] $b
} -result {1 {a median of nothing} 1 {a median of "x"}}

test predict-4.3 {a support cell is never judged} -body {
  betsi::bench::predict::judged_median [list {base NAND3xp33 error 10} {base INVx1 error 1}]
} -returnCodes error -result {INVx1 sets k, so it can't be judged}

test predict-4.4 {study cells alone give the judged median} -body {
  betsi::bench::predict::judged_median [list {base NAND3xp33 error 10} {base XNOR2xp5 error 20}]
} -result 15.0

# The LUT predictor at one point, worked out in the test

# BUFx8_R A rising: net 4 falls through nm0 with nm1 in parallel (nfin 2), then Y rises through
# nm12 with seven more in parallel (nfin 3). Each Ieff is worked out here from single-device
# table queries, with the parallel devices counted, and the inner C from the C-V tables at
# mid-swing with the layout capacitance of net 4.
test predict-5.1 {both stages of BUFx8_R, k*C*V/Ieff from table values read here} -body {
  set ctx [betsi::predict::context R 0.7 25 $build]
  set parsed [betsi::pincap::read_cell $ctx BUFx8]
  set sets [betsi::predict::table_sets $ctx [list $parsed]]
  set arc [lindex [betsi::cells::arcs BUFx8] 0]
  set caps [betsi::predict::load_caps $ctx]
  set stages [betsi::predict::ieff_stages $ctx $parsed $sets $arc {} rise $caps]
  set n2 [dict get $sets R/n/2]
  set p3 [dict get $sets R/p/3]
  set n3 [dict get $sets R/n/3]
  set na {{set count} {
    expr {$count * ([betsi::table::query $set id 0.7 0.35 25] + [betsi::table::query $set id 0.35 0.7 25]) / 2.0}
  }}
  set first [apply $na $n2 2]
  set second [apply $na $p3 8]
  set k {rise 0.3 fall 0.4}
  set inner_cap [dict get [lindex $stages 0] cap]
  set outer_cap [dict get [lindex $stages 1] cap]
  set hand [expr {0.4 * $inner_cap * 0.7 / $first + 0.3 * $outer_cap * 0.7 / $second}]
  # Y and A rise while net 4 falls, so the loads' Cgd and the couplings to Y and A count twice
  set gates 0.0
  foreach set [list $p3 $n3] {
    set gates [expr {$gates + 8 * ([betsi::table::query $set cgg 0.35 0.35 25] + [betsi::table::query $set cgd 0.35 0.35 25])}]
  }
  set coupling 0.0
  foreach pair [betsi::pincap::across $parsed 4] {
    lassign $pair value other
    set weight [expr {[betsi::pincap::net_of $parsed $other] in {Y A} ? 2 : 1}]
    set coupling [expr {$coupling + $weight * $value}]
  }
  set by_hand [expr {$gates + $coupling + [dict get $parsed ground 4]}]
  list [llength $stages] [lmap stage $stages {dict get $stage edge}] \
    [near [dict get [lindex $stages 0] ieff] $first 1e-6] [near [dict get [lindex $stages 1] ieff] $second 1e-6] \
    [near [betsi::predict::stage_sum $stages $k] $hand 1e-9] \
    [near $inner_cap $by_hand 0.2] \
    [expr {$outer_cap > [dict get $caps rise]}]
} -result {2 {fall rise} 1 1 1 1 1}

test predict-5.2 {k given is applied unchanged, and the support cells' own ratios differ from it} -body {
  set ctx [betsi::predict::context R 0.7 25 $build]
  set found [betsi::predict::predictors $ctx {INVx1 NAND2xp33 NAND3xp33} {rise 0.5 fall 0.25} "" {}]
  set cell [dict get $found cells NAND3xp33]
  list [dict get $found k] [near [dict get $cell ieff rise] [betsi::predict::stage_sum [dict get $cell stages rise] {rise 0.5 fall 0.25}] 1e-12] \
    [expr {abs([dict get $found cells INVx1 implied rise] - 0.5) > 0.05}]
} -result {{rise 0.5 fall 0.25} 1 1}

# FAx1_R B to SN with A = 1 and CI = 0 runs through CON, which carries the bench's loads as well
test predict-5.11 {FAx1_R's CON stage takes the loads' capacitance of CON's own edge, and SN's stage that of SN's} -body {
  set ctx [betsi::predict::context R 0.7 25 $build]
  set parsed [betsi::pincap::read_cell $ctx FAx1]
  set sets [betsi::predict::table_sets $ctx [list $parsed]]
  set arc [lindex [bench_item FAx1 B SN {A 1 CI 0}] 1]
  lmap edge {rise fall} {
    set loaded [betsi::predict::ieff_stages $ctx $parsed $sets $arc {A 1 CI 0} $edge {rise 1e-15 fall 2e-15}]
    set bare [betsi::predict::ieff_stages $ctx $parsed $sets $arc {A 1 CI 0} $edge {rise 0.0 fall 0.0}]
    concat {*}[lmap with $loaded without $bare {
      list [dict get $with net] [dict get $with edge] [format %.4g [expr {1e15 * ([dict get $with cap] - [dict get $without cap])}]]
    }]
  }
} -result {{CON fall 2 SN rise 1} {CON rise 1 SN fall 2}}

test predict-5.3 {the ieff form without its device tables fails} -body {
  set ctx [betsi::predict::context R 0.7 25 [file join $build nowhere]]
  dict set ctx netlists [file join $build netlists R]
  betsi::predict::table_sets $ctx [list [betsi::pincap::read_cell $ctx INVx1]]
} -returnCodes error -match glob -result {no device table */nowhere/devices/R_n_f3_0C.tsv}

test predict-5.4 {a step just past what resolves the fastest edge fails; one at the limit passes} -body {
  set fastest 4e-12
  set limit [expr {$fastest / $betsi::predict::step_count}]
  list [catch {betsi::predict::check_step $limit $fastest here}] \
    [catch {betsi::predict::check_step [expr {$limit * 1.001}] $fastest here} message] $message
} -result {0 1 {here: a step of 1.001e-13 s does not resolve its fastest edge of 4e-12 s}}

# The step comes from the faster of the two runs' edges

test predict-5.5 {the fastest edge is the faster edge's, rise faster and then fall faster} -body {
  list [betsi::predict::fastest {rise {fastest 3e-12 delay 2e-11} fall {fastest 5e-12 delay 1e-11}}] \
    [betsi::predict::fastest {rise {fastest 5e-12 delay 2e-11} fall {fastest 3e-12 delay 1e-11}}]
} -result {3e-12 3e-12}

test predict-5.6 {an edge without a fastest edge, or with a garbled one, fails} -body {
  lmap values {{rise {delay 2e-11} fall {fastest 3e-12}} {rise {fastest 3e-12}} {rise {fastest 3e-12} fall {fastest 3ps}}} {
    catch {betsi::predict::fastest $values} message
    set message
  }
} -result {{the bench's rise output gives no fastest edge} {the bench's fall output gives no fastest edge} {the bench's fall output gives no fastest edge}}

# The bench's jobs are cached from predict-1.1, so this run only reads them back.
test predict-5.7 {the probe and the final run both take the fastest edge of both edges} -setup {
  set calls 0
  set count [list apply {{args} {incr ::calls}}]
  trace add execution betsi::predict::fastest enter $count
} -body {
  set ctx [betsi::predict::context R 0.7 25 $build]
  lassign [betsi::predict::arc_items INVx1] item
  set values [lindex [betsi::predict::ngspice $ctx [list $item]] 0]
  set faster [expr {min([dict get $values rise fastest], [dict get $values fall fastest])}]
  list $calls [expr {[dict get $values step] <= $faster / $betsi::predict::step_count}]
} -cleanup {
  trace remove execution betsi::predict::fastest enter $count
} -result {2 1}

# The loads' pin capacitance from the pin method's records of INVx1

proc pin_record {edge total} {
  return [dict create cell INVx1_ASAP7_75t_R pin A edge $edge state {} total $total]
}

test predict-5.8 {each edge's load is four INVx1 pin A totals of that edge} -body {
  set loads [betsi::predict::load_per_edge [list [pin_record rise 1.5e-16] [pin_record fall 2e-16]]]
  list [format %.3g [dict get $loads rise]] [format %.3g [dict get $loads fall]]
} -result {6e-16 8e-16}

test predict-5.9 {records without the rise edge, or without the fall edge, fail} -body {
  lmap records [list [list [pin_record fall 2e-16]] [list [pin_record rise 1.5e-16]] {}] {
    catch {betsi::predict::load_per_edge $records} message
    set message
  }
} -result {{the pin method gave no rise capacitance of INVx1 pin A} {the pin method gave no fall capacitance of INVx1 pin A} {the pin method gave no rise capacitance of INVx1 pin A}}

test predict-5.10 {a garbled total fails} -body {
  betsi::predict::load_per_edge [list [pin_record rise 1.5e-16] [pin_record fall nan]]
} -returnCodes error -result {the pin method gave INVx1 pin A a fall capacitance of "nan"}

# The kit's tables

test predict-6.1 {the kit's group whose when holds; the plain group where none has a when} -body {
  set groups [betsi::kit::arc_tables R AOI22xp5 Y A1]
  set held [betsi::bench::predict::kit_group $groups {A2 1 B1 0 B2 1} negative_unate]
  set plain [betsi::bench::predict::kit_group [betsi::kit::arc_tables R NAND3xp33 Y C] {A 1 B 1} negative_unate]
  list [dict get $held when] [dict get $plain when]
} -result {{(A2 * !B1 * B2)} {}}

test predict-6.2 {a sense the kit has no group of fails} -body {
  betsi::bench::predict::kit_group [betsi::kit::arc_tables R NAND3xp33 Y C] {A 1 B 1} positive_unate
} -returnCodes error -result {the kit has no positive_unate timing group for the side state A * B}

test predict-6.3 {the kit's NAND3xp33_R C to Y at the architecture's point, 8 ps and 2.46 fF} -body {
  set arc [lindex [betsi::cells::arcs NAND3xp33] 2]
  set load 2.46e-15
  lmap edge {rise fall} {format %.1f [expr {1e12 * [betsi::bench::predict::kit_delay R NAND3xp33 $arc {A 1 B 1} $edge 8e-12 $load]}]}
} -result {23.1 28.6}

cleanupTests
