package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorse::liberty
package require gorse::char

set cases [file join $root tests cases char]
source [file join $cases small_build.tcl]
set scratch [file join $root build tests models]
file delete -force $scratch
set build [small_build [file join $scratch build]]
set kit_models [::gorse::char::kit_file sky130A sky130_fd_sc_hd models]

proc included {load} {
  set names {}
  foreach {-> path} [regexp -all -inline -line {^\.include "([^"]+)"$} $load] {
    lappend names [file tail [file dirname $path]]/[file tail $path]
  }
  return $names
}

# the load

test load-1.1 {the FET load of tt keeps the parameter files and the FET models only} -body {
  included [::gorse::char::model_load $kit_models tt]
} -result {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice}

test load-1.2 {the section's parameter lines are read from the kit's file} -body {
  set load [::gorse::char::model_load $kit_models tt]
  set kit_params [lsearch -all -inline -regexp [::gorse::char::section_lines $kit_models tt] {^\.param}]
  expr {[llength $kit_params] > 0 && [lsearch -all -inline -regexp [split $load \n] {^\.param}] eq $kit_params}
} -result 1

test load-1.3 {another process section loads its own parameter file} -body {
  lindex [included [::gorse::char::model_load $kit_models ss]] 0
} -result continuous/parameters_fet_ss.spice

test load-1.4 {a section the kit does not have} -body {
  ::gorse::char::model_load $kit_models nokit
} -returnCodes error -match glob -result {section nokit not found in *sky130.lib.spice}

test load-1.5 {a section without the FET models} -body {
  set path [file join $scratch partial.lib.spice]
  ::gorse::char::write_text $path ".lib tt\n.include continuous/parameters_fet_tt.spice\n.include continuous/models_global.spice\n.endl tt\n"
  ::gorse::char::model_load $path tt
} -returnCodes error -match glob -result {section tt of *partial.lib.spice includes no models_fet.spice, which the FET model load needs}

test load-1.6 {a missing model file} -body {
  ::gorse::char::model_load [file join $scratch none.lib.spice] tt
} -returnCodes error -match glob -result {model file *none.lib.spice is missing}

test load-1.7 {a netlist naming a device outside the loaded files fails with its name} -body {
  set load [::gorse::char::model_load $kit_models tt]
  set text ".subckt pair A Y VGND VNB VPB VPWR\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX1 Y A VGND VNB sky130_fd_pr__npn_05v5_W1p00L1p00 m=1\n.ends\n"
  ::gorse::char::check_load $text $load pair
} -returnCodes error -result {pair: device X1 is sky130_fd_pr__npn_05v5_W1p00L1p00, which the FET model load does not define}

test load-1.8 {the same device is defined by the whole section} -body {
  set names {}
  foreach input [::gorse::char::deck_inputs "whole\n.lib \"$kit_models\" tt\n" [pwd]] {
    if {[regexp -nocase -line {^\s*\.(subckt|model)\s+sky130_fd_pr__npn_05v5_W1p00L1p00\M} [::gorse::char::read_text [lindex $input 0]]]} {
      lappend names [file tail [lindex $input 0]]
    }
  }
  expr {[llength $names] > 0}
} -result 1

test load-1.9 {every device of the listed cells is defined by the load} -body {
  set load [::gorse::char::model_load $kit_models tt]
  set spice [::gorse::char::read_text [::gorse::char::kit_file sky130A sky130_fd_sc_hd spice]]
  foreach cell {inv_1 nand2_1 nor3_1 buf_8 a2bb2o_1 mux2i_2 fa_1 ebufn_4} {
    ::gorse::char::check_load [::gorse::char::subckt_text $spice sky130_fd_sc_hd__$cell] $load $cell
  }
} -result {}

# one point of each deck kind under both loads; runs go to separate folders, so neither reuses the other

proc under {context load} {
  dict set context models $load
  dict set context runs [file join $::scratch runs [string length $load]]
  return $context
}

set context [::gorse::char::context inv_1 tt_025C_1v80 -build $build]
set whole [under $context ".lib \"$kit_models\" tt"]
set fet [under $context [::gorse::char::model_load $kit_models tt]]
lassign [::gorse::char::grid_axes $context] slews loads
set slew [lindex $slews 2]
set load [lindex $loads 3]

proc same {first second names} {
  set found {}
  foreach values $first other $second {
    foreach name $names {
      set a [dict get $values $name]
      set b [dict get $other $name]
      lappend found [expr {$a == $b || abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
    }
  }
  return $found
}

test load-2.1 {an arc point gives the same delay, slew and energy under both loads} -body {
  set job [lindex [::gorse::char::arc_jobs $context] 0]
  set point [::gorse::char::timed_point $context $job $slew $load 1e-9]
  set point [dict merge $point {stages {} switching {} step 2e-12}]
  set names {settled delay slew energy}
  set first [::gorse::char::run_points $whole arc.sp [::gorse::char::transient_fields $whole] [list $point] \
    [::gorse::char::arc_maker $whole] $names]
  set second [::gorse::char::run_points $fet arc.sp [::gorse::char::transient_fields $fet] [list $point] \
    [::gorse::char::arc_maker $fet] $names]
  list [expr {[dict get [lindex $first 0] settled] == 1}] [same $first $second $names]
} -result {1 {1 1 1 1}}

test load-2.2 {a capacitance point gives the same charge and energy under both loads} -body {
  set pilot [list [dict create load [lindex $loads 0] delay 2e-11 slew 1e-11]]
  set points [lrange [::gorse::char::capacitance_points $context $pilot] 0 0]
  set maker [list ::gorse::char::capacitance_lines [dict get $context vdd] [dict get $context outputs]]
  set first [::gorse::char::run_points $whole capacitance.sp [::gorse::char::transient_fields $whole] $points $maker {charge energy}]
  set second [::gorse::char::run_points $fet capacitance.sp [::gorse::char::transient_fields $fet] $points $maker {charge energy}]
  same $first $second {charge energy}
} -result {1 1}

test load-2.3 {every leakage state gives the same power and level under both loads} -body {
  set first [lmap entry [::gorse::char::leakages $whole] {dict create power [lindex $entry 1]}]
  set second [lmap entry [::gorse::char::leakages $fet] {dict create power [lindex $entry 1]}]
  same $first $second power
} -result {1 1}

test load-2.4 {the decks of the characteriser carry the FET load, not the whole section} -body {
  set text [::gorse::char::deck $context drive.sp [list inputs [::gorse::char::dc_sources A] forces {} points {}]]
  list [regexp -line {^\.lib } $text] [regexp {models_fet\.spice} $text] [regexp {models_bjt\.spice} $text]
} -result {0 1 0}

# the kit's spinit runs ngspice in HSPICE compatibility mode; the runs do not (lib/char/cache.tcl)

proc near {first second names tolerance} {
  set found {}
  foreach values $first other $second {
    foreach name $names {
      set a [dict get $values $name]
      set b [dict get $other $name]
      lappend found [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
    }
  }
  return $found
}

proc under_init {context init} {
  dict set context runs [file join $::scratch runs init[string length $init]]
  return $context
}

set project_init $::gorse::char::spice_init
set kit_init "set num_threads=1\nset ngbehavior=hsa\n"

test init-1.1 {an arc point gives the same delay, slew and energy with the kit's compatibility mode} -body {
  set job [lindex [::gorse::char::arc_jobs $context] 0]
  set point [::gorse::char::timed_point $context $job $slew $load 1e-9]
  set point [dict merge $point {stages {} switching {} step 2e-12}]
  set names {delay slew energy}
  set ::gorse::char::spice_init $kit_init
  set kit [under_init $fet $kit_init]
  set first [::gorse::char::run_points $kit arc.sp [::gorse::char::transient_fields $kit] [list $point] \
    [::gorse::char::arc_maker $kit] [list settled {*}$names]]
  set ::gorse::char::spice_init $project_init
  set own [under_init $fet $project_init]
  set second [::gorse::char::run_points $own arc.sp [::gorse::char::transient_fields $own] [list $point] \
    [::gorse::char::arc_maker $own] [list settled {*}$names]]
  list [expr {[dict get [lindex $first 0] settled] == 1}] [expr {[dict get [lindex $second 0] settled] == 1}] \
    [near $first $second $names 1e-5]
} -cleanup {
  set ::gorse::char::spice_init $project_init
} -result {1 1 {1 1 1}}

test init-1.2 {every leakage state gives the same power within 1e-4 with the kit's compatibility mode} -body {
  set ::gorse::char::spice_init $kit_init
  set first [lmap entry [::gorse::char::leakages [under_init $fet $kit_init]] {dict create power [lindex $entry 1]}]
  set ::gorse::char::spice_init $project_init
  set second [lmap entry [::gorse::char::leakages [under_init $fet $project_init]] {dict create power [lindex $entry 1]}]
  list [llength $first] [near $first $second power 1e-4]
} -cleanup {
  set ::gorse::char::spice_init $project_init
} -result {2 {1 1}}

test init-1.3 {the two inits run in folders of their own} -body {
  set deck "init key\nv1 a 0 1\nr1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
  set own [::gorse::char::deck_key $deck $scratch]
  set ::gorse::char::spice_init $kit_init
  set kit [::gorse::char::deck_key $deck $scratch]
  expr {$own ne $kit}
} -cleanup {
  set ::gorse::char::spice_init $project_init
} -result 1

file delete -force -- $scratch
cleanupTests
