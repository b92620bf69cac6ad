# Stages of a cell's arc: switch-level levels against the cell table, the stage paths of the
# kit's cells worked out from their netlist lines, path choice and refusals on hand-made cells

source [file join [file dirname [info script]] common.tcl]

# Cells as the netlist step writes them, read once each
array set parsed {}
proc cell {base {flavour R}} {
  if {![info exists ::parsed($base/$flavour)]} {
    set ::parsed($base/$flavour) [betsi::pincap::parse [betsi::kit::netlist asap7 $flavour $base] \
      [betsi::kit::cell_name $base $flavour]]
  }
  return $::parsed($base/$flavour)
}

proc hand_cell {name} {
  return [betsi::pincap::parse [betsi::spice::read_file [case_file stages_cells.sp]] $name]
}

# One line per stage: input, net, edge, rail and the path's devices
proc outline {stages} {
  return [lmap stage $stages {
    list [dict get $stage input] [dict get $stage net] [dict get $stage edge] [dict get $stage rail] \
      [lmap entry [dict get $stage path] {dict get $entry name}]
  }]
}

proc path_field {stage key} {
  return [lmap entry [dict get $stage path] {dict get $entry $key}]
}

proc parallel_names {stage} {
  return [lmap entry [dict get $stage path] {lmap device [dict get $entry parallel] {dict get $device name}}]
}

# A device's nets read straight from the netlist text: a node listed by a PM_ instance lies on
# that instance's net, and a node no instance lists (VSS, VDD) is its own net.
proc line_nets {text name} {
  if {![regexp -nocase -line "^$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s" $text -> drain gate source]} {
    error "no device line $name"
  }
  return [lmap node [list $drain $gate $source] {
    set net $node
    foreach {- nodes label} [regexp -all -inline -line -nocase {^x\S*\s+(.*\S)\s+PM_\S+%(\S+)\s*$} $text] {
      if {[lsearch -exact -nocase [lrange $nodes 1 end] $node] >= 0} {
        set net $label
      }
    }
    set net
  }]
}

# Levels

test stages-1.1 {the ports that reach no drain or source are the cell table's inputs, in every cell and flavour} -body {
  set wrong {}
  foreach flavour {R L SL} {
    foreach base [betsi::cells::names] {
      set roles [betsi::stages::pins [cell $base $flavour]]
      if {[lsort [dict get $roles inputs]] ne [lsort [betsi::cells::inputs $base]]
          || [lsort [dict get $roles outputs]] ne [lsort [betsi::cells::outputs $base]]} {
        lappend wrong $base/$flavour
      }
    }
  }
  set wrong
} -result {}

# 60 output values per flavour: INVx1 2, NAND2xp33 4, NAND3xp33 8, AOI22xp5 16, XNOR2xp5 4,
# MAJIxp5 8, FAx1 16 (two outputs), BUFx8 2
test stages-1.2 {every output's level matches the cell table's function in every vector, R, L and SL} -body {
  set count 0
  set wrong {}
  foreach flavour {R L SL} {
    foreach base [betsi::cells::names] {
      foreach vector [betsi::cells::assignments [betsi::cells::inputs $base]] {
        set levels [betsi::stages::levels [cell $base $flavour] $vector]
        foreach output [betsi::cells::outputs $base] {
          incr count
          if {[dict get $levels $output] != [betsi::cells::evaluate [betsi::cells::function $base $output] $vector]} {
            lappend wrong "$base/$flavour $output [betsi::cells::when $vector]"
          }
        }
      }
    }
  }
  list $count $wrong
} -result {180 {}}

# NAND3xp33_R with A = B = 0 and C = 1: net 7 sits between NM0 (A) and NM1 (B), both off, and
# gates nothing, so it floats; net 8 reaches VSS through NM2 (C).
test stages-1.3 {a floating stack node that gates nothing reads z} -body {
  set levels [betsi::stages::levels [cell NAND3xp33] {A 0 B 0 C 1}]
  lmap net {7 8 Y} {dict get $levels $net}
} -result {z 0 1}

test stages-1.4 {a net driven both ways fails and names the net} -body {
  betsi::stages::levels [hand_cell FIGHT] {A 1}
} -returnCodes error -result {FIGHT: net Y is driven both to VDD and to VSS with A=1}

test stages-1.5 {an output that nothing drives fails and names the net} -body {
  betsi::stages::levels [hand_cell OPEN] {A 0}
} -returnCodes error -result {OPEN: net Y is driven by neither rail with A=0}

test stages-1.6 {a level other than 0 or 1 fails} -body {
  betsi::stages::levels [cell INVx1] {A 2}
} -returnCodes error -result {INVx1_ASAP7_75t_R pin A has level "2", not 0 or 1}

test stages-1.7 {a pin the cell lacks fails} -body {
  betsi::stages::levels [cell INVx1] {A 1 D 0}
} -returnCodes error -result {INVx1_ASAP7_75t_R has no pin D}

test stages-1.8 {an input left without a level fails} -body {
  betsi::stages::levels [cell NAND3xp33] {A 1 B 1}
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R input C has no level}

test stages-1.9 {an output given a level fails} -body {
  betsi::stages::levels [cell INVx1] {A 1 Y 0}
} -returnCodes error -result {INVx1_ASAP7_75t_R pin Y is no input}

# INVx1_R: NM0 has its drain on Y and its source on VSS, NM1 its source on VDD

test stages-2.1 {INVx1_R A rising: one stage, Y falls through the NMOS} -body {
  set stages [betsi::stages::arc [cell INVx1] A Y {} rise]
  list [outline $stages] [path_field [lindex $stages 0] switching] [dict get [lindex $stages 0] opposing]
} -result {{{A Y fall vss nm0}} 1 nm1}

test stages-2.2 {INVx1_R A falling: one stage, Y rises through the PMOS} -body {
  outline [betsi::stages::arc [cell INVx1] A Y {} fall]
} -result {{A Y rise vdd nm1}}

# NAND3xp33_R, from the netlist step's lines:
#   NM0 N_M0_d N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=3
#   NM1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=3
#   NM2 VSS N_M2_g N_M2_s VSS nmos_rvt L=2e-08 nfin=3
#   NM3 VDD N_M3_g N_M3_s VDD pmos_rvt L=2e-08 nfin=2
#   NM4 N_M4_d N_M4_g VDD VDD pmos_rvt L=2e-08 nfin=2
#   NM5 VDD N_M5_g N_M5_s VDD pmos_rvt L=2e-08 nfin=2
# PM_%Y lists N_M0_s, %7 lists N_M0_d and N_M1_s, %8 lists N_M1_d and N_M2_s, and %A, %B and %C
# list N_M0_g, N_M1_g and N_M2_g. The pull-down therefore runs Y, NM0 (A), net 7, NM1 (B),
# net 8, NM2 (C), VSS, with C's device at the rail and A's at the output. Each PMOS joins Y
# to VDD alone.
set nand3_text [betsi::kit::netlist asap7 R NAND3xp33]

test stages-3.1 {the NAND3xp33_R lines: drain, gate and source nets of each device} -body {
  lmap name {NM0 NM1 NM2 NM3 NM4 NM5} {line_nets $nand3_text $name}
} -result {{7 A Y} {8 B 7} {VSS C 8} {VDD A Y} {Y B VDD} {VDD C Y}}

test stages-3.2 {NAND3xp33_R C rising with A = B = 1: Y falls through three NMOS, C's at the rail} -body {
  set stages [betsi::stages::arc [cell NAND3xp33] C Y {A 1 B 1} rise]
  set stage [lindex $stages 0]
  list [outline $stages] [path_field $stage gate_net] [path_field $stage switching] \
    [path_field $stage drain_net] [path_field $stage source_net] [dict get $stage others] [dict get $stage opposing]
} -result {{{C Y fall vss {nm0 nm1 nm2}}} {A B C} {0 0 1} {Y 7 8} {7 8 VSS} {} {nm3 nm4 nm5}}

test stages-3.3 {NAND3xp33_R A rising with B = C = 1: A's device at the output end} -body {
  set stage [lindex [betsi::stages::arc [cell NAND3xp33] A Y {B 1 C 1} rise] 0]
  list [path_field $stage name] [path_field $stage switching]
} -result {{nm0 nm1 nm2} {1 0 0}}

test stages-3.4 {NAND3xp33_R B rising: B's device in the middle} -body {
  set stage [lindex [betsi::stages::arc [cell NAND3xp33] B Y {A 1 C 1} rise] 0]
  list [path_field $stage name] [path_field $stage switching]
} -result {{nm0 nm1 nm2} {0 1 0}}

test stages-3.5 {NAND3xp33_R falling inputs: Y rises through the pin's own PMOS} -body {
  set found {}
  foreach {pin sides} {A {B 1 C 1} B {A 1 C 1} C {A 1 B 1}} {
    set stages [betsi::stages::arc [cell NAND3xp33] $pin Y $sides fall]
    lappend found [outline $stages] [dict get [lindex $stages 0] others]
  }
  set found
} -result {{{A Y rise vdd nm3}} {nm4 nm5} {{B Y rise vdd nm4}} {nm3 nm5} {{C Y rise vdd nm5}} {nm3 nm4}}

# BUFx8_R: NM0 and NM1 (gate A, two fins each) join net 4 to VSS, NM10 and NM11 net 4 to VDD,
# and NM2 to NM9 and NM12 to NM19 (gate net 4, three fins each) drive Y.

test stages-4.1 {BUFx8_R A rising: net 4 falls, then Y rises} -body {
  set stages [betsi::stages::arc [cell BUFx8] A Y {} rise]
  list [outline $stages] [lmap stage $stages {parallel_names $stage}] [llength [dict get [lindex $stages 0] loads]] \
    [dict get [lindex $stages 1] loads]
} -result {{{A 4 fall vss nm0} {4 Y rise vdd nm12}} {nm1 {{nm13 nm14 nm15 nm16 nm17 nm18 nm19}}} 16 {}}

test stages-4.2 {BUFx8_R: a finger in parallel has its own entry, switching with the path's device} -body {
  set stage [lindex [betsi::stages::arc [cell BUFx8] A Y {} rise] 0]
  dict get [lindex [dict get [lindex [dict get $stage path] 0] parallel] 0]
} -result {name nm1 polarity n nfin 2 model nmos_rvt gate_net A switching 1}

test stages-4.3 {BUFx8_R A falling: net 4 rises, then Y falls} -body {
  outline [betsi::stages::arc [cell BUFx8] A Y {} fall]
} -result {{A 4 rise vdd nm10} {4 Y fall vss nm2}}

# XNOR2xp5_R: net 5 is !(A * B) (NM0 and NM1 in series, NM5 and NM6 in parallel) and gates NM4
# and NM9. An input moves net 5 only while the other input is 1, so the arcs with the side input
# at 1 have the inner stage and those with it at 0 drive Y directly.

test stages-5.1 {XNOR2xp5_R: the stage count of every arc, side state and edge} -body {
  set found {}
  foreach arc [betsi::cells::arcs XNOR2xp5] {
    foreach state [dict get $arc states] {
      foreach edge {rise fall} {
        lappend found "[dict get $arc related] [betsi::cells::when $state] $edge" \
          [lmap stage [betsi::stages::arc [cell XNOR2xp5] [dict get $arc related] Y $state $edge] {dict get $stage net}]
      }
    }
  }
  set found
} -result {{A !B rise} Y {A !B fall} Y {A B rise} {5 Y} {A B fall} {5 Y} {B !A rise} Y {B !A fall} Y {B A rise} {5 Y} {B A fall} {5 Y}}

test stages-5.2 {XNOR2xp5_R A rising with B = 1: net 5 falls through A's NMOS at the rail, then Y rises through NM9} -body {
  set stages [betsi::stages::arc [cell XNOR2xp5] A Y {B 1} rise]
  list [outline $stages] [path_field [lindex $stages 0] switching] [lmap load [dict get [lindex $stages 0] loads] {dict get $load name}]
} -result {{{A 5 fall vss {nm1 nm0}} {5 Y rise vdd nm9}} {0 1} {nm4 nm9}}

# FAx1_R: CON is !maj(A, B, CI) and gates NM8 and NM20, which lead the SN network. A moves CON
# only while B and CI differ, so A to SN has the CON stage then, and drives SN directly when
# B = CI.

test stages-6.1 {FAx1_R A to SN with B = 1, CI = 0: CON, then SN} -body {
  list [outline [betsi::stages::arc [cell FAx1] A SN {B 1 CI 0} rise]] \
    [outline [betsi::stages::arc [cell FAx1] A SN {B 1 CI 0} fall]]
} -result {{{A CON fall vss {nm2 nm1}} {CON SN rise vdd {nm20 nm21}}} {{A CON rise vdd {nm15 nm12}} {CON SN fall vss {nm8 nm11}}}}

test stages-6.2 {FAx1_R A to SN with B = 0, CI = 1: CON, then SN} -body {
  outline [betsi::stages::arc [cell FAx1] A SN {B 0 CI 1} rise]
} -result {{A CON fall vss {nm3 nm0}} {CON SN rise vdd {nm20 nm23}}}

test stages-6.3 {FAx1_R A to SN with B = CI: one stage} -body {
  list [outline [betsi::stages::arc [cell FAx1] A SN {B 0 CI 0} rise]] \
    [outline [betsi::stages::arc [cell FAx1] A SN {B 1 CI 1} rise]]
} -result {{{A SN fall vss {nm8 nm10}}} {{A SN fall vss {nm7 nm6 nm5}}}}

test stages-6.4 {FAx1_R A to CON: CON's own gate loads inside the cell are listed} -body {
  set stage [lindex [betsi::stages::arc [cell FAx1] A CON {B 1 CI 0} rise] end]
  lmap load [dict get $stage loads] {list [dict get $load name] [dict get $load polarity] [dict get $load nfin]}
} -result {{nm8 n 3} {nm20 p 3}}

# AOI22xp5_R, from the netlist step's lines:
#   NM4 VDD N_M4_g noxref_7 VDD pmos_rvt L=2e-08 nfin=3
#   NM6 N_M6_d N_M6_g noxref_7 VDD pmos_rvt L=2e-08 nfin=3
#   NM7 noxref_7 N_M7_g N_M7_s VDD pmos_rvt L=2e-08 nfin=3
# with N_M4_g on A1, N_M6_d and N_M7_s on Y, N_M6_g on B2 and N_M7_g on B1. With B1 = 0 and
# B2 = 1, Y reaches noxref_7 through NM7 alone, and noxref_7 reaches VDD through NM4 once A1 falls.
set aoi22_text [betsi::kit::netlist asap7 R AOI22xp5]

test stages-7.1 {the AOI22xp5_R PMOS lines: drain, gate and source nets} -body {
  lmap name {NM4 NM5 NM6 NM7} {line_nets $aoi22_text $name}
} -result {{VDD A1 noxref_7} {noxref_7 A2 VDD} {Y B2 noxref_7} {noxref_7 B1 Y}}

test stages-7.2 {AOI22xp5_R A1 falling with A2 = B2 = 1, B1 = 0: Y rises through B1's then A1's PMOS} -body {
  set stage [lindex [betsi::stages::arc [cell AOI22xp5] A1 Y {A2 1 B2 1 B1 0} fall] 0]
  list [dict get $stage edge] [path_field $stage name] [path_field $stage gate_net] [path_field $stage switching] \
    [path_field $stage drain_net] [path_field $stage source_net] [dict get $stage others]
} -result {rise {nm7 nm4} {B1 A1} {0 1} {Y noxref_7} {noxref_7 VDD} nm6}

# With A2 = 1 and B1 = B2 = 0 both B PMOS conduct between Y and noxref_7. The path takes NM6,
# the first in the netlist, and NM7 stands beside it.
test stages-7.3 {AOI22xp5_R A1 falling with A2 = 1, B1 = B2 = 0: B1's PMOS in parallel with B2's} -body {
  set stage [lindex [betsi::stages::arc [cell AOI22xp5] A1 Y {A2 1 B1 0 B2 0} fall] 0]
  list [path_field $stage name] [parallel_names $stage] \
    [dict get [lindex [dict get [lindex [dict get $stage path] 0] parallel] 0] gate_net] [dict get $stage others]
} -result {{nm6 nm4} {nm7 {}} B1 nm7}

# Every arc

test stages-8.1 {every arc of every cell: a chain from the pin to the output, each path from its net to its rail through a switching device} -body {
  set wrong {}
  foreach base [betsi::cells::names] {
    foreach arc [betsi::cells::arcs $base] {
      set output [dict get $arc pin]
      foreach state [dict get $arc states] {
        foreach edge {rise fall} {
          set stages [betsi::stages::arc [cell $base] [dict get $arc related] $output $state $edge]
          set after [betsi::cells::evaluate [betsi::cells::function $base $output] \
            [dict merge $state [list [dict get $arc related] [expr {$edge eq "rise"}]]]]
          set input [dict get $arc related]
          set good [expr {[dict get [lindex $stages end] net] eq $output
            && [dict get [lindex $stages end] edge] eq ($after ? "rise" : "fall")}]
          foreach stage $stages {
            set path [dict get $stage path]
            set good [expr {$good && [dict get $stage input] eq $input
              && [dict get [lindex $path 0] drain_net] eq [dict get $stage net]
              && [dict get [lindex $path end] source_net] eq [string toupper [dict get $stage rail]]
              && 1 in [path_field $stage switching]}]
            set input [dict get $stage net]
          }
          if {!$good} {
            lappend wrong "$base [dict get $arc related] [betsi::cells::when $state] $edge"
          }
        }
      }
    }
  }
  set wrong
} -result {}

test stages-8.2 {L and SL give R's stages in every arc, with their own models} -body {
  set wrong {}
  set models {}
  foreach base [betsi::cells::names] {
    foreach arc [betsi::cells::arcs $base] {
      foreach state [dict get $arc states] {
        foreach edge {rise fall} {
          set found {}
          foreach flavour {R L SL} {
            set stages [betsi::stages::arc [cell $base $flavour] [dict get $arc related] [dict get $arc pin] $state $edge]
            dict set found $flavour [outline $stages]
            foreach stage $stages {
              dict lappend models $flavour {*}[path_field $stage model]
            }
          }
          if {[dict get $found L] ne [dict get $found R] || [dict get $found SL] ne [dict get $found R]} {
            lappend wrong "$base [dict get $arc related] [betsi::cells::when $state] $edge"
          }
        }
      }
    }
  }
  list $wrong [lmap flavour {R L SL} {lsort -unique [dict get $models $flavour]}]
} -result {{} {{nmos_rvt pmos_rvt} {nmos_lvt pmos_lvt} {nmos_slvt pmos_slvt}}}

# Refusals

test stages-9.1 {NAND3xp33_R pin A with B = 0: Y does not move, which fails} -body {
  betsi::stages::arc [cell NAND3xp33] A Y {B 0 C 1} rise
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R Y stays at 1 when A rises with B=0, C=1}

test stages-9.2 {a related pin the cell lacks fails} -body {
  betsi::stages::arc [cell NAND3xp33] D Y {A 1 B 1 C 1} rise
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R has no pin D}

test stages-9.3 {a side pin left out fails} -body {
  betsi::stages::arc [cell NAND3xp33] C Y {A 1} rise
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R input B has no level}

test stages-9.4 {an output the cell lacks fails} -body {
  betsi::stages::arc [cell NAND3xp33] C Z {A 1 B 1} rise
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R has no pin Z}

test stages-9.5 {an input named as the output fails} -body {
  betsi::stages::arc [cell NAND3xp33] C A {A 1 B 1} rise
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R pin A is no output}

test stages-9.6 {the arc's own pin among the side inputs fails} -body {
  betsi::stages::arc [cell NAND3xp33] C Y {A 1 B 1 C 0} rise
} -returnCodes error -result {NAND3xp33_ASAP7_75t_R pin C is the arc's own pin and can't be a side input}

test stages-9.7 {an edge other than rise or fall fails} -body {
  betsi::stages::arc [cell NAND3xp33] C Y {A 1 B 1} up
} -returnCodes error -result {an edge is rise or fall, not "up"}

# Path choice on the hand-made cells

test stages-10.1 {of a one-device and a two-device pull path the shorter is taken, in both netlist orders} -body {
  lmap name {SHORT_FIRST SHORT_LAST} {outline [betsi::stages::arc [hand_cell $name] A Y {B 1} rise]}
} -result {{{A Y fall vss nsingle}} {{A Y fall vss nsingle}}}

test stages-10.2 {of two pull paths of equal length the first in the netlist is taken, in both orders} -body {
  lmap name {TIE_AB TIE_CA} {outline [betsi::stages::arc [hand_cell $name] A Y {B 1 C 1} rise]}
} -result {{{A Y fall vss {na1 nb}}} {{A Y fall vss {nc na2}}}}

test stages-10.3 {where the pin and a later net both gate the pull path, the later net drives the stage} -body {
  set stages [betsi::stages::arc [hand_cell LATE] A Y {} rise]
  list [outline $stages] [path_field [lindex $stages end] switching]
} -result {{{A n1 fall vss ni1} {n1 x rise vdd npi2} {x Y fall vss {na nx}}} {0 1}}

test stages-10.4 {a falling pin reaches Y through its own PMOS before x moves: one stage} -body {
  outline [betsi::stages::arc [hand_cell LATE] A Y {} fall]
} -result {{A Y rise vdd npa}}

test stages-10.5 {a net that rises only through an NMOS fails} -body {
  betsi::stages::arc [hand_cell FOLLOWER] A Y {} rise
} -returnCodes error -result {FOLLOWER: net Y moves, and no conducting PMOS path to VDD holds a device whose gate moved}

cleanupTests
