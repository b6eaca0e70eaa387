namespace eval ::gorse::char {
    variable side_limit 6
}

# every assignment of the pins in binary counting, the first pin most significant
proc ::gorse::char::states_of {pins} {
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set k 0} {$k < $count} {incr k} {
            dict set state [lindex $pins $k] [expr {($code >> ($count - 1 - $k)) & 1}]
        }
        lappend states $state
    }
    return $states
}

proc ::gorse::char::arcs_check_pins {what pins} {
    foreach pin $pins {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
            error "$what: bad pin name \"$pin\" in \"$pins\""
        }
    }
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        error "$what: repeated pin in \"$pins\""
    }
}

# a three-state output drops the side states that turn it off, and its when
# names the enable pins as well
proc ::gorse::char::arcs_of {function inputs {three_state ""}} {
    variable side_limit
    if {[catch {function_parse $function} tree]} {
        error "arcs_of: $tree"
    }
    arcs_check_pins "arcs_of inputs" $inputs
    set used [lsort -unique [function_pins $tree]]
    set off_tree {}
    if {$three_state ne ""} {
        if {[catch {function_parse $three_state} off_tree]} {
            error "arcs_of: three_state $off_tree"
        }
        set used [lsort -unique [concat $used [function_pins $off_tree]]]
    }
    foreach pin $used {
        if {$pin ni $inputs} {
            error "arcs_of: function \"$function\" uses pin \"$pin\", which is not among the inputs \"$inputs\""
        }
    }

    set groups {}
    foreach pin $inputs {
        if {$pin ni $used} {
            continue
        }
        set side [lsearch -all -inline -exact -not $inputs $pin]
        set count [llength $side]
        if {$count > $side_limit} {
            error "arcs_of: pin \"$pin\" of \"$function\" has $count side pins, at most $side_limit are supported"
        }
        set side_used {}
        foreach other $side {
            if {$other in $used} {
                lappend side_used $other
            }
        }

        set states(positive) {}
        set states(negative) {}
        foreach state [states_of $side] {
            if {$off_tree ne "" && ([function_eval $off_tree [dict replace $state $pin 0]]
                    || [function_eval $off_tree [dict replace $state $pin 1]])} {
                continue
            }
            set low [function_eval $tree [dict replace $state $pin 0]]
            set high [function_eval $tree [dict replace $state $pin 1]]
            if {$low != $high} {
                lappend states([expr {$high ? "positive" : "negative"}]) $state
            }
        }

        foreach sense {positive negative} {
            if {[llength $states($sense)] == 0} {
                continue
            }
            lappend groups [dict create \
                related_pin $pin \
                timing_sense ${sense}_unate \
                when [when_of $states($sense) $side_used] \
                states $states($sense) \
                side $side \
                side_used $side_used \
                timing_type combinational]
        }
    }
    return $groups
}

# enable and disable groups of a three-state output: for each pin that turns
# it on and off, the side states in which it does so, each with the data that
# the output takes when on
proc ::gorse::char::three_state_arcs {function three_state inputs} {
    if {[catch {function_parse $function} tree]} {
        error "three_state_arcs: $tree"
    }
    if {[catch {function_parse $three_state} off_tree]} {
        error "three_state_arcs: three_state $off_tree"
    }
    arcs_check_pins "three_state_arcs inputs" $inputs
    set used [lsort -unique [concat [function_pins $tree] [function_pins $off_tree]]]
    foreach pin $used {
        if {$pin ni $inputs} {
            error "three_state_arcs: \"$function\" or \"$three_state\" uses pin \"$pin\", which is not among the inputs \"$inputs\""
        }
    }

    set groups {}
    foreach pin [lsort -unique [function_pins $off_tree]] {
        set side [lsearch -all -inline -exact -not $inputs $pin]
        set side_used [lmap other $side {expr {$other in $used ? $other : [continue]}}]
        set states {}
        set on_level ""
        foreach state [states_of $side] {
            set off_low [function_eval $off_tree [dict replace $state $pin 0]]
            set off_high [function_eval $off_tree [dict replace $state $pin 1]]
            if {$off_low == $off_high} {
                continue
            }
            set level [expr {$off_low ? 1 : 0}]
            if {$on_level ne "" && $on_level != $level} {
                error "three_state_arcs: pin \"$pin\" of \"$three_state\" turns the output on at either level"
            }
            set on_level $level
            dict set state data [function_eval $tree [dict replace $state $pin $level]]
            lappend states $state
        }
        if {[llength $states] == 0} {
            continue
        }
        set plain [lmap state $states {dict remove $state data}]
        set when [when_of $plain $side_used]
        set enable_sense [expr {$on_level ? "positive_unate" : "negative_unate"}]
        set disable_sense [expr {$on_level ? "negative_unate" : "positive_unate"}]
        lappend groups [dict create related_pin $pin timing_sense $enable_sense when $when \
            states $states side $side side_used $side_used timing_type three_state_enable on_level $on_level]
        lappend groups [dict create related_pin $pin timing_sense $disable_sense when $when \
            states $states side $side side_used $side_used timing_type three_state_disable on_level $on_level]
    }
    return $groups
}

proc ::gorse::char::when_of {states side} {
    variable side_limit
    arcs_check_pins "when_of side" $side
    set count [llength $side]
    if {$count > $side_limit} {
        error "when_of: $count side pins in \"$side\", at most $side_limit are supported"
    }
    if {[llength $states] == 0} {
        error "when_of: no states given for side pins \"$side\""
    }

    # minterms as bit strings in side order
    set minterms {}
    foreach state $states {
        if {[catch {dict size $state}]} {
            error "when_of: state \"$state\" is not a dict of pin to 0 or 1"
        }
        set bits ""
        foreach pin $side {
            if {![dict exists $state $pin]} {
                error "when_of: state \"$state\" has no value for side pin \"$pin\""
            }
            set value [dict get $state $pin]
            if {$value ni {0 1}} {
                error "when_of: state \"$state\" gives pin \"$pin\" the value \"$value\", expected 0 or 1"
            }
            append bits $value
        }
        lappend minterms $bits
    }
    set minterms [lsort -unique $minterms]
    if {[llength $minterms] == (1 << $count)} {
        return 1
    }

    set products {}
    foreach pattern [when_cover [when_primes $minterms] $minterms] {
        set literals {}
        foreach pin $side char [split $pattern ""] {
            switch -- $char {
                0 { lappend literals !$pin }
                1 { lappend literals $pin }
            }
        }
        lappend products [join $literals &]
    }
    if {[llength $products] == 1} {
        return [lindex $products 0]
    }
    return "([join $products {) | (}])"
}

# quine-mccluskey prime implicants, patterns over 0 1 and -
proc ::gorse::char::when_primes {minterms} {
    set primes {}
    set current $minterms
    while {[llength $current] > 0} {
        set merged {}
        set used [lrepeat [llength $current] 0]
        for {set i 0} {$i < [llength $current]} {incr i} {
            set first [lindex $current $i]
            for {set j [expr {$i + 1}]} {$j < [llength $current]} {incr j} {
                set second [lindex $current $j]
                set differ -1
                set combinable 1
                for {set k 0} {$k < [string length $first]} {incr k} {
                    set a [string index $first $k]
                    set b [string index $second $k]
                    if {$a eq $b} {
                        continue
                    }
                    if {$a eq "-" || $b eq "-" || $differ >= 0} {
                        set combinable 0
                        break
                    }
                    set differ $k
                }
                if {$combinable && $differ >= 0} {
                    lappend merged [string replace $first $differ $differ -]
                    lset used $i 1
                    lset used $j 1
                }
            }
        }
        foreach pattern $current flag $used {
            if {!$flag} {
                lappend primes $pattern
            }
        }
        set current [lsort -unique $merged]
    }
    return [lsort -command ::gorse::char::when_order $primes]
}

proc ::gorse::char::when_order {first second} {
    return [string compare [string map {- 2} $first] [string map {- 2} $second]]
}

proc ::gorse::char::when_literals {patterns} {
    set total 0
    foreach pattern $patterns {
        incr total [expr {[string length $pattern] - [regexp -all -- - $pattern]}]
    }
    return $total
}

# exact minimum cover, fewest products first and then fewest literals
proc ::gorse::char::when_cover {primes minterms} {
    set covered {}
    foreach prime $primes {
        set list {}
        foreach minterm $minterms {
            if {[string match [string map {- ?} $prime] $minterm]} {
                lappend list $minterm
            }
        }
        dict set covered $prime $list
    }

    set best $primes
    when_search $covered $minterms {} best
    return [lsort -command ::gorse::char::when_order $best]
}

proc ::gorse::char::when_search {covered uncovered chosen bestName} {
    upvar 1 $bestName best
    if {[llength $uncovered] == 0} {
        set size [llength $chosen]
        if {$size < [llength $best] ||
            ($size == [llength $best] && [when_literals $chosen] < [when_literals $best])} {
            set best $chosen
        }
        return
    }
    if {[llength $chosen] + 1 > [llength $best]} {
        return
    }

    # branch on the uncovered minterm with the fewest primes
    set options {}
    foreach minterm $uncovered {
        set list {}
        dict for {prime cover} $covered {
            if {$minterm in $cover} {
                lappend list $prime
            }
        }
        if {[llength $options] == 0 || [llength $list] < [llength $options]} {
            set options $list
        }
    }

    foreach prime $options {
        set rest {}
        set cover [dict get $covered $prime]
        foreach minterm $uncovered {
            if {$minterm ni $cover} {
                lappend rest $minterm
            }
        }
        when_search $covered $rest [linsert $chosen end $prime] best
    }
}
