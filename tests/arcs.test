package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

source [file join $root lib char function.tcl]
source [file join $root lib char arcs.tcl]

proc summary {groups} {
    set lines {}
    foreach group $groups {
        dict with group {
            lappend lines [list $related_pin $timing_sense $when [llength $states]]
        }
    }
    return $lines
}

proc state_count {groups} {
    set total 0
    foreach group $groups {
        incr total [llength [dict get $group states]]
    }
    return $total
}

proc assignments {pins} {
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set values $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend result $values
    }
    return $result
}

proc sorted_dict {values} {
    return [lsort -stride 2 -index 0 $values]
}

# the when of every group must hold on its states and on no other side assignment
proc when_exact {groups} {
    foreach group $groups {
        set when [::gorse::char::function_parse [dict get $group when]]
        set states [lmap state [dict get $group states] {sorted_dict $state}]
        foreach values [assignments [dict get $group side]] {
            set expected [expr {[sorted_dict $values] in $states}]
            if {[::gorse::char::function_eval $when $values] != $expected} {
                return "[dict get $group related_pin] [dict get $group timing_sense]: when \"[dict get $group when]\" wrong on $values"
            }
        }
    }
    return ok
}

# order-free form of the groups, with when reduced to the assignments it accepts
proc group_set {groups} {
    set result {}
    foreach group $groups {
        set side [lsort [dict get $group side]]
        set when [::gorse::char::function_parse [dict get $group when]]
        set accepted {}
        foreach values [assignments $side] {
            if {[::gorse::char::function_eval $when $values]} {
                lappend accepted $values
            }
        }
        lappend result [list [dict get $group related_pin] [dict get $group timing_sense] $side \
            [lsort [lmap state [dict get $group states] {sorted_dict $state}]] $accepted]
    }
    return [lsort $result]
}

set kit {
    inv_1 {"!A" {A}}
    nand2_1 {"!(A&B)" {A B}}
    nor3_1 {"(!A&!B&!C)" {A B C}}
    buf_8 {"(A)" {A}}
    mux2i_2 {"(!A0&!S) | (!A1&S)" {A0 A1 S}}
    a2bb2o_1 {"(B1&B2) | (!A1_N&!A2_N)" {A1_N A2_N B1 B2}}
    fa_1_cout {"(A&B) | (A&CIN) | (B&CIN)" {A B CIN}}
    fa_1_sum {"(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" {A B CIN}}
}

# kit cells

test arcs-kit-1 {inv_1} {
    ::gorse::char::arcs_of "!A" {A}
} {{related_pin A timing_sense negative_unate when 1 states {{}} side {} side_used {} timing_type combinational}}

test arcs-kit-2 {nand2_1} {
    ::gorse::char::arcs_of "!(A&B)" {A B}
} [list \
    {related_pin A timing_sense negative_unate when B states {{B 1}} side B side_used B timing_type combinational} \
    {related_pin B timing_sense negative_unate when A states {{A 1}} side A side_used A timing_type combinational}]

test arcs-kit-3 {nor3_1} {
    ::gorse::char::arcs_of "(!A&!B&!C)" {A B C}
} [list \
    {related_pin A timing_sense negative_unate when !B&!C states {{B 0 C 0}} side {B C} side_used {B C} timing_type combinational} \
    {related_pin B timing_sense negative_unate when !A&!C states {{A 0 C 0}} side {A C} side_used {A C} timing_type combinational} \
    {related_pin C timing_sense negative_unate when !A&!B states {{A 0 B 0}} side {A B} side_used {A B} timing_type combinational}]

test arcs-kit-4 {buf_8} {
    ::gorse::char::arcs_of "(A)" {A}
} {{related_pin A timing_sense positive_unate when 1 states {{}} side {} side_used {} timing_type combinational}}

test arcs-kit-5 {mux2i_2} {
    set groups [::gorse::char::arcs_of "(!A0&!S) | (!A1&S)" {A0 A1 S}]
    list [summary $groups] [state_count $groups]
} {{{A0 negative_unate !S 2} {A1 negative_unate S 2} {S positive_unate A0&!A1 1} {S negative_unate !A0&A1 1}} 6}

test arcs-kit-6 {mux2i_2 states in binary counting order} {
    dict get [lindex [::gorse::char::arcs_of "(!A0&!S) | (!A1&S)" {A0 A1 S}] 0] states
} {{A1 0 S 0} {A1 1 S 0}}

test arcs-kit-7 {a2bb2o_1} {
    set groups [::gorse::char::arcs_of "(B1&B2) | (!A1_N&!A2_N)" {A1_N A2_N B1 B2}]
    list [summary $groups] [state_count $groups]
} {{{A1_N negative_unate {(!A2_N&!B1) | (!A2_N&!B2)} 3} {A2_N negative_unate {(!A1_N&!B1) | (!A1_N&!B2)} 3} {B1 positive_unate {(A1_N&B2) | (A2_N&B2)} 3} {B2 positive_unate {(A1_N&B1) | (A2_N&B1)} 3}} 12}

test arcs-kit-8 {fa_1 COUT} {
    set groups [::gorse::char::arcs_of "(A&B) | (A&CIN) | (B&CIN)" {A B CIN}]
    list [summary $groups] [state_count $groups]
} {{{A positive_unate {(!B&CIN) | (B&!CIN)} 2} {B positive_unate {(!A&CIN) | (A&!CIN)} 2} {CIN positive_unate {(!A&B) | (A&!B)} 2}} 6}

test arcs-kit-9 {fa_1 SUM} {
    set groups [::gorse::char::arcs_of "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" {A B CIN}]
    list [summary $groups] [state_count $groups]
} {{{A positive_unate {(!B&!CIN) | (B&CIN)} 2} {A negative_unate {(!B&CIN) | (B&!CIN)} 2} {B positive_unate {(!A&!CIN) | (A&CIN)} 2} {B negative_unate {(!A&CIN) | (A&!CIN)} 2} {CIN positive_unate {(!A&!B) | (A&B)} 2} {CIN negative_unate {(!A&B) | (A&!B)} 2}} 12}

test arcs-kit-10 {fa_1 both outputs} {
    set groups [concat \
        [::gorse::char::arcs_of "(A&B) | (A&CIN) | (B&CIN)" {A B CIN}] \
        [::gorse::char::arcs_of "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" {A B CIN}]]
    list [llength $groups] [state_count $groups]
} {9 18}

test arcs-kit-11 {every when parses and holds on exactly its states} {
    set results {}
    foreach {name cell} $kit {
        lassign $cell function inputs
        lappend results $name [when_exact [::gorse::char::arcs_of $function $inputs]]
    }
    set results
} {inv_1 ok nand2_1 ok nor3_1 ok buf_8 ok mux2i_2 ok a2bb2o_1 ok fa_1_cout ok fa_1_sum ok}

test arcs-kit-12 {the sum as an xor gives the same groups} {
    expr {[group_set [::gorse::char::arcs_of "A^B^CIN" {A B CIN}]] eq
          [group_set [::gorse::char::arcs_of "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" {A B CIN}]]}
} 1

# input order

test arcs-order-1 {reversed and rotated inputs give the same groups} {
    set results {}
    foreach {name cell} $kit {
        lassign $cell function inputs
        set reference [group_set [::gorse::char::arcs_of $function $inputs]]
        set reversed [group_set [::gorse::char::arcs_of $function [lreverse $inputs]]]
        set rotated [group_set [::gorse::char::arcs_of $function [concat [lrange $inputs 1 end] [lindex $inputs 0]]]]
        lappend results $name [expr {$reference eq $reversed && $reference eq $rotated}]
    }
    set results
} {inv_1 1 nand2_1 1 nor3_1 1 buf_8 1 mux2i_2 1 a2bb2o_1 1 fa_1_cout 1 fa_1_sum 1}

test arcs-order-2 {side pins and when literals follow the input order} {
    set group [lindex [::gorse::char::arcs_of "(!A&!B&!C)" {C B A}] 2]
    list [dict get $group related_pin] [dict get $group side] [dict get $group when]
} {A {C B} !C&!B}

# pins without arcs

test arcs-unused-1 {input absent from the function gets no group but is a side pin} {
    ::gorse::char::arcs_of "(A)" {A B}
} {{related_pin A timing_sense positive_unate when 1 states {{B 0} {B 1}} side B side_used {} timing_type combinational}}

test arcs-unused-2 {input that never changes the output gets no group} {
    ::gorse::char::arcs_of "(A&B) | (A&!B)" {A B}
} {{related_pin A timing_sense positive_unate when 1 states {{B 0} {B 1}} side B side_used B timing_type combinational}}

test arcs-unused-3 {when leaves out side pins the function does not use} {
    summary [::gorse::char::arcs_of "!(A&B)" {A B C}]
} {{A negative_unate B 2} {B negative_unate A 2}}

test arcs-unused-4 {constant function} {
    list [::gorse::char::arcs_of "1" {}] [::gorse::char::arcs_of "0" {A}]
} {{} {}}

# side pin limit

test arcs-limit-1 {six side pins} {
    set groups [::gorse::char::arcs_of "A&B&C&D&E&F&G" {A B C D E F G}]
    list [llength $groups] [dict get [lindex $groups 0] when]
} {7 B&C&D&E&F&G}

test arcs-limit-2 {seven side pins} -body {
    ::gorse::char::arcs_of "A&B&C&D&E&F&G&H" {A B C D E F G H}
} -returnCodes error -result {arcs_of: pin "A" of "A&B&C&D&E&F&G&H" has 7 side pins, at most 6 are supported}

test arcs-limit-3 {seven side pins, one unused by the function} -body {
    ::gorse::char::arcs_of "A&B" {A B C D E F G H}
} -returnCodes error -result {arcs_of: pin "A" of "A&B" has 7 side pins, at most 6 are supported}

test arcs-limit-4 {when_of on six side pins} {
    ::gorse::char::when_of {{A 1 B 0 C 0 D 0 E 0 F 1}} {A B C D E F}
} {A&!B&!C&!D&!E&F}

test arcs-limit-5 {when_of on seven side pins} -body {
    ::gorse::char::when_of {{A 1 B 0 C 0 D 0 E 0 F 1 G 0}} {A B C D E F G}
} -returnCodes error -result {when_of: 7 side pins in "A B C D E F G", at most 6 are supported}

# arcs_of errors

test arcs-error-1 {function that cannot be parsed} -body {
    ::gorse::char::arcs_of "(A&B" {A B}
} -returnCodes error -result {arcs_of: function "(A&B": unbalanced "(" at character 0}

test arcs-error-2 {empty function} -body {
    ::gorse::char::arcs_of "" {A}
} -returnCodes error -result {arcs_of: function "": empty}

test arcs-error-3 {function pin missing from the inputs} -body {
    ::gorse::char::arcs_of "(A&B)" {A}
} -returnCodes error -result {arcs_of: function "(A&B)" uses pin "B", which is not among the inputs "A"}

test arcs-error-4 {repeated input} -body {
    ::gorse::char::arcs_of "(A&B)" {A B A}
} -returnCodes error -result {arcs_of inputs: repeated pin in "A B A"}

test arcs-error-5 {bad input name} -body {
    ::gorse::char::arcs_of "(A)" {A 1B}
} -returnCodes error -result {arcs_of inputs: bad pin name "1B" in "A 1B"}

# when_of

test arcs-when-1 {one state is a bare product} {
    ::gorse::char::when_of {{B 0 CIN 1}} {B CIN}
} !B&CIN

test arcs-when-2 {two products each in parentheses} {
    ::gorse::char::when_of {{B 0 CIN 0} {B 1 CIN 1}} {B CIN}
} {(!B&!CIN) | (B&CIN)}

test arcs-when-3 {every assignment is 1} {
    list [::gorse::char::when_of {{B 0} {B 1}} {B}] [::gorse::char::when_of {{}} {}]
} {1 1}

test arcs-when-4 {covered side pin is dropped} {
    ::gorse::char::when_of {{A 1 B 0} {A 1 B 1}} {A B}
} A

test arcs-when-5 {repeated states and extra keys are harmless} {
    ::gorse::char::when_of {{A 1 B 0 X 0} {A 1 B 1 X 1} {A 1 B 1 X 0}} {A B}
} A

test arcs-when-6 {cyclic cover needs three of six primes, states in both orders} {
    set states {{A 0 B 0 C 0} {A 0 B 0 C 1} {A 0 B 1 C 1} {A 1 B 1 C 1} {A 1 B 1 C 0} {A 1 B 0 C 0}}
    set forward [::gorse::char::when_of $states {A B C}]
    set backward [::gorse::char::when_of [lreverse $states] {A B C}]
    list $forward [expr {$forward eq $backward}]
} {{(!A&!B) | (A&!C) | (B&C)} 1}

test arcs-when-7 {larger product is not kept when a smaller cover exists, both orders} {
    set states {{A 0 B 1 C 0} {A 0 B 1 C 1} {A 1 B 1 C 1} {A 1 B 0 C 1}}
    list [::gorse::char::when_of $states {A B C}] [::gorse::char::when_of [lreverse $states] {A B C}]
} {{(!A&B) | (A&C)} {(!A&B) | (A&C)}}

test arcs-when-8 {no states} -body {
    ::gorse::char::when_of {} {A}
} -returnCodes error -result {when_of: no states given for side pins "A"}

test arcs-when-9 {state without a side pin} -body {
    ::gorse::char::when_of {{A 1}} {A B}
} -returnCodes error -result {when_of: state "A 1" has no value for side pin "B"}

test arcs-when-10 {state value past 1} -body {
    ::gorse::char::when_of {{A 2}} {A}
} -returnCodes error -result {when_of: state "A 2" gives pin "A" the value "2", expected 0 or 1}

test arcs-when-11 {state not a dict} -body {
    ::gorse::char::when_of {{A 1 B}} {A B}
} -returnCodes error -result {when_of: state "A 1 B" is not a dict of pin to 0 or 1}

test arcs-when-12 {repeated side pin} -body {
    ::gorse::char::when_of {{A 1}} {A A}
} -returnCodes error -result {when_of side: repeated pin in "A A"}

cleanupTests
