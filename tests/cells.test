source [file join [file dirname [info script]] common.tcl]

# The function's value in every assignment of pins, first pin most significant
proc truth {function pins} {
  lmap levels [betsi::cells::assignments $pins] {betsi::cells::evaluate $function $levels}
}

# Liberty functions

test cells-1.1 {parse splits a function into tokens} -body {
  betsi::cells::parse "(!A)"
} -result {{op (} {op !} {name A} {op )}}

test cells-1.2 {inverter} -body {
  truth "(!A)" A
} -result {1 0}

test cells-1.3 {three-input NAND is low only with every input high} -body {
  truth "(!(A * B * C))" {A B C}
} -result {1 1 1 1 1 1 1 0}

test cells-1.4 {exclusive or} -body {
  truth "A ^ B" {A B}
} -result {0 1 1 0}

test cells-1.5 {brackets, and and not} -body {
  truth "(A + B) * !C" {A B C}
} -result {0 0 1 0 1 0 1 0}

test cells-1.6 {& binds tighter than |: A | (B & C)} -body {
  truth "A | B & C" {A B C}
} -result {0 0 0 1 1 1 1 1}

test cells-1.7 {constants} -body {
  list [betsi::cells::evaluate "1" {}] [betsi::cells::evaluate "0" {}] \
    [betsi::cells::evaluate "A * 0" {A 1}] [betsi::cells::evaluate "A + 1" {A 0}]
} -result {1 0 0 1}

test cells-1.8 {a character outside Liberty's functions is an error} -body {
  betsi::cells::parse "A \$ B"
} -returnCodes error -result {can't read the function "A $ B" at "$ B"}

test cells-1.9 {a function with a dangling operator is an error} -body {
  betsi::cells::evaluate "A +" {A 1}
} -returnCodes error -match glob -result {can't evaluate the function "A +"*}

test cells-1.10 {an empty function is an error} -body {
  betsi::cells::parse "  "
} -returnCodes error -result {the function is empty}

test cells-1.11 {a name without a level is an error} -body {
  betsi::cells::evaluate "A * B" {A 1}
} -returnCodes error -result {the function "A * B" uses B, which has no level}

test cells-1.12 {a level other than 0 or 1 is an error} -body {
  betsi::cells::evaluate "A * B" {A 1 B 2}
} -returnCodes error -result {B has level 2}

test cells-1.13 {names_in lists each name once, in order} -body {
  betsi::cells::names_in "(A * B) + (!A * C)"
} -result {A B C}

# assignments and when strings

test cells-2.1 {assignments count up with the first pin most significant} -body {
  betsi::cells::assignments {A B}
} -result {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}

test cells-2.2 {no pins give one empty assignment} -body {
  betsi::cells::assignments {}
} -result {{}}

test cells-2.3 {when joins the levels with *} -body {
  betsi::cells::when {A 1 B 0 C 1}
} -result {A * !B * C}

# arcs of the shipped cell table

test cells-3.1 {INVx1 has one negative arc with no side state and no when} -body {
  betsi::cells::arcs INVx1
} -result {{pin Y related A sense negative_unate states {{}} when {}}}

test cells-3.2 {NAND2xp33: each input is negative with the other input high} -body {
  lmap arc [betsi::cells::arcs NAND2xp33] {dict values $arc}
} -result {{Y A negative_unate {{B 1}} {}} {Y B negative_unate {{A 1}} {}}}

test cells-3.3 {NAND3xp33 A has the single side state B=1 C=1 and no when} -body {
  set arcs [betsi::cells::arcs NAND3xp33]
  list [llength $arcs] [dict values [lindex $arcs 0]]
} -result {3 {Y A negative_unate {{B 1 C 1}} {}}}

test cells-3.4 {NAND3xp33 B and C hold the other two inputs high} -body {
  lmap arc [lrange [betsi::cells::arcs NAND3xp33] 1 end] {list [dict get $arc related] [dict get $arc states] [dict get $arc when]}
} -result {{B {{A 1 C 1}} {}} {C {{A 1 B 1}} {}}}

# XNOR2 truth table, Y = !(A ^ B):
#   A B | Y
#   0 0 | 1
#   0 1 | 0
#   1 0 | 0
#   1 1 | 1
# With B = 0, A rising takes Y from 1 to 0 (negative); with B = 1, from 0 to 1 (positive).
# B behaves the same way against A.

test cells-3.5 {an XNOR2 defined here has a negative and a positive arc per input, each with a when} -body {
  betsi::cells::cell TESTXNOR {
    drive 1
    pins {
      A {direction input}
      B {direction input}
      Y {direction output function "!(A ^ B)"}
    }
  }
  betsi::cells::arcs TESTXNOR
} -cleanup {
  dict unset ::betsi::cells::table TESTXNOR
} -result [list \
  {pin Y related A sense negative_unate states {{B 0}} when !B} \
  {pin Y related A sense positive_unate states {{B 1}} when B} \
  {pin Y related B sense negative_unate states {{A 0}} when !A} \
  {pin Y related B sense positive_unate states {{A 1}} when A}]

test cells-3.6 {a cell whose function can't be read is refused} -body {
  betsi::cells::cell TESTBAD {drive 1 pins {A {direction input} Y {direction output function "A # B"}}}
} -returnCodes error -match glob -result {can't read the function "A # B"*}

test cells-3.7 {an output with no function is refused} -body {
  betsi::cells::cell TESTBAD {drive 1 pins {A {direction input} Y {direction output}}}
} -returnCodes error -result {cell TESTBAD: output Y has no function}

test cells-3.8 {a cell with no drive is refused} -body {
  betsi::cells::cell TESTBAD {pins {A {direction input} Y {direction output function A}}}
} -returnCodes error -result {cell TESTBAD needs drive and pins}

test cells-3.9 {ports are VSS VDD, the inputs, then the outputs} -body {
  betsi::cells::ports NAND3xp33
} -result {VSS VDD A B C Y}

# sets and corners

test cells-4.1 {the sample set} -body {
  betsi::cells::members sample
} -result {INVx1 NAND2xp33 NAND3xp33 BUFx8}

test cells-4.2 {corner tt is 0.7 V and 25 C} -body {
  set spec [betsi::cells::corner_spec tt]
  list [dict get $spec vdd] [dict get $spec temp]
} -result {0.7 25}

test cells-4.3 {an unknown cell is an error} -body {
  betsi::cells::get NOR9x1
} -returnCodes error -result {the cell table has no cell NOR9x1}

test cells-4.4 {an unknown set is an error} -body {
  betsi::cells::members most
} -returnCodes error -match glob -result {no cell set most; the sets are *}

test cells-4.5 {an unknown corner is an error} -body {
  betsi::cells::corner_spec ff
} -returnCodes error -match glob -result {no corner ff; the corners are *}

test cells-4.6 {a corner without a number for vdd is refused} -body {
  betsi::cells::corner hot {vdd high temp 125}
} -returnCodes error -result {corner hot needs a number for vdd}

# the signoff configuration against the cell table

proc read_text {path} {
  set handle [open [file join $::project $path]]
  set text [read $handle]
  close $handle
  return $text
}

# The cells list of a sample set file
proc set_cells {flavour} {
  if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} [read_text signoff/sets/${flavour}_sample.toml] -> inside]} {
    error "signoff/sets/${flavour}_sample.toml has no cells list"
  }
  return [lsort [regexp -all -inline {[^",\s]+} $inside]]
}

# vdd and temp of the corner named tt in signoff/<flavour>.toml
proc toml_corner {flavour} {
  set found {}
  foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} [read_text signoff/$flavour.toml]] \x01] 1 end] {
    set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
    if {[regexp {(?n)^name\s*=\s*"tt"} $block]} {
      foreach key {vdd temp} {
        if {![regexp "(?n)^$key\\s*=\\s*(\\S+)" $block -> value]} {
          error "signoff/$flavour.toml: corner tt has no $key"
        }
        dict set found $key $value
      }
    }
  }
  if {![dict size $found]} {
    error "signoff/$flavour.toml has no corner tt"
  }
  return $found
}

foreach flavour {R L SL} {
  test cells-5.[incr n] "signoff/sets/${flavour}_sample.toml lists the sample set with the $flavour suffix" -body {
    set_cells $flavour
  } -result [lsort [lmap base [betsi::cells::members sample] {betsi::kit::cell_name $base $flavour}]]
}

foreach flavour {R L SL} {
  test cells-5.[incr n] "signoff/$flavour.toml gives corner tt the cell table's vdd and temp" -body {
    set corner [toml_corner $flavour]
    set spec [betsi::cells::corner_spec tt]
    list [expr {[dict get $corner vdd] == [dict get $spec vdd]}] [expr {[dict get $corner temp] == [dict get $spec temp]}]
  } -result {1 1}
}

# the cell table against the kit's own Liberty, pin by pin and as truth tables

# {pin: {direction function}} of a cell in the kit's RVT TT Liberty files
proc kit_pins {cell} {
  set folder [file join [betsi::kit::flow_home] platforms asap7 lib NLDM]
  foreach path [lsort [glob -directory $folder *_RVT_TT_nldm_*.lib.gz]] {
    set text [betsi::kit::read_text $path]
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
      continue
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    set pins [dict create]
    set starts [lmap pair [regexp -all -inline -indices -line {^\s*pin\s*\(} $body] {lindex $pair 0}]
    foreach start $starts end [concat [lrange $starts 1 end] end] {
      set part [string range $body $start $end]
      if {![regexp {pin\s*\(\s*([A-Za-z0-9_]+)\s*\)} $part -> pin] || ![regexp {direction\s*:\s*(\w+)\s*;} $part -> direction]} {
        error "can't read a pin of $cell in $path"
      }
      set function ""
      regexp {\mfunction\s*:\s*"([^"]*)"} $part -> function
      dict set pins $pin [list $direction $function]
    }
    return $pins
  }
  error "no kit Liberty holds $cell"
}

foreach base [betsi::cells::names] {
  test cells-6.[incr m] "$base: pins, directions and truth tables agree with the kit's Liberty" -body {
    set kit [kit_pins [betsi::kit::cell_name $base R]]
    set inputs [betsi::cells::inputs $base]
    set wrong {}
    if {[lsort [dict keys $kit]] ne [lsort [concat $inputs [betsi::cells::outputs $base]]]} {
      lappend wrong "pins [lsort [dict keys $kit]]"
    }
    foreach pin $inputs {
      if {[lindex [dict get $kit $pin] 0] ne "input"} {
        lappend wrong "$pin is [lindex [dict get $kit $pin] 0]"
      }
    }
    foreach pin [betsi::cells::outputs $base] {
      lassign [dict get $kit $pin] direction function
      if {$direction ne "output" || [truth $function $inputs] ne [truth [betsi::cells::function $base $pin] $inputs]} {
        lappend wrong "$pin: $direction \"$function\""
      }
    }
    set wrong
  } -result {}
}

test cells-6.[incr m] {the cell table holds the eight cells of the study} -body {
  lsort [betsi::cells::names]
} -result {AOI22xp5 BUFx8 FAx1 INVx1 MAJIxp5 NAND2xp33 NAND3xp33 XNOR2xp5}

test cells-6.[incr m] {a function that differs in one vector from the kit's is told apart} -body {
  set inputs {A B CI}
  set kit [lindex [dict get [kit_pins FAx1_ASAP7_75t_R] SN] 1]
  expr {[truth $kit $inputs] eq [truth "((A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (A * B * CI))" $inputs]}
} -result 0

test cells-9.1 {a missing cell table is an error} -body {
  betsi::cells::load [file join [test_build cells_missing] asap7.tcl]
} -returnCodes error -match glob -result {no cell table */cells_missing/asap7.tcl}

cleanupTests
