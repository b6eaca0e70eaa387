package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::scale
set scratch [file join [temporaryDirectory] select]
file delete -force -- $scratch
file mkdir $scratch

# one candidate record of case_inv at a 100 ps direct value, whose bound is 5 ps
proc candidate {key kind values {direct 100e-12} {part 0}} {
  dict create cell case_inv key $key part $part kind $kind point grid slew 2e-11 load 1e-15 direct $direct values $values
}

# the same records with each one's candidates in the opposite order
proc reversed {records} {
  lmap record $records {
    set values {}
    foreach {name value} [dict get $record values] {
      set values [linsert $values 0 $name $value]
    }
    dict set record values $values
  }
}

proc score {scores candidate} {
  set score [dict get $scores $candidate]
  list [dict get $score tables] [dict get $score within] [format %.4f [dict get $score worst]] \
    [format %.4f [dict get $score median]]
}

# additive/plan is 1 and 3 ps off, model/plan 4 and 7 ps
set better_first [list \
  [candidate {Y 0 rise} delay {additive/plan 101e-12 model/plan 104e-12}] \
  [candidate {Y 0 fall} delay {additive/plan 97e-12 model/plan 107e-12}]]
set better_last [reversed $better_first]

test select-1.1 {scores in units of the bound: tables, tables within, worst and median} -body {
  set scores [::gorse::scale::candidate_scores $better_first]
  list [score $scores additive/plan] [score $scores model/plan]
} -result {{2 2 0.6000 0.4000} {2 1 1.4000 1.1000}}

test select-1.2 {the better candidate wins whether it comes first or last} -body {
  list [::gorse::scale::best_candidate [::gorse::scale::candidate_scores $better_first]] \
    [::gorse::scale::best_candidate [::gorse::scale::candidate_scores $better_last]]
} -result {additive/plan additive/plan}

test select-1.3 {a table's score is the worst of its points} -body {
  set records [list [candidate {Y 0 rise} delay {additive/plan 101e-12}] \
    [candidate {Y 0 rise} delay {additive/plan 96.5e-12}] [candidate {Y 0 rise} delay {additive/plan 102e-12}]]
  score [::gorse::scale::candidate_scores $records] additive/plan
} -result {1 1 0.7000 0.7000}

test select-1.4 {an equal count within the bound is broken by the worst error, in both orders} -body {
  # both within on both tables; carried/three's worst is 4 ps, additive/three's 4.5 ps
  set records [list [candidate {Y 0 rise} slew {additive/three 100.5e-12 carried/three 104e-12}] \
    [candidate {Y 0 fall} slew {additive/three 104.5e-12 carried/three 101e-12}]]
  list [::gorse::scale::best_candidate [::gorse::scale::candidate_scores $records]] \
    [::gorse::scale::best_candidate [::gorse::scale::candidate_scores [reversed $records]]]
} -result {carried/three carried/three}

test select-1.5 {an equal worst error is broken by the median, in both orders} -body {
  set records [list [candidate {Y 0 rise} delay {additive/plan 104e-12 carried/plan 104e-12}] \
    [candidate {Y 0 fall} delay {additive/plan 101e-12 carried/plan 103e-12}]]
  list [::gorse::scale::best_candidate [::gorse::scale::candidate_scores $records]] \
    [::gorse::scale::best_candidate [::gorse::scale::candidate_scores [reversed $records]]]
} -result {additive/plan additive/plan}

test select-1.6 {a point of none is left out of its candidate's table} -body {
  set records [list [candidate {Y 0 rise} delay {additive/plan 101e-12 model/plan none}] \
    [candidate {Y 0 rise} delay {additive/plan 102e-12 model/plan 103e-12}]]
  set scores [::gorse::scale::candidate_scores $records]
  list [score $scores additive/plan] [score $scores model/plan]
} -result {{1 1 0.4000 0.4000} {1 1 0.6000 0.6000}}

test select-1.7 {a ratio of 1.0001 is past the bound, and one of 0.9999 within} -body {
  # 5.0005 ps and 4.9995 ps off a direct 100 ps
  set records [list [candidate {Y 0 rise} delay {additive/plan 105.0005e-12 model/plan 104.9995e-12}]]
  set scores [::gorse::scale::candidate_scores $records]
  list [dict get $scores additive/plan within] [dict get $scores model/plan within] \
    [::gorse::scale::best_candidate $scores]
} -result {0 1 model/plan}

test select-1.8 {below 40 ps the bound is 2 ps} -body {
  set records [list [candidate {Y 0 rise} slew {additive/plan 22.1e-12 model/plan 21.9e-12} 20e-12]]
  set scores [::gorse::scale::candidate_scores $records]
  list [score $scores additive/plan] [score $scores model/plan]
} -result {{1 0 1.0500 1.0500} {1 1 0.9500 0.9500}}

test select-1.9 {tables of other parts, kinds and cells are scored apart} -body {
  set records [list [candidate {Y 0 rise} delay {additive/plan 101e-12}] \
    [candidate {Y 0 rise} slew {additive/plan 101e-12}] \
    [candidate {Y 0 rise} delay {additive/plan 101e-12} 100e-12 1] \
    [dict merge [candidate {Y 0 rise} delay {additive/plan 101e-12}] {cell case_nand}]]
  dict get [::gorse::scale::candidate_scores $records] additive/plan tables
} -result 4

test select-1.10 {candidates scored on different tables are refused} -body {
  set records [list [candidate {Y 0 rise} delay {additive/plan 101e-12 model/plan 102e-12}] \
    [candidate {Y 0 fall} delay {additive/plan 101e-12 model/plan none}]]
  ::gorse::scale::candidate_scores $records
} -returnCodes error -result {the candidates of the stage model were scored on different tables (1, 2)}

test select-1.11 {records with no candidate values are refused} -body {
  ::gorse::scale::candidate_scores [list [candidate {Y 0 rise} delay {additive/plan none}]]
} -returnCodes error -result {no candidate of the stage model has a record, so no form can be chosen}

# selection from the candidates files of a build

# the candidates of inv_1 at the selection corner and its scaled summary, whose stages hold the jobs given
proc candidates_build {name records {stages {}}} {
  set build [file join $::scratch $name]
  ::gorse::char::write_tcl [file join $build proof-full tt_060C_1v80 sky130_fd_sc_hd__inv_1.candidates.tcl] $records
  ::gorse::char::write_tcl [file join $build scaled tt_060C_1v80 sky130_fd_sc_hd__inv_1.tcl] [dict create stages $stages]
  return $build
}

# a job of inv_1 with a series node and both reference misfits
proc series_job {one two} {
  dict create output Y group 0 pin A edge fall out_edge rise state {} \
    stages [list [dict create node Y series made_up]] misfits [dict create one $one two $two]
}

proc chosen {} {
  set choice [::gorse::scale::stage_choice]
  return [dict get $choice form]/[dict get $choice rule]
}

test select-2.1 {a missing scaled summary or candidates file fails naming make proof-full} -body {
  set build [file join $scratch empty]
  set summarised [file join $scratch summarised]
  ::gorse::char::write_tcl [file join $summarised scaled tt_060C_1v80 sky130_fd_sc_hd__inv_1.tcl] {stages {}}
  list [catch {::gorse::scale::select tt_060C_1v80 inv_1 $build [file join $build choice.md] test} message] $message \
    [file exists [file join $build choice.md]] \
    [catch {::gorse::scale::select tt_060C_1v80 inv_1 $summarised [file join $summarised choice.md] test} message] $message
} -result [list 1 "no scaled summary of inv_1 at tt_060C_1v80 ([file join $scratch empty scaled tt_060C_1v80 sky130_fd_sc_hd__inv_1.tcl] is missing); run make proof-full" 0 \
  1 "no candidates of inv_1 at tt_060C_1v80 ([file join $scratch summarised proof-full tt_060C_1v80 sky130_fd_sc_hd__inv_1.candidates.tcl] is missing); run make proof-full"]

test select-2.2 {the fixed choice scoring best is written with every candidate's row} -body {
  set build [candidates_build agreed [list [candidate {Y 0 rise} delay [list [chosen] 101e-12 case/other 104e-12]]]]
  set out [::gorse::scale::select tt_060C_1v80 inv_1 $build [file join $build choice.md] test]
  set text [::gorse::char::read_text $out]
  list [expr {$out eq [file join $build choice.md]}] [llength [regexp -all -inline -line {^\| \S+ \| \S+ \| 1 \|} $text]] \
    [string match "*The best is [chosen], and config/stage.tcl fixes [chosen].*" $text]
} -result {1 2 1}

test select-2.3 {another candidate scoring best fails and still writes the scores} -body {
  set build [candidates_build disagreed [list [candidate {Y 0 rise} delay [list [chosen] 104e-12 case/other 101e-12]]]]
  list [catch {::gorse::scale::select tt_060C_1v80 inv_1 $build [file join $build choice.md] test} message] $message \
    [file exists [file join $build choice.md]]
} -result [list 1 "config/stage.tcl fixes [chosen] and its second nodes, while tt_060C_1v80 scores case/other best; fix the choice and run make proof-full again" 1]

test select-2.4 {an arc that the rule gives a second node and config/stage.tcl does not fails, naming the cell and arc} -body {
  set build [candidates_build second [list [candidate {Y 0 rise} delay [list [chosen] 101e-12 case/other 104e-12]]] \
    [list [series_job {delay 1.5 slew 0.2} {delay 0.6 slew 0.3}]]]
  list [catch {::gorse::scale::select tt_060C_1v80 inv_1 $build [file join $build choice.md] test} message] $message \
    [string match "*| inv_1 | A fall to Y rise | made_up | 150 | 60 | taken |*" [::gorse::char::read_text [file join $build choice.md]]]
} -result [list 1 "config/stage.tcl fixes [chosen] and its second nodes, while tt_060C_1v80 gives inv_1 second nodes on Y 0 A fall {} against no arc in config/stage.tcl; fix the choice and run make proof-full again" 1]

test select-2.5 {an arc that the rule leaves with one node passes, and its row says so} -body {
  set build [candidates_build single [list [candidate {Y 0 rise} delay [list [chosen] 101e-12 case/other 104e-12]]] \
    [list [series_job {delay 0.9 slew 0.2} {delay 0.3 slew 0.3}]]]
  ::gorse::scale::select tt_060C_1v80 inv_1 $build [file join $build choice.md] test
  string match "*| inv_1 | A fall to Y rise | made_up | 90 | 30 | not taken |*" [::gorse::char::read_text [file join $build choice.md]]
} -result 1

cleanupTests
