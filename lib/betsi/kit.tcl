# Kit files: cell netlists, model cards, LEF areas, the shipped Liberty header and the kit's delay tables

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
  variable table_kinds {cell_rise cell_fall rise_transition fall_transition}
  variable table_axes {input_net_transition total_output_net_capacitance}
  # Kit Liberty read in this process: the cells of each file, and each cell read so far
  variable liberty_index {}
  variable liberty_cells {}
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

# Kit delay tables

proc betsi::kit::liberty_files {flavour} {
  variable models
  check asap7 $flavour
  set vt [dict get $models $flavour shipped]
  set folder [file join [flow_home] platforms asap7 lib NLDM]
  set files {}
  foreach path [lsort [glob -nocomplain -directory $folder asap7sc7p5t_*_${vt}_TT_*.lib*]] {
    if {[regexp {\.lib(\.gz)?$} $path]} {
      lappend files $path
    }
  }
  if {![llength $files]} {
    error "the kit has no TT Liberty of flavour $flavour ($vt) in $folder"
  }
  return $files
}

proc betsi::kit::stamp {path} {
  return [list [file size $path] [file mtime $path]]
}

# The cells a Liberty file names, as often as it names them
proc betsi::kit::cells_in {path} {
  variable liberty_index
  set stamp [stamp $path]
  if {[dict exists $liberty_index $path] && [dict get $liberty_index $path stamp] eq $stamp} {
    return [dict get $liberty_index $path names]
  }
  set names {}
  foreach {- name} [regexp -all -inline {\mcell\s*\(\s*"?([^\s")]+)"?\s*\)} [read_text $path]] {
    lappend names $name
  }
  dict set liberty_index $path [dict create stamp $stamp names $names]
  return $names
}

proc betsi::kit::cell_liberty {flavour base} {
  set cell [cell_name $base $flavour]
  set found {}
  foreach path [liberty_files $flavour] {
    foreach name [cells_in $path] {
      if {$name eq $cell} {
        lappend found $path
      }
    }
  }
  if {![llength $found]} {
    error "no TT Liberty of the kit holds $cell"
  }
  if {[llength $found] > 1} {
    error "$cell stands more than once in the kit's TT Liberty: [join [lmap path $found {file tail $path}] {, }]"
  }
  return [lindex $found 0]
}

# Liberty text as tokens: quoted strings, words and punctuation. The kit ends some simple
# attributes at the line's end without a semicolon (area in the INVBUF files), as OpenSTA
# accepts, so such a line gets one.
proc betsi::kit::liberty_tokens {text} {
  regsub -all {/\*.*?\*/} $text " " text
  regsub -all {\\[ \t]*\r?\n} $text " " text
  regsub -all -line {^([ \t]*[A-Za-z_]\w*[ \t]*:[^;{}\n]*[^;{}\s])[ \t]*$} $text {\1;} text
  return [regexp -all -inline {"[^"]*"|[^\s{}();:,"]+|[{}();:,"]} $text]
}

proc betsi::kit::word {token source} {
  if {$token eq "\""} {
    error "$source: a string is not closed"
  }
  if {[string index $token 0] eq "\""} {
    return [string range $token 1 end-1]
  }
  return $token
}

# Statements from tokens at index up to a closing brace or the end, as items
# {attribute name value}, {complex name arguments} and {group name arguments items}
proc betsi::kit::liberty_statements {tokens_name index_name source} {
  upvar 1 $tokens_name tokens $index_name at
  set count [llength $tokens]
  set items {}
  while {$at < $count && [lindex $tokens $at] ne "\}"} {
    set name [lindex $tokens $at]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
      error "$source: \"$name\" where a statement should start"
    }
    incr at
    set next [lindex $tokens $at]
    if {$next eq ":"} {
      incr at
      set words {}
      while {$at < $count && [lindex $tokens $at] ni {; \{ \} :}} {
        lappend words [word [lindex $tokens $at] $source]
        incr at
      }
      if {[lindex $tokens $at] ne ";" || ![llength $words]} {
        error "$source: the attribute $name has no value ending in ;"
      }
      incr at
      lappend items [list attribute $name [join $words " "]]
      continue
    }
    if {$next ne "("} {
      error "$source: $name is followed by \"$next\", not : or ("
    }

    incr at
    set arguments {}
    set words {}
    while {$at < $count && [lindex $tokens $at] ne ")"} {
      set token [lindex $tokens $at]
      if {$token in {; \{ \} : (}} {
        error "$source: \"$token\" inside the arguments of $name"
      }
      if {$token eq ","} {
        lappend arguments [join $words " "]
        set words {}
      } else {
        lappend words [word $token $source]
      }
      incr at
    }
    if {$at >= $count} {
      error "$source: the arguments of $name are not closed"
    }
    if {[llength $words] || [llength $arguments]} {
      lappend arguments [join $words " "]
    }
    incr at
    if {[lindex $tokens $at] eq "\{"} {
      incr at
      set body [liberty_statements tokens at $source]
      if {[lindex $tokens $at] ne "\}"} {
        error "$source: the group $name ([join $arguments {, }]) is not closed"
      }
      incr at
      lappend items [list group $name $arguments $body]
    } else {
      if {[lindex $tokens $at] eq ";"} {
        incr at
      }
      lappend items [list complex $name $arguments]
    }
  }
  return $items
}

proc betsi::kit::parse_liberty {text source} {
  set tokens [liberty_tokens $text]
  set at 0
  set items [liberty_statements tokens at $source]
  if {$at < [llength $tokens]} {
    error "$source: a \} with no group to close"
  }
  return $items
}

# Index of the brace that closes the group opened at index open. Quoted strings and comments
# are skipped, because a brace inside them does not count.
proc betsi::kit::group_end {text open source} {
  set depth 0
  set at $open
  while {[regexp -start $at -indices {[{}"]|/\*} $text found]} {
    set start [lindex $found 0]
    switch -- [string index $text $start] {
      "\{" {
        incr depth
        set at [expr {$start + 1}]
      }
      "\}" {
        incr depth -1
        if {$depth == 0} {
          return $start
        }
        set at [expr {$start + 1}]
      }
      "\"" {
        set at [string first "\"" $text [expr {$start + 1}]]
        if {$at < 0} {
          break
        }
        incr at
      }
      default {
        set at [string first "*/" $text [expr {$start + 2}]]
        if {$at < 0} {
          break
        }
        incr at 2
      }
    }
  }
  error "$source: the group that opens at character $open is not closed"
}

proc betsi::kit::items_named {items kind name} {
  return [lsearch -all -inline -index 1 -exact [lsearch -all -inline -index 0 -exact $items $kind] $name]
}

proc betsi::kit::attribute {items name} {
  set found [items_named $items attribute $name]
  if {![llength $found]} {
    return ""
  }
  return [lindex $found end 2]
}

proc betsi::kit::numbers {text what} {
  set values {}
  foreach word [split $text ,] {
    set word [string trim $word]
    if {![betsi::is_number $word]} {
      error "$what holds \"$word\", not a number"
    }
    lappend values $word
  }
  return $values
}

# A kit cell as its Liberty file holds it, read once in a process:
# {stamp file cell header time_scale capacitance_scale templates {name items} items}
proc betsi::kit::cell_group {flavour base} {
  variable liberty_cells
  set path [cell_liberty $flavour $base]
  set cell [cell_name $base $flavour]
  set key [list $path $cell]
  set stamp [stamp $path]
  if {[dict exists $liberty_cells $key] && [dict get $liberty_cells $key stamp] eq $stamp} {
    return [dict get $liberty_cells $key]
  }

  set source [file tail $path]
  set text [read_text $path]
  set header [parse_header $text $source]
  lassign [dict get $header capacitive_load_unit] scale unit
  set time_scale [unit_scale [dict get $header time_unit]]
  set capacitance_scale [expr {$scale * [unit_scale 1$unit]}]

  # templates from the library head
  regexp -indices {\mlibrary\s*\([^)]*\)\s*\{} $text library
  if {![regexp -indices -start [lindex $library 1] {\mcell\s*\(} $text first]} {
    error "$source: no cell group"
  }
  set head [parse_liberty [string range $text [expr {[lindex $library 1] + 1}] [expr {[lindex $first 0] - 1}]] "$source head"]
  set templates [dict create]
  foreach group [items_named $head group lu_table_template] {
    dict set templates [lindex $group 2 0] [lindex $group 3]
  }

  set pattern "\\mcell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{"
  if {![regexp -indices $pattern $text opening]} {
    error "$source: no group for $cell"
  }
  set open [lindex $opening 1]
  set end [group_end $text $open "$source, $cell"]
  set items [parse_liberty [string range $text [expr {$open + 1}] [expr {$end - 1}]] "$source, $cell"]

  set record [dict create stamp $stamp file $path cell $cell header $header time_scale $time_scale \
                capacitance_scale $capacitance_scale templates $templates items $items]
  dict set liberty_cells $key $record
  return $record
}

proc betsi::kit::pin_group {record pin} {
  foreach group [items_named [dict get $record items] group pin] {
    if {$pin in [lindex $group 2]} {
      return [lindex $group 3]
    }
  }
  error "[dict get $record cell] has no pin $pin in [file tail [dict get $record file]]"
}

# One table of a timing group, its indexes from the template where the table has none
proc betsi::kit::table_of {record group kind what} {
  variable table_axes
  set found [items_named $group group $kind]
  if {[llength $found] != 1} {
    error "$what has [llength $found] $kind tables, not one"
  }
  lassign [lindex $found 0] - - arguments items
  set name [lindex $arguments 0]
  set templates [dict get $record templates]
  if {![dict exists $templates $name]} {
    error "$what: $kind uses the template \"$name\", which the library does not define"
  }
  set template [dict get $templates $name]
  set axes [list [attribute $template variable_1] [attribute $template variable_2]]
  if {$axes ne $table_axes || [attribute $template variable_3] ne ""} {
    error "$what: $kind template $name has variables [join $axes {, }], not [join $table_axes {, }]"
  }

  set table [dict create]
  foreach index {index_1 index_2} {
    set given [items_named $items complex $index]
    if {![llength $given]} {
      set given [items_named $template complex $index]
    }
    if {[llength $given] != 1 || [llength [lindex $given 0 2]] != 1} {
      error "$what: $kind has no single $index"
    }
    dict set table $index [numbers [lindex $given 0 2 0] "$what, $kind $index"]
  }
  set given [items_named $items complex values]
  if {[llength $given] != 1} {
    error "$what: $kind has no values"
  }
  dict set table values [lmap row [lindex $given 0 2] {numbers $row "$what, $kind values"}]
  check_table $table "$what, $kind"
  return $table
}

# The timing groups of output pin from related, in the library's units, as a list of
# {when timing_sense timing_type cell_rise cell_fall rise_transition fall_transition
#  time_scale capacitance_scale header file}; when is "" for a group without one.
# A table is {index_1 slews index_2 loads values rows}. The header (parse_header) holds the
# library's slew thresholds and derate, which define the slew of index_1.
proc betsi::kit::arc_tables {flavour base pin related} {
  variable table_kinds
  set record [cell_group $flavour $base]
  set cell [dict get $record cell]
  set arcs {}
  foreach group [items_named [pin_group $record $pin] group timing] {
    set items [lindex $group 3]
    if {$related ni [split [attribute $items related_pin]]} {
      continue
    }
    set when [attribute $items when]
    set what "$cell $related to $pin[expr {$when eq "" ? "" : " when $when"}]"
    set sense [attribute $items timing_sense]
    if {$sense ni {positive_unate negative_unate non_unate}} {
      error "$what: timing_sense \"$sense\" is not one of positive_unate, negative_unate, non_unate"
    }
    set type [attribute $items timing_type]
    if {$type eq ""} {
      set type combinational
    }
    set arc [dict create when $when timing_sense $sense timing_type $type]
    foreach kind $table_kinds {
      dict set arc $kind [table_of $record $items $kind $what]
    }
    dict set arc time_scale [dict get $record time_scale]
    dict set arc capacitance_scale [dict get $record capacitance_scale]
    dict set arc header [dict get $record header]
    dict set arc file [dict get $record file]
    lappend arcs $arc
  }
  if {![llength $arcs]} {
    error "$cell has no timing arc from $related to $pin in [file tail [dict get $record file]]"
  }
  return $arcs
}

proc betsi::kit::pin_capacitance {flavour base pin} {
  set record [cell_group $flavour $base]
  set value [attribute [pin_group $record $pin] capacitance]
  if {![betsi::is_number $value]} {
    error "[dict get $record cell] pin $pin has no capacitance in [file tail [dict get $record file]]"
  }
  return [expr {$value * [dict get $record capacitance_scale]}]
}

proc betsi::kit::check_table {table what} {
  foreach key {index_1 index_2 values} {
    if {![dict exists $table $key]} {
      error "$what: no $key"
    }
  }
  foreach key {index_1 index_2} {
    foreach value [dict get $table $key] {
      if {![betsi::is_number $value]} {
        error "$what: $key holds \"$value\", not a number"
      }
    }
    betsi::grid::check_axis [dict get $table $key] "$what $key"
  }
  set rows [dict get $table values]
  set columns [llength [dict get $table index_2]]
  if {[llength $rows] != [llength [dict get $table index_1]]} {
    error "$what: [llength $rows] rows for [llength [dict get $table index_1]] points of index_1"
  }
  foreach row $rows {
    if {[llength $row] != $columns} {
      error "$what: a row of [llength $row] values for $columns points of index_2"
    }
    foreach value $row {
      if {![betsi::is_number $value]} {
        error "$what: values hold \"$value\", not a number"
      }
    }
  }
}

# Interval of axis for x: outside the axis, the end interval, so the reading extrapolates
proc betsi::kit::end_interval {axis x} {
  set last [expr {[llength $axis] - 2}]
  for {set i 0} {$i < $last} {incr i} {
    if {$x < [lindex $axis [expr {$i + 1}]]} {
      return $i
    }
  }
  return $last
}

# Bilinear in slew (index_1) and load (index_2), and linear beyond either end from the end
# interval, as OpenSTA reads a table. Slew and load in the table's units.
proc betsi::kit::table_at {table slew load} {
  check_table $table table
  foreach {name value} [list slew $slew load $load] {
    if {![betsi::is_number $value]} {
      error "the $name \"$value\" is not a number"
    }
  }
  set slews [dict get $table index_1]
  set loads [dict get $table index_2]
  set rows [dict get $table values]
  set i [end_interval $slews $slew]
  set j [end_interval $loads $load]
  set x0 [lindex $slews $i]
  set y0 [lindex $loads $j]
  set u [expr {double($slew - $x0) / ([lindex $slews [expr {$i + 1}]] - $x0)}]
  set v [expr {double($load - $y0) / ([lindex $loads [expr {$j + 1}]] - $y0)}]
  set f00 [lindex $rows $i $j]
  set f01 [lindex $rows $i [expr {$j + 1}]]
  set f10 [lindex $rows [expr {$i + 1}] $j]
  set f11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
  return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}
