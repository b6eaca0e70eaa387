package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
namespace path ::gorse::liberty

set cases [file join $root tests cases liberty]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    gorse-header-test-[pid]]
file mkdir $scratch

set wire_load_attributes {
    default_wire_load default_wire_load_mode default_wire_load_area
    default_wire_load_capacitance default_wire_load_resistance
}

# the kit file takes seconds to parse, so it is read once
proc kit_library {} {
    if {![info exists ::kit_tree]} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, the kit Liberty cannot be found"
        }
        set ::kit_tree [parse_file [file join $::env(PDK_ROOT) sky130A libs.ref \
            sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
    }
    return $::kit_tree
}

# a corner made up for the test, written out and read back
proc written_corner {} {
    if {![info exists ::written_tree]} {
        set header [corner_header [header_from [kit_library]] \
            gorse_hot_125C_0v90 hot_125C_0v90 0.9 125]
        set ::written_path [write_file $header [file join $::scratch hot_125C_0v90.lib]]
        set ::written_tree [parse_file $::written_path]
    }
    return $::written_tree
}

proc small_library {} {
    return [parse_file [file join $::cases header_small.lib]]
}

proc child_types {group} {
    lmap child [children $group] {list [type $child] [name $child]}
}

# kit header

test kit-1 {header_from keeps the waveform template and drops the rest} -body {
    child_types [header_from [kit_library]]
} -result {{operating_conditions tt_025C_1v80} {lu_table_template driver_waveform_template} {normalized_driver_waveform driver_waveform_template}}

test kit-2 {units, thresholds and derate match the kit after a write} -body {
    set kit [kit_library]
    set written [written_corner]
    set names {time_unit voltage_unit leakage_power_unit current_unit
        pulling_resistance_unit slew_derate_from_library}
    foreach attribute [attributes $kit] {
        if {[string match *_threshold_pct_* [lindex $attribute 0]]} {
            lappend names [lindex $attribute 0]
        }
    }
    set differ {}
    foreach name $names {
        if {[attr $kit $name] eq "" || [attr $kit $name] ne [attr $written $name]} {
            lappend differ $name
        }
    }
    if {[complex $kit capacitive_load_unit] ne [complex $written capacitive_load_unit]} {
        lappend differ capacitive_load_unit
    }
    list [llength $names] $differ
} -result {14 {}}

test kit-3 {driver waveform and voltage_map names match the kit} -body {
    set kit [kit_library]
    set written [written_corner]
    set kit_waveform [children_of $kit normalized_driver_waveform]
    list [expr {[llength $kit_waveform] == 1}] \
        [string equal $kit_waveform [children_of $written normalized_driver_waveform]] \
        [string equal [lmap map [complex_all $kit voltage_map] {lindex $map 0}] \
            [lmap map [complex_all $written voltage_map] {lindex $map 0}]] \
        [llength [complex_all $written voltage_map]]
} -result {1 1 1 8}

test kit-4 {corner values are replaced} -body {
    set written [written_corner]
    set conditions [children_of $written operating_conditions]
    set corner [lindex $conditions 0]
    list [name $written] [expr {[attr $written nom_voltage] == 0.9}] \
        [expr {[attr $written nom_temperature] == 125}] [llength $conditions] [name $corner] \
        [expr {[attr $corner voltage] == 0.9}] [expr {[attr $corner temperature] == 125}] \
        [llength [children_of $written operating_conditions \
            [attr_value $written default_operating_conditions]]]
} -result {gorse_hot_125C_0v90 1 1 1 hot_125C_0v90 1 1 1}

test kit-5 {process and tree_type come from the kit} -body {
    set kit [lindex [children_of [kit_library] operating_conditions] 0]
    set corner [lindex [children_of [written_corner] operating_conditions] 0]
    list [expr {[attr $kit process] ne ""}] [string equal [attr $kit process] [attr $corner process]] \
        [string equal [attr $kit tree_type] [attr $corner tree_type]]
} -result {1 1 1}

test kit-6 {supply maps follow vdd and ground maps stay at zero} -body {
    set wrong {}
    foreach kit_map [complex_all [kit_library] voltage_map] \
            corner_map [complex_all [written_corner] voltage_map] {
        set kit_value [lindex $kit_map 1]
        set value [lindex $corner_map 1]
        if {($kit_value == 0 && $value ne $kit_value) || ($kit_value != 0 && $value != 0.9)} {
            lappend wrong $kit_map $corner_map
        }
    }
    list [llength [lsearch -all -index 1 -exact [complex_all [written_corner] voltage_map] 0.9]] \
        $wrong
} -result {5 {}}

test kit-7 {no wire load or kit table template remains} -body {
    set written [written_corner]
    set left {}
    foreach attribute [attributes $written] {
        if {[string match default_wire_load* [lindex $attribute 0]]} {
            lappend left [lindex $attribute 0]
        }
    }
    foreach child [children $written] {
        if {[type $child] in {wire_load wire_load_selection power_lut_template cell}
                || ([type $child] eq "lu_table_template"
                    && [name $child] ne "driver_waveform_template")} {
            lappend left "[type $child] [name $child]"
        }
    }
    set left
} -result {}

test kit-8 {other kit attributes stay as read} -body {
    set kit [kit_library]
    set written [written_corner]
    set differ {}
    foreach attribute [attributes $kit] {
        set name [lindex $attribute 0]
        if {$name in {nom_voltage nom_temperature default_operating_conditions voltage_map}
                || $name in $wire_load_attributes} {
            continue
        }
        if {[lsearch -exact [attributes $written] $attribute] < 0} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test kit-9 {OpenSTA reads the written header with no warning or error} -body {
    written_corner
    set script [file join $scratch read_header.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list $written_path]"
    puts $channel {puts "read [get_name [get_libs *]]"}
    close $channel
    set log [exec sta -no_init -exit $script 2>@1]
    list [regexp -line {^read gorse_hot_125C_0v90$} $log] [regexp -nocase {warning|error} $log]
} -result {1 0}

# small header

test small-1 {header_from on a small library} -body {
    set header [header_from [small_library]]
    list [child_types $header] [lmap attribute [attributes $header] {lindex $attribute 0}]
} -result {{{operating_conditions fast} {operating_conditions slow} {lu_table_template waveform} {normalized_driver_waveform waveform}} {time_unit capacitive_load_unit default_operating_conditions default_max_transition nom_voltage nom_temperature voltage_map voltage_map voltage_map}}

test small-2 {the default operating conditions are taken, second of two} -body {
    set corner [corner_header [header_from [small_library]] gorse_cold cold 1.2 -40]
    list [child_types $corner] [attributes [child $corner operating_conditions cold]]
} -result {{{operating_conditions cold} {lu_table_template waveform} {normalized_driver_waveform waveform}} {{voltage simple 1.2} {process simple 2} {temperature simple -40} {tree_type simple {"worst_case_tree"}}}}

test small-3 {the default operating conditions are taken, first of two} -body {
    set library [set_attr [small_library] default_operating_conditions {"fast"}]
    set corner [corner_header $library gorse_cold cold 1.2 -40]
    attributes [child $corner operating_conditions cold]
} -result {{voltage simple 1.2} {process simple 0.5} {temperature simple -40} {tree_type simple {"best_case_tree"}}}

test small-4 {voltage maps and corner attributes} -body {
    set corner [corner_header [header_from [small_library]] gorse_low low 0.123456 25]
    list [complex_all $corner voltage_map] [attr $corner nom_voltage] \
        [attr $corner default_operating_conditions] [name $corner]
} -result {{{{"VPWR"} 0.12346} {{"VGND"} 0.0} {{"VPB"} 0.12346}} 0.12346 {"low"} gorse_low}

test small-5 {the input header is left as it was} -body {
    set header [header_from [small_library]]
    set copy $header
    corner_header $header gorse_low low 0.9 25
    string equal $header $copy
} -result 1

test small-6 {a supply just above zero is taken} -body {
    attr [corner_header [small_library] gorse_low low 0.001 25] nom_voltage
} -result 0.001

test small-7 {a zero supply is refused} -body {
    corner_header [small_library] gorse_low low 0 25
} -returnCodes error -result {corner_header: supply must be positive, got 0}

test small-8 {a supply that is not a number is refused} -body {
    corner_header [small_library] gorse_low low 0.9V 25
} -returnCodes error -result {corner_header: bad supply, not a number: "0.9V"}

test small-9 {a missing temperature is refused} -body {
    corner_header [small_library] gorse_low low 0.9 ""
} -returnCodes error -result {corner_header: bad temperature, not a number: ""}

test small-10 {an empty corner name is refused} -body {
    corner_header [small_library] gorse_low "" 0.9 25
} -returnCodes error -result {corner_header: empty corner name}

test small-11 {a library name with a quote is refused} -body {
    corner_header [small_library] {gorse"low} low 0.9 25
} -returnCodes error -result {cannot quote "gorse"low" for Liberty: it holds a quote or newline}

test small-12 {a default naming no operating conditions is refused} -body {
    set library [set_attr [small_library] default_operating_conditions {"nokit"}]
    corner_header $library gorse_low low 0.9 25
} -returnCodes error -result {library "nokit_small" has no operating_conditions "nokit" for its default_operating_conditions}

test small-13 {two operating conditions and no default are refused} -body {
    set library [remove_attrs [small_library] default_operating_conditions]
    corner_header $library gorse_low low 0.9 25
} -returnCodes error -result {library "nokit_small" has several operating_conditions groups and no default_operating_conditions}

test small-14 {a library without operating conditions is refused} -body {
    corner_header [remove_children [small_library] operating_conditions] gorse_low low 0.9 25
} -returnCodes error -result {library "nokit_small" has no operating_conditions group}

test small-15 {a garbled voltage_map is refused} -body {
    set library [set_complex [small_library] voltage_map {{"VPWR"}}]
    corner_header $library gorse_low low 0.9 25
} -returnCodes error -result {library "nokit_small" has a garbled voltage_map: {"VPWR"}}

test small-16 {a voltage_map value that is not a number is refused} -body {
    set library [set_complex [small_library] voltage_map {{"VPWR"} high}]
    corner_header $library gorse_low low 0.9 25
} -returnCodes error -result {library "nokit_small" has a garbled voltage_map: {"VPWR"} high}

test small-17 {a waveform naming a missing template is refused} -body {
    header_from [remove_children [small_library] lu_table_template waveform]
} -returnCodes error -result {library "nokit_small" has no lu_table_template "waveform" for its normalized_driver_waveform}

test small-18 {header_from needs a library} -body {
    header_from [child [small_library] cell nokit_inv]
} -returnCodes error -result {header_from needs a library group, got cell "nokit_inv"}

test small-19 {corner_header needs a library} -body {
    corner_header [child [small_library] cell nokit_inv] gorse_low low 0.9 25
} -returnCodes error -result {corner_header needs a library group, got cell "nokit_inv"}

test small-20 {a waveform with no template name is refused} -body {
    set library [small_library]
    set waveform [child $library normalized_driver_waveform waveform]
    header_from [replace_child $library normalized_driver_waveform waveform \
        [lreplace $waveform 1 1 {}]]
} -returnCodes error -result {library "nokit_small" has a normalized_driver_waveform with no template name}

file delete -force $scratch
cleanupTests
