namespace eval ::gorse::liberty {
    namespace export header_of templates_of find_cell subset merge edit

    # each per-cell library carries its own templates, so they are not compared as header
    variable template_types {lu_table_template power_lut_template}
}

# parts of a library

proc ::gorse::liberty::RequireLibrary {library source} {
    if {[type $library] ne "library"} {
        error "$source holds a [type $library] group, not a library"
    }
}

proc ::gorse::liberty::header_of {library} {
    variable template_types
    set kept {}
    foreach child [children $library] {
        if {[lindex $child 0] ni [list cell {*}$template_types]} {
            lappend kept $child
        }
    }
    return [lreplace $library 3 3 $kept]
}

proc ::gorse::liberty::templates_of {library} {
    variable template_types
    set found {}
    foreach child [children $library] {
        if {[lindex $child 0] in $template_types} {
            lappend found $child
        }
    }
    return $found
}

# Groups built in Tcl and groups read from text can hold the same list with
# other spacing, so comparisons rebuild every list first.
proc ::gorse::liberty::Canonical {group} {
    lassign $group type names attributes children
    set rebuilt {}
    foreach attribute $attributes {
        lassign $attribute name kind value
        if {$kind eq "complex"} {
            set value [list {*}$value]
        }
        lappend rebuilt [list $name $kind $value]
    }
    set nested {}
    foreach child $children {
        lappend nested [Canonical $child]
    }
    return [list $type [list {*}$names] $rebuilt $nested]
}

proc ::gorse::liberty::Label {group} {
    return "[lindex $group 0] \"[join [lindex $group 1] {, }]\""
}

proc ::gorse::liberty::AttributeValue {attribute} {
    lassign $attribute name kind value
    if {$kind eq "complex"} {
        return "([join $value {, }])"
    }
    return $value
}

# first difference between two headers as text, or "" when they are equal
proc ::gorse::liberty::HeaderDifference {first first_file second second_file} {
    set first [Canonical $first]
    set second [Canonical $second]
    if {[lindex $first 1] ne [lindex $second 1]} {
        return "library name is \"[join [lindex $first 1] {, }]\" in $first_file\
            and \"[join [lindex $second 1] {, }]\" in $second_file"
    }

    # attributes in order, a repeated one such as voltage_map included
    set attributes [lindex $first 2]
    set others [lindex $second 2]
    set count [expr {max([llength $attributes], [llength $others])}]
    for {set i 0} {$i < $count} {incr i} {
        set attribute [lindex $attributes $i]
        set other [lindex $others $i]
        if {$attribute eq $other} {
            continue
        }
        if {$attribute eq ""} {
            return "attribute [lindex $other 0] is in $second_file only"
        }
        if {$other eq ""} {
            return "attribute [lindex $attribute 0] is in $first_file only"
        }
        if {[lindex $attribute 0] eq [lindex $other 0]} {
            return "attribute [lindex $attribute 0] is [AttributeValue $attribute] in $first_file\
                and [AttributeValue $other] in $second_file"
        }
        return "attribute [lindex $attribute 0] of $first_file stands where $second_file\
            has attribute [lindex $other 0]"
    }

    # groups in order
    set groups [lindex $first 3]
    set others [lindex $second 3]
    set count [expr {max([llength $groups], [llength $others])}]
    for {set i 0} {$i < $count} {incr i} {
        set group [lindex $groups $i]
        set other [lindex $others $i]
        if {$group eq $other} {
            continue
        }
        if {$group eq ""} {
            return "group [Label $other] is in $second_file only"
        }
        if {$other eq ""} {
            return "group [Label $group] is in $first_file only"
        }
        if {[lrange $group 0 1] eq [lrange $other 0 1]} {
            return "group [Label $group] differs between $first_file and $second_file"
        }
        return "group [Label $group] of $first_file stands where $second_file\
            has group [Label $other]"
    }
    return ""
}

# cells by full name, or by the short name after the library's double underscore
proc ::gorse::liberty::find_cell {library name} {
    set cells [children_of $library cell]
    set index [lsearch -exact -index {1 0} $cells $name]
    if {$index >= 0} {
        return $index
    }
    set matches {}
    if {[string first __ $name] < 0} {
        set suffix __$name
        set index 0
        foreach cell $cells {
            if {[string range [lindex $cell 1 0] end-[expr {[string length $suffix] - 1}] end] eq $suffix} {
                lappend matches $index
            }
            incr index
        }
    }
    if {[llength $matches] == 1} {
        return [lindex $matches 0]
    }
    if {[llength $matches] > 1} {
        set found [lmap match $matches {lindex $cells $match 1 0}]
        error "cell $name is ambiguous in library \"[name $library]\": [join $found {, }]"
    }
    error "library \"[name $library]\" has no cell $name"
}

# subset

proc ::gorse::liberty::subset {library cells {source "library"}} {
    RequireLibrary $library $source
    if {![llength $cells]} {
        error "no cell was named"
    }
    set all [children_of $library cell]
    set wanted {}
    foreach cell $cells {
        if {[catch {find_cell $library $cell} index]} {
            error "$source: $index"
        }
        lappend wanted [lindex $all $index 1 0]
    }

    set kept {}
    foreach child [children $library] {
        if {[lindex $child 0] ne "cell" || [lindex $child 1 0] in $wanted} {
            lappend kept $child
        }
    }
    return [lreplace $library 3 3 $kept]
}

# merge

# Sources holds file name and library pairs. Templates from later libraries go
# after the first library's last template, and every cell after them, because
# OpenSTA does not find a template that stands below the table using it.
proc ::gorse::liberty::merge {sources} {
    variable template_types
    if {![llength $sources]} {
        error "no library to merge"
    }
    if {[llength $sources] % 2} {
        error "merge needs file name and library pairs"
    }
    lassign $sources first_file first
    RequireLibrary $first $first_file
    set header [header_of $first]

    set templates [dict create]
    set cells [dict create]
    set added {}
    set all_cells {}
    set later 0
    foreach {file library} $sources {
        RequireLibrary $library $file

        set difference [HeaderDifference $header $first_file [header_of $library] $file]
        if {$difference ne ""} {
            error "headers differ: $difference"
        }

        # templates, the same name allowed only with the same contents
        foreach template [templates_of $library] {
            set key [lrange $template 0 1]
            if {[dict exists $templates $key]} {
                set owner [lindex [dict get $templates $key] 0]
                if {[Canonical [lindex [dict get $templates $key] 1]] ne [Canonical $template]} {
                    error "[Label $template] differs between $owner and $file"
                }
                continue
            }
            dict set templates $key [list $file $template]
            if {$later} {
                lappend added $template
            }
        }

        # cells, each from one file only
        foreach cell [children_of $library cell] {
            set cell_name [name $cell]
            if {[dict exists $cells $cell_name]} {
                set owner [dict get $cells $cell_name]
                if {$owner eq $file} {
                    error "cell $cell_name appears twice in $file"
                }
                error "cell $cell_name is in both $owner and $file"
            }
            dict set cells $cell_name $file
            lappend all_cells $cell
        }
        set later 1
    }

    set children {}
    set last -1
    foreach child [children $first] {
        if {[lindex $child 0] eq "cell"} {
            continue
        }
        lappend children $child
        if {[lindex $child 0] in $template_types} {
            set last [expr {[llength $children] - 1}]
        }
    }
    if {$last < 0} {
        set last [expr {[llength $children] - 1}]
    }
    set children [linsert $children [expr {$last + 1}] {*}$added]
    return [lreplace $first 3 3 [concat $children $all_cells]]
}

# edit

proc ::gorse::liberty::FindPath {library path} {
    set parts [split $path /]
    if {[llength $parts] > 2 || [lindex $parts 0] eq "" || [lindex $parts end] eq ""} {
        error "path \"$path\" is not CELL or CELL/PIN"
    }
    set cell_index [find_cell $library [lindex $parts 0]]
    if {[llength $parts] == 1} {
        return [list $cell_index]
    }
    set cell [lindex [children_of $library cell] $cell_index]
    set pin [lindex $parts 1]
    set index 0
    foreach child [children $cell] {
        if {[lindex $child 0] eq "pin" && $pin in [lindex $child 1]} {
            return [list $cell_index $index]
        }
        incr index
    }
    error "cell [name $cell] has no pin $pin"
}

# runs command on the cell or pin at path and puts its result back
proc ::gorse::liberty::UpdatePath {library path command} {
    lassign [FindPath $library $path] cell_index child_index
    set children [children $library]
    set position [lindex [lsearch -all -exact -index 0 $children cell] $cell_index]
    set cell [lindex $children $position]
    if {$child_index eq ""} {
        set cell [{*}$command $cell]
    } else {
        set cell_children [lindex $cell 3]
        lset cell_children $child_index [{*}$command [lindex $cell_children $child_index]]
        set cell [lreplace $cell 3 3 $cell_children]
    }
    lset children $position $cell
    return [lreplace $library 3 3 $children]
}

proc ::gorse::liberty::SetSimple {name value group} {
    variable value_pattern
    foreach attribute [attributes $group] {
        if {[lindex $attribute 0] eq $name && [lindex $attribute 1] eq "complex"} {
            error "[Label $group] holds $name as a complex attribute, which -set does not change"
        }
    }
    if {[llength [children_of $group $name]]} {
        error "[Label $group] holds $name groups, which -set does not change"
    }

    # the value keeps the quotes of the value it replaces
    set old [attr $group $name]
    if {[string index $value 0] ne "\""
            && ([string index $old 0] eq "\"" || ![regexp $value_pattern $value])} {
        set value [quote $value]
    }
    if {![regexp $value_pattern $value]} {
        error "value $value of $name cannot be written"
    }
    return [set_attr $group $name $value]
}

proc ::gorse::liberty::UnsetAttribute {name group} {
    if {![has_attr $group $name]} {
        error "[Label $group] has no attribute $name"
    }
    return [remove_attrs $group [list $name]]
}

proc ::gorse::liberty::edit {library args} {
    if {[llength $args] % 2} {
        error "edit options come in option and value pairs"
    }
    set options [dict create -library "" -set {} -unset {} -source library]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown edit option $option, expected -library, -set, -unset or -source"
        }
        dict set options $option $value
    }
    set source [dict get $options -source]
    RequireLibrary $library $source

    set unset [dict get $options -unset]
    if {[llength $unset] % 2} {
        error "-unset takes PATH ATTRIBUTE pairs, got [llength $unset] words"
    }
    set changes [dict get $options -set]
    if {[llength $changes] % 3} {
        error "-set takes PATH ATTRIBUTE VALUE triples, got [llength $changes] words"
    }

    foreach {path name} $unset {
        if {[catch {UpdatePath $library $path [list UnsetAttribute $name]} result]} {
            error "$source: -unset $path $name: $result"
        }
        set library $result
    }
    foreach {path name value} $changes {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            error "$source: -set $path: \"$name\" is not an attribute name"
        }
        if {[catch {UpdatePath $library $path [list SetSimple $name $value]} result]} {
            error "$source: -set $path $name: $result"
        }
        set library $result
    }

    set library_name [dict get $options -library]
    if {$library_name ne ""} {
        quote $library_name
        set library [lreplace $library 1 1 [list $library_name]]
    }
    return $library
}
