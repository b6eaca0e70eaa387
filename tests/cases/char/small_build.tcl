set small_kit [file join [file dirname [file normalize [info script]]] small_kit.lib]

# a build folder for inv_1 made from small_kit.lib and the kit's netlist;
# extra words are appended to the .subckt line of the netlist copy
proc small_build {folder {extra ""}} {
  set kit [::gorse::liberty::parse_file $::small_kit]
  ::gorse::char::write_tcl [file join $folder header.tcl] [::gorse::liberty::remove_children $kit cell]
  foreach cell [::gorse::liberty::children_of $kit cell] {
    set name [::gorse::liberty::name $cell]
    ::gorse::char::write_tcl [file join $folder kit $name.tcl] $cell
    set text [string trimright [::gorse::char::netlist_copy sky130A sky130_fd_sc_hd $name] \n]
    if {$extra ne ""} {
      regsub -line -nocase {^(\.subckt\s.*)$} $text "\\1 $extra" text
    }
    ::gorse::char::write_tcl [file join $folder netlists $name.spice] $text
  }
  return $folder
}
