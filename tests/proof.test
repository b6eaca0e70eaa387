package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::proof
namespace path ::gorse::proof

set cases [file join $root tests cases proof]
set scratch [file join $root build tests proof]
file delete -force -- $scratch
file mkdir $scratch

proc case {name} {
  file join $::cases $name
}

proc near {value expected {tolerance 1e-9}} {
  expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# geometric axes with unequal spacing, in seconds and farads
proc axis {first ratio count} {
  set values {}
  for {set k 0} {$k < $count} {incr k} {
    lappend values [expr {$first * $ratio ** $k}]
  }
  return $values
}

set slews_7 [axis 1e-11 2.0 7]
set loads_7 [axis 5e-16 2.7 7]
set slews_13 [axis 8e-12 1.45 13]
set loads_17 [axis 3e-16 1.6 17]
set pairs [list [list $slews_7 $loads_7] [list $slews_13 $loads_17]]

# a point at an anchor slew and an anchor load
proc anchored {point slews loads} {
  set slew_values [lmap k [anchor_indices [llength $slews]] {lindex $slews $k}]
  set load_values [lmap k [anchor_indices [llength $loads]] {lindex $loads $k}]
  expr {[dict get $point slew] in $slew_values && [dict get $point load] in $load_values}
}

proc mean {values k} {
  expr {([lindex $values $k] + [lindex $values $k+1]) / 2.0}
}

proc has_point {points kind slew load} {
  foreach point $points {
    if {[dict get $point point] eq $kind && [near [dict get $point slew] $slew] \
        && [near [dict get $point load] $load]} {
      return 1
    }
  }
  return 0
}

proc record {args} {
  dict merge {corner tt_100C_1v80 cell sky130_fd_sc_hd__inv_1 output Y group 0 edge rise kind delay
    type combinational method stage point grid slew 2e-11 load 1e-15 direct 1e-10 model 1e-10 factor_model 1e-10
    factor 1e-10 ratio 1e-10} $args
}

proc anchor {args} {
  dict merge {corner tt_100C_1v80 cell sky130_fd_sc_hd__inv_1 output Y group 0 edge rise kind delay
    type combinational slew 1e-11 load 5e-16 measured 1e-10 uncalibrated 1.02e-10 stage 1.01e-10} $args
}

proc read_back {path} {
  set channel [open $path rb]
  set text [read $channel]
  close $channel
  return $text
}

# anchors

test proof-1.1 {plan keeps the first, middle and last of up to 7 points} -body {
  list [anchor_indices 3 plan] [anchor_indices 4 plan] [anchor_indices 7 plan]
} -result {{0 1 2} {0 1 3} {0 3 6}}

test proof-1.2 {plan spreads 4 anchors evenly from 8 points, just past its limit} -body {
  list [anchor_indices 8 plan] [anchor_indices 13 plan] [anchor_indices 17 plan]
} -result {{0 2 5 7} {0 4 8 12} {0 5 11 16}}

test proof-1.3 {three keeps the first, middle and last on every axis} -body {
  list [anchor_indices 7 three] [anchor_indices 8 three] [anchor_indices 13 three]
} -result {{0 3 6} {0 3 7} {0 6 12}}

test proof-1.4 {union takes the anchors of both rules once, in order} -body {
  list [anchor_indices 7 union] [anchor_indices 8 union] [anchor_indices 13 union]
} -result {{0 3 6} {0 2 3 5 7} {0 4 6 8 12}}

test proof-1.5 {without a rule the choice of config/stage.tcl is taken} -body {
  set rule [chosen_rule]
  list [expr {$rule in {plan three union}}] [expr {[anchor_indices 13] eq [anchor_indices 13 $rule]}]
} -result {1 1}

test proof-1.6 {an unknown rule is refused} -body {
  anchor_indices 13 four
} -returnCodes error -result {no anchor rule 'four'; the rules are plan, three and union}

test proof-1.7 {anchors of a 2-point axis are refused under every rule} -body {
  lmap rule {plan three union} {
    list [catch {anchor_indices 2 $rule} message] $message
  }
} -result {{1 {anchors need an axis of at least 3 points, got 2}} {1 {anchors need an axis of at least 3 points, got 2}} {1 {anchors need an axis of at least 3 points, got 2}}}

# sample

test proof-2.1 {the sample holds four grid points and four midpoints on both axis pairs} -body {
  lmap pair $pairs {
    set points [sample {*}$pair 11]
    list [llength $points] [llength [lsearch -all [lmap point $points {dict get $point point}] grid]]
  }
} -result {{8 4} {8 4}}

test proof-2.2 {no point of 200 seeds on either axis pair is an anchor} -body {
  set found {}
  foreach pair $pairs {
    for {set seed 0} {$seed < 200} {incr seed} {
      foreach point [sample {*}$pair $seed] {
        if {[anchored $point {*}$pair]} {
          lappend found [list $seed $point]
        }
      }
    }
  }
  set found
} -result {}

test proof-2.3 {the fixed grid points and the first cell's centre are in every sample} -body {
  set missing {}
  foreach pair $pairs {
    lassign $pair slews loads
    for {set seed 0} {$seed < 50} {incr seed} {
      set points [sample $slews $loads $seed]
      foreach {kind slew load} [list \
        grid [lindex $slews 1] [lindex $loads 0] \
        grid [lindex $slews 0] [lindex $loads 1] \
        midpoint [mean $slews 0] [mean $loads 0]] {
        if {![has_point $points $kind $slew $load]} {
          lappend missing [list $seed $kind $slew $load]
        }
      }
    }
  }
  set missing
} -result {}

test proof-2.17 {the slow ramp into the lightest load is in every sample, on the grid and at a midpoint} -body {
  set missing {}
  foreach pair $pairs {
    lassign $pair slews loads
    for {set seed 0} {$seed < 50} {incr seed} {
      set points [sample $slews $loads $seed]
      foreach {kind slew load} [list \
        grid [lindex $slews end-1] [lindex $loads 0] \
        midpoint [mean $slews [expr {[llength $slews] - 2}]] [lindex $loads 0]] {
        if {![has_point $points $kind $slew $load]} {
          lappend missing [list $seed $kind $slew $load]
        }
      }
    }
  }
  set missing
} -result {}

test proof-2.4 {every sample has distinct midpoints in the last slew and the last load interval} -body {
  set missing {}
  foreach pair $pairs {
    lassign $pair slews loads
    set last_slew [mean $slews [expr {[llength $slews] - 2}]]
    set last_load [mean $loads [expr {[llength $loads] - 2}]]
    for {set seed 0} {$seed < 50} {incr seed} {
      set slew_end {}
      set load_end {}
      foreach point [sample $slews $loads $seed] {
        if {[dict get $point point] ne "midpoint"} continue
        if {[near [dict get $point slew] $last_slew]} {
          lappend slew_end $point
        }
        if {[near [dict get $point load] $last_load]} {
          lappend load_end $point
        }
      }
      if {![llength $slew_end] || ![llength $load_end] || [llength [lsort -unique [concat $slew_end $load_end]]] < 2} {
        lappend missing $seed
      }
    }
  }
  set missing
} -result {}

test proof-2.5 {the eight points of a sample are distinct} -body {
  lmap pair $pairs {
    llength [lsort -unique [lmap point [sample {*}$pair 5] {list [dict get $point slew] [dict get $point load]}]]
  }
} -result {8 8}

test proof-2.6 {the same seed gives the same points} -body {
  lmap pair $pairs {
    expr {[sample {*}$pair 20231] eq [sample {*}$pair 20231]}
  }
} -result {1 1}

test proof-2.7 {another seed gives other points} -body {
  lmap pair $pairs {
    expr {[sample {*}$pair 1] ne [sample {*}$pair 2]}
  }
} -result {1 1}

test proof-2.8 {the draw does not follow the global rand state} -body {
  expr {srand(1)}
  set first [sample $slews_13 $loads_17 9]
  expr {srand(99)}
  expr {$first eq [sample $slews_13 $loads_17 9]}
} -result 1

test proof-2.9 {a midpoint is the mean of its neighbours and a grid point keeps the axis text} -body {
  set wrong {}
  lassign [lindex $pairs 1] slews loads
  foreach point [sample $slews $loads 3] {
    set slew [dict get $point slew]
    set load [dict get $point load]
    set i [dict get $point i]
    set j [dict get $point j]
    set slew_grid [expr {$slew eq [lindex $slews $i]}]
    set load_grid [expr {$load eq [lindex $loads $j]}]
    set slew_middle [expr {!$slew_grid && [near $slew [mean $slews $i]]}]
    set load_middle [expr {!$load_grid && [near $load [mean $loads $j]]}]
    if {[dict get $point point] eq "grid"} {
      set good [expr {$slew_grid && $load_grid}]
    } else {
      set good [expr {($slew_grid || $slew_middle) && ($load_grid || $load_middle) && ($slew_middle || $load_middle)}]
    }
    if {!$good} {
      lappend wrong $point
    }
  }
  set wrong
} -result {}

test proof-2.10 {a 2-point slew axis is refused} -body {
  sample {1e-11 2e-11} $loads_7 1
} -returnCodes error -result {the slew axis has 2 points, and the proof needs at least 3}

test proof-2.11 {a load axis with a repeated value is refused} -body {
  sample $slews_7 {1e-15 2e-15 2e-15 4e-15 8e-15} 1
} -returnCodes error -result {the load axis is not increasing: 2e-15 follows 2e-15}

test proof-2.12 {a falling slew axis is refused} -body {
  sample {5e-11 4e-11 3e-11 2e-11 1e-11} $loads_7 1
} -returnCodes error -result {the slew axis is not increasing: 4e-11 follows 5e-11}

test proof-2.13 {a 4-point load axis is refused, since its second point is an anchor} -body {
  sample $slews_7 {1e-15 2e-15 4e-15 8e-15} 1
} -returnCodes error -match glob -result {the load axis has 4 points, so its second point is an anchor*}

test proof-2.14 {a seed that is not an integer is refused} -body {
  sample $slews_7 $loads_7 1.5
} -returnCodes error -result {the proof seed must be a decimal integer, not "1.5"}

test proof-2.15 {an axis value that is not a number is refused} -body {
  sample $slews_7 {1e-15 2e-15 abc 8e-15 1.6e-14} 1
} -returnCodes error -result {the load axis holds "abc", which is not a finite number}

test proof-2.16 {every point of a 7 by 7 grid but its 9 anchors, with every midpoint} -body {
  set points [all_points $slews_7 $loads_7]
  list [llength $points] [llength [lsearch -all [lmap point $points {dict get $point point}] grid]] \
    [llength [lmap point $points {if {![anchored $point $slews_7 $loads_7]} continue; set point}]]
} -result {160 40 0}

# bound

test proof-3.1 {the bound is 5 per cent above 40 ps and 2 ps below} -body {
  list [near [bound 100e-12] 5e-12] [near [bound -100e-12] 5e-12] [near [bound 10e-12] 2e-12] [near [bound 0] 2e-12]
} -result {1 1 1 1}

test proof-3.2 {4.99 ps on 100 ps is within the bound} -body {
  expr {[error_ratio 104.99e-12 100e-12] <= 1}
} -result 1

test proof-3.3 {5.01 ps on 100 ps misses} -body {
  expr {[error_ratio 94.99e-12 100e-12] > 1}
} -result 1

test proof-3.4 {1.99 ps on 10 ps is within the 2 ps floor} -body {
  expr {[error_ratio 8.01e-12 10e-12] <= 1}
} -result 1

test proof-3.5 {2.01 ps on 10 ps misses} -body {
  expr {[error_ratio 12.01e-12 10e-12] > 1}
} -result 1

test proof-3.6 {54.6 ps against a direct 60 ps is 5.4 ps over a 3 ps bound, 1.8} -body {
  near [error_ratio 54.6e-12 60e-12] 1.8
} -result 1

test proof-3.7 {a direct value that is not a number is refused} -body {
  error_ratio 1e-11 none
} -returnCodes error -result {the direct value "none" is not a finite number}

# worst point of a table

set low [record slew 1e-11 model 1.01e-10]
set high [record slew 4e-11 model 0.9e-10]
set other [record edge fall slew 2e-11 model 1.03e-10]

test proof-4.1 {the larger error keeps a table when it comes last} -body {
  set entry [dict get [table_worst [list $low $high] model] {sky130_fd_sc_hd__inv_1 Y 0 rise delay}]
  list [near [dict get $entry ratio] 2.0] [near [dict get $entry error] -1e-11] [dict get $entry slew]
} -result {1 1 4e-11}

test proof-4.2 {the larger error keeps a table when it comes first} -body {
  set entry [dict get [table_worst [list $high $low] model] {sky130_fd_sc_hd__inv_1 Y 0 rise delay}]
  dict get $entry slew
} -result 4e-11

test proof-4.3 {on equal errors the first record keeps the table} -body {
  set first [record slew 1e-11 model 1.05e-10]
  set second [record slew 4e-11 model 1.05e-10]
  list [dict get [table_worst [list $first $second] model] {sky130_fd_sc_hd__inv_1 Y 0 rise delay} slew] \
    [dict get [table_worst [list $second $first] model] {sky130_fd_sc_hd__inv_1 Y 0 rise delay} slew]
} -result {1e-11 4e-11}

test proof-4.4 {each edge is its own table} -body {
  dict keys [table_worst [list $low $other $high] model]
} -result {{sky130_fd_sc_hd__inv_1 Y 0 rise delay} {sky130_fd_sc_hd__inv_1 Y 0 fall delay}}

test proof-4.5 {records with no ratio baseline are skipped, and a table of only those has no entry} -body {
  set computed [record edge fall ratio 1.1e-10]
  dict keys [table_worst [list [record ratio none] $computed [record slew 4e-11 ratio none]] ratio]
} -result {{sky130_fd_sc_hd__inv_1 Y 0 fall delay}}

test proof-4.6 {an unknown predictor is refused} -body {
  table_worst [list $low] measured
} -returnCodes error -result {predictor "measured" is not one of model, factor_model, factor, ratio}

test proof-4.7 {the factor model has its own worst point} -body {
  set records [list [record slew 1e-11 factor_model 0.96e-10] [record slew 4e-11 factor_model 1.02e-10]]
  list [dict get [table_worst $records factor_model] {sky130_fd_sc_hd__inv_1 Y 0 rise delay} slew] \
    [dict get [table_worst $records model] {sky130_fd_sc_hd__inv_1 Y 0 rise delay} ratio]
} -result {1e-11 0.0}

# verdict of a cell

test proof-5.1 {a cell whose every table is within the bound passes} -body {
  dict get [cell_verdict [list $low [record edge fall model 1.04e-10]]] pass
} -result 1

test proof-5.2 {the table with the larger error is named when it comes last} -body {
  set verdict [cell_verdict [list $low $other]]
  list [dict get $verdict pass] [dict get $verdict worst key] [near [dict get $verdict worst ratio] 0.6]
} -result {1 {sky130_fd_sc_hd__inv_1 Y 0 fall delay} 1}

test proof-5.3 {the table with the larger error is named when it comes first} -body {
  set verdict [cell_verdict [list $high $other]]
  list [dict get $verdict pass] [dict get $verdict worst key] [near [dict get $verdict worst error_pct] -10.0] \
    [near [dict get $verdict worst error_ps] -10.0]
} -result {0 {sky130_fd_sc_hd__inv_1 Y 0 rise delay} 1 1}

test proof-5.4 {a cell whose worst table is 4.99 ps off a direct 100 ps passes} -body {
  dict get [cell_verdict [list $low [record edge fall model 104.99e-12 direct 100e-12]]] pass
} -result 1

test proof-5.5 {a cell whose worst table is 5.01 ps off a direct 100 ps misses} -body {
  dict get [cell_verdict [list $low [record edge fall model 105.01e-12 direct 100e-12]]] pass
} -result 0

test proof-5.9 {the verdict follows the written model and not the factor model} -body {
  list [dict get [cell_verdict [list [record model 1.2e-10 factor_model 1e-10]]] pass] \
    [dict get [cell_verdict [list [record model 1e-10 factor_model 1.2e-10]]] pass]
} -result {0 1}

test proof-5.6 {a cell with no records has no verdict} -body {
  cell_verdict {}
} -returnCodes error -result {no proof records, so the cell has no verdict}

test proof-5.7 {a verdict over two cells is refused} -body {
  cell_verdict [list $low [record cell sky130_fd_sc_hd__buf_8]]
} -returnCodes error -result {a verdict takes the records of one cell, got sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__inv_1}

test proof-5.8 {the miss text of 107.3 ps against a direct 100 ps} -body {
  miss_text [cell_verdict [list [record slew 0.123e-9 load 0.0041e-12 model 107.3e-12 direct 100e-12]]]
} -result {worst error +7.3 per cent (7.3 ps) on Y group 0 rise delay at slew 0.123 ns, load 0.0041 pF}

# records on file

test proof-6.1 {records written and read back are the same, a ratio of none included} -body {
  set records [list $low [record edge fall kind slew type three_state_enable method factor point midpoint ratio none]]
  set path [file join $scratch round trip.csv]
  write_csv $path $records
  list [expr {[read_csv $path] eq $records}] [file exists $path.tmp]
} -result {1 0}

test proof-6.2 {the file has the header and one line for each record} -body {
  set path [file join $scratch new folder two.csv]
  write_csv $path [list $low]
  split [string trim [read_back $path]] \n
} -result {corner,cell,output,group,edge,kind,type,method,point,slew,load,direct,model,factor_model,factor,ratio tt_100C_1v80,sky130_fd_sc_hd__inv_1,Y,0,rise,delay,combinational,stage,grid,1e-11,1e-15,1e-10,1.01e-10,1e-10,1e-10,1e-10}

test proof-6.3 {a file read gives numbers and none} -body {
  lmap record [read_csv [case good.csv]] {
    lmap column {kind method model factor_model ratio} {dict get $record $column}
  }
} -result {{delay stage 1.25e-11 1.27e-11 1.3e-11} {slew factor 9.1e-12 9.1e-12 none}}

test proof-6.4 {a missing file} -body {
  read_csv [case absent.csv]
} -returnCodes error -result "[case absent.csv]: no such file"

test proof-6.5 {a missing column} -body {
  read_csv [case missing_column.csv]
} -returnCodes error -result "[case missing_column.csv] line 1: the header has no column factor"

test proof-6.6 {a garbled number} -body {
  read_csv [case garbled_number.csv]
} -returnCodes error -result "[case garbled_number.csv] line 3: direct \"9.2e-1x\" is not a finite number"

test proof-6.7 {a row with too few fields} -body {
  read_csv [case short_row.csv]
} -returnCodes error -result "[case short_row.csv] line 2: 15 fields where the header has 16"

test proof-6.8 {a header and no records} -body {
  read_csv [case header_only.csv]
} -returnCodes error -result "[case header_only.csv]: no records under the header"

test proof-6.9 {a record without its factor is not written} -body {
  write_csv [file join $scratch refused.csv] [list [dict remove $low factor]]
} -returnCodes error -result "record 1 for [file join $scratch refused.csv]: no factor"

test proof-6.10 {a method that is neither stage nor factor} -body {
  read_csv [case bad_method.csv]
} -returnCodes error -result "[case bad_method.csv] line 3: method \"current\" is not one of stage, factor"

test proof-6.11 {a record without its factor model is not written} -body {
  write_csv [file join $scratch refused.csv] [list [dict remove $low factor_model]]
} -returnCodes error -result "record 1 for [file join $scratch refused.csv]: no factor_model"

test proof-6.12 {a factor table whose model is not its factor model is not written} -body {
  write_csv [file join $scratch refused.csv] [list [record method factor model 1.01e-10 factor_model 1e-10]]
} -returnCodes error -result "record 1 for [file join $scratch refused.csv]: a factor table's model 1.01e-10 differs\
  from its factor_model 1e-10"

# report

# inv_1 is a factor cell and passes, and buf_8 is a stage cell that misses its fall delay by 12 per cent,
# where the factor model is 4 per cent off, with no ratio baseline
set proof_records [list \
  [record method factor model 1.01e-10 factor_model 1.01e-10 factor 1.2e-10 ratio 1.06e-10] \
  [record edge fall method factor model 0.98e-10 factor_model 0.98e-10 factor 0.91e-10 ratio 1.001e-10] \
  [record cell sky130_fd_sc_hd__buf_8 output X model 1.03e-10 factor_model 1.03e-10 factor 1.3e-10 ratio none] \
  [record cell sky130_fd_sc_hd__buf_8 output X edge fall point midpoint model 1.12e-10 factor_model 1.04e-10 \
    factor 1.6e-10 ratio none]]
set anchor_records [list [anchor stage none] [anchor cell sky130_fd_sc_hd__buf_8 output X uncalibrated 1.3e-10]]

proc class_row {text cell} {
  if {![regexp -line "^\\| $cell \\| combinational delay \\|.*\$" $text row]} {
    error "no row of $cell"
  }
  return $row
}

test proof-7.1 {the report starts with its title and names the run, the bound and the probe} -body {
  set text [report_text $proof_records $anchor_records "make proof at commit abc1234"]
  list [lindex [split $text \n] 0] [string match "*come from make proof at commit abc1234.*" $text] \
    [string match "*within 5 per cent of the direct value or 2 ps,*" $text] \
    [string match "*full grids of inv_1, nand2_1, nor3_1 and mux2i_2 at tt_100C_1v80 and tt_n40C_1v80.*" $text]
} -result {{# Scaled corners against direct runs} 1 1 1}

test proof-7.2 {a stage class keeps the model and the factor model apart and reads not computed without a ratio} -body {
  class_row [report_text $proof_records $anchor_records run] sky130_fd_sc_hd__buf_8
} -result {| sky130_fd_sc_hd__buf_8 | combinational delay | stage | 2 | 240 (+12.0 %) | 150 | 80 | 70 | 1200 | 900 | not computed | not computed | 600 | 600 | 20 | 20 |}

test proof-7.7 {a factor class has no uncalibrated stage figure} -body {
  class_row [report_text $proof_records $anchor_records run] sky130_fd_sc_hd__inv_1
} -result {| sky130_fd_sc_hd__inv_1 | combinational delay | factor | 2 | 40 (-2.0 %) | 30 | 40 | 30 | 400 | 290 | 120 | 61 | 40 | 40 | not computed | not computed |}

test proof-7.8 {a class of stage and factor tables names both methods} -body {
  set records [lreplace $proof_records 3 3 [record cell sky130_fd_sc_hd__buf_8 output X edge fall method factor \
    point midpoint model 1.12e-10 factor_model 1.12e-10 factor 1.6e-10 ratio none]]
  lrange [split [class_row [report_text $records $anchor_records run] sky130_fd_sc_hd__buf_8] |] 3 7
} -result {{ factor, stage } { 2 } { 240 (+12.0 %) } { 150 } { 240 }}

test proof-7.3 {the report names the passing and the missing cell} -body {
  set text [report_text $proof_records $anchor_records run]
  list [string match "*Passing at tt_100C_1v80: sky130_fd_sc_hd__inv_1.*" $text] \
    [string match "*- sky130_fd_sc_hd__buf_8, worst error +12.0 per cent (12.0 ps) on X group 0 fall delay*" $text]
} -result {1 1}

test proof-7.4 {the histogram counts the model, the factor model and both baselines} -body {
  set text [report_text $proof_records $anchor_records run]
  regexp -all -line -inline {^\| (?:0 to|0\.|1 to|2 to|over).*$} $text
} -result {{| 0 to 0.25 | 1 | 1 | 0 | 1 |} {| 0.25 to 0.5 | 1 | 1 | 0 | 0 |} {| 0.5 to 1 | 1 | 2 | 0 | 0 |} {| 1 to 2 | 0 | 0 | 1 | 1 |} {| 2 to 5 | 1 | 0 | 1 | 0 |} {| over 5 | 0 | 0 | 2 | 0 |}}

test proof-7.5 {a proven class without anchor records is refused} -body {
  report_text $proof_records [lrange $anchor_records 0 0] run
} -returnCodes error -result {no anchor records of sky130_fd_sc_hd__buf_8 combinational delay at tt_100C_1v80, so its uncalibrated error cannot be reported}

test proof-7.6 {a report of no records is refused} -body {
  report_text {} $anchor_records run
} -returnCodes error -result {no proof records, so the scaled corners have no verdict}

test proof-7.9 {an anchor of a stage table without a stage value is refused} -body {
  report_text $proof_records [list [anchor stage none] [anchor cell sky130_fd_sc_hd__buf_8 output X stage none]] run
} -returnCodes error -result {the stage table sky130_fd_sc_hd__buf_8 X group 0 rise delay at tt_100C_1v80 has an anchor record without a stage value}

test proof-7.10 {an anchor of a factor table with a stage value is refused} -body {
  report_text $proof_records [list [anchor] [anchor cell sky130_fd_sc_hd__buf_8 output X]] run
} -returnCodes error -result {the factor table sky130_fd_sc_hd__inv_1 Y group 0 rise delay at tt_100C_1v80 has an anchor record with the stage value 1.01e-10}

test proof-7.11 {an anchor record without its stage column is refused} -body {
  report_text $proof_records [list [dict remove [anchor stage none] stage]] run
} -returnCodes error -result {anchor record 1: no stage}

test proof-7.12 {a garbled stage value is refused} -body {
  report_text $proof_records [list [anchor stage none] [anchor cell sky130_fd_sc_hd__buf_8 output X stage 1.0le-10]] run
} -returnCodes error -result {anchor record 2: stage "1.0le-10" is not a finite number}

test proof-7.13 {a table written by both methods is refused} -body {
  report_text [linsert $proof_records end [record cell sky130_fd_sc_hd__buf_8 output X slew 4e-11 method factor \
    model 1.03e-10 factor_model 1.03e-10]] $anchor_records run
} -returnCodes error -result {sky130_fd_sc_hd__buf_8 X group 0 rise delay at tt_100C_1v80 has records of both the stage and the factor method}

test proof-7.14 {an anchor of a table with no proof records is refused} -body {
  report_text $proof_records [concat $anchor_records [list [anchor cell sky130_fd_sc_hd__buf_8 output X edge fall \
    kind slew]]] run
} -returnCodes error -result {sky130_fd_sc_hd__buf_8 combinational slew at tt_100C_1v80 has anchor records and no proof records}

test proof-7.15 {an anchor of an unproven table in a proven class is refused} -body {
  report_text $proof_records [concat $anchor_records [list [anchor cell sky130_fd_sc_hd__buf_8 output X group 1]]] run
} -returnCodes error -result {sky130_fd_sc_hd__buf_8 X group 1 rise delay at tt_100C_1v80 has anchor records and no proof records}

# plot

test proof-8.1 {the plot writes a PNG for each corner} -body {
  set folder [file join $scratch plots]
  set written [plot [concat $proof_records [list [record corner tt_n40C_1v80]]] $folder]
  list [lmap path $written {file tail $path}] \
    [lmap path $written {expr {[string range [read_back $path] 1 3] eq "PNG"}}]
} -result {{scale_proof_tt_100C_1v80.png scale_proof_tt_n40C_1v80.png} {1 1}}

test proof-8.2 {the plotted counts are the model, the factor model and both baselines in that order} -body {
  set folder [file join $scratch plot columns]
  plot $proof_records $folder
  split [string trim [read_back [file join $folder scale_proof_tt_100C_1v80.dat]]] \n
} -result {{"0 to 0.25" 1 1 0 1} {"0.25 to 0.5" 1 1 0 0} {"0.5 to 1" 1 2 0 0} {"1 to 2" 0 0 1 1} {"2 to 5" 1 0 1 0} {"over 5" 0 0 2 0}}

file delete -force -- $scratch
cleanupTests
