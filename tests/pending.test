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

# wildcards

set every {
  R {specs {pincap pincap paths paths} benches {} variants {full sample}}
  L {specs {pincap pincap paths paths} benches {} variants {full sample}}
  SL {specs {pincap pincap paths paths} benches {} variants {full sample}}
  devices {specs {lut_id lut fit_id fit} benches {} variants {full sample}}
}

set number 0
foreach key {R:spec:* *:spec:pincap R:spec:pin* R:spec R-*:spec:pincap *-full:spec:paths} {
  incr number
  test pending-4.$number "$key with a measured reason is refused" -body {
    betsi::pending::faults "$key  waived: the numbers look close" $every
  } -match glob -result [list "signoff/pending line 1 ($key): an accuracy check may stand here only as*"]
  test pending-5.$number "$key that is not built is accepted while no bench exists" -body {
    betsi::pending::faults "$key  not built: the benches are missing" $every
  } -result {}
}

test pending-4.7 {a wildcard key names the checks it covers} -body {
  betsi::pending::faults "*L:spec:pin*  waived: the numbers look close" $every
} -match glob -result {{*(the key covers L:spec:pincap, SL:spec:pincap)}}

test pending-4.8 {an item left empty after its colon covers every spec row} -body {
  llength [betsi::pending::faults "R:spec:  waived: the numbers look close" $every]
} -result 1

test pending-4.9 {a name that reaches a run only as CONFIG-VARIANT is refused} -body {
  llength [betsi::pending::faults "*ull:spec:pincap  waived: the numbers look close" $every]
} -result 1

test pending-4.10 {a wildcard arcs key with a plain reason is refused} -body {
  betsi::pending::faults "*:arcs  the tables look close enough" $every
} -match glob -result {{signoff/pending line 1 (*:arcs): an accuracy check may stand here only as*}}

test pending-4.11 {a devices spec reached by an item wildcard is refused} -body {
  llength [betsi::pending::faults "devices:spec:lut*  waived: the numbers look close" $every]
} -result 1

test pending-4.12 {a project key with a plain reason is accepted} -body {
  betsi::pending::faults "betsi:anything  the user guide is not written" $every
} -result {}

test pending-4.13 {a wildcard that reaches no configuration is a project row} -body {
  betsi::pending::faults "Q*:spec:pincap  waived: the numbers look close" $every
} -result {}

test pending-4.14 {an item wildcard that matches no spec row is not an accuracy check} -body {
  betsi::pending::faults "R:spec:lut*  waived: the numbers look close" $every
} -result {}

test pending-4.15 {an item without a star is taken literally} -body {
  betsi::pending::faults "R:spec:pinc  waived: the numbers look close" $every
} -result {}

test pending-4.16 {a question mark in an item is literal, as in signoff} -body {
  betsi::pending::faults "R:spec:pin?ap  waived: the numbers look close" $every
} -result {}

test pending-4.17 {a key with a wildcard name and a tool reason is accepted} -body {
  betsi::pending::faults "*:spec:*  tool: signoff stops reading the bench" $every
} -result {}

# not built against benches that exist

proc with_benches {configs config benches} {
  dict set configs $config benches $benches
  return $configs
}

test pending-6.1 {a not-built wildcard row is refused once a bench of R exists} -body {
  betsi::pending::faults "R:spec:*  not built: the benches are missing" [with_benches $every R {pincap}]
} -result {{signoff/pending line 1 (R:spec:*): says not built, and the bench pincap exists (for R:spec:pincap)}}

test pending-6.2 {each covered spec whose bench exists is named, in order} -body {
  betsi::pending::faults "R:spec  not built: the benches are missing" [with_benches $every R {paths pincap}]
} -result {{signoff/pending line 1 (R:spec): says not built, and the bench pincap exists (for R:spec:pincap)} {signoff/pending line 1 (R:spec): says not built, and the bench paths exists (for R:spec:paths)}}

test pending-6.3 {a bench of L does not refuse a not-built row of R} -body {
  betsi::pending::faults "R:spec:*  not built: the benches are missing" [with_benches $every L {pincap paths}]
} -result {}

test pending-6.4 {a name wildcard finds the bench of the configuration that has it} -body {
  betsi::pending::faults "*:spec:paths  not built: the benches are missing" [with_benches $every SL {paths}]
} -result {{signoff/pending line 1 (*:spec:paths): says not built, and the bench paths exists (for SL:spec:paths)}}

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
} -result {lut fit {pincap pincap paths paths predict_kit predict}}

test pending-3.3 {configs names a config per limits file} -body {
  lsort [dict keys [betsi::pending::configs [file join $project signoff]]]
} -result {L R SL devices}

test pending-3.4 {configs lists the sets of each configuration} -body {
  set found [betsi::pending::configs [file join $project signoff]]
  list [dict get $found R variants] [dict get $found SL variants]
} -result {{full sample} {full sample}}

cleanupTests
