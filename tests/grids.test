package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorse::liberty
package require gorse::char

namespace eval ::gorse::config [list source [file join $root config cells.tcl]]
namespace eval ::gorse::config [list source [file join $root config grids.tcl]]
set kit [::gorse::liberty::parse_file [::gorse::char::kit_file sky130A sky130_fd_sc_hd liberty]]

# the range of every index of every delay table of a kit cell
proc kit_range {name} {
  set cell [lsearch -inline -index 1 -exact [::gorse::liberty::children_of $::kit cell] [list $name]]
  set ranges {}
  foreach pin [::gorse::liberty::children_of $cell pin] {
    foreach timing [::gorse::liberty::children_of $pin timing] {
      foreach table [::gorse::liberty::children_of $timing cell_rise] {
        foreach axis {index_1 index_2} {
          set values [split [string trim [::gorse::liberty::unquote [lindex [::gorse::liberty::complex $table $axis] 0]]] ,]
          set values [lsort -real [lmap value $values {string trim $value}]]
          dict lappend ranges $axis [lindex $values 0] [lindex $values end]
        }
      }
    }
  }
  return [dict map {axis values} $ranges {list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]}]
}

foreach cell $::gorse::config::cells {
  test grid-$cell {the reference grid spans the kit's index range} -body {
    set ours [dict get $::gorse::config::grids tt_025C_1v80 $cell]
    set theirs [kit_range sky130_fd_sc_hd__$cell]
    lassign [dict get $ours slew] slew_low slew_high
    lassign [dict get $ours load] load_low load_high
    lassign [dict get $theirs index_1] kit_slew_low kit_slew_high
    lassign [dict get $theirs index_2] kit_load_low kit_load_high
    list [expr {$slew_low <= $kit_slew_low && $slew_high >= $kit_slew_high}] \
      [expr {$load_low <= $kit_load_low && $load_high >= $kit_load_high}]
  } -result {1 1}
}

test gmin-signoff {signoff simulates with the decks' own gmin} -body {
  set channel [open [file join $root signoff gorse.toml] r]
  set text [read $channel]
  close $channel
  if {![regexp {(?n)^options\s*=\s*"[^"]*gmin=([0-9.eE+-]+)} $text -> theirs]} {
    error "signoff/gorse.toml sets no gmin in its spice options"
  }
  expr {$theirs == [dict get $::gorse::config::spice_options gmin]}
} -result 1

cleanupTests
