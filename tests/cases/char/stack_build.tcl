set stack_kit [file join [file dirname [file normalize [info script]]] small_kit_stack.lib]

# a build folder for nor3_1 and mux2i_2 made from small_kit_stack.lib and the kit's netlists
proc stack_build {folder} {
  set kit [::gorse::liberty::parse_file $::stack_kit]
  ::gorse::char::write_tcl [file join $folder header.tcl] [::gorse::liberty::remove_children $kit cell]
  foreach cell [::gorse::liberty::children_of $kit cell] {
    set name [::gorse::liberty::name $cell]
    ::gorse::char::write_tcl [file join $folder kit $name.tcl] $cell
    set text [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd $name]
    ::gorse::char::write_tcl [file join $folder netlists $name.spice] [string trimright $text \n]
  }
  return $folder
}
