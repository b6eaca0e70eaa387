package provide gorse::liberty 0.1

namespace eval ::gorse::liberty {
    namespace export parse parse_file write write_file \
        type names name attributes children attr attr_value has_attr \
        complex complex_all set_attr set_complex remove_attrs \
        children_of child replace_child remove_children append_child \
        new_group unquote quote format_number header_from corner_header

    # strings stop at a raw newline so that an unterminated one is reported on its own line
    variable token_pattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\[ \t]*\r?\n|[^\s{}();:,"\\/]+|\S}
    variable dropped_pattern {^(?:/[*/]|\\\s)}
    variable value_pattern {^(?:"(?:[^"\\\n]|\\[^\n])*"|[^\s{}();:,"\\/]+)$}
}

# reading

proc ::gorse::liberty::parse {text {source "<string>"}} {
    variable token_pattern
    variable dropped_pattern

    set tokens [regexp -all -inline $token_pattern $text]
    if {[string first / $text] >= 0 || [string first \\ $text] >= 0} {
        set tokens [lsearch -all -inline -not -regexp $tokens $dropped_pattern]
        # continuations inside a quoted value go too
        foreach index [lsearch -all -regexp $tokens {^".*\\\r?\n}] {
            lset tokens $index [regsub -all {\\\r?\n} [lindex $tokens $index] ""]
        }
    }
    set count [llength $tokens]
    foreach mark [list "\{" "\}" ( ) \; : , \" \\ /] {
        set punctuation($mark) 1
    }

    # the root frame holds the top group once it closes
    set stack {}
    set type ""
    set names {}
    set attributes {}
    set children {}
    set opened -1
    set i 0
    while {$i < $count} {
        set word [lindex $tokens $i]
        if {![llength $stack] && [llength $children]} {
            Fail $text $source $tokens $i "unexpected \"$word\" after the end of\
                [lindex $children 0 0] \"[lindex $children 0 1 0]\" (extra \} above?)"
        }

        # end of group
        if {$word eq "\}"} {
            if {![llength $stack]} {
                Fail $text $source $tokens $i "\} with no open group"
            }
            set group [list $type $names $attributes $children]
            lassign [lindex $stack end] type names attributes children opened
            set stack [lreplace $stack end end]
            lappend children $group
            incr i
            continue
        }
        if {[info exists punctuation($word)]} {
            Fail $text $source $tokens $i [Stray $word "an attribute or group name"]
        }
        set next [lindex $tokens [incr i]]

        # simple attribute
        if {$next eq ":"} {
            if {![llength $stack]} {
                Fail $text $source $tokens $i "attribute $word outside any group"
            }
            set value [lindex $tokens [incr i]]
            if {$value eq "" || [info exists punctuation($value)]} {
                if {$value eq "\""} {
                    Fail $text $source $tokens $i "unterminated string in attribute $word"
                }
                Fail $text $source $tokens $i "attribute $word has no value"
            }
            lappend attributes [list $word simple $value]
            if {[lindex $tokens [incr i]] eq ";"} {
                incr i
            }
            continue
        }
        if {$next ne "("} {
            Fail $text $source $tokens $i [Stray $next ": or ( after $word"]
        }

        # argument list
        set start [expr {$i - 1}]
        set arguments {}
        set token [lindex $tokens [incr i]]
        if {$token ne ")"} {
            while 1 {
                if {$token eq "" || [info exists punctuation($token)]} {
                    Fail $text $source $tokens $i [Stray $token "an argument of $word"]
                }
                lappend arguments $token
                set token [lindex $tokens [incr i]]
                if {$token eq ")"} {
                    break
                }
                if {$token ne ","} {
                    Fail $text $source $tokens $i [Stray $token ", or ) in the arguments of $word"]
                }
                set token [lindex $tokens [incr i]]
            }
        }
        set token [lindex $tokens [incr i]]

        # group or complex attribute
        if {$token eq "\{"} {
            lappend stack [list $type $names $attributes $children $opened]
            set type $word
            set names {}
            foreach argument $arguments {
                lappend names [unquote $argument]
            }
            set attributes {}
            set children {}
            set opened $start
            incr i
            continue
        }
        if {![llength $stack]} {
            Fail $text $source $tokens $start "attribute $word outside any group"
        }
        lappend attributes [list $word complex $arguments]
        if {$token eq ";"} {
            incr i
        }
    }

    if {[llength $stack]} {
        set last [llength [split [string trimright $text] \n]]
        Fail $text $source $tokens $opened "$type \"[lindex $names 0]\" is never closed,\
            missing \} at the end of input (line $last)"
    }
    if {![llength $children]} {
        error "$source: no Liberty group found"
    }
    return [lindex $children 0]
}

proc ::gorse::liberty::parse_file {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read Liberty file $path: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    return [parse $text $path]
}

proc ::gorse::liberty::Stray {token expected} {
    switch -- $token {
        "" {
            return "unexpected end of input, expected $expected"
        }
        "\"" {
            return "unterminated string"
        }
        "/" {
            return "stray / (unterminated comment?)"
        }
    }
    return "unexpected \"$token\", expected $expected"
}

# Tokens carry no position, so the text is tokenised again with indices, only
# when an error is raised.
proc ::gorse::liberty::Fail {text source tokens index message} {
    variable token_pattern
    variable dropped_pattern

    if {$index >= [llength $tokens]} {
        set line [llength [split [string trimright $text] \n]]
    } else {
        set kept -1
        set offset 0
        foreach span [regexp -all -inline -indices $token_pattern $text] {
            lassign $span first last
            if {[regexp $dropped_pattern [string range $text $first $last]]} {
                continue
            }
            if {[incr kept] == $index} {
                set offset $first
                break
            }
        }
        set line [llength [split [string range $text 0 $offset] \n]]
    }
    error "$source:$line: $message"
}

# writing

proc ::gorse::liberty::write {group} {
    set lines {}
    WriteGroup $group "" lines
    return "[join $lines \n]\n"
}

proc ::gorse::liberty::WriteGroup {group indent variable} {
    upvar 1 $variable lines
    variable value_pattern

    if {[catch {llength $group} length] || $length != 4} {
        error "not a Liberty group: [string range $group 0 80]"
    }
    lassign $group type names attributes children
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $type]} {
        error "bad group type \"$type\""
    }
    set quoted {}
    foreach name $names {
        lappend quoted [quote $name]
    }
    lappend lines "$indent$type ([join $quoted {, }]) \{"

    set inner "$indent  "
    foreach attribute $attributes {
        if {[llength $attribute] != 3} {
            error "bad attribute \"$attribute\" in $type \"[lindex $names 0]\""
        }
        lassign $attribute name kind value
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            error "bad attribute name \"$name\" in $type \"[lindex $names 0]\""
        }
        switch -- $kind {
            simple {
                if {![regexp $value_pattern $value]} {
                    error "attribute $name of $type \"[lindex $names 0]\" has a value\
                        that cannot be written: $value"
                }
                lappend lines "$inner$name : $value ;"
            }
            complex {
                set every_quoted [expr {[llength $value] > 1}]
                foreach argument $value {
                    if {![regexp $value_pattern $argument]} {
                        error "attribute $name of $type \"[lindex $names 0]\" has an\
                            argument that cannot be written: $argument"
                    }
                    if {[string index $argument 0] ne "\""} {
                        set every_quoted 0
                    }
                }
                if {$every_quoted} {
                    lappend lines "$inner$name ([join $value ", \\\n$inner  "]) ;"
                } else {
                    lappend lines "$inner$name ([join $value {, }]) ;"
                }
            }
            default {
                error "attribute $name of $type \"[lindex $names 0]\" has unknown kind \"$kind\""
            }
        }
    }

    foreach child $children {
        WriteGroup $child $inner lines
    }
    lappend lines "$indent\}"
}

# The text is built before the file is opened, and the rename is the only
# step that touches path, so a failure leaves no partial file behind.
proc ::gorse::liberty::write_file {group path} {
    set text [write $group]
    set temporary $path.tmp
    if {[catch {open $temporary w} channel]} {
        error "cannot write Liberty file $path: $channel"
    }
    try {
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } on error {message} {
        catch {close $channel}
        file delete -force $temporary
        error "cannot write Liberty file $path: $message"
    }
    return $path
}

# reading a group

proc ::gorse::liberty::Check {group} {
    if {[catch {llength $group} length] || $length != 4
            || [catch {llength [lindex $group 2]}] || [catch {llength [lindex $group 3]}]} {
        error "not a Liberty group: [string range $group 0 80]"
    }
}

proc ::gorse::liberty::type {group} {
    Check $group
    return [lindex $group 0]
}

proc ::gorse::liberty::names {group} {
    Check $group
    return [lindex $group 1]
}

proc ::gorse::liberty::name {group} {
    Check $group
    return [lindex $group 1 0]
}

proc ::gorse::liberty::attributes {group} {
    Check $group
    return [lindex $group 2]
}

proc ::gorse::liberty::children {group} {
    Check $group
    return [lindex $group 3]
}

proc ::gorse::liberty::attr {group name} {
    Check $group
    foreach attribute [lindex $group 2] {
        if {[lindex $attribute 0] eq $name && [lindex $attribute 1] eq "simple"} {
            return [lindex $attribute 2]
        }
    }
    return ""
}

proc ::gorse::liberty::attr_value {group name} {
    return [unquote [attr $group $name]]
}

proc ::gorse::liberty::has_attr {group name} {
    Check $group
    return [expr {[lsearch -exact -index 0 [lindex $group 2] $name] >= 0}]
}

proc ::gorse::liberty::complex {group name} {
    Check $group
    foreach attribute [lindex $group 2] {
        if {[lindex $attribute 0] eq $name && [lindex $attribute 1] eq "complex"} {
            return [lindex $attribute 2]
        }
    }
    error "[lindex $group 0] \"[lindex $group 1 0]\" has no complex attribute $name"
}

proc ::gorse::liberty::complex_all {group name} {
    Check $group
    set found {}
    foreach attribute [lindex $group 2] {
        if {[lindex $attribute 0] eq $name && [lindex $attribute 1] eq "complex"} {
            lappend found [lindex $attribute 2]
        }
    }
    return $found
}

proc ::gorse::liberty::children_of {group type args} {
    Check $group
    if {[llength $args] > 1} {
        error "wrong # args: should be \"children_of group type ?name?\""
    }
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type
                && (![llength $args] || [lindex $child 1 0] eq [lindex $args 0])} {
            lappend found $child
        }
    }
    return $found
}

proc ::gorse::liberty::child {group type name} {
    Check $group
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type && [lindex $child 1 0] eq $name} {
            return $child
        }
    }
    error "[lindex $group 0] \"[lindex $group 1 0]\" has no $type \"$name\""
}

# building a group

proc ::gorse::liberty::new_group {type names {attributes {}} {children {}}} {
    set group [list $type $names $attributes $children]
    Check $group
    foreach attribute $attributes {
        if {[llength $attribute] != 3 || [lindex $attribute 1] ni {simple complex}} {
            error "bad attribute \"$attribute\" for new $type group"
        }
    }
    foreach child $children {
        Check $child
    }
    return $group
}

proc ::gorse::liberty::SetAttribute {group name kind value} {
    Check $group
    set attributes [lindex $group 2]
    set index 0
    foreach attribute $attributes {
        if {[lindex $attribute 0] eq $name && [lindex $attribute 1] eq $kind} {
            return [lreplace $group 2 2 [lreplace $attributes $index $index [list $name $kind $value]]]
        }
        incr index
    }
    lappend attributes [list $name $kind $value]
    return [lreplace $group 2 2 $attributes]
}

proc ::gorse::liberty::set_attr {group name value} {
    return [SetAttribute $group $name simple $value]
}

proc ::gorse::liberty::set_complex {group name arguments} {
    return [SetAttribute $group $name complex $arguments]
}

proc ::gorse::liberty::remove_attrs {group names} {
    Check $group
    set kept {}
    foreach attribute [lindex $group 2] {
        if {[lindex $attribute 0] ni $names} {
            lappend kept $attribute
        }
    }
    return [lreplace $group 2 2 $kept]
}

proc ::gorse::liberty::replace_child {group type name replacement} {
    Check $group
    Check $replacement
    set children [lindex $group 3]
    set index 0
    foreach child $children {
        if {[lindex $child 0] eq $type && [lindex $child 1 0] eq $name} {
            return [lreplace $group 3 3 [lreplace $children $index $index $replacement]]
        }
        incr index
    }
    error "[lindex $group 0] \"[lindex $group 1 0]\" has no $type \"$name\" to replace"
}

proc ::gorse::liberty::remove_children {group type args} {
    Check $group
    if {[llength $args] > 1} {
        error "wrong # args: should be \"remove_children group type ?name?\""
    }
    set kept {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] ne $type
                || ([llength $args] && [lindex $child 1 0] ne [lindex $args 0])} {
            lappend kept $child
        }
    }
    return [lreplace $group 3 3 $kept]
}

proc ::gorse::liberty::append_child {group child} {
    Check $group
    Check $child
    set children [lindex $group 3]
    lappend children $child
    return [lreplace $group 3 3 $children]
}

# values

proc ::gorse::liberty::unquote {text} {
    if {[string length $text] >= 2 && [string index $text 0] eq "\""
            && [string index $text end] eq "\""} {
        return [string range $text 1 end-1]
    }
    return $text
}

proc ::gorse::liberty::quote {text} {
    if {[string first "\"" $text] >= 0 || [string first "\n" $text] >= 0} {
        error "cannot quote \"$text\" for Liberty: it holds a quote or newline"
    }
    return "\"$text\""
}

proc ::gorse::liberty::format_number {value} {
    if {![string is double -strict $value]} {
        error "not a number: \"$value\""
    }
    if {$value != $value || abs($value) == Inf} {
        error "not a finite number: \"$value\""
    }
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}
