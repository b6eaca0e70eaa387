package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty

set folder [file join $root liberty]
set scratch [file join $root build tests samples]
file delete -force -- $scratch
file mkdir $scratch

# the samples of every corner
proc samples {} {
  set paths [lsort [glob -nocomplain -type f -directory $::folder */*.lib]]
  if {[llength $paths] == 0} {
    error "no Liberty sample under $::folder"
  }
  return $paths
}

proc sample_tree {path} {
  if {![info exists ::trees($path)]} {
    set ::trees($path) [::gorse::liberty::parse_file $path]
  }
  return $::trees($path)
}

# the kit file takes seconds to parse, so it is read once
proc kit_cell {name} {
  if {![info exists ::kit_library]} {
    if {![info exists ::env(PDK_ROOT)]} {
      error "PDK_ROOT is not set, the kit Liberty cannot be found"
    }
    set ::kit_library [::gorse::liberty::parse_file [file join $::env(PDK_ROOT) sky130A libs.ref \
      sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
  }
  set found [::gorse::liberty::children_of $::kit_library cell $name]
  if {[llength $found] != 1} {
    error "the kit Liberty has [llength $found] cells named $name"
  }
  return [lindex $found 0]
}

# cells, pg_pins, pins and timing groups of one sample as kind, place and group
proc groups_of {path} {
  set found {}
  foreach cell [::gorse::liberty::children_of [sample_tree $path] cell] {
    set where "[file tail $path] [::gorse::liberty::name $cell]"
    lappend found cell $where $cell
    foreach pg [::gorse::liberty::children_of $cell pg_pin] {
      lappend found pg_pin "$where [::gorse::liberty::name $pg]" $pg
    }
    foreach pin [::gorse::liberty::children_of $cell pin] {
      set pin_where "$where [::gorse::liberty::name $pin]"
      lappend found pin $pin_where $pin
      foreach timing [::gorse::liberty::children_of $pin timing] {
        lappend found timing "$pin_where timing [::gorse::liberty::attr_value $timing related_pin]" $timing
      }
    }
  }
  return $found
}

proc lacking {type names} {
  set missing {}
  foreach path [samples] {
    foreach {kind where group} [groups_of $path] {
      if {$kind ne $type} {
        continue
      }
      foreach name $names {
        if {![::gorse::liberty::has_attr $group $name]} {
          lappend missing "$where has no $name"
        }
      }
    }
  }
  return $missing
}

proc check_libs {path} {
  set status [catch {exec [info nameofexecutable] [file join $::root sta check_libs.tcl] $path 2>@1} output]
  if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
    set status [lindex $::errorCode 2]
  }
  return [list $status $output]
}

# a copy of the first sample that a leading comment pads to exactly size bytes
proc padded_copy {size} {
  set channel [open [lindex [samples] 0] r]
  set text [read $channel]
  close $channel
  set room [expr {$size - [string length $text] - [string length "/*  */\n"]}]
  if {$room < 0} {
    error "sample [lindex [samples] 0] is already over $size bytes"
  }
  set path [file join $::scratch padded_$size.lib]
  set channel [open $path w]
  puts -nonewline $channel "/* [string repeat x $room] */\n$text"
  close $channel
  if {[file size $path] != $size} {
    error "padded copy is [file size $path] bytes, not $size"
  }
  return $path
}

test samples-1.1 {the sample folder holds Liberty files} -body {
  expr {[llength [samples]] > 0}
} -result 1

test samples-1.2 {every sample holds exactly the cell it is named after} -body {
  set wrong {}
  foreach path [samples] {
    set names [lmap cell [::gorse::liberty::children_of [sample_tree $path] cell] {::gorse::liberty::name $cell}]
    if {$names ne [list [file rootname [file tail $path]]]} {
      lappend wrong "[file tail $path] holds $names"
    }
  }
  return $wrong
} -result {}

test samples-1.3 {OpenSTA reads every sample with no warning or error} -body {
  set problems {}
  foreach path [samples] {
    set script [file join $scratch [file rootname [file tail $path]].sta.tcl]
    set channel [open $script w]
    puts $channel [list read_liberty $path]
    puts $channel {puts "cells [llength [get_lib_cells */*]]"}
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
      lappend problems "[file tail $path]: $output"
      continue
    }
    foreach line [regexp -all -inline -line -nocase {^.*(?:warning|error).*$} $output] {
      lappend problems "[file tail $path]: $line"
    }
    if {![regexp -line {^cells 1$} $output]} {
      lappend problems "[file tail $path]: OpenSTA found no cell: $output"
    }
  }
  return $problems
} -result {}

test samples-1.4 {every sample is under 50 KB} -body {
  set large {}
  foreach path [samples] {
    if {[file size $path] >= 51200} {
      lappend large "[file tail $path] is [file size $path] bytes"
    }
  }
  return $large
} -result {}

test samples-1.5 {every timing group has its pin, type, sense and when} -body {
  lacking timing {related_pin timing_type timing_sense when}
} -result {}

test samples-1.6 {every pin has its power and ground pins} -body {
  lacking pin {related_power_pin related_ground_pin}
} -result {}

test samples-1.7 {every output has timing groups} -body {
  set bare {}
  foreach path [samples] {
    foreach {kind where group} [groups_of $path] {
      if {$kind eq "pin" && [::gorse::liberty::attr_value $group direction] eq "output"
          && [llength [::gorse::liberty::children_of $group timing]] == 0} {
        lappend bare $where
      }
    }
  }
  return $bare
} -result {}

test samples-1.8 {every cell has the kit's pg_pin groups} -body {
  set wrong {}
  foreach path [samples] {
    foreach cell [::gorse::liberty::children_of [sample_tree $path] cell] {
      set name [::gorse::liberty::name $cell]
      set own [lsort [lmap pg [::gorse::liberty::children_of $cell pg_pin] {::gorse::liberty::name $pg}]]
      set kit [lsort [lmap pg [::gorse::liberty::children_of [kit_cell $name] pg_pin] {::gorse::liberty::name $pg}]]
      if {[llength $own] == 0 || $own ne $kit} {
        lappend wrong "$name has pg_pin {$own}, the kit {$kit}"
      }
    }
  }
  return $wrong
} -result {}

test samples-1.9 {every pin and function string is the kit's} -body {
  set wrong {}
  foreach path [samples] {
    foreach cell [::gorse::liberty::children_of [sample_tree $path] cell] {
      set name [::gorse::liberty::name $cell]
      set kit [kit_cell $name]
      set own_pins [lsort [lmap pin [::gorse::liberty::children_of $cell pin] {::gorse::liberty::name $pin}]]
      set kit_pins [lsort [lmap pin [::gorse::liberty::children_of $kit pin] {::gorse::liberty::name $pin}]]
      if {$own_pins ne $kit_pins} {
        lappend wrong "$name has pins {$own_pins}, the kit {$kit_pins}"
        continue
      }
      foreach pin $own_pins {
        set own [::gorse::liberty::attr_value [::gorse::liberty::child $cell pin $pin] function]
        set theirs [::gorse::liberty::attr_value [::gorse::liberty::child $kit pin $pin] function]
        if {$own ne $theirs} {
          lappend wrong "$name $pin has function '$own', the kit '$theirs'"
        }
      }
    }
  }
  return $wrong
} -result {}

# size limit of sta/check_libs.tcl

test limit-2.1 {a copy of 51,201 bytes is refused} -body {
  set path [padded_copy 51201]
  lassign [check_libs $path] status output
  list $status [string match "*$path is 51201 bytes, over the 50 KB limit*" $output]
} -result {1 1}

test limit-2.2 {a copy of exactly 50 KB is refused} -body {
  lassign [check_libs [padded_copy 51200]] status output
  return $status
} -result 1

test limit-2.3 {a copy of 51,199 bytes passes} -body {
  lassign [check_libs [padded_copy 51199]] status output
  list $status $output
} -result {0 {check_libs: 1 libraries read by OpenSTA with no warning, each under 50 KB}}

file delete -force -- $scratch
# scaled corners, from candidates that gorse scale wrote (tests/cases/scale; mux2i_2's from the run of
# the split timing groups), since both corners are left out whole

proc template_index {library name} {
  foreach template [::gorse::liberty::children_of $library lu_table_template] {
    if {[::gorse::liberty::name $template] eq $name} {
      return [::gorse::liberty::complex $template index_1]
    }
  }
  error "no template $name"
}

test samples-3.1 {at a scaled corner the rise and fall tables of one group take the slew axes of their own driving edges} -body {
  set differ {}
  foreach corner {tt_100C_1v80 tt_n40C_1v80} {
    set library [::gorse::liberty::parse_file [file join $root tests cases scale inv_1_$corner.lib]]
    set cell [lindex [::gorse::liberty::children_of $library cell] 0]
    set pin [lindex [::gorse::liberty::children_of $cell pin Y] 0]
    set timing [lindex [::gorse::liberty::children_of $pin timing] 0]
    set rise [::gorse::liberty::names [lindex [::gorse::liberty::children_of $timing cell_rise] 0]]
    set fall [::gorse::liberty::names [lindex [::gorse::liberty::children_of $timing cell_fall] 0]]
    set rise_first [lindex [split [string trim [lindex [template_index $library $rise] 0] {"}] ,] 0]
    set fall_first [lindex [split [string trim [lindex [template_index $library $fall] 0] {"}] ,] 0]
    lappend differ [expr {$rise_first != $fall_first}]
  }
  set differ
} -result {1 1}

test samples-3.2 {a scaled candidate says which command made it} -body {
  set channel [open [file join $root tests cases scale inv_1_tt_100C_1v80.lib]]
  set first [gets $channel]
  close $channel
  string match "/\* generated by gorse scale -cell inv_1 -from tt_025C_1v80 -to tt_100C_1v80 *" $first
} -result 1

test samples-3.3 {a scaled candidate splits its groups by side state as the reference does} -body {
  set library [::gorse::liberty::parse_file [file join $root tests cases scale mux2i_2_tt_100C_1v80.lib]]
  set cell [lindex [::gorse::liberty::children_of $library cell] 0]
  set pin [lindex [::gorse::liberty::children_of $cell pin Y] 0]
  set found {}
  foreach timing [::gorse::liberty::children_of $pin timing] {
    if {[::gorse::liberty::attr_value $timing related_pin] ne "A1"} {
      continue
    }
    set edges [lmap kind {cell_rise cell_fall} {
      expr {[llength [::gorse::liberty::children_of $timing $kind]] ? $kind : [continue]}
    }]
    lappend found [list [::gorse::liberty::attr_value $timing when] $edges]
  }
  set found
} -result {{A0&S cell_rise} {!A0&S cell_fall} {!A0&S cell_rise} {A0&S cell_fall}}

cleanupTests
