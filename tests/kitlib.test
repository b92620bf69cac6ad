source [file join [file dirname [info script]] common.tcl]

# Made-up 3 x 4 table, every corner different

set table {
  index_1 {10 20 40}
  index_2 {1 2 4 8}
  values {{5 7 11 19} {6 9 14 25} {9 13 21 37}}
}

proc at {slew load {of ""}} {
  if {$of eq ""} {
    set of $::table
  }
  return [format %.10g [betsi::kit::table_at $of $slew $load]]
}

test kitlib-1.1 {every grid point, the ends included, reads its own value} -body {
  set read {}
  foreach slew [dict get $table index_1] {
    foreach load [dict get $table index_2] {
      lappend read [at $slew $load]
    }
  }
  expr {$read eq [concat {*}[dict get $table values]]}
} -result 1

# Hand values: at slew 12.5 and load 3.5 the weights are 3/4, 1/4 in slew and 1/4, 3/4 in load,
# so 0.1875 * 7 + 0.5625 * 11 + 0.0625 * 9 + 0.1875 * 14 = 10.6875.
test kitlib-1.2 {off the grid in both axes, first slew interval} -body {
  at 12.5 3.5
} -result 10.6875

test kitlib-1.3 {last slew interval: 0.1875 * 6 + 0.0625 * 9 + 0.5625 * 9 + 0.1875 * 13} -body {
  at 35 1.25
} -result 9.1875

test kitlib-1.4 {last load interval: 0.1875 * 11 + 0.5625 * 19 + 0.0625 * 14 + 0.1875 * 25} -body {
  at 12.5 7
} -result 18.3125

test kitlib-1.5 {last interval of both axes: 0.1875 * 14 + 0.5625 * 25 + 0.0625 * 21 + 0.1875 * 37} -body {
  at 25 7
} -result 24.9375

test kitlib-1.6 {the transposed table read with slew and load exchanged gives the same value} -body {
  at 3.5 12.5 [dict create index_1 {1 2 4 8} index_2 {10 20 40} \
                 values {{5 6 9} {7 9 13} {11 14 21} {19 25 37}}]
} -result 10.6875

# beyond the ends, linear from the end interval

test kitlib-2.1 {below the first slew: 1.5 * 7 - 0.5 * 9} -body {
  at 5 2
} -result 6
test kitlib-2.2 {above the last slew: 2 * 13 - 9} -body {
  at 60 2
} -result 17
test kitlib-2.3 {below the first load: 1.5 * 5 - 0.5 * 7} -body {
  at 10 0.5
} -result 4
test kitlib-2.4 {above the last load: 2 * 19 - 11} -body {
  at 10 12
} -result 27
test kitlib-2.5 {above both last points: 14 - 2 * 25 - 2 * 21 + 4 * 37} -body {
  at 60 12
} -result 70
test kitlib-2.6 {below both first points: 2.25 * 5 - 0.75 * 7 - 0.75 * 6 + 0.25 * 9} -body {
  at 5 0.5
} -result 3.75

# garbled tables

test kitlib-3.1 {a row of unequal length is an error} -body {
  at 15 3 [dict replace $table values {{5 7 11 19} {6 9 14} {9 13 21 37}}]
} -returnCodes error -result {table: a row of 3 values for 4 points of index_2}

test kitlib-3.2 {a value that is not a number is an error} -body {
  at 15 3 [dict replace $table values {{5 7 11 19} {6 9 x4 25} {9 13 21 37}}]
} -returnCodes error -result {table: values hold "x4", not a number}

test kitlib-3.3 {a row too few is an error} -body {
  at 15 3 [dict replace $table values {{5 7 11 19} {6 9 14 25}}]
} -returnCodes error -result {table: 2 rows for 3 points of index_1}

test kitlib-3.4 {an index that does not rise is an error} -body {
  at 15 3 [dict replace $table index_2 {1 4 2 8}]
} -returnCodes error -result {table index_2 axis is not rising at 4, 2}

test kitlib-3.5 {an index of one point is an error} -body {
  at 15 3 [dict replace $table index_1 10 values {{5 7 11 19}}]
} -returnCodes error -result {table index_1 axis needs two points or more}

test kitlib-3.6 {an index that is not a number is an error} -body {
  at 15 3 [dict replace $table index_1 {10 20 NaN}]
} -returnCodes error -result {table: index_1 holds "NaN", not a number}

test kitlib-3.7 {a table without values is an error} -body {
  at 15 3 [dict remove $table values]
} -returnCodes error -result {table: no values}

test kitlib-3.8 {a slew that is not a number is an error} -body {
  at 15ps 3
} -returnCodes error -result {the slew "15ps" is not a number}

# The kit's own tables

test kitlib-4.1 {the Liberty files of the eight cells, R} -body {
  lmap base {INVx1 NAND2xp33 NAND3xp33 AOI22xp5 XNOR2xp5 MAJIxp5 FAx1 BUFx8} {
    list $base [file tail [betsi::kit::cell_liberty R $base]]
  }
} -result {{INVx1 asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz} {NAND2xp33 asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz} {NAND3xp33 asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz} {AOI22xp5 asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz} {XNOR2xp5 asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz} {MAJIxp5 asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz} {FAx1 asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz} {BUFx8 asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz}}

test kitlib-4.2 {NAND3xp33 of the other flavours lies in their own VT's file} -body {
  lmap flavour {L SL} {file tail [betsi::kit::cell_liberty $flavour NAND3xp33]}
} -result {asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120.lib.gz}

test kitlib-4.3 {NAND3xp33_R C to Y: one group, its sense, type, units and indexes} -body {
  set arcs [betsi::kit::arc_tables R NAND3xp33 Y C]
  set arc [lindex $arcs 0]
  list [llength $arcs] [dict get $arc when] [dict get $arc timing_sense] [dict get $arc timing_type] \
    [dict get $arc time_scale] [dict get $arc capacitance_scale] \
    [dict get $arc cell_fall index_1] [dict get $arc cell_fall index_2]
} -result {1 {} negative_unate combinational 1e-12 1e-15 {5 10 20 40 80 160 320} {0.36 0.72 1.44 2.88 5.76 11.52 23.04}}

# From asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz, NAND3xp33_ASAP7_75t_R, pin Y, related_pin C,
# cell_fall, as the kit's text gives it: row for slew 5 ps holds 19.6027 and 31.3444 at 1.44 and 2.88 fF, row
# for slew 10 ps holds 20.7119 and 32.4634.
test kitlib-4.4 {NAND3xp33_R C to Y cell_fall at 10 ps and 2.88 fF is the kit's 32.4634} -body {
  betsi::kit::table_at [dict get [lindex [betsi::kit::arc_tables R NAND3xp33 Y C] 0] cell_fall] 10 2.88
} -result 32.4634

# At 8 ps and 2.46 fF the weights are 0.4, 0.6 in slew and 7/24, 17/24 in load:
# 0.4 * 7/24 * 19.6027 + 0.4 * 17/24 * 31.3444 + 0.6 * 7/24 * 20.7119 + 0.6 * 17/24 * 32.4634 = 28.5894225
test kitlib-4.5 {NAND3xp33_R C to Y cell_fall at 8 ps and 2.46 fF is the hand bilinear value} -body {
  set value [betsi::kit::table_at [dict get [lindex [betsi::kit::arc_tables R NAND3xp33 Y C] 0] cell_fall] 8 2.46]
  near $value 28.5894225 1e-9
} -result 1

test kitlib-4.6 {XNOR2xp5_R A to Y has one group per side state, each with its when and sense} -body {
  lmap arc [betsi::kit::arc_tables R XNOR2xp5 Y A] {list [dict get $arc when] [dict get $arc timing_sense]}
} -result {{B positive_unate} {!B negative_unate}}

test kitlib-4.7 {MAJIxp5_R A to Y gives both side-state groups and the one without a when} -body {
  lmap arc [betsi::kit::arc_tables R MAJIxp5 Y A] {dict get $arc when}
} -result {{(B * !C)} {(!B * C)} {}}

test kitlib-4.8 {BUFx8_R reads despite the INVBUF file's area without a semicolon, on its own load index} -body {
  dict get [lindex [betsi::kit::arc_tables R BUFx8 Y A] 0] cell_rise index_2
} -result {5.76 11.52 23.04 46.08 92.16 184.32 368.64}

test kitlib-4.9 {the capacitance of NAND3xp33_R pin C, 0.483617 fF in the kit, in farads} -body {
  format %.6g [betsi::kit::pin_capacitance R NAND3xp33 C]
} -result 4.83617e-16

# Kit failures

test kitlib-5.1 {a cell that is not in the kit is an error} -body {
  betsi::kit::cell_liberty R NOCELLx1
} -returnCodes error -result {no TT Liberty of the kit holds NOCELLx1_ASAP7_75t_R}

test kitlib-5.2 {arc tables of a cell that is not in the kit are an error} -body {
  betsi::kit::arc_tables R NOCELLx1 Y A
} -returnCodes error -result {no TT Liberty of the kit holds NOCELLx1_ASAP7_75t_R}

test kitlib-5.3 {a related pin with no arc to the output is an error} -body {
  betsi::kit::arc_tables R NAND3xp33 Y D
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R has no timing arc from D to Y in asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz}

test kitlib-5.4 {an input pin has no arc to it} -body {
  betsi::kit::arc_tables R NAND3xp33 A B
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R has no timing arc from B to A in asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz}

test kitlib-5.5 {a pin the cell lacks is an error} -body {
  betsi::kit::arc_tables R NAND3xp33 Z A
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R has no pin Z in asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz}

test kitlib-5.6 {an output pin, which the kit gives no capacitance, is an error for pin_capacitance} -body {
  betsi::kit::pin_capacitance R NAND3xp33 Y
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R pin Y has no capacitance in asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz}

test kitlib-5.7 {a flavour the kit lacks is an error} -body {
  betsi::kit::cell_liberty XL NAND3xp33
} -returnCodes error -match glob -result {kit asap7 has no flavour XL*}

# A made-up kit: FLOW_HOME at a folder holding the case Liberty, changed by string map

set case_text [betsi::spice::read_file [case_file kitlib_cell.lib]]

# Each call gets a folder of its own, because the reader's cache knows a file by path, size and time
proc made_up_kit {name texts} {
  set home [test_build kitlib_$name]
  set k 0
  foreach text $texts {
    incr k
    betsi::spice::write_file [file join $home platforms asap7 lib NLDM asap7sc7p5t_TEST${k}_RVT_TT_nldm_000000.lib] $text
  }
  set ::env(FLOW_HOME) $home
  return $home
}

proc with_kit {name texts script} {
  set saved [betsi::kit::flow_home]
  made_up_kit $name $texts
  set code [catch {uplevel 1 $script} result]
  set ::env(FLOW_HOME) $saved
  return -code $code $result
}

test kitlib-6.1 {the made-up cell reads, cell_fall on its template's indexes} -body {
  with_kit plain [list $case_text] {
    set arc [lindex [betsi::kit::arc_tables R TESTx1 Y A] 0]
    list [file tail [dict get $arc file]] [dict get $arc cell_fall index_1] [dict get $arc cell_fall index_2] \
      [betsi::kit::table_at [dict get $arc cell_fall] 12.5 3.5]
  }
} -result {asap7sc7p5t_TEST1_RVT_TT_nldm_000000.lib {10 20 40} {1 2 4 8} 9.6875}

test kitlib-6.2 {a cell in two TT files is an error naming both} -body {
  with_kit twice [list $case_text $case_text] {
    betsi::kit::cell_liberty R TESTx1
  }
} -returnCodes error -result {TESTx1_ASAP7_75t_R stands more than once in the kit's TT Liberty: asap7sc7p5t_TEST1_RVT_TT_nldm_000000.lib, asap7sc7p5t_TEST2_RVT_TT_nldm_000000.lib}

test kitlib-6.3 {a folder with no TT Liberty of the flavour is an error} -body {
  with_kit none {} {
    betsi::kit::cell_liberty R TESTx1
  }
} -returnCodes error -match glob -result {the kit has no TT Liberty of flavour R (RVT) in *kitlib_none/platforms/asap7/lib/NLDM}

test kitlib-6.4 {a template with the axes swapped is an error} -body {
  with_kit swapped [list [string map {
    "variable_1 : input_net_transition;" "variable_1 : total_output_net_capacitance;"
    "variable_2 : total_output_net_capacitance;" "variable_2 : input_net_transition;"} $case_text]] {
    betsi::kit::arc_tables R TESTx1 Y A
  }
} -returnCodes error -result {TESTx1_ASAP7_75t_R A to Y: cell_rise template delay_3x4 has variables total_output_net_capacitance, input_net_transition, not input_net_transition, total_output_net_capacitance}

test kitlib-6.5 {a table on a template the library lacks is an error} -body {
  with_kit no_template [list [string map {"cell_fall (delay_3x4)" "cell_fall (delay_9x9)"} $case_text]] {
    betsi::kit::arc_tables R TESTx1 Y A
  }
} -returnCodes error -result {TESTx1_ASAP7_75t_R A to Y: cell_fall uses the template "delay_9x9", which the library does not define}

test kitlib-6.6 {a missing table is an error} -body {
  with_kit no_fall [list [string map {"fall_transition (delay_3x4)" "fall_power (delay_3x4)"} $case_text]] {
    betsi::kit::arc_tables R TESTx1 Y A
  }
} -returnCodes error -result {TESTx1_ASAP7_75t_R A to Y has 0 fall_transition tables, not one}

test kitlib-6.7 {a garbled number in the kit's values is an error} -body {
  with_kit garbled [list [string map {"\"6, 9, 14, 25\"" "\"6, 9, 1x4, 25\""} $case_text]] {
    betsi::kit::arc_tables R TESTx1 Y A
  }
} -returnCodes error -result {TESTx1_ASAP7_75t_R A to Y, cell_rise values holds "1x4", not a number}

test kitlib-6.8 {a short row in the kit's values is an error} -body {
  with_kit short_row [list [string map {"\"6, 9, 14, 25\"" "\"6, 9, 14\""} $case_text]] {
    betsi::kit::arc_tables R TESTx1 Y A
  }
} -returnCodes error -result {TESTx1_ASAP7_75t_R A to Y, cell_rise: a row of 3 values for 4 points of index_2}

test kitlib-6.9 {a group that is not closed is an error} -body {
  with_kit unclosed [list [regsub {\}\s*\}\s*$} $case_text ""]] {
    betsi::kit::arc_tables R TESTx1 Y A
  }
} -returnCodes error -match glob -result {asap7sc7p5t_TEST1_RVT_TT_nldm_000000.lib, TESTx1_ASAP7_75t_R: the group that opens at character * is not closed}

test kitlib-6.10 {an attribute with no value is an error} -body {
  with_kit no_value [list [string map {"timing_sense : negative_unate;" "timing_sense : ;"} $case_text]] {
    betsi::kit::arc_tables R TESTx1 Y A
  }
} -returnCodes error -result {asap7sc7p5t_TEST1_RVT_TT_nldm_000000.lib, TESTx1_ASAP7_75t_R: the attribute timing_sense has no value ending in ;}

test kitlib-6.11 {an unknown timing sense is an error} -body {
  with_kit sense [list [string map {"timing_sense : negative_unate;" "timing_sense : negative;"} $case_text]] {
    betsi::kit::arc_tables R TESTx1 Y A
  }
} -returnCodes error -result {TESTx1_ASAP7_75t_R A to Y: timing_sense "negative" is not one of positive_unate, negative_unate, non_unate}

test kitlib-6.12 {a capacitance unit of 1pf scales the pin capacitance to farads} -body {
  with_kit picofarad [list [string map {"(1,ff)" "(1,pf)"} $case_text]] {
    list [betsi::kit::pin_capacitance R TESTx1 A] [dict get [lindex [betsi::kit::arc_tables R TESTx1 Y A] 0] capacitance_scale]
  }
} -result {5e-13 1e-12}

test kitlib-6.13 {a file that changes is read again} -body {
  with_kit changed [list $case_text] {
    set before [betsi::kit::pin_capacitance R TESTx1 A]
    betsi::spice::write_file [betsi::kit::cell_liberty R TESTx1] [string map {"capacitance : 0.5;" "capacitance : 0.75;"} $case_text]
    list $before [format %.6g [betsi::kit::pin_capacitance R TESTx1 A]]
  }
} -result {5e-16 7.5e-16}

cleanupTests
