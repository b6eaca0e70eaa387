package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
namespace path ::gorse::liberty

set cases [file join $root tests cases edit]
set samples [lsort [glob -directory [file join $root liberty tt_025C_1v80] *.lib]]
set scratch [file join $root build tests edit]
file delete -force -- $scratch
file mkdir $scratch

proc gorse {args} {
  set status [catch {exec [info nameofexecutable] [file join $::root bin gorse] {*}$args 2>@1} output]
  if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
    set status [lindex $::errorCode 2]
  }
  return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc check_libs {args} {
  set status [catch {exec [info nameofexecutable] [file join $::root sta check_libs.tcl] {*}$args 2>@1} output]
  if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
    set status [lindex $::errorCode 2]
  }
  return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

# status and whether the output fits a glob pattern, for messages that hold braces
proc fits {result pattern} {
  lassign $result status output
  list $status [string match $pattern $output]
}

proc case {name} {
  return [file join $::cases $name]
}

proc out {name} {
  return [file join $::scratch $name]
}

# cell name and timing group count, in library order
proc timing_counts {library} {
  set counts {}
  foreach cell [children_of $library cell] {
    set count 0
    foreach pin [children_of $cell pin] {
      incr count [llength [children_of $pin timing]]
    }
    lappend counts [name $cell] $count
  }
  return $counts
}

proc cell_names {library} {
  lmap cell [children_of $library cell] {name $cell}
}

proc template_names {library} {
  lmap template [templates_of $library] {list [type $template] [name $template]}
}

proc cell_of {library short} {
  lindex [children_of $library cell] [find_cell $library $short]
}

proc pin_of {library short pin} {
  child [cell_of $library $short] pin $pin
}

# a library parsed again from its own written text, so that it compares with what a file holds
proc reparsed {library} {
  parse [write $library]
}

# subset

test subset-1.1 {a subset keeps the header, every template and the named cell with its arcs} -body {
  lassign [gorse subset [case pair.lib] [out subset.lib] -cells inv_1] status output
  set before [parse_file [case pair.lib]]
  set after [parse_file [out subset.lib]]
  list $status $output [cell_names $after] \
    [expr {[dict get [timing_counts $after] sky130_fd_sc_hd__inv_1] == [dict get [timing_counts $before] sky130_fd_sc_hd__inv_1]}] \
    [string equal [header_of $after] [header_of $before]] [template_names $after] \
    [string equal [cell_of $after inv_1] [cell_of $before inv_1]]
} -result [list 0 "wrote [file join $scratch subset.lib] with 1 cells" sky130_fd_sc_hd__inv_1 1 1 \
  {{lu_table_template driver_waveform_template} {lu_table_template inv_1_2x2} {power_lut_template inv_1_power_2x2} {lu_table_template nand2_1_2x2} {power_lut_template nand2_1_power_2x2}} 1]

test subset-1.2 {full and short names give the same library, in library order} -body {
  set library [parse_file [case pair.lib]]
  set short [subset $library {nand2_1 inv_1}]
  set full [subset $library {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}]
  list [string equal $short $full] [string equal $short $library] [timing_counts $short]
} -result {1 1 {sky130_fd_sc_hd__inv_1 1 sky130_fd_sc_hd__nand2_1 2}}

test subset-1.3 {a subset of the merged samples keeps each cell's timing groups} -body {
  set sources {}
  foreach path $samples {
    lappend sources $path [parse_file $path]
  }
  set merged [merge $sources]
  set kept [subset $merged {nor3_1 inv_1}]
  set counts [timing_counts $merged]
  list [cell_names $kept] [expr {[timing_counts $kept] eq [list sky130_fd_sc_hd__inv_1 \
    [dict get $counts sky130_fd_sc_hd__inv_1] sky130_fd_sc_hd__nor3_1 [dict get $counts sky130_fd_sc_hd__nor3_1]]}] \
    [string equal [header_of $kept] [header_of $merged]]
} -result {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor3_1} 1 1}

test subset-1.4 {a cell the library lacks fails with its name} -body {
  file delete [out missing.lib]
  list {*}[gorse subset [case pair.lib] [out missing.lib] -cells {inv_1 xor2_1}] [file exists [out missing.lib]]
} -result [list 1 "gorse subset: [file join $cases pair.lib]: library \"gorse_tt_025C_1v80\" has no cell xor2_1" 0]

test subset-1.5 {a subset with no cell fails} -body {
  gorse subset [case pair.lib] [out none.lib]
} -result {1 {gorse subset: subset needs -cells}}

test subset-1.6 {a garbled input fails} -body {
  fits [gorse subset [case garbled.lib] [out garbled.lib] -cells inv_1] \
    {gorse subset: *garbled.lib:49: cell "sky130_fd_sc_hd__inv_1" is never closed*}
} -result {1 1}

test subset-1.7 {a missing input fails} -body {
  gorse subset [case nokit.lib] [out nokit.lib] -cells inv_1
} -match glob -result {1 {gorse subset: cannot read Liberty file *nokit.lib: *no such file or directory}}

test subset-1.8 {a short name that fits two cells fails} -body {
  set library [parse_file [case pair.lib]]
  set other [lreplace [cell_of $library inv_1] 1 1 other__inv_1]
  subset [append_child $library $other] inv_1 pair.lib
} -returnCodes error -result {pair.lib: cell inv_1 is ambiguous in library "gorse_tt_025C_1v80": sky130_fd_sc_hd__inv_1, other__inv_1}

test subset-1.9 {a file that holds no library fails} -body {
  gorse subset [case not_library.lib] [out cell.lib] -cells inv_1
} -match glob -result {1 {gorse subset: *not_library.lib holds a cell group, not a library}}

test subset-1.10 {an unknown option fails} -body {
  gorse subset [case pair.lib] [out subset.lib] -cell inv_1
} -result {1 {gorse subset: unknown option -cell, expected -cells}}

# merge

test merge-2.1 {a merge keeps the header, unites the templates and keeps every arc in input order} -body {
  lassign [gorse merge [out merged.lib] [case nand.lib] [case inv.lib]] status output
  set nand [parse_file [case nand.lib]]
  set inv [parse_file [case inv.lib]]
  set merged [parse_file [out merged.lib]]
  list $status $output [timing_counts $merged] \
    [expr {[timing_counts $merged] eq [concat [timing_counts $nand] [timing_counts $inv]]}] \
    [string equal [header_of $merged] [header_of $nand]] [string equal [header_of $merged] [header_of $inv]] \
    [template_names $merged] \
    [string equal [cell_of $merged inv_1] [cell_of $inv inv_1]] \
    [string equal [cell_of $merged nand2_1] [cell_of $nand nand2_1]]
} -result [list 0 "wrote [file join $scratch merged.lib] with 2 cells from 2 files" \
  {sky130_fd_sc_hd__nand2_1 2 sky130_fd_sc_hd__inv_1 1} 1 1 1 \
  {{lu_table_template driver_waveform_template} {lu_table_template nand2_1_2x2} {power_lut_template nand2_1_power_2x2} {lu_table_template inv_1_2x2} {power_lut_template inv_1_power_2x2}} 1 1]

test merge-2.2 {templates come before every cell} -body {
  set merged [parse_file [out merged.lib]]
  set types [lmap child [children $merged] {type $child}]
  expr {[lindex [lsearch -all $types *template] end] < [lsearch $types cell]}
} -result 1

test merge-2.3 {the merged file reads, writes and reads again to the same groups} -body {
  set first [parse_file [out merged.lib]]
  write_file $first [out merged_again.lib]
  string equal $first [parse_file [out merged_again.lib]]
} -result 1

test merge-2.4 {the committed samples merge with every arc and one header} -body {
  lassign [gorse merge [out samples.lib] {*}$samples] status output
  set merged [parse_file [out samples.lib]]
  set expected {}
  set headers {}
  foreach path $samples {
    set library [parse_file $path]
    lappend expected {*}[timing_counts $library]
    lappend headers [string equal [header_of $library] [header_of $merged]]
  }
  list $status [expr {[timing_counts $merged] eq $expected}] [llength [cell_names $merged]] $headers \
    [string equal $merged [reparsed $merged]] [expr {[file size [out samples.lib]] > 51200}]
} -result [list 0 1 [llength $samples] [lrepeat [llength $samples] 1] 1 1]

test merge-2.5 {another nom_temperature fails, naming the attribute and both files, in either order} -body {
  list [gorse merge [out warm.lib] [case inv.lib] [case nand_warm.lib]] \
    [gorse merge [out warm.lib] [case nand_warm.lib] [case inv.lib]] [file exists [out warm.lib]]
} -result [list \
  [list 1 "gorse merge: headers differ: attribute nom_temperature is 25 in [case inv.lib] and 27 in [case nand_warm.lib]"] \
  [list 1 "gorse merge: headers differ: attribute nom_temperature is 27 in [case nand_warm.lib] and 25 in [case inv.lib]"] 0]

test merge-2.6 {a template name with other contents fails} -body {
  gorse merge [out clash.lib] [case inv.lib] [case nand_clash.lib]
} -result [list 1 "gorse merge: lu_table_template \"inv_1_2x2\" differs between [case inv.lib] and [case nand_clash.lib]"]

test merge-2.7 {a cell in two inputs fails} -body {
  gorse merge [out twice.lib] [case inv.lib] [case nand.lib] [case inv_again.lib]
} -result [list 1 "gorse merge: cell sky130_fd_sc_hd__inv_1 is in both [case inv.lib] and [case inv_again.lib]"]

test merge-2.8 {a cell twice in one input fails} -body {
  set library [parse_file [case inv.lib]]
  merge [list inv.lib [append_child $library [cell_of $library inv_1]]]
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_1 appears twice in inv.lib}

test merge-2.9 {a garbled, missing or non-library input fails} -body {
  list [fits [gorse merge [out bad.lib] [case inv.lib] [case garbled.lib]] \
      {gorse merge: *garbled.lib:49: cell "sky130_fd_sc_hd__inv_1" is never closed*}] \
    [fits [gorse merge [out bad.lib] [case inv.lib] [case nokit.lib]] {gorse merge: cannot read Liberty file *nokit.lib: *}] \
    [fits [gorse merge [out bad.lib] [case not_library.lib]] {gorse merge: *not_library.lib holds a cell group, not a library}] \
    [file exists [out bad.lib]]
} -result {{1 1} {1 1} {1 1} 0}

test merge-2.10 {a merge with no input fails} -body {
  gorse merge [out empty.lib]
} -result {1 {gorse merge: usage: gorse merge OUT IN...}}

test merge-2.11 {a header group that differs is named} -body {
  set inv [parse_file [case inv.lib]]
  set nand [parse_file [case nand.lib]]
  set conditions [set_attr [child $nand operating_conditions tt_025C_1v80] temperature 26]
  merge [list inv.lib $inv nand.lib [replace_child $nand operating_conditions tt_025C_1v80 $conditions]]
} -returnCodes error -result {headers differ: group operating_conditions "tt_025C_1v80" differs between inv.lib and nand.lib}

test merge-2.12 {an attribute that one header lacks is named} -body {
  set inv [parse_file [case inv.lib]]
  set nand [parse_file [case nand.lib]]
  list [catch {merge [list inv.lib $inv nand.lib [remove_attrs $nand nom_process]]} first] $first \
    [catch {merge [list inv.lib $inv nand.lib [set_attr $nand revision 2]]} second] $second \
    [catch {merge [list inv.lib $inv nand.lib [lreplace $nand 1 1 other]]} third] $third
} -result {1 {headers differ: attribute nom_process of inv.lib stands where nand.lib has attribute nom_temperature} 1 {headers differ: attribute revision is in nand.lib only} 1 {headers differ: library name is "gorse_tt_025C_1v80" in inv.lib and "other" in nand.lib}}

test merge-2.13 {another default_max_transition fails, in either order} -body {
  set inv [parse_file [case inv.lib]]
  set nand [set_attr [parse_file [case nand.lib]] default_max_transition 5]
  list [catch {merge [list inv.lib $inv nand.lib $nand]} first] $first \
    [catch {merge [list nand.lib $nand inv.lib $inv]} second] $second
} -result {1 {headers differ: attribute default_max_transition is 1.5 in inv.lib and 5 in nand.lib} 1 {headers differ: attribute default_max_transition is 5 in nand.lib and 1.5 in inv.lib}}

# edit

test edit-3.1 {set and unset change only what is named, and touch no table} -body {
  lassign [gorse edit [case pair.lib] [out edited.lib] \
    -set {inv_1 dont_use true nand2_1/A max_transition 1.2} -unset {nand2_1 cell_footprint}] status output
  set before [parse_file [case pair.lib]]
  set after [parse_file [out edited.lib]]
  set restored [set_attr [remove_attrs [cell_of $after inv_1] dont_use] area [attr [cell_of $before inv_1] area]]
  list $status $output [attr [cell_of $after inv_1] dont_use] [attr [pin_of $after nand2_1 A] max_transition] \
    [has_attr [cell_of $after nand2_1] cell_footprint] [string equal [header_of $after] [header_of $before]] \
    [string equal $restored [cell_of $before inv_1]] [timing_counts $after] \
    [string equal [children_of [pin_of $after nand2_1 Y] timing] [children_of [pin_of $before nand2_1 Y] timing]] \
    [string equal [templates_of $after] [templates_of $before]]
} -result [list 0 "wrote [file join $scratch edited.lib]" true 1.2 0 1 1 \
  {sky130_fd_sc_hd__inv_1 1 sky130_fd_sc_hd__nand2_1 2} 1 1]

test edit-3.2 {the library name changes and the rest of the header stays} -body {
  lassign [gorse edit [case pair.lib] [out renamed.lib] -library gorse_typical] status output
  set before [parse_file [case pair.lib]]
  set after [parse_file [out renamed.lib]]
  list $status [name $after] [string equal [lreplace $after 1 1 [names $before]] $before]
} -result {0 gorse_typical 1}

test edit-3.3 {a value keeps the quotes of the value it replaces, and one with spaces is quoted} -body {
  set library [edit [parse_file [case pair.lib]] -set {
    inv_1 cell_footprint sky130_fd_sc_hd__inv_small
    inv_1/Y function {!A}
    inv_1 area 4
    inv_1 user_note {two words}
  }]
  set cell [cell_of [reparsed $library] inv_1]
  list [attr $cell cell_footprint] [attr $cell area] [attr $cell user_note] [attr [child $cell pin Y] function]
} -result {{"sky130_fd_sc_hd__inv_small"} 4 {"two words"} {"!A"}}

test edit-3.4 {a cell or pin that does not exist fails} -body {
  list [gorse edit [case pair.lib] [out bad.lib] -set {xor2_1 dont_use true}] \
    [gorse edit [case pair.lib] [out bad.lib] -set {inv_1/Z max_transition 1}] \
    [gorse edit [case pair.lib] [out bad.lib] -unset {inv_1/A/B capacitance}] [file exists [out bad.lib]]
} -result [list \
  [list 1 "gorse edit: [case pair.lib]: -set xor2_1 dont_use: library \"gorse_tt_025C_1v80\" has no cell xor2_1"] \
  [list 1 "gorse edit: [case pair.lib]: -set inv_1/Z max_transition: cell sky130_fd_sc_hd__inv_1 has no pin Z"] \
  [list 1 "gorse edit: [case pair.lib]: -unset inv_1/A/B capacitance: path \"inv_1/A/B\" is not CELL or CELL/PIN"] 0]

test edit-3.5 {an attribute that -unset does not find fails} -body {
  gorse edit [case pair.lib] [out bad.lib] -unset {inv_1/A dont_use}
} -result [list 1 "gorse edit: [case pair.lib]: -unset inv_1/A dont_use: pin \"A\" has no attribute dont_use"]

test edit-3.6 {-set does not replace a table group or take a bad name} -body {
  list [catch {edit [parse_file [case pair.lib]] -set {inv_1/Y timing 1}} first] $first \
    [catch {edit [parse_file [case pair.lib]] -set {inv_1 {bad name} 1}} second] $second
} -result {1 {library: -set inv_1/Y timing: pin "Y" holds timing groups, which -set does not change} 1 {library: -set inv_1: "bad name" is not an attribute name}}

test edit-3.7 {lists of the wrong length fail} -body {
  list [gorse edit [case pair.lib] [out bad.lib] -set {inv_1 dont_use}] \
    [gorse edit [case pair.lib] [out bad.lib] -unset {inv_1}]
} -result {{1 {gorse edit: -set takes PATH ATTRIBUTE VALUE triples, got 2 words}} {1 {gorse edit: -unset takes PATH ATTRIBUTE pairs, got 1 words}}}

test edit-3.8 {a garbled or missing input fails} -body {
  list [fits [gorse edit [case garbled.lib] [out bad.lib] -library other] \
      {gorse edit: *garbled.lib:49: cell "sky130_fd_sc_hd__inv_1" is never closed*}] \
    [fits [gorse edit [case nokit.lib] [out bad.lib] -library other] {gorse edit: cannot read Liberty file *nokit.lib: *}] \
    [file exists [out bad.lib]]
} -result {{1 1} {1 1} 0}

test edit-3.9 {a missing output name fails} -body {
  gorse edit [case pair.lib] -library other
} -match glob -result {1 {gorse edit: usage: gorse edit IN OUT *}}

# merged library in OpenSTA

test sta-4.1 {the merged samples are read by OpenSTA with no warning and no size limit} -body {
  gorse merge [out samples.lib] {*}$samples
  lassign [check_libs -merged [out samples.lib] {*}$samples] status output
  list $status [file size [out samples.lib]] \
    [string match "*check_libs: [out samples.lib] read by OpenSTA with no warning, [llength $samples] cells*" $output]
} -match glob -result {0 * 1}

test sta-4.2 {a merged library one cell short fails} -body {
  set cells [lmap path [lrange $samples 0 end-1] {string range [file rootname [file tail $path]] [string length sky130_fd_sc_hd__] end}]
  gorse subset [out samples.lib] [out short.lib] -cells $cells
  lassign [check_libs -merged [out short.lib] {*}$samples] status output
  list $status [string match "*[out short.lib] holds [llength $cells] cells, and [llength $samples] per-cell libraries were read*" $output]
} -result {1 1}

test sta-4.3 {a missing or garbled merged library fails} -body {
  set sample [lindex $samples 0]
  lassign [check_libs -merged [out nokit.lib] $sample] missing_status missing
  lassign [check_libs -merged [case garbled.lib] $sample] garbled_status garbled
  list $missing_status [string match "*merged library [out nokit.lib] is missing*" $missing] \
    $garbled_status [string match "*garbled.lib*" $garbled]
} -result {1 1 1 1}

test sta-4.4 {-merged with no file fails} -body {
  check_libs -merged
} -result {1 {check_libs: -merged needs a file}}

file delete -force -- $scratch
cleanupTests
