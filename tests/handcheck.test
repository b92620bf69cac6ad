# NAND3xp33_R, A to Y at 20 ps and 1.44 fF: a deck of our own against liberty/sample/R_tt.lib

source [file join [file dirname [info script]] common.tcl]

set folder [file join [test_build handcheck] nand3]
set library [file join $project liberty sample R_tt.lib]
set cell NAND3xp33_ASAP7_75t_R

proc read_text {path} {
  if {![file isfile $path]} {
    error "no file $path"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# Hand deck

proc run_hand_deck {folder} {
  set deck [read_text [case_file nand3_hand.sp]]
  set netlist [file join $::project build netlists R $::cell.sp]
  if {![file isfile $netlist]} {
    error "no netlist $netlist; run bin/betsi netlists first"
  }
  foreach token {MODELS NETLIST} {
    if {[llength [regexp -all -inline "\\m$token\\M" $deck]] != 1} {
      error "nand3_hand.sp must hold $token exactly once"
    }
  }
  set log [own_deck $folder nand3_hand [string map [list MODELS [betsi::kit::model_card] NETLIST $netlist] $deck]]
  if {![regexp {Doing analysis at TEMP = 25\.0+ } $log]} {
    error "the hand deck's log shows no analysis at 25 C"
  }
  set values [dict create]
  foreach name {tphl tplh tfall trise} {
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $log -> value]} {
      error "the hand deck's log lacks $name"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || $value <= 0} {
      error "the hand deck's $name is \"$value\""
    }
    # seconds to ps, the library's time unit
    dict set values $name [expr {$value * 1e12}]
  }
  return $values
}

# Liberty

# Body of the group whose head ends at the opening brace at index start
proc group_body {text start} {
  set depth 0
  set length [string length $text]
  for {set at $start} {$at < $length} {incr at} {
    set char [string index $text $at]
    if {$char eq "\{"} {
      incr depth
    } elseif {$char eq "\}"} {
      incr depth -1
      if {$depth == 0} {
        return [string range $text [expr {$start + 1}] [expr {$at - 1}]]
      }
    }
  }
  error "a group that starts at character $start never closes"
}

proc timing_group {text cell related} {
  if {![regexp -indices "\\mcell\\s*\\(\\s*$cell\\s*\\)\\s*\\x7b" $text head]} {
    error "the library has no cell $cell"
  }
  set body [group_body $text [lindex $head 1]]
  set found {}
  foreach head [regexp -all -inline -indices {\mtiming\s*\(\s*\)\s*\{} $body] {
    set timing [group_body $body [lindex $head 1]]
    if {[regexp "related_pin\\s*:\\s*\"$related\"\\s*;" $timing]} {
      lappend found $timing
    }
  }
  if {[llength $found] != 1} {
    error "cell $cell has [llength $found] timing groups with related_pin \"$related\", not one"
  }
  return [lindex $found 0]
}

proc numbers {text what} {
  set found {}
  foreach word [split $text ,] {
    set word [string trim $word]
    if {![string is double -strict $word]} {
      error "$what holds \"$word\""
    }
    lappend found $word
  }
  return $found
}

# {index_1 index_2 rows} of one table of a timing group
proc lookup_table {timing name} {
  if {![regexp -indices "\\m$name\\s*\\(\[^)\]*\\)\\s*\\x7b" $timing head]} {
    error "the timing group has no $name"
  }
  set body [group_body $timing [lindex $head 1]]
  if {![regexp {index_1\s*\(\s*"([^"]*)"\s*\)\s*;} $body -> first]
      || ![regexp {index_2\s*\(\s*"([^"]*)"\s*\)\s*;} $body -> second]
      || ![regexp {values\s*\((.*)\)\s*;} $body -> values]} {
    error "$name lacks index_1, index_2 or values"
  }
  set slews [numbers $first "$name index_1"]
  set loads [numbers $second "$name index_2"]
  set rows {}
  foreach {- row} [regexp -all -inline {"([^"]*)"} $values] {
    set row [numbers $row "$name values"]
    if {[llength $row] != [llength $loads]} {
      error "$name has a row of [llength $row] values for [llength $loads] loads"
    }
    lappend rows $row
  }
  if {[llength $rows] != [llength $slews]} {
    error "$name has [llength $rows] rows for [llength $slews] slews"
  }
  return [list $slews $loads $rows]
}

# The entry at a grid point; a point off the grid is an error, not an interpolation
proc grid_entry {table name slew load} {
  lassign $table slews loads rows
  set row [lsearch -exact -real $slews $slew]
  set column [lsearch -exact -real $loads $load]
  if {$row < 0} {
    error "$name index_1 ([join $slews {, }]) has no point at $slew"
  }
  if {$column < 0} {
    error "$name index_2 ([join $loads {, }]) has no point at $load"
  }
  return [lindex $rows $row $column]
}

proc library_values {} {
  set text [read_text $::library]
  if {![regexp {time_unit\s*:\s*"1ps"\s*;} $text] || ![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*ff\s*\)\s*;} $text]} {
    error "$::library is not in ps and fF"
  }
  set timing [timing_group $text $::cell A]
  set values [dict create]
  foreach name {cell_rise cell_fall rise_transition fall_transition} {
    dict set values $name [grid_entry [lookup_table $timing $name] $name 20 1.44]
  }
  return $values
}

proc apart {a b} {
  return [format %.2f%% [expr {100.0 * abs($a - $b) / max(abs($a), abs($b))}]]
}

# "" when the library's entry lies within 1% of factor times the deck's measure
proc against {table measure {factor 1}} {
  set lib [dict get $::lib_values $table]
  set deck [expr {$factor * [dict get $::deck_values $measure]}]
  if {[near $lib $deck 0.01]} {
    return ""
  }
  return "$table [format %.4f $lib] ps, deck $measure [format %.4f $deck] ps, [apart $lib $deck] apart"
}

test handcheck-1.1 {the hand deck runs at 25 C and prints its four measures} -body {
  set deck_values [run_hand_deck $folder]
  lsort [dict keys $deck_values]
} -result {tfall tphl tplh trise}

test handcheck-1.2 {20 ps and 1.44 fF are grid points of the four A to Y tables} -body {
  set lib_values [library_values]
  lsort [dict keys $lib_values]
} -result {cell_fall cell_rise fall_transition rise_transition}

test handcheck-1.3 {a slew that is not a grid point is refused} -body {
  set timing [timing_group [read_text $library] $cell A]
  grid_entry [lookup_table $timing cell_rise] cell_rise 25 1.44
} -returnCodes error -match glob -result {cell_rise index_1 (*) has no point at 25}

test handcheck-2.1 {cell_rise lies within 1% of the deck's tplh} -body {
  against cell_rise tplh
} -result {}

test handcheck-2.2 {cell_fall lies within 1% of the deck's tphl} -body {
  against cell_fall tphl
} -result {}

test handcheck-2.3 {rise_transition lies within 1% of the deck's rising slew} -body {
  against rise_transition trise
} -result {}

test handcheck-2.4 {fall_transition lies within 1% of the deck's falling slew} -body {
  against fall_transition tfall
} -result {}

test handcheck-3.1 {cell_rise against the deck's tphl, the other edge, misses by more than 1%} -body {
  expr {[against cell_rise tphl] ne ""}
} -result 1

test handcheck-3.2 {cell_rise against twice the deck's tplh misses by more than 1%} -body {
  expr {[against cell_rise tplh 2] ne ""}
} -result 1

# Pin capacitance and leakage of the same cell, from a second deck of our own

proc run_static_deck {folder} {
  set deck [string map [list MODELS [betsi::kit::model_card] NETLIST [file join $::project build netlists R $::cell.sp]] \
    [read_text [case_file nand3_hand_static.sp]]]
  set log [own_deck $folder static $deck]
  set values [dict create]
  foreach name {qrise qfall leak_high} {
    if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
      error "the static deck's log lacks $name"
    }
    dict set values $name $value
  }
  return $values
}

proc pin_attribute {text cell pin name} {
  if {![regexp -indices "\\mcell\\s*\\(\\s*$cell\\s*\\)\\s*\\x7b" $text head]} {
    error "the library has no cell $cell"
  }
  set body [group_body $text [lindex $head 1]]
  if {![regexp -indices "\\mpin\\s*\\(\\s*$pin\\s*\\)\\s*\\x7b" $body head]} {
    error "$cell has no pin $pin"
  }
  if {![regexp "\\m$name\\s*:\\s*(\\S+)\\s*;" [group_body $body [lindex $head 1]] -> value]} {
    error "pin $pin of $cell has no $name"
  }
  return $value
}

proc leakage_when {text cell when} {
  if {![regexp -indices "\\mcell\\s*\\(\\s*$cell\\s*\\)\\s*\\x7b" $text head]} {
    error "the library has no cell $cell"
  }
  set body [group_body $text [lindex $head 1]]
  set at [string first "when : \"$when\";" $body]
  if {$at < 0 || ![regexp {^when : "[^"]*";\s*value : (\S+);} [string range $body $at end] -> value]} {
    error "$cell has no leakage_power when \"$when\""
  }
  return $value
}

test handcheck-4.1 {the static deck runs and prints its charges and leakage} -body {
  set static_values [run_static_deck [file join [test_build handcheck_static] nand3]]
  lsort [dict keys $static_values]
} -result {leak_high qfall qrise}

test handcheck-4.2 {rise_capacitance of A lies within 2% of the deck's charge over swing} -body {
  set library_text [read_text $library]
  set deck [expr {-[dict get $static_values qrise] / 0.7 * 1e15}]
  set lib [pin_attribute $library_text $cell A rise_capacitance]
  list [near $lib $deck 0.02] [near $lib [expr {2 * $deck}] 0.02]
} -result {1 0}

test handcheck-4.3 {fall_capacitance of A lies within 2% of the deck's charge over swing} -body {
  set deck [expr {[dict get $static_values qfall] / 0.7 * 1e15}]
  set lib [pin_attribute $library_text $cell A fall_capacitance]
  list [near $lib $deck 0.02] [near $lib [expr {2 * $deck}] 0.02]
} -result {1 0}

test handcheck-4.4 {leakage with A, B and C high lies within 2% of the deck's, in pW} -body {
  set deck [expr {[dict get $static_values leak_high] * 1e12}]
  set lib [leakage_when $library_text $cell "A * B * C"]
  list [near $lib $deck 0.02] [near $lib [expr {2 * $deck}] 0.02]
} -result {1 0}

cleanupTests
