# The netlists the netlist step wrote, element by element against the kit's own text. signoff now
# simulates these same files, so a fault in the netlist step (a card swap) shows only here.

source [file join [file dirname [info script]] common.tcl]

# Elements of a cell and its PM_ subcircuits as {subcircuit: {element: words}}. Devices are keyed
# without the N that the netlist step adds, with the model, L and nfin; resistors and capacitors
# with their nodes and value in ohms or farads.
proc elements {text cell} {
  set found [dict create]
  set inside ""
  foreach line [betsi::kit::joined_lines $text] {
    regsub -all {\s+\$\S+} $line "" line
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
      continue
    }
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
      set inside [lindex $words 1]
      if {$inside ne $cell && ![string match PM_$cell%* $inside]} {
        set inside ""
        continue
      }
      dict set found $inside .subckt [lrange $words 2 end]
      continue
    }
    if {$first eq ".ends"} {
      set inside ""
      continue
    }
    if {$inside eq ""} {
      continue
    }
    switch -glob -- $first {
      m* - nm* {
        set name [string toupper [regsub {^[nN]} [lindex $words 0] ""]]
        set size {}
        foreach word [lrange $words 6 end] {
          if {[regexp -nocase {^(l|nfin)=(\S+)$} $word -> key value]} {
            lappend size [string tolower $key] [betsi::kit::number $value]
          }
        }
        dict set found $inside $name [concat [lrange $words 1 5] [dict get $size l] [dict get $size nfin]]
      }
      r* - c* {
        if {[llength $words] != 4} {
          error "$cell: can't read \"$line\""
        }
        dict set found $inside $first [list {*}[lrange $words 1 2] [betsi::kit::number [lindex $words 3]]]
      }
      x* {
        dict set found $inside $first [lrange $words 1 end]
      }
      default {
        error "$cell: can't read \"$line\""
      }
    }
  }
  return $found
}

# What differs between the written netlist and the kit, beyond the netlist step's stated changes
proc differences {flavour base kit_text {folder ""}} {
  set cell [betsi::kit::cell_name $base $flavour]
  if {$folder eq ""} {
    set folder [file join $::project build netlists $flavour]
  }
  set path [file join $folder $cell.sp]
  if {![file isfile $path]} {
    return [list "no netlist $path"]
  }
  set ours [elements [betsi::spice::read_file $path] $cell]
  set kit [elements $kit_text $cell]
  set wrong {}
  if {[lsort [dict keys $ours]] ne [lsort [dict keys $kit]]} {
    lappend wrong "subcircuits [lsort [dict keys $ours]], and the kit has [lsort [dict keys $kit]]"
    return $wrong
  }
  dict for {subckt parts} $kit {
    set written [dict get $ours $subckt]
    if {[lsort [dict keys $written]] ne [lsort [dict keys $parts]]} {
      lappend wrong "$subckt holds other elements than the kit's"
      continue
    }
    dict for {name words} $parts {
      set mine [dict get $written $name]
      if {[string match r* $name] && [lindex $words 2] < $betsi::kit::least_resistance} {
        lset words 2 $betsi::kit::least_resistance
      }
      if {[string match M* $name]} {
        set model [lindex $words 4]
        set polarity [expr {[string match nmos* $model] ? "nmos" : "pmos"}]
        if {$model ne [betsi::kit::model $flavour $polarity]} {
          lappend wrong "the kit's $name uses $model, which is not the $flavour $polarity model"
        }
        if {[lindex $mine 4] ne $model} {
          lappend wrong "$cell: N$name uses [lindex $mine 4], and the kit has $model"
          continue
        }
      }
      if {[llength $mine] != [llength $words]} {
        lappend wrong "$subckt $name is \"$mine\", and the kit's \"$words\""
        continue
      }
      foreach a $mine b $words {
        if {[betsi::is_number $a] && [betsi::is_number $b] ? abs($a - $b) > 1e-9 * abs($b) : $a ne $b} {
          lappend wrong "$subckt $name is \"$mine\", and the kit's \"$words\""
          break
        }
      }
    }
  }
  return $wrong
}

# The kit's text of every cell of the table and its PM_ subcircuits, per flavour
set kit_texts [dict create]
foreach flavour {R L SL} {
  set parts [betsi::kit::subcircuits [betsi::spice::read_file [betsi::kit::netlist_file asap7 $flavour]]]
  foreach base [betsi::cells::names] {
    set cell [betsi::kit::cell_name $base $flavour]
    dict set kit_texts $flavour $base [join [dict values [dict filter $parts script {name body} {
      expr {$name eq $cell || [string match PM_$cell%* $name]}
    }]] \n]
  }
}

foreach flavour {R L SL} {
  foreach base [betsi::cells::names] {
    set kit_text [dict get $kit_texts $flavour $base]
    test netlists-1.[incr n] "$base $flavour: every element as the kit has it, but resistors below 1 mOhm at 1 mOhm" -body {
      set wrong [differences $flavour $base $kit_text]
      foreach line $wrong {
        puts "netlists: $line"
      }
      llength $wrong
    } -result 0
  }
}

# Broken copies of the NAND3xp33_R netlist in a folder of the test's own
set broken [test_build netlists_broken]
set nand3_text [betsi::spice::read_file [file join $project build netlists R NAND3xp33_ASAP7_75t_R.sp]]

proc broken_copy {text} {
  betsi::spice::write_file [file join $::broken NAND3xp33_ASAP7_75t_R.sp] $text
  return [differences R NAND3xp33 [dict get $::kit_texts R NAND3xp33] $::broken]
}

test netlists-2.1 {a device on another flavour's card is named} -body {
  lindex [broken_copy [string map {nmos_rvt nmos_slvt} $nand3_text]] 0
} -match glob -result {NAND3xp33_ASAP7_75t_R: N* uses nmos_slvt, and the kit has nmos_rvt}

test netlists-2.2 {a raised resistor left at 10 uOhm, and one of 1 mOhm or more written at 1 mOhm, are each named} -body {
  set lines [split $nand3_text \n]
  set at [lsearch -regexp $lines {^r\S+ \S+ \S+ 0\.001$}]
  set low [broken_copy [join [lreplace $lines $at $at [regsub {0\.001$} [lindex $lines $at] 1e-05]] \n]]
  set at [lsearch -regexp $lines {^r\S+ \S+ \S+ [1-9]}]
  set high [broken_copy [join [lreplace $lines $at $at [regsub {\S+$} [lindex $lines $at] 0.001]] \n]]
  list [llength $low] [llength $high] [llength [broken_copy $nand3_text]]
} -result {1 1 0}

test netlists-2.3 {a missing netlist and an unreadable element are errors} -body {
  file delete [file join $broken NAND3xp33_ASAP7_75t_R.sp]
  set missing [differences R NAND3xp33 [dict get $kit_texts R NAND3xp33] $broken]
  list [string match "no netlist *" [lindex $missing 0]] [catch {broken_copy [regsub -line {^\.ends} $nand3_text "r99 1 2\n.ends"]}]
} -result {1 1}

# signoff's card-swap fault runs this file alone and needs a failing exit
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
