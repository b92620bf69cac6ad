# Pin capacitance from the C-V tables: the layout part summed in the test, the gate-charge integral on a table
# with a closed form and against a second simulation, the whole method against the bench's reference, and the
# bench's refusals

source [file join [file dirname [info script]] common.tcl]

set build [test_build pincap]
betsi::spice::configure -build $build
betsi::spice::reset_step

proc fixture {name} {
  return [betsi::spice::read_file [file join $::project tests fixtures $name]]
}

set inv [betsi::pincap::parse [fixture INVx1_ASAP7_75t_R.sp] INVx1_ASAP7_75t_R]
set nand3 [betsi::pincap::parse [fixture NAND3xp33_ASAP7_75t_R.sp] NAND3xp33_ASAP7_75t_R]

# The layout part, summed in the test from the capacitor lines of the kit's netlist
#
# INVx1_R pin A: the eight capacitors of PM_INVx1_ASAP7_75t_R%A, 0.00931856 + 0.0887847 + 0.00717846
# + 0.00115785 + 0.00717846 + 0.00713519 + 0.00713519 + 0.00205968 = 0.12994809 fF to ground, and
# cc_1, cc_2 and cc_3 to net Y, 0.00251825 + 0.0149941 + 0.0621639 = 0.07967625 fF. Y falls by the
# whole swing as A rises, so the coupling counts twice: 0.1593525 fF. Counted once it would read
# 0.0797 fF, and the test's 0.1% would miss by half.
test pincap-1.1 {INVx1_R pin A: layout to ground and coupling to an output that switches the other way} -body {
  set first [dict create a 0.0 n_y_11 0.7 n_y_8 0.7 n_y_7 0.7]
  set last [dict create a 0.7 n_y_11 0.0 n_y_8 0.0 n_y_7 0.0]
  set parts [betsi::pincap::layout $inv A $first $last]
  list [near [dict get $parts ground] 0.12994809e-15 1e-6] [near [dict get $parts coupling] 0.1593525e-15 1e-6]
} -result {1 1}

test pincap-1.2 {a falling input gives the same layout part} -body {
  set first [dict create a 0.7 n_y_11 0.0 n_y_8 0.0 n_y_7 0.0]
  set last [dict create a 0.0 n_y_11 0.7 n_y_8 0.7 n_y_7 0.7]
  set parts [betsi::pincap::layout $inv A $first $last]
  list [near [dict get $parts ground] 0.12994809e-15 1e-6] [near [dict get $parts coupling] 0.1593525e-15 1e-6]
} -result {1 1}

# NAND3xp33_R pin A with B = C = 1: to the side inputs the coupling counts once (cc_3, cc_4, cc_5
# to B: 0.00150637 + 0.00532977 + 0.00800972), to Y twice (cc_9 to cc_14: 0.0021644 + 0.0010071
# + 0.00159994 + 0.0106954 + 0.00771436 + 0.0519277), and to net 7 (cc_21, 0.0168795) by how far
# A moves against it: here net 7 rises by 0.1 V of the 0.7 V, so 6/7 of it.
test pincap-1.3 {NAND3xp33_R pin A: static side inputs once, the output twice, a moving inner net in part} -body {
  set first [dict create a 0.0]
  set last [dict create a 0.7]
  foreach {node from to} {n_b_1 0.7 0.7 n_b_4 0.7 0.7 n_b_3 0.7 0.7 n_y_10 0.7 0.0 n_y_1 0.7 0.0
                          n_y_11 0.7 0.0 n_y_15 0.7 0.0 n_7_1 0.0 0.1} {
    dict set first $node $from
    dict set last $node $to
  }
  set parts [betsi::pincap::layout $nand3 A $first $last]
  set to_b [expr {0.00150637 + 0.00532977 + 0.00800972}]
  set to_y [expr {0.0021644 + 0.0010071 + 0.00159994 + 0.0106954 + 0.00771436 + 0.0519277}]
  set expected [expr {($to_b + 2 * $to_y + 0.0168795 * 6 / 7.0) * 1e-15}]
  set ground [expr {(0.00204702 + 0.0421048 + 0.0118747) * 1e-15}]
  list [near [dict get $parts coupling] $expected 1e-6] [near [dict get $parts ground] $ground 1e-6]
} -result {1 1}

test pincap-1.4 {the devices each pin drives, by gate} -body {
  lmap pin {A B C} {lmap device [betsi::pincap::driven $nand3 $pin] {dict get $device name}}
} -result {{nm0 nm3} {nm1 nm4} {nm2 nm5}}

# The device part against a second simulation
#
# An inverter of INVx1_R's two devices (nmos_rvt and pmos_rvt, three fins each) with no layout: the
# method integrates their gate charge with 25 C tables along the inverter's own DC sweep, and a
# transient of the same devices measures the charge into the input over a slow rising ramp. They
# agree within 1% (0.3258 fF against 0.3285 fF when this test was written); with Cgd set to zero
# (no Miller charge) the method read 0.2522 fF, 23% low, so the test's 2% catches that.

# tables of INVx1_R's and NAND2xp33_R's devices at 25 C, keyed as the method keys them
set device_tables [dict create]
foreach key {R/n/3 R/p/3 R/n/2 R/p/1} {
  lassign [split $key /] flavour polarity nfin
  set path [betsi::devices::subcircuit_file [file join $build netlist] $flavour $polarity $nfin]
  dict set device_tables $key [betsi::devices::job $flavour $polarity $nfin 25 $path]
}
betsi::spice::run_jobs pincap_tables
dict for {key job} $device_tables {
  dict set device_tables $key [betsi::table::from_tables [list [betsi::table::load_file [betsi::spice::kept $job table.tsv]]]]
}

set inverter [join [list ".include \"[betsi::kit::model_card]\"" ".subckt inv_devices vss vdd a y" \
  "nm0 y a vss vss [betsi::kit::model R nmos] L=2e-08 nfin=3" \
  "nm1 y a vdd vdd [betsi::kit::model R pmos] L=2e-08 nfin=3" ".ends" "vvdd vdd 0 0.7"] \n]

test pincap-7.1 {gate charge of an inverter's devices: tables along the DC sweep against a transient} -body {
  set folder [file join $build inverter]
  own_deck $folder dc [join [list "* inverter sweep" $inverter "vin a 0 0" "x1 0 vdd a y inv_devices" \
    .control "set wr_singlescale" "set wr_vecnames" "option temp=25" "dc vin 0 0.7 0.005" \
    "wrdata dc.txt v(a) v(y)" quit .endc .end] \n]\n
  set log [own_deck $folder tran [join [list "* inverter charge" $inverter "vin in 0 pwl(0 0 1n 0 2n 0.7 3n 0.7)" \
    "vp in a 0" "x1 0 vdd a y inv_devices" ".option reltol=1e-4" .control "option temp=25" "tran 1p 3n 0 10p" \
    "meas tran q integ i(vp) from=0 to=3n" quit .endc .end] \n]\n]
  set reference [expr {[dict get [betsi::spice::measures $log q] q] / 0.7}]
  set rows {}
  foreach row [betsi::pincap::read_sweep [file join $folder dc.txt] {v(a) v(y)} 0.7 rise] {
    lappend rows [dict create a [dict get $row v(a)] y [dict get $row v(y)] vss 0.0 vdd 0.7]
  }
  set charge 0.0
  foreach {polarity rail} {n vss p vdd} {
    set device [dict create name m$polarity polarity $polarity g a d y s $rail]
    set charge [expr {$charge + [betsi::pincap::gate_charge $device [dict get $device_tables R/$polarity/3] $rows 25]}]
  }
  set method [expr {$charge / 0.7}]
  list [near $method $reference 0.02] [format "method %.4f fF, transient %.4f fF" [expr {$method * 1e15}] [expr {$reference * 1e15}]]
} -match glob -result {1 *}

# The whole method on INVx1_R against the bench's own reference
#
# cell_method reads pin A's trajectory from the cell's DC job and adds the device part, from the same
# 25 C tables, to the layout part. The reference is the bench's charge over swing, a transient of the
# same netlist at 0.7 V and 25 C. They agreed within 0.6% when this test was written (0.6151 fF
# against 0.6182 fF rising and 0.6159 fF falling). With the devices' charges summed with the wrong
# sign the method reads -0.0365 fF, so the specification's 5% catches that.
betsi::kit::write_netlists asap7 R {INVx1 NAND2xp33} [file join $build netlists R]
set reference_header [file join $build reference_header.spice]
betsi::spice::write_file $reference_header "* tt\n.include [betsi::kit::model_card]\n.temp 25\n.param vdd=0.7\n"
set inv_ctx [betsi::pincap::context R 0.7 25 $build]

test pincap-7.2 {INVx1_R pin A through the method, devices and layout, against the bench's charge over swing} -body {
  set parsed [betsi::pincap::read_cell $inv_ctx INVx1]
  set cases [betsi::pincap::cases INVx1]
  set dc_key [betsi::spice::job {*}[betsi::pincap::dc_parts $inv_ctx INVx1 $parsed $cases]]
  lassign [betsi::bench::pincap::reference_parts $reference_header [betsi::charz::netlist $inv_ctx INVx1] \
    INVx1_ASAP7_75t_R INVx1 0.7 25] deck includes meta reference_cases
  set reference_key [betsi::spice::job $deck $includes $meta]
  betsi::spice::run_jobs pincap_inv
  set reference [betsi::bench::pincap::reference_values INVx1_ASAP7_75t_R $reference_cases \
    [betsi::spice::results $reference_key] 0.7]
  set found {}
  foreach record [betsi::pincap::cell_method $inv_ctx INVx1 $parsed $device_tables $cases $dc_key] {
    set edge [dict get $record edge]
    set measured [dict get $reference [list A - $edge]]
    lappend found $edge [near [dict get $record total] $measured 0.05] \
      [format "method %.4f fF (devices %.4f), ngspice %.4f fF" [expr {[dict get $record total] * 1e15}] \
        [expr {[dict get $record devices] * 1e15}] [expr {$measured * 1e15}]]
  }
  set found
} -match glob -result {rise 1 * fall 1 *}

# The sweep down is a DC solution of its own and not the sweep up run backwards. On NAND2xp33_R at
# 0.25 V and 25 C the node between the NMOS pair, weakly driven while A is low, ends the sweep down
# 0.22 mV from where the sweep up starts, and pin A's falling value with B = 1 lies 1.1e-4 above its
# rising one, the largest gap over the cells, flavours, supplies and temperatures of
# tests/cases/pincap_sweeps.tsv. The gap follows ngspice's DC tolerance: in a probe of this deck it
# fell to 2.2e-5 at reltol = 1e-4. It is far above rounding, so the test can tell a falling value
# read from the sweep down from one read from the sweep up backwards.
set nand2_ctx [betsi::pincap::context R 0.25 25 $build]

test pincap-7.3 {NAND2xp33_R pin A falling at 0.25 V, 25 C: the record comes from the sweep down, which differs from the sweep up} -body {
  set parsed [betsi::pincap::read_cell $nand2_ctx NAND2xp33]
  set cases [betsi::pincap::cases NAND2xp33]
  set key [betsi::spice::job {*}[betsi::pincap::dc_parts $nand2_ctx NAND2xp33 $parsed $cases]]
  betsi::spice::run_jobs pincap_nand2
  set names [lmap name [betsi::pincap::vectors $parsed NAND2xp33 $cases 0.25] {string cat v( $name )}]
  set rise [betsi::pincap::read_sweep [betsi::spice::kept $key rise.txt] $names 0.25 rise]
  set fall [betsi::pincap::read_sweep [betsi::spice::kept $key fall.txt] $names 0.25 fall]
  set moved 0.0
  foreach up $rise down [lreverse $fall] {
    dict for {name value} $up {
      set moved [expr {max($moved, abs($value - [dict get $down $name]))}]
    }
  }
  set n [expr {[lsearch -exact $cases {A {B 1}}] + 1}]
  set values {}
  foreach sweep [list $fall [lreverse $rise]] {
    set rows [betsi::pincap::trajectory $parsed NAND2xp33 $n {A {B 1}} 0.25 $sweep]
    lappend values [dict get [betsi::pincap::method R $parsed $device_tables A $rows 25] total]
  }
  lassign $values down backwards
  foreach record [betsi::pincap::cell_method $nand2_ctx NAND2xp33 $parsed $device_tables $cases $key] {
    if {[dict get $record pin] eq "A" && [dict get $record edge] eq "fall"} {
      set falling [dict get $record total]
    }
  }
  set gap [expr {abs($down - $backwards) / $backwards}]
  list $n [near $falling $down 1e-12] [expr {$gap > 1e-6}] [format "sweep down %.6f fF, sweep up backwards %.6f fF, %.2g apart; nodes up to %.3f mV apart" \
    [expr {$down * 1e15}] [expr {$backwards * 1e15}] $gap [expr {$moved * 1e3}]]
} -match glob -result {1 1 1 *}

# Refusals of the netlist reader

test pincap-2.1 {a cell missing from the netlist fails} -body {
  betsi::pincap::parse [fixture INVx1_ASAP7_75t_R.sp] NAND2xp33_ASAP7_75t_R
} -returnCodes error -result {the netlist has no cell NAND2xp33_ASAP7_75t_R}

test pincap-2.2 {a line the reader doesn't know fails} -body {
  set text [string map {"cc_1 N_Y_11" "L1 N_Y_11"} [fixture INVx1_ASAP7_75t_R.sp]]
  betsi::pincap::parse $text INVx1_ASAP7_75t_R
} -returnCodes error -match glob -result {INVx1_ASAP7_75t_R: can't read the line "L1 N_Y_11 N_A_9 0.00251825f"}

test pincap-2.3 {a garbled capacitance fails} -body {
  set text [string map {0.0621639f 0.062x1639f} [fixture INVx1_ASAP7_75t_R.sp]]
  betsi::pincap::parse $text INVx1_ASAP7_75t_R
} -returnCodes error -result {"0.062x1639f" is not a SPICE number}

test pincap-2.4 {a coupling capacitor to a node on no net fails} -body {
  set text [string map {"cc_3 N_Y_7 N_A_3" "cc_3 N_Y_77 N_A_3"} [fixture INVx1_ASAP7_75t_R.sp]]
  betsi::pincap::parse $text INVx1_ASAP7_75t_R
} -returnCodes error -result {INVx1_ASAP7_75t_R: a coupling capacitor ends on n_y_77, which lies on no net}

test pincap-2.5 {a pin that reaches a drain is refused: the tables hold gate charge only} -body {
  set text [string map {"M0 N_M0_d N_M0_g VSS" "M0 N_M0_g N_M0_g VSS"} [fixture INVx1_ASAP7_75t_R.sp]]
  betsi::pincap::driven [betsi::pincap::parse $text INVx1_ASAP7_75t_R] A
} -returnCodes error -result {INVx1_ASAP7_75t_R pin A reaches the d of nm0; the method holds gate charge only}

# XNOR2xp5_R's pin A holds the gates of M0, M3, M5 and M8 (its PM_XNOR2xp5_ASAP7_75t_R%A line).
test pincap-2.7 {a diffusion node left out of the extraction is a net of its own} -body {
  set xnor [betsi::pincap::parse [fixture XNOR2xp5_ASAP7_75t_R.sp] XNOR2xp5_ASAP7_75t_R]
  list [betsi::pincap::net_of $xnor noxref_6] [betsi::pincap::net_of $xnor NOXREF_9] \
    [lsort [lmap device [betsi::pincap::driven $xnor A] {dict get $device name}]]
} -result {noxref_6 noxref_9 {nm0 nm3 nm5 nm8}}

test pincap-2.8 {an unextracted node that only one terminal touches fails} -body {
  set text [string map {"M3 noxref_6 N_M3_g" "M3 noxref_7 N_M3_g"} [fixture XNOR2xp5_ASAP7_75t_R.sp]]
  betsi::pincap::parse $text XNOR2xp5_ASAP7_75t_R
} -returnCodes error -result {XNOR2xp5_ASAP7_75t_R: noxref_7 lies on no net, and only one device terminal touches it}

# The gate-charge integral on a synthetic C-V table with a closed form
#
# cgg = a + b VGS + c VDS, cgd = e + f VDS and cgs = h are linear, so the cubic playback returns them
# exactly and the midpoint rule integrates them exactly. Along VG = 0.7 t, VD = 0.7 (1 - t), VS = 0
# the NMOS gathers Qg = 0.7 (a + 0.35 b + 0.35 c) + 0.7 (e + 0.35 f): the drain falls, so Cgd adds.
set coef [dict create a 0.2e-15 b 0.3e-15 c -0.1e-15 e 0.05e-15 f -0.02e-15 h 0.08e-15]
proc synthetic_set {polarity coef} {
  dict with coef {}
  set vgs {0 0.3 0.6 0.9}
  set vds {0 0.005 0.01 0.3 0.6 0.9}
  set surfaces [dict create]
  foreach quantity {cgg cgd cgs} {
    set values {}
    foreach d $vds {
      set line {}
      foreach g $vgs {
        lappend line [switch $quantity {
          cgg {expr {$a + $b * $g + $c * $d}}
          cgd {expr {$e + $f * $d}}
          cgs {expr {$h}}
        }]
      }
      lappend values $line
    }
    dict set surfaces $quantity [dict create vgs $vgs vds $vds values $values]
  }
  set table [dict create flavour R polarity $polarity nfin 1 temp 25 surfaces $surfaces]
  return [betsi::table::from_tables [list $table]]
}
set n_set [synthetic_set n $coef]
set p_set [synthetic_set p $coef]

proc path {count g0 g1 d0 d1 s0 s1} {
  set rows {}
  for {set k 0} {$k <= $count} {incr k} {
    set t [expr {double($k) / $count}]
    lappend rows [dict create g [expr {$g0 + $t * ($g1 - $g0)}] d [expr {$d0 + $t * ($d1 - $d0)}] \
      s [expr {$s0 + $t * ($s1 - $s0)}]]
  }
  return $rows
}

set closed [dict with coef {expr {0.7 * ($a + 0.35 * $b + 0.35 * $c) + 0.7 * ($e + 0.35 * $f)}}]

test pincap-3.1 {NMOS gate charge along a trajectory that ends at VDS = 0, against its closed form} -body {
  set device [dict create name m1 polarity n g g d d s s]
  near [betsi::pincap::gate_charge $device $n_set [path 7 0 0.7 0.7 0 0 0] 25] $closed 1e-9
} -result 1

test pincap-3.2 {the same trajectory in 140 points gives the same charge} -body {
  set device [dict create name m1 polarity n g g d d s s]
  near [betsi::pincap::gate_charge $device $n_set [path 140 0 0.7 0.7 0 0 0] 25] $closed 1e-9
} -result 1

test pincap-3.3 {with the netlist's drain on the rail, the source and drain are taken by voltage} -body {
  set device [dict create name m1 polarity n g g d s s d]
  near [betsi::pincap::gate_charge $device $n_set [path 7 0 0.7 0.7 0 0 0] 25] $closed 1e-9
} -result 1

# The PMOS mirror: source on 0.7 V, VG = 0.7 (1 - t), VD = 0.7 t, so VSG = 0.7 t and VSD = 0.7 (1 - t)
# take the NMOS's values, and every voltage moves the other way: Qg = -closed.
test pincap-3.4 {PMOS gate charge on the mirrored trajectory is the NMOS's with the sign turned} -body {
  set device [dict create name m2 polarity p g g d d s s]
  near [betsi::pincap::gate_charge $device $p_set [path 7 0.7 0 0 0.7 0.7 0.7] 25] [expr {-$closed}] 1e-9
} -result 1

# A source that moves: VS rises 0.1 V at constant VGS = VG - VS and VDS; the charge is -h dVS
# plus cgg dVG - cgd dVD = (a + b*0.3 + c*0.2 - e - f*0.2 - h) * 0.1.
test pincap-3.5 {a source that moves with the gate and drain adds cgg - cgd - cgs per volt} -body {
  set device [dict create name m1 polarity n g g d d s s]
  set want [dict with coef {expr {($a + 0.3 * $b + 0.2 * $c - $e - 0.2 * $f - $h) * 0.1}}]
  near [betsi::pincap::gate_charge $device $n_set [path 4 0.3 0.4 0.2 0.3 0 0.1] 25] $want 1e-9
} -result 1

# The table's edges: a stack node 0.9 mV past its rail is read at the edge; 1.1 mV past fails.
test pincap-3.6 {a gate 0.9 mV below the source is read at VGS = 0} -body {
  set device [dict create name m1 polarity n g g d d s s]
  set charge [betsi::pincap::gate_charge $device $n_set [path 2 -0.0009 -0.0009 0.1 0.3 0 0] 25]
  near $charge [dict with coef {expr {-($e + 0.2 * $f) * 0.2}}] 1e-9
} -result 1

test pincap-3.7 {a gate 1.1 mV below the source lies outside the table and fails} -body {
  set device [dict create name m1 polarity n g g d d s s]
  betsi::pincap::gate_charge $device $n_set [path 2 -0.0011 -0.0011 0.1 0.3 0 0] 25
} -returnCodes error -match glob -result {m1 at VG -0.0011 V, VD 0.1* V, VS 0 V: cgg at VGS = -0.0011 lies outside the table's 0 to 0.9}

test pincap-3.8 {a drain 0.9 V above the source is the table's last row; 0.902 V fails} -body {
  set device [dict create name m1 polarity n g g d d s s]
  list [catch {betsi::pincap::gate_charge $device $n_set [path 1 0.5 0.5 0.9 0.9 0 0] 25}] \
    [catch {betsi::pincap::gate_charge $device $n_set [path 1 0.5 0.5 0.902 0.902 0 0] 25}]
} -result {0 1}

# The DC sweep reader

proc sweep_text {rows {header "v-sweep v(in) v(y_1)"}} {
  set lines [list $header]
  foreach row $rows {
    lappend lines [join $row]
  }
  return [join $lines \n]\n
}

proc sweep_rows {vdd {step 0.005}} {
  set rows {}
  set count [expr {int(round($vdd / $step))}]
  for {set k 0} {$k <= $count} {incr k} {
    set v [expr {$k * $step}]
    lappend rows [lmap value [list $v $v [expr {$vdd - $v}]] {format %.6g $value}]
  }
  return $rows
}

proc read_case {name text edge} {
  set path [file join $::build $name.txt]
  betsi::spice::write_file $path $text
  betsi::pincap::read_sweep $path {v(in) v(y_1)} 0.1 $edge
}

test pincap-4.1 {a good sweep reads as one row per step} -body {
  set rows [read_case good [sweep_text [sweep_rows 0.1]] rise]
  list [llength $rows] [dict get [lindex $rows end] v(y_1)]
} -result {21 0}

test pincap-4.2 {a sweep with a garbled number fails} -body {
  set rows [sweep_rows 0.1]
  lset rows 5 2 0.09x
  read_case garbled [sweep_text $rows] rise
} -returnCodes error -result {garbled.txt line 7 holds "0.09x"}

test pincap-4.3 {a sweep one row short fails} -body {
  read_case short [sweep_text [lrange [sweep_rows 0.1] 0 end-1]] rise
} -returnCodes error -result {short.txt holds 20 rows, and the sweep has 21}

test pincap-4.4 {a sweep with other columns fails} -body {
  read_case columns [sweep_text [sweep_rows 0.1] "v-sweep v(in) v(y_2)"] rise
} -returnCodes error -result {columns.txt has the columns "v-sweep v(in) v(y_2)", not "v-sweep v(in) v(y_1)"}

test pincap-4.5 {a rising sweep read as a falling one fails} -body {
  read_case sense [sweep_text [sweep_rows 0.1]] fall
} -returnCodes error -result {sense.txt line 2 lies at 0 V, not at 0.1 V}

test pincap-4.6 {a missing sweep fails} -body {
  betsi::pincap::read_sweep [file join $build none.txt] {v(in)} 0.1 rise
} -returnCodes error -match glob -result {no sweep file */none.txt}

test pincap-4.7 {a sweep down read as the up sweep fails} -body {
  read_case down [sweep_text [lreverse [sweep_rows 0.1]]] rise
} -returnCodes error -result {down.txt line 2 lies at 0.1 V, not at 0 V}

test pincap-4.8 {a sweep with two rows out of order fails} -body {
  set rows [sweep_rows 0.1]
  set rows [lreplace $rows 5 6 [lindex $rows 6] [lindex $rows 5]]
  read_case swapped [sweep_text $rows] rise
} -returnCodes error -result {swapped.txt line 7 lies at 0.03 V, not at 0.025 V}

# Judging

proc record {cell pin error} {
  return [dict create cell $cell pin $pin error $error]
}

test pincap-5.1 {the worst of two unequal errors, in both orders} -body {
  set a [record INVx1_ASAP7_75t_R A 0.4]
  set b [record NAND3xp33_ASAP7_75t_R C 1.8]
  list [dict get [betsi::bench::pincap::worst [list $a $b]] pin] [dict get [betsi::bench::pincap::worst [list $b $a]] pin]
} -result {C C}

test pincap-5.2 {no record to judge fails} -body {
  betsi::bench::pincap::worst {}
} -returnCodes error -result {no pin record to pick from}

test pincap-5.3 {a record without a number for its error fails} -body {
  betsi::bench::pincap::worst [list [record INVx1_ASAP7_75t_R A nan]]
} -returnCodes error -match glob -result {a pin record has no number for error: *}

test pincap-5.4 {withheld pins are left out of the judged records, in both orders} -body {
  set a [dict merge [record INVx1_ASAP7_75t_R A 0.4] {withheld 0}]
  set b [dict merge [record NAND3xp33_ASAP7_75t_R C 7.5] {withheld 1}]
  list [lmap r [betsi::bench::pincap::judged [list $a $b]] {dict get $r pin}] \
    [lmap r [betsi::bench::pincap::judged [list $b $a]] {dict get $r pin}]
} -result {A A}

test pincap-5.5 {a reference charge against the input's sense fails} -body {
  betsi::bench::pincap::reference_values NAND2xp33_ASAP7_75t_R [list [list A {B 1}]] \
    [dict create q_rise_1 2.3e-16 q_fall_1 2.3e-16] 0.7
} -returnCodes error -result {NAND2xp33_ASAP7_75t_R pin A takes -2.3e-16 C on a fall of its input, against the input's sense}

test pincap-5.6 {reference capacitances are charge over swing, rising and falling} -body {
  set found [betsi::bench::pincap::reference_values NAND2xp33_ASAP7_75t_R [list [list A {B 1}]] \
    [dict create q_rise_1 2.1e-16 q_fall_1 -2.8e-16] 0.7]
  list [format %.3g [dict get $found {A B rise}]] [format %.3g [dict get $found {A B fall}]]
} -result {3e-16 4e-16}

test pincap-5.7 {pending rows that hold a pin back} -body {
  betsi::pincap::withheld "# pins\nbetsi:pincap/R/NAND3xp33_ASAP7_75t_R/C  missed by 6.1%, at tt\nbetsi:devices/R_n_f1  missed id by 6%, at 50 C\n"
} -result {{NAND3xp33_ASAP7_75t_R C}}

test pincap-5.8 {a pending row that names no pin fails} -body {
  betsi::pincap::withheld "betsi:pincap/R/NAND3xp33_ASAP7_75t_L/C  missed by 6.1%, at tt\n"
} -returnCodes error -result {signoff/pending line 1: betsi:pincap/R/NAND3xp33_ASAP7_75t_L/C names no pin as betsi:pincap/FLAVOUR/CELL/PIN}

# The written Liberty's values, reported beside the check

set lib_text "library (t) {\n  capacitive_load_unit (1,ff);\n  cell (INVx1_ASAP7_75t_R) {\n    pin (A) {\n      direction : input;\n      rise_capacitance : 0.615086;\n      fall_capacitance : 0.615134;\n    }\n  }\n}\n"

test pincap-6.1 {rise_capacitance and fall_capacitance of a written library, in F} -body {
  set path [file join $build good.lib]
  betsi::spice::write_file $path $lib_text
  set caps [betsi::bench::pincap::liberty_caps $path INVx1_ASAP7_75t_R]
  list [format %.6g [dict get $caps A rise]] [format %.6g [dict get $caps A fall]]
} -result {6.15086e-16 6.15134e-16}

test pincap-6.2 {a library in other capacitance units fails} -body {
  set path [file join $build pf.lib]
  betsi::spice::write_file $path [string map {(1,ff) (1,pf)} $lib_text]
  betsi::bench::pincap::liberty_caps $path INVx1_ASAP7_75t_R
} -returnCodes error -match glob -result {*pf.lib gives no capacitive_load_unit (1,ff)}

test pincap-6.3 {a garbled capacitance in the library fails} -body {
  set path [file join $build garbled.lib]
  betsi::spice::write_file $path [string map {0.615134 0.61x5134} $lib_text]
  betsi::bench::pincap::liberty_caps $path INVx1_ASAP7_75t_R
} -returnCodes error -match glob -result {*garbled.lib: INVx1_ASAP7_75t_R pin A has the fall_capacitance "0.61x5134"}

test pincap-6.4 {a missing library fails} -body {
  betsi::bench::pincap::liberty_caps [file join $build none.lib] INVx1_ASAP7_75t_R
} -returnCodes error -match glob -result {no library */none.lib}

# The bench's refusals before any simulation

set header [file join $build header.spice]
betsi::spice::write_file $header "* tt\n.include [betsi::kit::model_card]\n.temp 25\n.param vdd=0.7\n"

proc bench {args} {
  set dir [file join $::build bench [incr ::bench_runs]]
  file mkdir $dir
  set settings [dict create SIGNOFF_HEADER $::header SIGNOFF_NETLIST [file join $::project tests fixtures INVx1_ASAP7_75t_R.sp] \
    SIGNOFF_TEMP 25 SIGNOFF_VDD 0.7 SIGNOFF_DIR $dir SIGNOFF_CORNER tt]
  set options {}
  foreach {name value} $args {
    if {[string match --* $name]} {
      lappend options $name $value
    } elseif {$value eq "unset"} {
      dict unset settings $name
    } else {
      dict set settings $name $value
    }
  }
  set status [catch {
    exec env -u SIGNOFF_VDD {*}[lmap {name value} $settings {string cat $name = $value}] \
      tclsh [file join $::project bin betsi] check pincap --flavour R {*}$options 2>@1
  } output]
  return [list $status [lindex [lsearch -all -inline [split $output \n] {bin/betsi *}] end]]
}

test pincap-8.1 {a cell of the set missing from the netlist signoff gives fails} -body {
  bench --cells NAND2xp33
} -match glob -result {1 {bin/betsi check: */tests/fixtures/INVx1_ASAP7_75t_R.sp: the netlist has no cell NAND2xp33_ASAP7_75t_R}}

test pincap-8.2 {the bench outside signoff fails} -body {
  bench --cells INVx1 SIGNOFF_VDD unset
} -result {1 {bin/betsi check: SIGNOFF_VDD is not set; signoff runs this bench}}

test pincap-8.3 {a header at another temperature than the corner fails} -body {
  bench --cells INVx1 SIGNOFF_TEMP 125
} -result {1 {bin/betsi check: the header sets .temp 25, and the corner is at 125 C}}

test pincap-8.4 {a cell outside the set fails} -body {
  bench --cells XNOR2xp5
} -match glob -result {1 {bin/betsi check: XNOR2xp5 is not in the sample set (*)}}

test pincap-8.5 {the reference reads a cell behind the include lines that signoff hands the bench, and keys on the included file} -body {
  set fixture [file join $::project tests fixtures INVx1_ASAP7_75t_R.sp]
  set cells [file join $build cells.spice]
  betsi::spice::write_file $cells "* The cells of bench pincap\n.include \"$fixture\"\n"
  lassign [betsi::bench::pincap::reference_parts $header $cells INVx1_ASAP7_75t_R INVx1 0.7 25] deck includes meta cases
  list [expr {$fixture in $includes}] [expr {[betsi::kit::model_card] in $includes}] [llength $cases] \
    [regexp -line {^\.include "?[^"]*cells\.spice"?$} $deck]
} -result {1 1 1 1}

test pincap-8.6 {a cell of the set behind none of the include lines fails} -body {
  bench --cells NAND2xp33 SIGNOFF_NETLIST [file join $build cells.spice]
} -match glob -result {1 {bin/betsi check: */cells.spice: the netlist has no cell NAND2xp33_ASAP7_75t_R}}

cleanupTests
