source [file join [file dirname [info script]] common.tcl]

# netlist text for ngspice

set netlist_text {* cell TESTINV
*
.subckt TESTINV VSS VDD A Y
* A A
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162

c1 A VSS 1.5e-17 $X=0.1 $Y=0.2
.ends
}

test kit-1.1 {for_ngspice renames M to NM and drops W, $ annotations, comments and empty lines} -body {
  betsi::kit::for_ngspice $netlist_text
} -result {.subckt TESTINV VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
c1 A VSS 1.5e-17
.ends
}

test kit-1.2 {for_ngspice leaves no continuation line behind} -body {
  regexp -line {^\+} [betsi::kit::for_ngspice $netlist_text]
} -result 0

set two_cells {.subckt PM_CELLA%A vss 1 2
c1 1 vss 1e-18
.ends
.subckt CELLA VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
.subckt PM_CELLAB%A vss 1 2
c1 1 vss 2e-18
.ends
.subckt PM_CELLB%A vss 1 2
c1 1 vss 3e-18
.ends
.subckt CELLB VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
}

test kit-2.1 {extract keeps the cell and its own PM_ subcircuits only} -body {
  set text [betsi::kit::extract $two_cells CELLA]
  regexp -all -inline -line {^\.subckt \S+} $text
} -result {{.subckt CELLA} {.subckt PM_CELLA%A}}

test kit-2.2 {extract of a cell the text lacks is an error} -body {
  betsi::kit::extract $two_cells CELLC
} -returnCodes error -result {the kit netlist has no cell CELLC}

# kit, flavour and PDK_ROOT

test kit-3.1 {a kit that is not on this machine is an error naming it} -body {
  betsi::kit::netlist nokit R INVx1
} -returnCodes error -match glob -result {kit nokit is not on this machine*}

test kit-3.2 {a flavour the kit lacks is an error} -body {
  betsi::kit::netlist asap7 XL INVx1
} -returnCodes error -match glob -result {kit asap7 has no flavour XL*}

test kit-3.3 {PDK_ROOT at an empty folder is an error naming the missing kit} -setup {
  set saved $::env(PDK_ROOT)
  set ::env(PDK_ROOT) [test_build kit_empty]
} -body {
  betsi::kit::netlist_file asap7 R
} -cleanup {
  set ::env(PDK_ROOT) $saved
} -returnCodes error -result "the asap7 kit is missing: no folder [file join $project build test kit_empty asap7]"

test kit-3.4 {PDK_ROOT unset is an error} -setup {
  set saved $::env(PDK_ROOT)
  unset ::env(PDK_ROOT)
} -body {
  betsi::kit::netlist_file asap7 R
} -cleanup {
  set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set, so the asap7 kit can't be found}

test kit-3.5 {INVx1 R from the kit has two N devices and no W or $ outside its title comment} -body {
  set text [betsi::kit::netlist asap7 R INVx1]
  set body [join [lsearch -all -inline -not [split $text \n] {[*]*}] \n]
  list [llength [regexp -all -inline -line {^NM\S*} $body]] [regexp -nocase {\sW=} $body] [string match {*$*} $body]
} -result {2 0 0}

test kit-3.6 {a cell the kit lacks is an error naming the flavour and file} -body {
  betsi::kit::netlist asap7 R NOPEx1
} -returnCodes error -result {the kit netlist has no cell NOPEx1_ASAP7_75t_R (flavour R, asap7sc7p5t_28_R.sp)}

# LEF area

test kit-4.1 {lef_area of NAND3xp33 R is 0.27 by 0.27} -body {
  betsi::kit::lef_area R NAND3xp33
} -result [expr {0.27 * 0.27}]

test kit-4.2 {lef_area of a cell the LEF lacks is an error} -body {
  betsi::kit::lef_area R NOPEx1
} -returnCodes error -result {the R LEF has no MACRO NOPEx1_ASAP7_75t_R}

# Liberty header

test kit-5.1 {the shipped R header: units, thresholds and slew derate} -body {
  set header [betsi::kit::liberty_header R]
  lmap key {time_unit capacitive_load_unit input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_rise
            slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
            slew_derate_from_library} {dict get $header $key}
} -result {1ps {1 ff} 50 50 50 50 10 10 90 90 1}

set header_text {library (test_lib) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  cell (X) {
    area : 1;
  }
}
}

test kit-5.2 {parse_header reads a header written here} -body {
  dict get [betsi::kit::parse_header $header_text] current_unit
} -result 1mA

test kit-5.3 {removing any one attribute is an error naming it} -body {
  set wrong {}
  foreach key $betsi::kit::header_keys {
    set text [regsub -line "^\\s*$key\\M.*$" $header_text ""]
    if {![catch {betsi::kit::parse_header $text test} message] || $message ni [list "test: no readable $key"]} {
      lappend wrong $key
    }
  }
  set wrong
} -result {}

test kit-5.4 {an attribute that stands only inside a cell is not read} -body {
  set text [regsub -line {^\s*time_unit.*$} $header_text ""]
  betsi::kit::parse_header [string map {"area : 1;" "time_unit : \"1ps\";"} $text] test
} -returnCodes error -result {test: no readable time_unit}

test kit-5.5 {text with no library group is an error} -body {
  betsi::kit::parse_header [string map {"library (test_lib)" "group (test_lib)"} $header_text] test
} -returnCodes error -result {test: no library group}

test kit-5.6 {a threshold that is a word is an error} -body {
  betsi::kit::parse_header [string map {"input_threshold_pct_rise : 50" "input_threshold_pct_rise : half"} $header_text] test
} -returnCodes error -result {test: input_threshold_pct_rise "half" is not a number}

test kit-5.7 {slew thresholds out of order are an error} -body {
  betsi::kit::parse_header [string map {"slew_lower_threshold_pct_rise : 10" "slew_lower_threshold_pct_rise : 90"
                                         "slew_upper_threshold_pct_rise : 90" "slew_upper_threshold_pct_rise : 10"} $header_text] test
} -returnCodes error -result {test: slew thresholds 90 and 10 for rise are out of order}

test kit-5.8 {equal slew thresholds are an error} -body {
  betsi::kit::parse_header [string map {"slew_lower_threshold_pct_fall : 10" "slew_lower_threshold_pct_fall : 90"} $header_text] test
} -returnCodes error -result {test: slew thresholds 90 and 90 for fall are out of order}

test kit-5.9 {a unit that is not a unit is an error} -body {
  betsi::kit::parse_header [string map {{time_unit : "1ps"} {time_unit : "ps"}} $header_text] test
} -returnCodes error -result {test: time_unit "ps" is not a unit}

test kit-5.10 {a capacitance unit other than ff or pf is an error} -body {
  betsi::kit::parse_header [string map {"(1,ff)" "(1,nf)"} $header_text] test
} -returnCodes error -result {test: capacitive_load_unit (1,nf) is not a capacitance unit}

test kit-5.11 {read_text of a missing file is an error} -body {
  betsi::kit::read_text [file join [test_build kit] none.lib]
} -returnCodes error -match glob -result {no Liberty file *none.lib}

# voltage unit

test kit-5.12 {a voltage unit of 1V is read} -body {
  dict get [betsi::kit::parse_header $header_text test] voltage_unit
} -result 1V

test kit-5.13 {a voltage unit of 1mV is an error} -body {
  betsi::kit::parse_header [string map {{voltage_unit : "1V"} {voltage_unit : "1mV"}} $header_text] test
} -returnCodes error -result {test: voltage_unit "1mV" is not 1V, and every voltage is written in volts}

test kit-5.14 {a voltage unit of 10V is an error} -body {
  betsi::kit::parse_header [string map {{voltage_unit : "1V"} {voltage_unit : "10V"}} $header_text] test
} -returnCodes error -result {test: voltage_unit "10V" is not 1V, and every voltage is written in volts}

# unit scales

test kit-6.1 {unit_scale of the header's units} -body {
  lmap unit {1ps 1pW 1mA 1V 1kohm 1ff 10ps} {betsi::kit::unit_scale $unit}
} -result {1e-12 1e-12 0.001 1 1000.0 1e-15 1e-11}

test kit-6.2 {unit_scale of 1ohm, a Liberty resistance unit} -body {
  betsi::kit::unit_scale 1ohm
} -result 1

test kit-6.3 {a unit with no number is an error} -body {
  betsi::kit::unit_scale ps
} -returnCodes error -result {"ps" is not a unit}

test kit-6.4 {a unit with an unknown prefix is an error} -body {
  betsi::kit::unit_scale 1xs
} -returnCodes error -result {"1xs" has no known prefix}

test kit-6.5 {a unit with the prefix M is an error} -body {
  betsi::kit::unit_scale 1MW
} -returnCodes error -result {"1MW" has no known prefix}

# SPICE numbers

test kit-7.1 {SPICE numbers with and without a scale} -body {
  lmap text {0.0170139f 2e-08 10meg 1.5P 3 10u 1m 1e-05} {format %.6g [betsi::kit::number $text]}
} -result {1.70139e-17 2e-08 1e+07 1.5e-12 3 1e-05 0.001 1e-05}

test kit-7.2 {a garbled number is an error} -body {
  betsi::kit::number 1e-0x5
} -returnCodes error -result {"1e-0x5" is not a SPICE number}

# Resistors below 1 mOhm

proc raised {lines} {
  lassign [betsi::kit::raise_resistors [join $lines \n] TESTCELL] text count
  list [split $text \n] $count
}

test kit-8.1 {0.99 mOhm is raised to 1 mOhm, 1 mOhm and 1.01 mOhm are kept} -body {
  raised {{r1 a b 0.99m} {r2 a b 1m} {r3 a b 1.01m} {R4 a b 0.001}}
} -result {{{r1 a b 0.001} {r2 a b 1m} {r3 a b 1.01m} {R4 a b 0.001}} 1}

test kit-8.2 {10 uOhm written as 10u or 1e-05 is raised, whatever the case of the name} -body {
  raised {{r16 1 7 1e-05} {R17 2 8 10u} {r18 3 9 2meg}}
} -result {{{r16 1 7 0.001} {R17 2 8 0.001} {r18 3 9 2meg}} 2}

test kit-8.3 {lines other than resistors pass unchanged, and the text keeps its last newline} -body {
  betsi::kit::raise_resistors ".subckt X a b\nc1 a b 1e-18\nNM0 a b b b nmos_rvt L=2e-08 nfin=3\nr1 a b 2\n.ends\n" TESTCELL
} -result [list ".subckt X a b\nc1 a b 1e-18\nNM0 a b b b nmos_rvt L=2e-08 nfin=3\nr1 a b 2\n.ends\n" 0]

test kit-8.4 {a garbled resistance is an error naming the cell and the line} -body {
  raised {{r1 a b 1e-05} {r2 a b 1x-05}}
} -returnCodes error -result {TESTCELL: can't read the resistor "r2 a b 1x-05"}

test kit-8.5 {a resistor line with no value is an error} -body {
  raised {{r1 a b}}
} -returnCodes error -result {TESTCELL: can't read the resistor "r1 a b"}

test kit-8.6 {a resistor line with a field too many is an error} -body {
  raised {{r1 a b 1e-05 tc1=0}}
} -returnCodes error -result {TESTCELL: can't read the resistor "r1 a b 1e-05 tc1=0"}

test kit-8.7 {a resistance of zero or below is an error, not raised} -body {
  list [catch {raised {{r1 a b 0}}} message] $message [catch {raised {{r1 a b -1e-05}}} message] $message
} -result {1 {TESTCELL: can't read the resistor "r1 a b 0"} 1 {TESTCELL: can't read the resistor "r1 a b -1e-05"}}

# FAx1_R from the kit: its resistors as the kit file has them, counted here
proc low_resistors {text} {
  set count 0
  foreach {- value} [regexp -all -inline -line -nocase {^r\S*\s+\S+\s+\S+\s+(\S+)\s*$} $text] {
    incr count [expr {[betsi::kit::number $value] < 1e-3}]
  }
  return $count
}

set kit_text [betsi::spice::read_file [betsi::kit::netlist_file asap7 R]]
set fax1_raw [betsi::kit::for_ngspice [betsi::kit::extract $kit_text FAx1_ASAP7_75t_R]]
set fax1_path [lindex [betsi::kit::write_netlists asap7 R FAx1 [test_build kit_fax1]] 0]
set fax1_written [betsi::spice::read_file $fax1_path]

test kit-9.1 {the kit's FAx1_R holds resistors below 1 mOhm, and the written netlist none} -body {
  set kit_count [low_resistors $fax1_raw]
  list [expr {$kit_count > 0}] [low_resistors $fax1_written]
} -result {1 0}

test kit-9.2 {the written FAx1_R netlist's first line states the count raised} -body {
  set kit_count [low_resistors $fax1_raw]
  string match "*; $kit_count resistors below 1 mOhm raised to 1 mOhm" [lindex [split $fax1_written \n] 0]
} -result 1

test kit-9.3 {the written FAx1_R netlist keeps every resistor line of the kit's} -body {
  set pattern {^r\S*\s+\S+\s+\S+}
  expr {[regexp -all -inline -line -nocase $pattern $fax1_raw] eq [regexp -all -inline -line -nocase $pattern $fax1_written]}
} -result 1

# the first 10 uOhm resistor of FAx1_R garbled, in a kit of one cell
set garbled [regsub -line {^(r\S*\s+\S+\s+\S+\s+)1e-05$} $fax1_raw {\11x-05}]
regexp -line {^r\S*\s+\S+\s+\S+\s+1x-05$} $garbled garbled_line

test kit-9.4 {a garbled resistor in the kit file stops the netlist step, naming the line, cell, flavour and file} -setup {
  set saved $::env(PDK_ROOT)
  set fake [test_build kit_garbled]
  set ::env(PDK_ROOT) $fake
  betsi::spice::write_file [file join $fake asap7 netlist asap7sc7p5t_28_R.sp] $garbled
} -body {
  betsi::kit::netlist asap7 R FAx1
} -cleanup {
  set ::env(PDK_ROOT) $saved
} -returnCodes error -result "FAx1_ASAP7_75t_R: can't read the resistor \"$garbled_line\" (flavour R, asap7sc7p5t_28_R.sp)"

cleanupTests
