# Kit files: cell netlists, model cards, LEF areas and the shipped Liberty header

namespace eval betsi::kit {
  variable kits {asap7}
  variable flavours {R L SL}
  variable models {
    R  {nmos nmos_rvt  pmos pmos_rvt  shipped RVT}
    L  {nmos nmos_lvt  pmos pmos_lvt  shipped LVT}
    SL {nmos nmos_slvt pmos pmos_slvt shipped SLVT}
  }
  # Attributes that the library header copies from the shipped Liberty
  variable header_keys {
    time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit capacitive_load_unit
    input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
    slew_upper_threshold_pct_fall slew_derate_from_library
  }
  # The kit's extraction joins nodes with 10 uOhm resistors, whose 1e5 S beside the devices'
  # microsiemens leaves the matrix badly conditioned. The netlist step raises them to this.
  variable least_resistance 1e-3
  variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

proc betsi::kit::check {kit {flavour ""}} {
  variable kits
  variable flavours
  if {$kit ni $kits} {
    error "kit $kit is not on this machine; BETSI works on [join $kits {, }]"
  }
  if {$flavour ne "" && $flavour ni $flavours} {
    error "kit $kit has no flavour $flavour; it has [join $flavours {, }]"
  }
}

proc betsi::kit::root {} {
  if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set, so the asap7 kit can't be found"
  }
  set path [file join $::env(PDK_ROOT) asap7]
  if {![file isdirectory $path]} {
    error "the asap7 kit is missing: no folder $path"
  }
  return $path
}

proc betsi::kit::flow_home {} {
  if {[info exists ::env(FLOW_HOME)]} {
    return $::env(FLOW_HOME)
  }
  return /opt/orfs/flow
}

proc betsi::kit::need {path what} {
  if {![file isfile $path]} {
    error "$what is missing: no file $path"
  }
  return $path
}

proc betsi::kit::cell_name {base flavour} {
  return ${base}_ASAP7_75t_$flavour
}

proc betsi::kit::model {flavour polarity} {
  variable models
  check asap7 $flavour
  return [dict get $models $flavour $polarity]
}

proc betsi::kit::netlist_file {kit flavour} {
  check $kit $flavour
  return [need [file join [root] netlist asap7sc7p5t_28_$flavour.sp] "the $flavour cell netlist of $kit"]
}

proc betsi::kit::model_card {} {
  return [need [file join [root] models ngspice 7nm_TT.pm] "the asap7 TT model card"]
}

proc betsi::kit::osdi {} {
  return [need [file join [root] models osdi bsimcmg.osdi] "the BSIM-CMG OSDI library"]
}

proc betsi::kit::lef_file {flavour} {
  check asap7 $flavour
  set path [file join [flow_home] platforms asap7 lef asap7sc7p5t_28_${flavour}_1x_220121a.lef]
  return [need $path "the $flavour cell LEF"]
}

proc betsi::kit::shipped_liberty {flavour} {
  variable models
  check asap7 $flavour
  set name asap7sc7p5t_INVBUF_[dict get $models $flavour shipped]_TT_nldm_220122.lib.gz
  return [need [file join [flow_home] platforms asap7 lib NLDM $name] "the shipped $flavour Liberty"]
}

# Netlists

proc betsi::kit::subcircuits {text} {
  set found [dict create]
  set name ""
  foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> word]} {
      set name $word
      set body {}
    }
    if {$name ne ""} {
      lappend body $line
      if {[regexp -nocase {^\.ends\M} $line]} {
        dict set found $name [join $body \n]
        set name ""
      }
    }
  }
  return $found
}

proc betsi::kit::extract {text cell} {
  set parts [subcircuits $text]
  if {![dict exists $parts $cell]} {
    error "the kit netlist has no cell $cell"
  }
  set kept [list [dict get $parts $cell]]
  foreach name [lsort [dict keys $parts]] {
    if {[string first PM_$cell% $name] == 0} {
      lappend kept [dict get $parts $name]
    }
  }
  return [join $kept \n\n]
}

proc betsi::kit::joined_lines {text} {
  set lines {}
  foreach line [split $text \n] {
    if {[string index $line 0] eq "+" && [llength $lines]} {
      lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
      lappend lines $line
    }
  }
  return $lines
}

# BSIM-CMG through OSDI has no W, and ngspice wants OSDI instances to start with N.
proc betsi::kit::for_ngspice {text} {
  set out {}
  foreach line [joined_lines $text] {
    if {[string index $line 0] eq "*" || [string trim $line] eq ""} {
      continue
    }
    regsub -all {\s+\$\S+} $line "" line
    if {[regexp {^[Mm]} $line]} {
      regsub -all -nocase {\s+W=\S+} $line "" line
      set line N$line
    }
    lappend out [string trimright $line]
  }
  return [string trim [join $out \n]]\n
}

# A SPICE number with an optional scale (0.0170139f, 2e-08, 10meg)
proc betsi::kit::number {text} {
  variable scales
  if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
    error "\"$text\" is not a SPICE number"
  }
  if {$suffix eq ""} {
    return [expr {double($mantissa)}]
  }
  return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Every resistor below least_resistance raised to it, in the netlist step's text: {text count}
proc betsi::kit::raise_resistors {text cell} {
  variable least_resistance
  set lines {}
  set count 0
  foreach line [split $text \n] {
    if {[regexp -nocase {^r} $line]} {
      set words [regexp -all -inline {\S+} $line]
      if {[llength $words] != 4 || [catch {number [lindex $words 3]} value] || $value <= 0} {
        error "$cell: can't read the resistor \"$line\""
      }
      if {$value < $least_resistance} {
        set line [join [lreplace $words 3 3 [format %g $least_resistance]]]
        incr count
      }
    }
    lappend lines $line
  }
  return [list [join $lines \n] $count]
}

proc betsi::kit::netlist {kit flavour base} {
  variable least_resistance
  set path [netlist_file $kit $flavour]
  set cell [cell_name $base $flavour]
  set handle [open $path]
  set text [read $handle]
  close $handle
  if {[catch {raise_resistors [for_ngspice [extract $text $cell]] $cell} raised]} {
    error "$raised (flavour $flavour, [file tail $path])"
  }
  lassign $raised body count
  set least "[format %g [expr {$least_resistance * 1e3}]] mOhm"
  set note "$count resistor[expr {$count == 1 ? "" : "s"}] below $least raised to $least"
  return "* $cell from [file tail $path], M devices renamed for OSDI, W and \$ annotations dropped; $note\n$body"
}

proc betsi::kit::write_netlists {kit flavour bases folder} {
  file mkdir $folder
  set written {}
  foreach base $bases {
    set path [file join $folder [cell_name $base $flavour].sp]
    set text [netlist $kit $flavour $base]
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
    lappend written $path
  }
  return $written
}

# LEF

proc betsi::kit::lef_area {flavour base} {
  set cell [cell_name $base $flavour]
  set handle [open [lef_file $flavour]]
  set text [read $handle]
  close $handle
  set start [string first "MACRO $cell\n" $text]
  if {$start < 0} {
    error "the $flavour LEF has no MACRO $cell"
  }
  set end [string first "END $cell" $text $start]
  if {$end < 0 || ![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $start $end] -> width height]
      || ![string is double -strict $width] || ![string is double -strict $height]} {
    error "the $flavour LEF has no SIZE for $cell"
  }
  return [expr {$width * $height}]
}

# Liberty header

proc betsi::kit::read_text {path} {
  if {![file isfile $path]} {
    error "no Liberty file $path"
  }
  if {[string match *.gz $path]} {
    if {[catch {exec gzip -dc $path} text]} {
      error "can't read $path: $text"
    }
  } else {
    set handle [open $path]
    set text [read $handle]
    close $handle
  }
  return $text
}

proc betsi::kit::parse_header {text {source "the Liberty header"}} {
  variable header_keys
  if {![regexp -indices {\mlibrary\s*\([^)]*\)\s*\{} $text start]} {
    error "$source: no library group"
  }
  set head [string range $text [lindex $start 1] end]
  if {[regexp -indices {\mcell\s*\(} $head first]} {
    set head [string range $head 0 [lindex $first 0]]
  }
  set header [dict create]
  foreach key $header_keys {
    if {$key eq "capacitive_load_unit"} {
      if {![regexp "\\m$key\\s*\\(\\s*(\[0-9.eE+-\]+)\\s*,\\s*(\\w+)\\s*\\)\\s*;" $head -> scale unit]} {
        error "$source: no readable $key"
      }
      if {![string is double -strict $scale] || $unit ni {ff pf}} {
        error "$source: $key ($scale,$unit) is not a capacitance unit"
      }
      dict set header $key [list $scale $unit]
      continue
    }
    if {![regexp "\\m$key\\s*:\\s*(\"?)(\[^;\"\\n\]*)\\1\\s*;" $head -> quote value]} {
      error "$source: no readable $key"
    }
    set value [string trim $value]
    if {[string match *_unit $key]} {
      if {![regexp {^([0-9.]+)\s*([a-zA-Z]+)$} $value -> scale unit] || ![string is double -strict $scale]} {
        error "$source: $key \"$value\" is not a unit"
      }
      # Every voltage we write is in volts, so any other voltage unit would rescale them all
      if {$key eq "voltage_unit" && $value ne "1V"} {
        error "$source: voltage_unit \"$value\" is not 1V, and every voltage is written in volts"
      }
    } elseif {![betsi::is_number $value]} {
      error "$source: $key \"$value\" is not a number"
    }
    dict set header $key $value
  }
  foreach edge {rise fall} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    if {!($lower >= 0 && $lower < $upper && $upper <= 100)} {
      error "$source: slew thresholds $lower and $upper for $edge are out of order"
    }
  }
  return $header
}

proc betsi::kit::liberty_header {flavour} {
  set path [shipped_liberty $flavour]
  return [parse_header [read_text $path] [file tail $path]]
}

# Scale to SI of a Liberty unit such as "1ps", "1pW", "1kohm" or "1ff". A capital M is refused,
# since some readers take unit text without case and M would then be milli.
proc betsi::kit::unit_scale {unit} {
  if {![regexp {^([0-9.]+)\s*([A-Za-z]*?)(s|V|A|W|ohm|F|f)$} $unit -> scale prefix name] || ![string is double -strict $scale]} {
    error "\"$unit\" is not a unit"
  }
  set prefixes {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
  if {![dict exists $prefixes $prefix]} {
    error "\"$unit\" has no known prefix"
  }
  return [expr {$scale * [dict get $prefixes $prefix]}]
}
