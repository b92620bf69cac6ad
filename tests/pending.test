source [file join [file dirname [info script]] common.tcl]

# rows

test pending-1.1 {rows skip comments and blank lines and keep line numbers} -body {
  betsi::pending::rows "# parts not built\n\nR:spec:pincap  not built: pin capacitance tables\n   \n  R:arcs  tool: ngspice stops at 0.2 V\n"
} -result {{line 3 key R:spec:pincap reason {not built: pin capacitance tables}} {line 5 key R:arcs reason {tool: ngspice stops at 0.2 V}}}

test pending-1.2 {a key with no reason is an error} -body {
  betsi::pending::rows "# list\nR:spec:pincap\n"
} -returnCodes error -result {signoff/pending line 2 has a key and no reason: R:spec:pincap}

# faults

set configs {R {specs {pincap pincap paths paths} benches {}}}

test pending-2.1 {an arcs row with a measured reason is refused} -body {
  betsi::pending::faults "R:arcs:X  reason words here" $configs
} -match glob -result {{signoff/pending line 1 (R:arcs:X): an accuracy check may stand here only as "not built:" or "tool:"*}}

test pending-2.2 {an arcs row that is not built is accepted} -body {
  betsi::pending::faults "R:arcs  not built: x y" $configs
} -result {}

test pending-2.3 {a spec row with a tool reason is accepted} -body {
  betsi::pending::faults "R:spec:pincap  tool: a b c" $configs
} -result {}

test pending-2.4 {a spec row with a measured miss is refused} -body {
  llength [betsi::pending::faults "R:spec:pincap  measured 7% over" $configs]
} -result 1

test pending-2.5 {a reference row of another set of R is refused} -body {
  betsi::pending::faults "R-full:reference  some reason here" $configs
} -match glob -result {{signoff/pending line 1 (R-full:reference): an accuracy check may stand here only as*}}

test pending-2.6 {a not-built spec row whose bench exists is refused} -body {
  betsi::pending::faults "R:spec:pincap  not built: a b" {R {specs {pincap pincap paths paths} benches {pincap}}}
} -result {{signoff/pending line 1 (R:spec:pincap): says not built, and the bench pincap exists}}

test pending-2.7 {a reason of two words is refused} -body {
  betsi::pending::faults "betsi:docs  not written" $configs
} -result {{signoff/pending line 1 (betsi:docs): the reason needs three words or more}}

test pending-2.8 {a reason of two words with a double space between is refused} -body {
  betsi::pending::faults "betsi:docs  not  written" $configs
} -result {{signoff/pending line 1 (betsi:docs): the reason needs three words or more}}

test pending-2.9 {a project row with a plain reason is accepted} -body {
  betsi::pending::faults "betsi:docs  the user guide is not written" $configs
} -result {}

test pending-2.10 {every faulty row is listed, with its line} -body {
  llength [betsi::pending::faults "R:arcs  not built: x y\nR:reference  off by 30%\nR:spec:paths  short" $configs]
} -result 3

# TOML tables

set toml {kind = "models"

[limits]
arc_error_pct = 5

[[spec]]
name = "pincap"
figure = "pincap.error_pct"
max = 5

[[bench]]
name = "lut"
about = "device tables"

[vars]
name = "not a table"
}

test pending-3.1 {tables reads [[spec]] and [[bench]] blocks with their string values} -body {
  betsi::pending::tables $toml
} -result {{spec {name pincap figure pincap.error_pct}} {bench {name lut about {device tables}}}}

test pending-3.2 {configs of the real signoff folder} -body {
  set found [betsi::pending::configs [file join $project signoff]]
  list [dict get $found devices specs lut_id] [dict get $found devices specs fit_id] [dict get $found R specs]
} -result {lut fit {pincap pincap paths paths}}

test pending-3.3 {configs names a config per limits file} -body {
  lsort [dict keys [betsi::pending::configs [file join $project signoff]]]
} -result {L R SL devices}

cleanupTests
