source [file join [file dirname [info script]] common.tcl]

# Numbers and lists of numbers match within 1e-9 of the larger; words match exactly
proc close_match {expected actual} {
  if {[llength $expected] != [llength $actual]} {
    return 0
  }
  foreach a $expected b $actual {
    if {[string is double -strict $a] && [string is double -strict $b]} {
      if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
        return 0
      }
    } elseif {$a ne $b} {
      return 0
    }
  }
  return 1
}
customMatch close close_match

# Piecewise-linear signals given as {ps volts ...}, sampled on the union of their corners
proc value_on {corners t} {
  foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
    if {$t >= $t0 && $t <= $t1} {
      return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
  }
  error "no value at $t ps"
}

proc wave {args} {
  set times {}
  foreach {name corners} $args {
    foreach {t v} $corners {
      lappend times $t
    }
  }
  set times [lsort -real -unique $times]
  set result [dict create time [lmap t $times {expr {$t * 1e-12}}]]
  foreach {name corners} $args {
    dict set result $name [lmap t $times {value_on $corners $t}]
  }
  return $result
}

set vdd 0.7
set th {in_rise 0.5 in_fall 0.5 out_rise 0.5 out_fall 0.5 lower_rise 0.1 upper_rise 0.9 lower_fall 0.1 upper_fall 0.9 derate 1}
set rising {from 5e-12 to 60e-12 in rise out fall}
set falling {from 5e-12 to 60e-12 in fall out rise}

# input 0 to 0.7 V over 10..20 ps (0.35 V at 15 ps), output 0.7 to 0 V over 14..34 ps
set falls [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0 60 0} iin {0 0 60 0}]

# delay and slew

test measure-1.1 {falling output: delay from 50% to 50%, slew from 90% to 10%} -body {
  betsi::measure::edge $falls $vdd $th $rising
} -match close -result [list delay [expr {(24 - 15) * 1e-12}] slew [expr {((14 + 0.9 * 20) - (14 + 0.1 * 20)) * 1e-12}]]

test measure-1.2 {rising output: delay and slew of a 10 ps output ramp} -body {
  set rises [wave vin {0 0.7 10 0.7 30 0 60 0} vout {0 0 22 0 32 0.7 60 0.7} iin {0 0 60 0}]
  betsi::measure::edge $rises $vdd $th $falling
} -match close -result [list delay [expr {(27 - 20) * 1e-12}] slew [expr {((22 + 0.9 * 10) - (22 + 0.1 * 10)) * 1e-12}]]

test measure-1.3 {input and output directions both swapped is an error} -body {
  betsi::measure::edge $falls $vdd $th $falling
} -returnCodes error -match glob -result {input never crosses 0.35 V (fall)*}

test measure-1.4 {output direction swapped alone is an error} -body {
  betsi::measure::edge $falls $vdd $th {from 5e-12 to 60e-12 in rise out rise}
} -returnCodes error -match glob -result {output never crosses 0.35 V (rise)*}

test measure-1.5 {an output that never crosses is an error} -body {
  set stuck [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 60 0.7} iin {0 0 60 0}]
  betsi::measure::edge $stuck $vdd $th $rising
} -returnCodes error -match glob -result {output never crosses 0.35 V (fall)*}

test measure-1.6 {an output that falls twice (glitch) is an error} -body {
  set glitch [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 20 0 26 0.7 30 0.7 40 0 60 0} iin {0 0 60 0}]
  betsi::measure::edge $glitch $vdd $th $rising
} -returnCodes error -match glob -result {output crosses 0.35 V (fall) 2 times*}

test measure-1.7 {an input that rises twice is an error} -body {
  set twice [wave vin {0 0 10 0 12 0.7 13 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0 60 0} iin {0 0 60 0}]
  betsi::measure::edge $twice $vdd $th $rising
} -returnCodes error -match glob -result {input crosses 0.35 V (rise) 2 times*}

# settled at the window end: 2% of 0.7 V is 0.014 V

test measure-1.8 {output ending 0.0141 V off its low rail (just over 2%) is an error} -body {
  set high [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0.0141 60 0.0141} iin {0 0 60 0}]
  betsi::measure::edge $high $vdd $th $rising
} -returnCodes error -match glob -result {output is 0.0141 V at 6e-11 s, not settled at its DC level of 0 V}

test measure-1.9 {output ending 0.0139 V off its low rail (just under 2%) is measured} -body {
  set low [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0.0139 60 0.0139} iin {0 0 60 0}]
  dict get [betsi::measure::edge $low $vdd $th $rising] delay
} -match close -result [expr {(14 + 20 * 0.35 / (0.7 - 0.0139) - 15) * 1e-12}]

test measure-1.10 {rising output ending 0.0141 V under vdd is an error} -body {
  set short [wave vin {0 0.7 10 0.7 30 0 60 0} vout {0 0 22 0 32 0.6859 60 0.6859} iin {0 0 60 0}]
  betsi::measure::edge $short $vdd $th $falling
} -returnCodes error -match glob -result {output is 0.6859 V at 6e-11 s, not settled*}

test measure-1.11 {rising output ending 0.0139 V under vdd is measured} -body {
  set short [wave vin {0 0.7 10 0.7 30 0 60 0} vout {0 0 22 0 32 0.6861 60 0.6861} iin {0 0 60 0}]
  dict get [betsi::measure::edge $short $vdd $th $falling] delay
} -match close -result [expr {(22 + 10 * 0.35 / 0.6861 - 20) * 1e-12}]

test measure-1.12 {stored slew is the measured one divided by the derate} -body {
  betsi::measure::edge $falls $vdd [dict replace $th derate 0.5] $rising
} -match close -result [list delay 9e-12 slew [expr {16e-12 / 0.5}]]

# an edge that gives the output's DC level: 10% of 0.7 V is 0.07 V

test measure-1.13 {output settling at its given DC level of 0.05 V is measured} -body {
  set held [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0.05 60 0.05} iin {0 0 60 0}]
  dict get [betsi::measure::edge $held $vdd $th [dict replace $rising level 0.05]] delay
} -match close -result [expr {(14 + 20 * 0.35 / 0.65 - 15) * 1e-12}]

test measure-1.14 {output 0.0141 V over its given DC level is an error} -body {
  set held [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0.0641 60 0.0641} iin {0 0 60 0}]
  betsi::measure::edge $held $vdd $th [dict replace $rising level 0.05]
} -returnCodes error -match glob -result {output is 0.0641 V at 6e-11 s, not settled at its DC level of 0.05 V}

test measure-1.15 {a DC level 0.0701 V from the low rail (just over 10%) is an error} -body {
  betsi::measure::edge $falls $vdd $th [dict replace $rising level 0.0701]
} -returnCodes error -match glob -result {the output's DC level of 0.0701 V lies more than 10% of the supply from its rail of 0 V}

test measure-1.16 {a DC level 0.0699 V from the low rail (just under 10%) is used} -body {
  set held [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0.0699 60 0.0699} iin {0 0 60 0}]
  dict get [betsi::measure::edge $held $vdd $th [dict replace $rising level 0.0699]] delay
} -match close -result [expr {(14 + 20 * 0.35 / (0.7 - 0.0699) - 15) * 1e-12}]

test measure-1.17 {a DC level 0.0701 V under vdd (just over 10%) is an error} -body {
  set rises [wave vin {0 0.7 10 0.7 30 0 60 0} vout {0 0 22 0 32 0.7 60 0.7} iin {0 0 60 0}]
  betsi::measure::edge $rises $vdd $th [dict replace $falling level 0.6299]
} -returnCodes error -match glob -result {the output's DC level of 0.6299 V lies more than 10%*}

# charge into the input

test measure-2.1 {rising input drawing -1 uA for 10 ps took +1e-17 C} -body {
  set pulse [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0 60 0} iin {0 0 20 0 21 -1e-6 30 -1e-6 31 0 60 0}]
  betsi::measure::charge $pulse $rising
} -match close -result [expr {1e-6 * 10e-12}]

test measure-2.2 {falling input drawing +1 uA for 10 ps took +1e-17 C} -body {
  set pulse [wave vin {0 0.7 10 0.7 30 0 60 0} vout {0 0 22 0 32 0.7 60 0.7} iin {0 0 20 0 21 1e-6 30 1e-6 31 0 60 0}]
  betsi::measure::charge $pulse $falling
} -match close -result [expr {1e-6 * 10e-12}]

test measure-2.3 {rising input with a positive current pulse is an error} -body {
  set pulse [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0 60 0} iin {0 0 20 0 21 1e-6 30 1e-6 31 0 60 0}]
  betsi::measure::charge $pulse $rising
} -returnCodes error -match glob -result {the input took no charge over its rise edge*}

test measure-2.4 {falling input with a negative current pulse is an error} -body {
  set pulse [wave vin {0 0.7 10 0.7 30 0 60 0} vout {0 0 22 0 32 0.7 60 0.7} iin {0 0 20 0 21 -1e-6 30 -1e-6 31 0 60 0}]
  betsi::measure::charge $pulse $falling
} -returnCodes error -match glob -result {the input took no charge over its fall edge*}

test measure-2.5 {a standing current of -0.2 uA is taken off the pulse} -body {
  set pulse [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0 60 0} iin {0 -2e-7 20 -2e-7 21 -1.2e-6 30 -1.2e-6 31 -2e-7 60 -2e-7}]
  betsi::measure::charge $pulse $rising
} -match close -result [expr {1e-6 * 10e-12}]

test measure-2.6 {a window that starts inside the pulse counts only its part} -body {
  set pulse [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 34 0 60 0} iin {0 0 20 0 21 -1e-6 30 -1e-6 31 0 60 0}]
  betsi::measure::charge $pulse {from 25e-12 to 60e-12 in rise out fall}
} -match close -result [expr {1e-6 * (5e-12 + 0.5e-12)}]

# wave files

proc write_wave {name text} {
  set path [file join [test_build measure] $name]
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
  return $path
}

test measure-3.1 {read_wave gives one list per named column} -body {
  set path [write_wave good.txt " time v(in) v(out) i(vin)\n 0 0 0.7 0\n 1e-12 0.35 0.7 -1e-7\n 2e-12 0.7 0.1 0\n"]
  betsi::measure::read_wave $path {time vin vout iin}
} -result {time {0 1e-12 2e-12} vin {0 0.35 0.7} vout {0.7 0.7 0.1} iin {0 -1e-7 0}}

test measure-3.2 {a row with three fields is an error} -body {
  set path [write_wave short.txt "time a b c\n0 0 0.7 0\n1e-12 0.35 0.7\n2e-12 0.7 0.1 0\n"]
  betsi::measure::read_wave $path {time vin vout iin}
} -returnCodes error -match glob -result {*line 3 has 3 fields, not 4}

test measure-3.3 {a word in place of a number is an error} -body {
  set path [write_wave word.txt "time a b c\n0 0 0.7 0\n1e-12 0.35 high 0\n2e-12 0.7 0.1 0\n"]
  betsi::measure::read_wave $path {time vin vout iin}
} -returnCodes error -match glob -result {*line 3 holds "high"}

test measure-3.4 {a nan is an error} -body {
  set path [write_wave nan.txt "time a b c\n0 0 0.7 0\n1e-12 0.35 0.7 0\n2e-12 0.7 nan 0\n"]
  betsi::measure::read_wave $path {time vin vout iin}
} -returnCodes error -match glob -result {*line 4 holds "nan"}

test measure-3.5 {an inf is an error} -body {
  set path [write_wave inf.txt "time a b c\n0 0 0.7 0\n1e-12 0.35 0.7 0\n2e-12 0.7 0.1 inf\n"]
  betsi::measure::read_wave $path {time vin vout iin}
} -returnCodes error -match glob -result {*line 4 holds "inf"}

test measure-3.6 {a header with the wrong column count is an error} -body {
  set path [write_wave header.txt "time a b\n0 0 0.7 0\n1e-12 0.35 0.7 0\n"]
  betsi::measure::read_wave $path {time vin vout iin}
} -returnCodes error -match glob -result {*has columns "time a b", and 4 were asked for}

test measure-3.7 {a missing wave file is an error} -body {
  betsi::measure::read_wave [file join [test_build measure] none.txt] {time vin vout iin}
} -returnCodes error -match glob -result {no wave file *none.txt}

# crossings and values

test measure-4.1 {rising crossings are interpolated on each segment} -body {
  betsi::measure::crossings {0 1 2 3} {0 1 0 1} 0.25 rise
} -match close -result {0.25 2.25}

test measure-4.2 {falling crossings are interpolated on each segment} -body {
  betsi::measure::crossings {0 1 2 3 4} {1 0 1 0.2 0.2} 0.4 fall
} -match close -result {0.6 2.75}

test measure-4.3 {crossings outside the window are left out} -body {
  betsi::measure::crossings {0 1 2 3} {0 1 0 1} 0.25 rise 1 3
} -match close -result {2.25}

test measure-4.4 {a direction other than rise or fall is an error} -body {
  betsi::measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {a crossing is rise or fall, not up}

test measure-4.5 {value_at interpolates between samples} -body {
  betsi::measure::value_at {0 1e-11 2e-11} {0 0.5 0.7} 1.5e-11
} -match close -result 0.6

test measure-4.6 {value_at 0.9e-6 past the end gives the last value} -body {
  betsi::measure::value_at {0 1e-11 2e-11} {0 0.5 0.7} [expr {2e-11 * (1 + 0.9e-6)}]
} -result 0.7

test measure-4.7 {value_at 1.1e-6 past the end is an error} -body {
  betsi::measure::value_at {0 1e-11 2e-11} {0 0.5 0.7} [expr {2e-11 * (1 + 1.1e-6)}]
} -returnCodes error -match glob -result {time * lies after the wave's end at 2e-11}

# settling: the 0.5% band of 0.7 V is 3.5 mV

test measure-5.1 {settle is the last sample outside the band, from the input's crossing} -body {
  set slow [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 30 0.0042 31 0.0028 40 0 60 0} iin {0 0 60 0}]
  betsi::measure::settle $slow $vdd $th $rising
} -match close -result [list settle [expr {(30 - 15) * 1e-12}] settled 1]

test measure-5.2 {an output 4.2 mV off its rail at the window end is not settled} -body {
  set slow [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 30 0.0042 60 0.0042} iin {0 0 60 0}]
  dict get [betsi::measure::settle $slow $vdd $th $rising] settled
} -result 0

test measure-5.3 {settle counts the band around the given DC level} -body {
  set held [wave vin {0 0 10 0 20 0.7 60 0.7} vout {0 0.7 14 0.7 28 0.0562 29 0.0528 40 0.05 60 0.05} iin {0 0 60 0}]
  betsi::measure::settle $held $vdd $th [dict replace $rising level 0.05]
} -match close -result [list settle [expr {(28 - 15) * 1e-12}] settled 1]

# the largest step against the run's fastest edge

test measure-6.1 {the bound is the shortest output edge over the count, in any order} -body {
  list [betsi::measure::step_bound {30e-12 40e-12} 40] [betsi::measure::step_bound {40e-12 30e-12} 40] \
    [betsi::measure::step_bound {12e-12 16e-12 20e-12} 40] [betsi::measure::step_bound {20e-12 16e-12 12e-12} 40]
} -match close -result {7.5e-13 7.5e-13 3e-13 3e-13}

test measure-6.2 {an edge that is no time, a word or missing, or a count under one, can't bound a step} -body {
  lmap case {{{0} 40} {{-1e-12} 40} {{short} 40} {{} 40} {{12e-12} 0} {{12e-12 NaN} 40}} {
    catch {betsi::measure::step_bound {*}$case}
  }
} -result {1 1 1 1 1 1}

# A wave file of two edges: the input ramps over 10 ps, and the output's edges last 5 ps and
# 8 ps rail to rail, so 4 ps and 6.4 ps between 10% and 90%. The bound at 40 is 0.1 ps.
# A sample 0.1 ps before each edge ends still lies outside the 3.5 mV settling band.
proc two_edges {first second} {
  set vout [list 0 0.7 14 0.7 [expr {13.9 + $first}] [expr {0.07 / $first}] [expr {14 + $first}] 0 \
    64 0 [expr {63.9 + $second}] [expr {0.7 - 0.07 / $second}] [expr {64 + $second}] 0.7 100 0.7]
  set pulse {0 0 10 0 11 -1e-6 19 -1e-6 20 0 60 0 61 1e-6 69 1e-6 70 0 100 0}
  set signal [wave vin {0 0 10 0 20 0.7 60 0.7 70 0 100 0} vout $vout iin $pulse]
  set rows [list "time v(a) v(y) i(vin)"]
  foreach t [dict get $signal time] a [dict get $signal vin] y [dict get $signal vout] i [dict get $signal iin] {
    lappend rows "$t $a $y $i"
  }
  return [join $rows \n]\n
}

proc job_waves {first second step} {
  set folder [test_build measure_job]
  betsi::spice::write_file [file join $folder wave_0.txt] [two_edges $first $second]
  set edges [list {name e1 in rise out fall from 5e-12 to 55e-12} {name e2 in fall out rise from 55e-12 to 100e-12}]
  set spec [dict create id 0 file wave_0.txt edges $edges probe 0 step $step count 40]
  return [betsi::measure::job_waves $folder [dict create thresholds $::th vdd $::vdd waves [list $spec]]]
}

test measure-6.3 {a step exactly at the bound resolves the run, with the shorter edge first or second} -body {
  set first [job_waves 5 8 1e-13]
  set second [job_waves 8 5 1e-13]
  list [dict get $first resolved_0] [dict get $second resolved_0] [dict get $first bound_0] [dict get $second bound_0] \
    [dict get $first edge_0_e1] [dict get $first edge_0_e2]
} -match close -result {1 1 1e-13 1e-13 4e-12 6.4e-12}

test measure-6.4 {a step just above the bound does not} -body {
  list [dict get [job_waves 5 8 1.001e-13] resolved_0] [dict get [job_waves 8 5 1.001e-13] resolved_0]
} -result {0 0}

test measure-6.5 {the input ramp no longer bounds the step: output edges of 16 and 24 ps against a 10 ps ramp} -body {
  set values [job_waves 20 30 4e-13]
  list [dict get $values bound_0] [dict get $values resolved_0] [dict get [job_waves 20 30 4.01e-13] resolved_0]
} -match close -result {4e-13 1 0}

test measure-6.6 {a probe wave gives settling and edges, and no bound} -body {
  set folder [test_build measure_probe]
  betsi::spice::write_file [file join $folder wave_0.txt] [two_edges 5 8]
  set edges [list {name e1 in rise out fall from 5e-12 to 55e-12} {name e2 in fall out rise from 55e-12 to 100e-12}]
  set values [betsi::measure::job_waves $folder [dict create thresholds $th vdd $vdd waves [list [dict create id 0 file wave_0.txt edges $edges probe 1]]]]
  list [dict keys $values] [dict get $values edge_0_e1] [dict get $values settle_0_e1] [dict get $values settle_0_e2]
} -match close -result {{settle_0_e1 settled_0_e1 edge_0_e1 settle_0_e2 settled_0_e2 edge_0_e2 points_0} 4e-12 3.9e-12 6.9e-12}

cleanupTests
