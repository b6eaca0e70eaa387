namespace eval ::gorse::char {}

proc ::gorse::char::function_tokens {text} {
    set tokens {}
    set position 0
    set length [string length $text]
    set spaced 0

    while {$position < $length} {
        set char [string index $text $position]
        if {[string is space $char]} {
            set spaced 1
            incr position
            continue
        }

        if {[regexp {^[A-Za-z0-9_]+} [string range $text $position end] word]} {
            if {[regexp {^[A-Za-z_]} $word]} {
                set type pin
            } elseif {$word in {0 1}} {
                set type const
            } else {
                error "function \"$text\": bad name or constant \"$word\" at character $position"
            }
            lappend tokens [list $type $word $position $spaced]
            incr position [string length $word]
            set spaced 0
            continue
        }

        switch -- $char {
            ! { set type not }
            ' { set type postnot }
            & - * { set type and }
            | - + { set type or }
            ^ { set type xor }
            ( { set type open }
            ) { set type close }
            default {
                error "function \"$text\": unknown character \"$char\" at character $position"
            }
        }
        lappend tokens [list $type $char $position $spaced]
        incr position
        set spaced 0
    }
    return $tokens
}

# the parsed form is a nested list of {pin NAME}, {const 0|1}, {not X} and
# {and|or|xor X Y ...}
proc ::gorse::char::function_parse {text} {
    set tokens [function_tokens $text]
    if {[llength $tokens] == 0} {
        error "function \"$text\": empty"
    }

    set index 0
    set tree [function_or $text $tokens index]
    if {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] type word position
        if {$type eq "close"} {
            error "function \"$text\": unbalanced \")\" at character $position"
        }
        error "function \"$text\": unexpected \"$word\" at character $position"
    }
    return $tree
}

proc ::gorse::char::function_or {text tokens indexName} {
    upvar 1 $indexName index
    set terms [list [function_and $text $tokens index]]
    while {[lindex $tokens $index 0] eq "or"} {
        incr index
        lappend terms [function_and $text $tokens index]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [list or {*}$terms]
}

proc ::gorse::char::function_and {text tokens indexName} {
    upvar 1 $indexName index
    set terms [list [function_xor $text $tokens index]]
    while {1} {
        set token [lindex $tokens $index]
        lassign $token type word position spaced
        if {$type eq "and"} {
            incr index
        } elseif {$type in {pin const open not} && $spaced} {
            # juxtaposition by a space is an and
        } else {
            break
        }
        lappend terms [function_xor $text $tokens index]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [list and {*}$terms]
}

proc ::gorse::char::function_xor {text tokens indexName} {
    upvar 1 $indexName index
    set terms [list [function_unary $text $tokens index]]
    while {[lindex $tokens $index 0] eq "xor"} {
        incr index
        lappend terms [function_unary $text $tokens index]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [list xor {*}$terms]
}

proc ::gorse::char::function_unary {text tokens indexName} {
    upvar 1 $indexName index
    if {$index >= [llength $tokens]} {
        error "function \"$text\": expected a pin, 0, 1, ! or ( at the end"
    }
    lassign [lindex $tokens $index] type word position

    switch -- $type {
        not {
            incr index
            return [list not [function_unary $text $tokens index]]
        }
        pin - const {
            incr index
            set tree [list $type $word]
        }
        open {
            incr index
            set tree [function_or $text $tokens index]
            if {[lindex $tokens $index 0] ne "close"} {
                error "function \"$text\": unbalanced \"(\" at character $position"
            }
            incr index
        }
        default {
            error "function \"$text\": expected a pin, 0, 1, ! or ( but found \"$word\" at character $position"
        }
    }

    while {[lindex $tokens $index 0] eq "postnot"} {
        incr index
        set tree [list not $tree]
    }
    return $tree
}

proc ::gorse::char::function_pins {tree} {
    set operator [lindex $tree 0]
    switch -- $operator {
        pin { return [list [lindex $tree 1]] }
        const { return {} }
        not - and - or - xor {
            set pins {}
            foreach term [lrange $tree 1 end] {
                lappend pins {*}[function_pins $term]
            }
            return $pins
        }
        default {
            error "function tree: unknown node \"$operator\" in \"$tree\""
        }
    }
}

proc ::gorse::char::function_names {text} {
    return [lsort -unique [function_pins [function_parse $text]]]
}

proc ::gorse::char::function_eval {parsed values} {
    if {[catch {dict size $values}]} {
        error "function values: \"$values\" is not a dict of pin to 0 or 1"
    }
    return [function_value $parsed $values]
}

proc ::gorse::char::function_value {tree values} {
    set operator [lindex $tree 0]
    set terms [lrange $tree 1 end]
    if {$operator ni {pin const} && [llength $terms] == 0} {
        error "function tree: node \"$operator\" has no operand in \"$tree\""
    }

    switch -- $operator {
        pin {
            set pin [lindex $terms 0]
            if {![dict exists $values $pin]} {
                error "function values: no value for pin \"$pin\" in \"$values\""
            }
            set value [dict get $values $pin]
            if {$value ni {0 1}} {
                error "function values: pin \"$pin\" has value \"$value\", expected 0 or 1"
            }
            return $value
        }
        const {
            set value [lindex $terms 0]
            if {$value ni {0 1}} {
                error "function tree: bad constant \"$value\" in \"$tree\""
            }
            return $value
        }
        not {
            if {[llength $terms] != 1} {
                error "function tree: \"not\" takes one operand in \"$tree\""
            }
            return [expr {1 - [function_value [lindex $terms 0] $values]}]
        }
        and {
            set result 1
            foreach term $terms {
                set result [expr {$result & [function_value $term $values]}]
            }
            return $result
        }
        or {
            set result 0
            foreach term $terms {
                set result [expr {$result | [function_value $term $values]}]
            }
            return $result
        }
        xor {
            set result 0
            foreach term $terms {
                set result [expr {$result ^ [function_value $term $values]}]
            }
            return $result
        }
        default {
            error "function tree: unknown node \"$operator\" in \"$tree\""
        }
    }
}
