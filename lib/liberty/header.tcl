namespace eval ::gorse::liberty {
    variable wire_load_attributes {
        default_wire_load default_wire_load_mode default_wire_load_area
        default_wire_load_capacitance default_wire_load_resistance
    }
}

proc ::gorse::liberty::header_from {library} {
    variable wire_load_attributes

    if {[type $library] ne "library"} {
        error "header_from needs a library group, got [type $library] \"[name $library]\""
    }

    # templates named by a driver waveform
    set needed {}
    foreach waveform [children_of $library normalized_driver_waveform] {
        set template [name $waveform]
        if {$template eq ""} {
            error "library \"[name $library]\" has a normalized_driver_waveform with no template name"
        }
        if {![llength [children_of $library lu_table_template $template]]} {
            error "library \"[name $library]\" has no lu_table_template \"$template\"\
                for its normalized_driver_waveform"
        }
        lappend needed $template
    }

    set kept {}
    foreach child [children $library] {
        switch -- [lindex $child 0] {
            cell - wire_load - wire_load_selection - power_lut_template {
                continue
            }
            lu_table_template {
                if {[lindex $child 1 0] ni $needed} {
                    continue
                }
            }
        }
        lappend kept $child
    }
    set header [lreplace $library 3 3 $kept]
    return [remove_attrs $header $wire_load_attributes]
}

proc ::gorse::liberty::corner_header {header library_name corner_name vdd temperature} {
    if {[type $header] ne "library"} {
        error "corner_header needs a library group, got [type $header] \"[name $header]\""
    }
    foreach {label text} [list "library name" $library_name "corner name" $corner_name] {
        if {$text eq ""} {
            error "corner_header: empty $label"
        }
        quote $text
    }
    if {[catch {format_number $vdd} supply]} {
        error "corner_header: bad supply, $supply"
    }
    if {$vdd <= 0} {
        error "corner_header: supply must be positive, got $vdd"
    }
    if {[catch {format_number $temperature} temperature]} {
        error "corner_header: bad temperature, $temperature"
    }
    set kit_library [name $header]

    # corner values
    set header [lreplace $header 1 1 [list $library_name]]
    set header [set_attr $header nom_voltage $supply]
    set header [set_attr $header nom_temperature $temperature]

    # operating conditions
    set conditions [children_of $header operating_conditions]
    if {![llength $conditions]} {
        error "library \"$kit_library\" has no operating_conditions group"
    }
    set kit_name [attr_value $header default_operating_conditions]
    if {$kit_name ne ""} {
        set conditions [children_of $header operating_conditions $kit_name]
        if {![llength $conditions]} {
            error "library \"$kit_library\" has no operating_conditions \"$kit_name\"\
                for its default_operating_conditions"
        }
    } elseif {[llength $conditions] > 1} {
        error "library \"$kit_library\" has several operating_conditions groups\
            and no default_operating_conditions"
    }
    set corner [lindex $conditions 0]
    set corner [lreplace $corner 1 1 [list $corner_name]]
    set corner [set_attr $corner voltage $supply]
    set corner [set_attr $corner temperature $temperature]
    set children {}
    set placed 0
    foreach child [children $header] {
        if {[lindex $child 0] eq "operating_conditions"} {
            if {!$placed} {
                lappend children $corner
                set placed 1
            }
            continue
        }
        lappend children $child
    }
    set header [lreplace $header 3 3 $children]
    set header [set_attr $header default_operating_conditions [quote $corner_name]]

    # supply voltages, grounds stay at zero
    set attributes {}
    foreach attribute [attributes $header] {
        lassign $attribute name kind value
        if {$name eq "voltage_map" && $kind eq "complex"} {
            if {[llength $value] != 2 || ![string is double -strict [lindex $value 1]]} {
                error "library \"$kit_library\" has a garbled voltage_map: $value"
            }
            if {[lindex $value 1] != 0} {
                set attribute [list $name $kind [list [lindex $value 0] $supply]]
            }
        }
        lappend attributes $attribute
    }
    return [lreplace $header 2 2 $attributes]
}
