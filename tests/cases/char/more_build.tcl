set more_kit [file join [file dirname [file normalize [info script]]] small_kit_more.lib]

# a build folder for nand2_1, buf_8, fa_1 and ebufn_4 made from small_kit_more.lib and the kit's netlists;
# netlists maps a cell name to a netlist text that replaces the kit's copy
proc more_build {folder {netlists {}}} {
  set kit [::gorse::liberty::parse_file $::more_kit]
  ::gorse::char::write_tcl [file join $folder header.tcl] [::gorse::liberty::remove_children $kit cell]
  foreach cell [::gorse::liberty::children_of $kit cell] {
    set name [::gorse::liberty::name $cell]
    ::gorse::char::write_tcl [file join $folder kit $name.tcl] $cell
    if {[dict exists $netlists $name]} {
      set text [dict get $netlists $name]
    } else {
      set text [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd $name]
    }
    ::gorse::char::write_tcl [file join $folder netlists $name.spice] [string trimright $text \n]
  }
  return $folder
}
