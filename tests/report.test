package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::report
namespace path ::gorse::report

set cases [file join $root tests cases report]
set scratch [file join $root build tests report]
file delete -force -- $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

proc errors {name} {
    lmap row [read_reference [case $name]] {dict get $row error}
}

proc rounded {summary} {
    dict map {key value} $summary {format %.6g $value}
}

# a report.json in signoff's form for the figure, entry count and furthest cell given
proc signoff_json {name figure {count 5} {furthest sky130_fd_sc_hd__inv_1}} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [subst -nocommands {{
 "name": "gorse",
 "figures": {"kit_median_error_tt_025C_1v80_plain_pct": $figure},
 "checks": {"reference": {"status": "pass", "items": [{"name": "tt_025C_1v80/plain", "status": "pass",
   "text": "$figure % (at most 25), the median of $count entries; $furthest is furthest, at 10%"}]}}
}}]
    close $channel
    return $path
}

proc read_back {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# reading the CSV

test report-1.1 {five rows give each relative error in file order} -body {
    errors five.csv
} -result {10.0 1.0 20.0 4.0 3.0}

test report-1.2 {a row keeps its line, cell, table and index} -body {
    set row [lindex [read_reference [case five.csv]] 4]
    list [dict get $row line] [dict get $row cell] [dict get $row table] [dict get $row index] \
        [dict get $row own_ps] [dict get $row kit_ps]
} -result {6 sky130_fd_sc_hd__nand2_1 fall_transition {2 3} 103.0 100.0}

test report-1.3 {columns in another order, quoted fields and CRLF line ends} -body {
    lmap row [read_reference [case crlf.csv]] {list [dict get $row arc] [dict get $row index] [dict get $row error]}
} -result {{TE_B-Z {0 0} 10.0} {A-Z {1 2} 5.0}}

test report-1.4 {a missing file} -body {
    read_reference [case absent.csv]
} -returnCodes error -result "[case absent.csv]: no such file"

test report-1.5 {an empty file} -body {
    read_reference [case empty.csv]
} -returnCodes error -result "[case empty.csv] line 1: empty file, expected the header cell,arc,timing_type,table,index,own_ps,kit_ps"

test report-1.6 {a header and no rows} -body {
    read_reference [case header_only.csv]
} -returnCodes error -result "[case header_only.csv]: no rows under the header"

test report-1.7 {a missing column} -body {
    read_reference [case missing_column.csv]
} -returnCodes error -result "[case missing_column.csv] line 1: the header has no column kit_ps"

test report-1.8 {a row with too few fields} -body {
    read_reference [case short_row.csv]
} -returnCodes error -result "[case short_row.csv] line 3: 6 fields where the header has 7"

test report-1.9 {a row with too many fields} -body {
    read_reference [case long_row.csv]
} -returnCodes error -result "[case long_row.csv] line 2: 8 fields where the header has 7"

test report-1.10 {a blank line between rows} -body {
    read_reference [case blank_line.csv]
} -returnCodes error -result "[case blank_line.csv] line 3: 0 fields where the header has 7"

test report-1.11 {a word for a value} -body {
    read_reference [case text_value.csv]
} -returnCodes error -result "[case text_value.csv] line 3: own_ps \"fast\" is not a finite number"

test report-1.12 {an empty value} -body {
    read_reference [case empty_value.csv]
} -returnCodes error -result "[case empty_value.csv] line 2: kit_ps \"\" is not a finite number"

test report-1.13 {nan} -body {
    read_reference [case nan_value.csv]
} -returnCodes error -result "[case nan_value.csv] line 3: kit_ps \"nan\" is not a finite number"

test report-1.14 {-inf} -body {
    read_reference [case inf_value.csv]
} -returnCodes error -result "[case inf_value.csv] line 2: own_ps \"-inf\" is not a finite number"

test report-1.15 {a value too large for a double} -body {
    read_reference [case overflow_value.csv]
} -returnCodes error -result "[case overflow_value.csv] line 3: own_ps \"1e999\" is not a finite number"

test report-1.16 {a kit value of zero fails rather than being counted} -body {
    read_reference [case kit_zero.csv]
} -returnCodes error -result "[case kit_zero.csv] line 3: kit_ps is zero, so the entry has no relative error"

test report-1.17 {a table that is neither delay, slew nor constraint} -body {
    read_reference [case unknown_table.csv]
} -returnCodes error -result "[case unknown_table.csv] line 2: table \"ocv_sigma_cell_rise\" is neither a delay, a slew nor a constraint table"

test report-1.18 {constraint rows alone} -body {
    read_reference [case constraints_only.csv]
} -returnCodes error -result "[case constraints_only.csv]: no delay or slew rows, only 2 constraint rows"

test report-1.19 {decimal reading of a leading zero} -body {
    list [finite 010] [finite 1.5e-3] [finite .5] [finite 5.] [finite 0x10] [finite 1,5] [finite Inf]
} -result {1 1 1 1 0 0 0}

# statistics

test report-2.1 {median and 90th percentile of five unequal values, by hand} -body {
    rounded [summary [errors five.csv]]
} -result {count 5 median 4 p90 16 largest 20}

test report-2.2 {even count: the mean of the two middle values} -body {
    rounded [summary [errors four.csv]]
} -result {count 4 median 5 p90 7.4 largest 8}

test report-2.3 {ties in an even count} -body {
    list [median {3 7 3 3}] [median {7 3 3 3}] [median {3.0 3.0}]
} -result {3.0 3.0 3.0}

test report-2.4 {median of unequal values in both orders} -body {
    list [median {1 9 5}] [median {9 5 1}] [median {2 8}] [median {8 2}]
} -result {5 5 5.0 5.0}

test report-2.5 {largest first and last} -body {
    list [dict get [summary {9 1 5}] largest] [dict get [summary {1 5 9}] largest]
} -result {9 9}

test report-2.6 {percentile of one value and at both ends} -body {
    list [percentile {4} 90] [percentile {10 20 30} 0] [percentile {30 10 20} 100] [percentile {10 20 30} 50]
} -result {4.0 10.0 30.0 20.0}

test report-2.7 {no values} -body {
    median {}
} -returnCodes error -result {median of no values}

test report-2.8 {per cell and per table figures of five rows} -body {
    set analysis [analyse [read_reference [case five.csv]]]
    list [rounded [dict get $analysis cells sky130_fd_sc_hd__inv_1]] \
        [rounded [dict get $analysis cells sky130_fd_sc_hd__nand2_1]] \
        [dict keys [dict get $analysis tables]] [rounded [dict get $analysis tables cell_rise]]
} -result {{count 3 median 10 p90 18 largest 20} {count 2 median 3.5 p90 3.9 largest 4} {cell_rise cell_fall rise_transition fall_transition} {count 2 median 7 p90 9.4 largest 10}}

test report-2.9 {furthest cell listed first} -body {
    set analysis [analyse [read_reference [case worst_first.csv]]]
    list [dict get $analysis furthest] [dict get $analysis largest cell] [dict get $analysis largest line]
} -result {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__buf_8 3}

test report-2.10 {furthest cell listed last} -body {
    set analysis [analyse [read_reference [case worst_last.csv]]]
    list [dict get $analysis furthest] [dict get $analysis largest cell] [dict get $analysis largest line]
} -result {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__buf_8 5}

test report-2.11 {equal medians name the cell that comes first} -body {
    list [dict get [analyse [read_reference [case ties.csv]]] furthest] \
        [dict get [analyse [read_reference [case ties_swapped.csv]]] furthest]
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}

test report-2.12 {constraint rows are counted and left out of the figures} -body {
    set analysis [analyse [read_reference [case constraints.csv]]]
    list [dict get $analysis constraints] [rounded [dict get $analysis overall]]
} -result {2 {count 2 median 6 p90 7.6 largest 8}}

# histogram

test report-3.1 {a value on an edge goes to the bin above} -body {
    lmap value {0 4.999999 5 5.000001 25 49.99 50 1000} {bin_of $value}
} -result {0 0 1 1 5 5 6 6}

test report-3.2 {bin labels} -body {
    lmap bin {0 1 5 6} {bin_label $bin}
} -result {{0 to 5} {5 to 10} {25 to 50} {50 and over}}

test report-3.3 {counts of a CSV with entries on the edges} -body {
    histogram [errors edges.csv]
} -result {2 2 1 0 0 1 1}

# signoff's figure

test report-4.1 {figure, count and furthest cell from report.json} -body {
    set signoff [read_signoff [signoff_json match.json 4.0] tt_025C_1v80]
    list [dict get $signoff figure] [dict get $signoff count] [dict get $signoff furthest]
} -result {4.0 5 sky130_fd_sc_hd__inv_1}

test report-4.2 {figure under checks.reference only} -body {
    dict get [read_signoff [case checks_only.json] tt_025C_1v80] figure
} -result 4.0

test report-4.3 {a missing report.json} -body {
    read_signoff [case absent.json] tt_025C_1v80
} -returnCodes error -result "[case absent.json]: no such file"

test report-4.4 {garbled JSON} -body {
    read_signoff [case garbled.json] tt_025C_1v80
} -returnCodes error -result "[case garbled.json]: not a JSON object"

test report-4.5 {no figure at this corner} -body {
    read_signoff [case no_figure.json] tt_025C_1v80
} -returnCodes error -result "[case no_figure.json]: no figure kit_median_error_tt_025C_1v80_plain_pct"

test report-4.6 {a null figure} -body {
    read_signoff [case figure_null.json] tt_025C_1v80
} -returnCodes error -result "[case figure_null.json]: figure kit_median_error_tt_025C_1v80_plain_pct is \"null\", not a finite number"

test report-4.7 {an extracted figure at this corner} -body {
    read_signoff [case extracted.json] tt_025C_1v80
} -returnCodes error -match glob -result "[case extracted.json]: signoff also judged extracted netlists at tt_025C_1v80*"

test report-4.8 {no item at this corner} -body {
    read_signoff [case no_item.json] tt_025C_1v80
} -returnCodes error -result "[case no_item.json]: check reference has no item tt_025C_1v80/plain"

test report-4.9 {an item without the entry count} -body {
    read_signoff [case item_garbled.json] tt_025C_1v80
} -returnCodes error -result "[case item_garbled.json]: item tt_025C_1v80/plain gives no entry count and furthest cell: 4.000 % (at most 25)"

proc agree_with {figure {count 5} {furthest sky130_fd_sc_hd__inv_1}} {
    set path [signoff_json agree.json $figure $count $furthest]
    agree [analyse [read_reference [case five.csv]]] [read_signoff $path tt_025C_1v80] $path
}

test report-4.10 {signoff's figure just over 0.01 above the CSV's median} -body {
    agree_with 4.0101
} -returnCodes error -match glob -result "the CSV's median, 4.00000 %, differs from signoff's *4.01010 % in *agree.json, by more than 0.01"

test report-4.11 {signoff's figure just over 0.01 below} -body {
    agree_with 3.9899
} -returnCodes error -match glob -result "the CSV's median, 4.00000 %, differs from signoff's *3.98990 % *"

test report-4.12 {signoff's figure just inside 0.01, above and below} -body {
    list [agree_with 4.0099] [agree_with 3.9901]
} -result {{} {}}

test report-4.13 {another entry count} -body {
    agree_with 4.0 6
} -returnCodes error -match glob -result "the CSV has 5 delay and slew entries, while *agree.json gives the median of 6"

test report-4.14 {another furthest cell} -body {
    agree_with 4.0 5 sky130_fd_sc_hd__nand2_1
} -returnCodes error -match glob -result "the CSV's furthest cell is sky130_fd_sc_hd__inv_1, while *agree.json names sky130_fd_sc_hd__nand2_1"

# gnuplot

test report-5.1 {histogram PNG} -body {
    set png [plot [analyse [read_reference [case five.csv]]] [file join $scratch plot] tt_025C_1v80]
    set channel [open $png rb]
    set magic [read $channel 4]
    close $channel
    list [file tail $png] [string equal $magic "\x89PNG"]
} -result {kit_tt_025C_1v80.png 1}

test report-5.2 {no gnuplot on the path fails} -setup {
    set saved $::env(PATH)
    file mkdir [file join $scratch bare]
    set ::env(PATH) [file join $scratch bare]
    array unset ::auto_execs
} -body {
    plot [analyse [read_reference [case five.csv]]] [file join $scratch plot] tt_025C_1v80
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result "gnuplot is not installed, so the histogram cannot be drawn (Debian package gnuplot-nox)"

# whole report

test report-6.1 {report of five rows} -body {
    set out [file join $scratch five kit.md]
    kit -csv [case five.csv] -json [signoff_json five.json 4.0] -out $out -plot [file join $scratch five] \
        -run "the test case five.csv"
    set text [read_back $out]
    list [string match "# Kit comparison at tt_025C_1v80\n*" $text] \
        [string match "*\n| sky130_fd_sc_hd__inv_1 | 3 | 10.00 | 18.00 | 20.00 |\n*" $text] \
        [string match "*\n| all cells | 5 | 4.00 | 16.00 | 20.00 |\n*" $text] \
        [string match "*\n0 to 5            3   60.0 %  ##################################################\n*" $text] \
        [string match "*within the specification's bound of 25 per cent*" $text] \
        [string match "*come from the test case five.csv.*" $text]
} -result {1 1 1 1 1 1}

test report-6.2 {a mismatch with signoff writes no report} -body {
    set out [file join $scratch mismatch kit.md]
    catch {kit -csv [case five.csv] -json [signoff_json mismatch.json 4.5] -out $out \
        -plot [file join $scratch mismatch] -run test} message
    list [string match "the CSV's median*" $message] [file exists $out]
} -result {1 0}

test report-6.3 {an unnamed run names the tree's commit} -body {
    set out [file join $scratch unnamed kit.md]
    kit -csv [case five.csv] -json [signoff_json unnamed.json 4.0] -out $out -plot [file join $scratch unnamed]
    regexp {come from a run that was not named \(the tree was at commit [0-9a-f]+} [read_back $out]
} -result 1

test report-6.4 {an unknown option} -body {
    kit -cvs five.csv
} -returnCodes error -match glob -result "kit: unknown option -cvs, *"

test report-6.5 {command line} -body {
    set out [file join $scratch command kit.md]
    exec [info nameofexecutable] [file join $root bin gorse] report kit -csv [case five.csv] \
        -json [signoff_json command.json 4.0] -out $out -plot [file join $scratch command] -run test
} -result "wrote [file join $scratch command kit.md] and [file join $scratch command kit_tt_025C_1v80.png]"

test report-6.6 {command line with a bad CSV exits with its message} -body {
    catch {exec [info nameofexecutable] [file join $root bin gorse] report kit -csv [case kit_zero.csv] \
        -json [signoff_json command.json 4.0] -out [file join $scratch command bad.md] -run test} message options
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] $message
} -result [list CHILDSTATUS 1 "gorse report: [case kit_zero.csv] line 3: kit_ps is zero, so the entry has no relative error"]

cleanupTests
