source [file join [file dirname [info script]] common.tcl]

# A hand-made library: INVx1 with one unconditional arc, and an XNOR2 of the test's own
# whose arcs carry a when. Times are in s, capacitances in F and leakage in W.

betsi::cells::cell TESTXNOR {
  drive 1
  pins {
    A {direction input}
    B {direction input}
    Y {direction output function "!(A ^ B)"}
  }
}

set slews {5e-12 10e-12}
set loads {0.72e-15 1.44e-15 2.88e-15}
set tables {
  cell_rise       {{12.5e-12 15e-12 20e-12} {14e-12 17e-12 22.5e-12}}
  rise_transition {{8e-12 11e-12 17e-12} {9.5e-12 12e-12 18e-12}}
  cell_fall       {{10e-12 12.25e-12 16e-12} {11e-12 13e-12 17.5e-12}}
  fall_transition {{6e-12 9e-12 14e-12} {7e-12 10e-12 15.5e-12}}
}

proc arc {related sense when} {
  return [dict create pin Y related $related sense $sense when $when slews $::slews loads $::loads tables $::tables]
}

set cells [dict create \
  INVx1 [dict create \
    arcs [list [arc A negative_unate ""]] \
    pins {A {rise 0.5e-15 fall 0.7e-15}} \
    leakage {{!A 1.5e-11} {A 2.5e-11}} \
    area 0.04374] \
  TESTXNOR [dict create \
    arcs [list [arc A negative_unate !B] [arc A positive_unate B] [arc B negative_unate !A] [arc B positive_unate A]] \
    pins {A {rise 0.6e-15 fall 0.6e-15} B {rise 0.55e-15 fall 0.65e-15}} \
    leakage {{{!A * !B} 1e-11} {{!A * B} 2e-11} {{A * !B} 3e-11} {{A * B} 4e-11}} \
    area 0.08748]]

set header [betsi::kit::liberty_header R]
set ctx [dict create flavour R corner tt vdd 0.7 temp 25 header $header]
set path [file join [test_build liberty] R_tt.lib]

proc library_text {{path ""}} {
  set handle [open [expr {$path eq "" ? $::path : $path}]]
  set text [read $handle]
  close $handle
  return $text
}

# The text of one cell group
proc cell_text {name {path ""}} {
  set text [library_text $path]
  set start [string first "  cell ($name) \{" $text]
  if {$start < 0} {
    error "no cell $name in [expr {$path eq "" ? $::path : $path}]"
  }
  set end [string first "\n  cell (" $text [expr {$start + 1}]]
  return [string range $text $start [expr {$end < 0 ? "end" : $end}]]
}

# The value of a simple attribute, first found
proc attribute {text name} {
  if {![regexp "\\m$name\\s*:\\s*(\[^;\]*);" $text -> value]} {
    error "no attribute $name"
  }
  return [string trim $value \"]
}

test liberty-1.1 {write gives back the path it wrote} -body {
  set written [betsi::liberty::write $path $ctx $cells "liberty.test"]
  list [expr {$written eq $path}] [file isfile $path]
} -result {1 1}

test liberty-1.2 {units and thresholds are copied from the shipped header} -body {
  set text [library_text]
  set wrong {}
  foreach key {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
               input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
               slew_upper_threshold_pct_fall slew_derate_from_library} {
    if {[attribute $text $key] ne [dict get $header $key]} {
      lappend wrong $key
    }
  }
  list $wrong [regexp {capacitive_load_unit \(1,ff\);} $text]
} -result {{} 1}

test liberty-1.3 {the corner's voltage, map and operating conditions} -body {
  set text [library_text]
  list [attribute $text nom_voltage] [attribute $text nom_temperature] \
    [regexp {voltage_map \(VDD, 0.7\);} $text] [regexp {operating_conditions \(PVT_0P7V_25C\)} $text] \
    [attribute $text default_operating_conditions]
} -result {0.7 25 1 1 PVT_0P7V_25C}

test liberty-1.4 {the library is named after flavour and corner} -body {
  regexp -inline {library \(\S+\)} [library_text]
} -result {{library (betsi_asap7_R_tt)}}

test liberty-2.1 {area} -body {
  attribute [cell_text INVx1_ASAP7_75t_R] area
} -result 0.04374

test liberty-2.2 {delays in ps and loads in fF} -body {
  set text [cell_text INVx1_ASAP7_75t_R]
  regexp {cell_rise \(delay_template_2x3\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \( \\\s*"([^"]*)", \\\s*"([^"]*)" \\} $text -> index_1 index_2 first second
  list $index_1 $index_2 $first $second
} -result {{5, 10} {0.72, 1.44, 2.88} {12.5, 15, 20} {14, 17, 22.5}}

test liberty-2.3 {capacitance is the mean of rise and fall, in fF} -body {
  set text [cell_text INVx1_ASAP7_75t_R]
  list [attribute $text capacitance] [attribute $text rise_capacitance] [attribute $text fall_capacitance]
} -result {0.6 0.5 0.7}

test liberty-2.4 {cell leakage is the mean of the states, in pW} -body {
  set text [cell_text INVx1_ASAP7_75t_R]
  list [attribute $text cell_leakage_power] [regexp -all -inline {when : "[^"]*";\s*value : [^;]*;} $text]
} -result {20 {{when : "!A";
      value : 15;} {when : "A";
      value : 25;}}}

test liberty-2.5 {every timing group holds the four tables} -body {
  set text [library_text]
  lmap kind {cell_rise rise_transition cell_fall fall_transition} {regexp -all "\\m$kind \\(delay_template_2x3\\)" $text}
} -result {5 5 5 5}

test liberty-2.6 {an unconditional arc has no when} -body {
  set text [cell_text INVx1_ASAP7_75t_R]
  set timing [string range $text [string first "timing ()" $text] end]
  list [regexp {\mwhen\M} $timing] [regexp {sdf_cond} $timing]
} -result {0 0}

test liberty-2.7 {arcs with a when carry it and its sdf_cond in SDF terms} -body {
  set text [cell_text TESTXNOR_ASAP7_75t_R]
  regexp -all -inline {related_pin : "[AB]";\s*timing_sense : \w+;\s*timing_type : combinational;\s*when : "[^"]*";\s*sdf_cond : "[^"]*";} $text
} -match glob -result {*related_pin : "A";*negative_unate;*when : "!B";*sdf_cond : "B == 1'b0";*related_pin : "A";*positive_unate;*when : "B";*sdf_cond : "B == 1'b1";*related_pin : "B";*negative_unate;*when : "!A";*related_pin : "B";*positive_unate;*when : "A";*}

test liberty-2.9 {sdf_cond of a sum of products, and a when it can't write} -body {
  list [betsi::liberty::sdf_condition "(A * !B) + (!A * B)"] [catch {betsi::liberty::sdf_condition "A ^ B"}]
} -result {{(A == 1'b1 && B == 1'b0) || (A == 1'b0 && B == 1'b1)} 1}

test liberty-2.8 {an input with no measured capacitance is an error} -body {
  set broken $cells
  dict set broken INVx1 pins {}
  betsi::liberty::write [file join [test_build liberty_missing] R_tt.lib] $ctx $broken "liberty.test"
} -returnCodes error -result {INVx1_ASAP7_75t_R: input A has no measured capacitance}

# condition names

test liberty-3.1 {condition name of 0.45 V and 125 C} -body {
  betsi::liberty::condition_name 0.45 125
} -result PVT_0P45V_125C

test liberty-3.2 {condition name of a whole volt and a negative temperature} -body {
  betsi::liberty::condition_name 1 -40
} -result PVT_1P0V_M40C

# A cell with two outputs

set two_path [file join [test_build liberty_two] R_tt.lib]
set fax1 [dict create \
  arcs [list [dict replace [arc A negative_unate ""] pin CON] [dict replace [arc B positive_unate "A * !CI"] pin SN]] \
  pins {A {rise 0.6e-15 fall 0.6e-15} B {rise 0.6e-15 fall 0.6e-15} CI {rise 0.5e-15 fall 0.5e-15}} \
  leakage {{{!A * !B * !CI} 1e-11} {{A * B * CI} 2e-11}} \
  area 0.2187]
betsi::liberty::write $two_path $ctx [dict create INVx1 [dict get $cells INVx1] FAx1 $fax1] test

proc comments {name} {
  return [regexp -all -inline -line {^\s*/\*.*\*/\s*$} [cell_text $name $::two_path]]
}

test liberty-5.1 {FAx1's cell says that both outputs carried the arc's load, in one comment line; INVx1's has none} -body {
  list [comments FAx1_ASAP7_75t_R] [comments INVx1_ASAP7_75t_R]
} -result {{{    /* Every output (CON, SN) carried the arc's load when this cell was characterised. */}} {}}

test liberty-5.2 {the comment stands inside the cell group, ahead of its area} -body {
  set text [cell_text FAx1_ASAP7_75t_R $two_path]
  list [string first "  cell (FAx1_ASAP7_75t_R) \{" $text] \
    [expr {[string first "/* Every output" $text] < [string first "area :" $text]}]
} -result {0 1}

# OpenSTA reads the library back

test liberty-4.1 {OpenSTA reads the library with no warning or error} -body {
  set script [file join [test_build liberty_sta] read.tcl]
  set handle [open $script w]
  puts $handle "read_liberty $path"
  puts $handle {puts "lib cells: [llength [get_lib_cells betsi_asap7_R_tt/*]]"}
  close $handle
  set code [catch {exec sta -no_init -exit $script 2>@1} output]
  list $code [regexp -all -inline -nocase -line {^.*(warning|error).*$} $output] [regexp -inline {lib cells: \d+} $output]
} -result {0 {} {{lib cells: 2}}}

test liberty-4.2 {OpenSTA reads the two-output library, comment and all, with no warning or error} -body {
  set script [file join [test_build liberty_sta_two] read.tcl]
  set handle [open $script w]
  puts $handle "read_liberty $two_path"
  puts $handle {puts "lib cells: [llength [get_lib_cells betsi_asap7_R_tt/*]]"}
  close $handle
  set code [catch {exec sta -no_init -exit $script 2>@1} output]
  list $code [regexp -all -inline -nocase -line {^.*(warning|error).*$} $output] [regexp -inline {lib cells: \d+} $output]
} -result {0 {} {{lib cells: 2}}}

cleanupTests
