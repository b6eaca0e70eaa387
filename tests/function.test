package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

source [file join $root lib char function.tcl]

# compare against a tcl expression over $PIN variables on every assignment
proc truth_matches {text reference} {
    set tree [::gorse::char::function_parse $text]
    set pins [::gorse::char::function_names $text]
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set values $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        set expected [dict with values {expr $reference}]
        set got [::gorse::char::function_eval $tree $values]
        if {$got != $expected} {
            return "$values gives $got, expected $expected"
        }
    }
    return ok
}

# kit functions

test function-kit-1 {nor3} {
    truth_matches "(!A&!B&!C)" {!$A && !$B && !$C}
} ok

test function-kit-2 {buffer and inverter} {
    list [truth_matches "(A)" {$A}] [truth_matches "!A" {!$A}]
} {ok ok}

test function-kit-3 {a2bb2o} {
    truth_matches "(B1&B2) | (!A1_N&!A2_N)" {($B1 && $B2) || (!$A1_N && !$A2_N)}
} ok

test function-kit-4 {mux2i} {
    truth_matches "(!A0&!S) | (!A1&S)" {(!$A0 && !$S) || (!$A1 && $S)}
} ok

test function-kit-5 {full adder carry} {
    truth_matches "(A&B) | (A&CIN) | (B&CIN)" {($A && $B) || ($A && $CIN) || ($B && $CIN)}
} ok

test function-kit-6 {full adder sum} {
    truth_matches "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)" {$A ^ $B ^ $CIN}
} ok

test function-kit-7 {three-state enable} {
    truth_matches "(TE_B)" {$TE_B}
} ok

# operators

test function-operator-1 {postfix not, also after a group and twice} {
    list [truth_matches "A'" {!$A}] [truth_matches "(A+B)'" {!($A || $B)}] \
        [truth_matches "A''" {$A}] [truth_matches "!A'" {$A}]
} {ok ok ok ok}

test function-operator-2 {star, plus and juxtaposition} {
    list [truth_matches "A*B" {$A && $B}] [truth_matches "A+B" {$A || $B}] \
        [truth_matches "A B" {$A && $B}] [truth_matches "A !B (C+D)" {$A && !$B && ($C || $D)}]
} {ok ok ok ok}

test function-operator-3 {xor} {
    list [truth_matches "A^B" {$A ^ $B}] [truth_matches "A^B^C" {$A ^ $B ^ $C}]
} {ok ok}

test function-operator-4 {constants} {
    list [truth_matches "1" 1] [truth_matches "0" 0] [truth_matches "!0" 1] \
        [truth_matches "A&1" {$A}] [truth_matches "A|0" {$A}] [truth_matches "A|1" 1]
} {ok ok ok ok ok ok}

test function-operator-5 {pin names with digits and underscores} {
    list [::gorse::char::function_parse "_a9 & A1_N"] [::gorse::char::function_names "A_N1|_x"]
} {{and {pin _a9} {pin A1_N}} {A_N1 _x}}

# precedence, checked on the tree and on the truth table

test function-precedence-1 {and binds tighter than or, both orders} {
    list [::gorse::char::function_parse "A|B&C"] [::gorse::char::function_parse "A&B|C"]
} {{or {pin A} {and {pin B} {pin C}}} {or {and {pin A} {pin B}} {pin C}}}

test function-precedence-2 {xor binds tighter than and, both orders} {
    list [::gorse::char::function_parse "A&B^C"] [::gorse::char::function_parse "A^B&C"]
} {{and {pin A} {xor {pin B} {pin C}}} {and {xor {pin A} {pin B}} {pin C}}}

test function-precedence-3 {not binds tighter than xor} {
    list [::gorse::char::function_parse "!A^B"] [::gorse::char::function_parse "A^B'"]
} {{xor {not {pin A}} {pin B}} {xor {pin A} {not {pin B}}}}

test function-precedence-4 {juxtaposition is and, below xor and above or} {
    list [truth_matches "A B^C" {$A && ($B ^ $C)}] [truth_matches "A B+C" {($A && $B) || $C}]
} {ok ok}

test function-precedence-5 {parentheses override} {
    truth_matches "(A|B)&C" {($A || $B) && $C}
} ok

# names

test function-names-1 {sorted and unique} {
    ::gorse::char::function_names "(B&A) | (A&CIN) | (!B)"
} {A B CIN}

test function-names-2 {constant only} {
    ::gorse::char::function_names "1"
} {}

# parse errors

test function-error-1 {empty} -body {
    ::gorse::char::function_parse ""
} -returnCodes error -result {function "": empty}

test function-error-2 {blank} -body {
    ::gorse::char::function_parse "   "
} -returnCodes error -result {function "   ": empty}

test function-error-3 {missing close} -body {
    ::gorse::char::function_parse "(A&B"
} -returnCodes error -result {function "(A&B": unbalanced "(" at character 0}

test function-error-4 {extra close} -body {
    ::gorse::char::function_parse "(A&B))"
} -returnCodes error -result {function "(A&B))": unbalanced ")" at character 5}

test function-error-5 {dangling operator at the end} -body {
    ::gorse::char::function_parse "A&"
} -returnCodes error -result {function "A&": expected a pin, 0, 1, ! or ( at the end}

test function-error-6 {dangling operator at the start} -body {
    ::gorse::char::function_parse "|A"
} -returnCodes error -result {function "|A": expected a pin, 0, 1, ! or ( but found "|" at character 0}

test function-error-7 {two operators} -body {
    ::gorse::char::function_parse "A&|B"
} -returnCodes error -result {function "A&|B": expected a pin, 0, 1, ! or ( but found "|" at character 2}

test function-error-8 {unknown character} -body {
    ::gorse::char::function_parse "A#B"
} -returnCodes error -result {function "A#B": unknown character "#" at character 1}

test function-error-9 {quoted text is not stripped} -body {
    ::gorse::char::function_parse {"A"}
} -returnCodes error -result {function ""A"": unknown character """ at character 0}

test function-error-10 {constant past 1} -body {
    ::gorse::char::function_parse "A&2"
} -returnCodes error -result {function "A&2": bad name or constant "2" at character 2}

test function-error-11 {name starting with a digit} -body {
    ::gorse::char::function_parse "1A"
} -returnCodes error -result {function "1A": bad name or constant "1A" at character 0}

test function-error-12 {empty parentheses} -body {
    ::gorse::char::function_parse "()"
} -returnCodes error -result {function "()": expected a pin, 0, 1, ! or ( but found ")" at character 1}

test function-error-13 {groups side by side without a space} -body {
    ::gorse::char::function_parse "(A)(B)"
} -returnCodes error -result {function "(A)(B)": unexpected "(" at character 3}

test function-error-14 {not with nothing after it} -body {
    ::gorse::char::function_parse "A !"
} -returnCodes error -result {function "A !": expected a pin, 0, 1, ! or ( at the end}

test function-error-15 {postfix not with nothing before it} -body {
    ::gorse::char::function_parse "'A"
} -returnCodes error -result {function "'A": expected a pin, 0, 1, ! or ( but found "'" at character 0}

test function-error-16 {names also fail on a bad function} -body {
    ::gorse::char::function_names "(A"
} -returnCodes error -result {function "(A": unbalanced "(" at character 0}

# evaluation

test function-eval-1 {extra pins are ignored} {
    ::gorse::char::function_eval [::gorse::char::function_parse "A&B"] {A 1 B 1 C 0}
} 1

test function-eval-2 {missing pin} -body {
    ::gorse::char::function_eval [::gorse::char::function_parse "A&B"] {A 1}
} -returnCodes error -result {function values: no value for pin "B" in "A 1"}

test function-eval-3 {missing pin behind a deciding zero} -body {
    ::gorse::char::function_eval [::gorse::char::function_parse "A&B"] {A 0}
} -returnCodes error -result {function values: no value for pin "B" in "A 0"}

test function-eval-4 {value past 1} -body {
    ::gorse::char::function_eval [::gorse::char::function_parse "A"] {A 2}
} -returnCodes error -result {function values: pin "A" has value "2", expected 0 or 1}

test function-eval-5 {values not a dict} -body {
    ::gorse::char::function_eval [::gorse::char::function_parse "A"] {A}
} -returnCodes error -result {function values: "A" is not a dict of pin to 0 or 1}

test function-eval-6 {garbled tree} -body {
    ::gorse::char::function_eval {nand {pin A} {pin B}} {A 1 B 1}
} -returnCodes error -result {function tree: unknown node "nand" in "nand {pin A} {pin B}"}

test function-eval-7 {operator without operands} -body {
    ::gorse::char::function_eval {and} {}
} -returnCodes error -result {function tree: node "and" has no operand in "and"}

test function-eval-8 {and or xor on unequal inputs in both orders} {
    set results {}
    foreach text {A&B A|B A^B} {
        set tree [::gorse::char::function_parse $text]
        lappend results [::gorse::char::function_eval $tree {A 0 B 1}] \
            [::gorse::char::function_eval $tree {A 1 B 0}]
    }
    set results
} {0 0 1 1 1 1}

cleanupTests
