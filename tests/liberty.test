package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::liberty
namespace path ::gorse::liberty

set cases [file join $root tests cases liberty]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    gorse-liberty-test-[pid]]
file mkdir $scratch

proc kit_path {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, the kit Liberty cannot be found"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib]
}

# the kit file takes seconds to parse, so it is read once
proc kit_library {} {
    if {![info exists ::kit_tree]} {
        set ::kit_tree [parse_file [kit_path]]
    }
    return $::kit_tree
}

proc count_types {group counts} {
    upvar 1 $counts count
    if {![info exists count([type $group])]} {
        set count([type $group]) 0
    }
    incr count([type $group])
    foreach child [children $group] {
        count_types $child count
    }
}

# rebuilds every list so that a group typed across lines compares as text
proc canonical {group} {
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
        lappend nested [canonical $child]
    }
    return [list $type [list {*}$names] $rebuilt $nested]
}

proc case_error {file} {
    set path [file join $::cases $file]
    catch {parse_file $path} message
    # error text names the file by the path it was given
    return [string map [list $path $file] $message]
}

# kit file

test kit-1 {kit file survives parse, write and parse again unchanged} -body {
    set first [kit_library]
    set path [write_file $first [file join $scratch kit.lib]]
    set second [parse_file $path]
    string equal $first $second
} -result 1

test kit-2 {cell count agrees with a count on the raw text} -body {
    set channel [open [kit_path]]
    set text [read $channel]
    close $channel
    set raw [regexp -all -line {^\s*cell\s*\(} $text]
    list [expr {$raw > 0}] [expr {[llength [children_of [kit_library] cell]] == $raw}]
} -result {1 1}

test kit-3 {every group type is counted alike in the tree and the raw text} -body {
    set channel [open [kit_path]]
    set text [read $channel]
    close $channel
    set raw_counts {}
    array unset tree
    foreach {- type} [regexp -all -inline -line {^\s*([A-Za-z_0-9]+)\s*\([^)]*\)\s*\{} $text] {
        dict incr raw_counts $type
    }
    count_types [kit_library] tree
    set mismatches {}
    dict for {type number} $raw_counts {
        if {![info exists tree($type)] || $tree($type) != $number} {
            lappend mismatches $type
        }
    }
    list [expr {[dict size $raw_counts] > 1}] \
        [expr {[dict size $raw_counts] == [array size tree]}] $mismatches
} -result {1 1 {}}

test kit-4 {kit header values are read as raw text} -body {
    set library [kit_library]
    list [name $library] [attr $library time_unit] [attr_value $library time_unit] \
        [complex $library capacitive_load_unit] [attr $library slew_upper_threshold_pct_rise] \
        [lindex [complex_all $library voltage_map] 0]
} -result {sky130_fd_sc_hd__tt_025C_1v80 {"1ns"} 1ns {1.0000000000 {"pf"}} 80.00000000 {{"VSS"} 0.0000000000}}

# small inputs

test mixed-1 {interleaved groups, comments, continuations and missing semicolons} -body {
    set pin_a [new_group pin A {{direction simple input} {capacitance simple 0.002}}]
    set table [new_group cell_rise del_2_2 [list [list values complex {{"0.1, 0.2"} {"0.3, 0.4"}}]]]
    set timing [new_group timing {} {{related_pin simple {"A"}}} [list $table]]
    set pin_y [new_group pin Y {{direction simple {"output"}} {function simple {"!A"}}} [list $timing]]
    set state [new_group statetable {{A B} Q} {{table simple {"L L : - : H"}}}]
    set cell [new_group cell inv \
        {{area simple 3.75} {comment simple {"a // inside a string /* too */"}}} \
        [list $pin_a $pin_y $state]]
    set template [new_group lu_table_template del_2_2 {
        {variable_1 simple input_net_transition}
        {index_1 complex {{"0.01, 0.1"}}}
        {index_2 complex {{"0.001, 0.01"}}}
    }]
    set expected [new_group library mixed {
        {delay_model simple table_lookup}
        {capacitive_load_unit complex {1 {"pf"}}}
        {time_unit simple {"1ns"}}
        {define complex {def_sim_opt library string}}
        {voltage_map complex {VPWR 1.8}}
    } [list $template $cell]]
    string equal [parse_file [file join $cases mixed.lib]] [canonical $expected]
} -result 1

test mixed-2 {writer layout} -body {
    set channel [open [file join $cases mixed.written]]
    set expected [read $channel]
    close $channel
    string equal [write [parse_file [file join $cases mixed.lib]]] $expected
} -result 1

test mixed-3 {written small case parses back unchanged} -body {
    set first [parse_file [file join $cases mixed.lib]]
    string equal [parse [write $first]] $first
} -result 1

test syntax-1 {semicolons are optional on both attribute kinds} -body {
    parse "library (a) { x : 1 y (2, 3) z : \"4\" ; w (5) ; }"
} -result {library a {{x simple 1} {y complex {2 3}} {z simple {"4"}} {w complex 5}} {}}

test syntax-2 {comment inside an argument list is dropped} -body {
    complex [parse {library (a) { index_1 ( /* c */ "1, 2" // d
        ) ; }}] index_1
} -result {{"1, 2"}}

test syntax-3 {empty argument list gives a group with no names} -body {
    names [lindex [children [parse {library (a) { timing () { } }}]] 0]
} -result {}

test syntax-4 {continuation with trailing blanks and CRLF line ends} -body {
    complex [parse "library (a) {\r\n  values (\"1\", \\  \r\n \"2\") ;\r\n}\r\n"] values
} -result {{"1"} {"2"}}

test syntax-5 {escaped quote stays inside a string} -body {
    attr [parse {library (a) { s : "x\"y" ; }}] s
} -result {"x\"y"}

test syntax-6 {source name defaults when none is given} -body {
    parse "library (a) \{"
} -returnCodes error -result "<string>:1: library \"a\" is never closed, missing \} at the end of input (line 1)"

# garbled inputs

test garbled-1 {missing closing brace} -body {
    case_error missing_brace.lib
} -result "missing_brace.lib:1: library \"missing_brace\" is never closed, missing \} at the end of input (line 8)"

test garbled-2 {extra closing brace at the end} -body {
    case_error extra_brace.lib
} -result "extra_brace.lib:7: unexpected \"\}\" after the end of library \"extra_brace\" (extra \} above?)"

test garbled-3 {extra closing brace inside, reported where the text runs on} -body {
    case_error extra_brace_inside.lib
} -result "extra_brace_inside.lib:6: unexpected \"cell\" after the end of library \"extra_brace_inside\" (extra \} above?)"

test garbled-4 {unterminated string} -body {
    case_error unterminated_string.lib
} -result {unterminated_string.lib:5: unterminated string in attribute direction}

test garbled-5 {attribute with no value} -body {
    case_error no_value.lib
} -result {no_value.lib:4: attribute area has no value}

test garbled-6 {stray comma before a group} -body {
    case_error stray_token.lib
} -result {stray_token.lib:4: unexpected ",", expected an attribute or group name}

test garbled-7 {unterminated comment} -body {
    case_error unterminated_comment.lib
} -result {unterminated_comment.lib:3: stray / (unterminated comment?)}

test garbled-8 {no group at all} -body {
    case_error empty.lib
} -result {empty.lib: no Liberty group found}

test garbled-9 {attribute before the library group} -body {
    case_error attribute_outside.lib
} -result {attribute_outside.lib:1: attribute time_unit outside any group}

test garbled-10 {second library in one file} -body {
    case_error two_libraries.lib
} -result "two_libraries.lib:4: unexpected \"library\" after the end of library \"first\" (extra \} above?)"

test garbled-11 {arguments without a comma} -body {
    case_error bad_arguments.lib
} -result {bad_arguments.lib:2: unexpected ""pf"", expected , or ) in the arguments of capacitive_load_unit}

test garbled-12 {input ends inside an attribute} -body {
    parse "library (a) \{\n  x :" cut.lib
} -returnCodes error -result {cut.lib:2: attribute x has no value}

test garbled-13 {missing file} -body {
    parse_file [file join $cases no_such_file.lib]
} -returnCodes error -match glob -result {cannot read Liberty file */no_such_file.lib: *}

test garbled-14 {stray backslash} -body {
    parse "library (a) \{\n  x : 1 \\ y\n\}" slash.lib
} -returnCodes error -result {slash.lib:2: unexpected "\", expected an attribute or group name}

test garbled-15 {closing brace before any group} -body {
    parse "\}\nlibrary (a) \{\n\}" early.lib
} -returnCodes error -result "early.lib:1: \} with no open group"

# writer

test write-1 {one quoted argument stays on one line} -body {
    write [new_group t {} {{index_1 complex {{"1, 2"}}}}]
} -result "t () {\n  index_1 (\"1, 2\") ;\n}\n"

test write-2 {two quoted arguments go one per line} -body {
    write [new_group t {} {{values complex {{"1, 2"} {"3, 4"}}}}]
} -result "t () {\n  values (\"1, 2\", \\\n    \"3, 4\") ;\n}\n"

test write-3 {a bare argument keeps the list on one line} -body {
    write [new_group t {} {{voltage_map complex {{"VPWR"} 1.8}}}]
} -result "t () {\n  voltage_map (\"VPWR\", 1.8) ;\n}\n"

test write-4 {a value with a blank cannot be written} -body {
    write [new_group t x {{area simple {3 4}}}]
} -returnCodes error -result {attribute area of t "x" has a value that cannot be written: 3 4}

test write-5 {unknown attribute kind} -body {
    write [list t x {{area other 3}} {}]
} -returnCodes error -result {attribute area of t "x" has unknown kind "other"}

test write-6 {a name holding a quote} -body {
    write [new_group t {a"b}]
} -returnCodes error -result {cannot quote "a"b" for Liberty: it holds a quote or newline}

test write-7 {write_file into a missing folder fails and leaves no file} -body {
    set path [file join $scratch no_such_folder out.lib]
    set code [catch {write_file [parse_file [file join $cases mixed.lib]] $path} message]
    list $code [string match "cannot write Liberty file $path: *" $message] \
        [file exists $path] [file exists $path.tmp] [file exists [file dirname $path]]
} -result {1 1 0 0 0}

test write-8 {a failed write_file leaves the old file as it was} -body {
    set path [file join $scratch kept.lib]
    write_file [parse_file [file join $cases mixed.lib]] $path
    set before [file size $path]
    set code [catch {write_file [new_group library bad {{area simple {3 4}}}] $path}]
    list $code [expr {[file size $path] == $before}] [file exists $path.tmp] \
        [name [parse_file $path]]
} -result {1 1 0 mixed}

test write-9 {a backslash-newline inside a string cannot be written} -body {
    write [new_group t x [list [list s simple "\"a\\\nb\""]]]
} -returnCodes error -result "attribute s of t \"x\" has a value that cannot be written: \"a\\\nb\""

# accessors

set sample [new_group cell inv {
    {area simple 3.75}
    {voltage_map complex {{"VPWR"} 1.8}}
    {area simple 9}
    {voltage_map complex {{"VGND"} 0}}
    {cell_footprint simple {"inv"}}
} {
    {pin A {{direction simple {"input"}}} {}}
    {pin Y {{direction simple {"output"}}} {}}
    {pin A {{direction simple {"second"}}} {}}
    {leakage_power {} {} {}}
}]

test access-1 {plain accessors} -body {
    list [type $sample] [names $sample] [name $sample] [llength [attributes $sample]] \
        [llength [children $sample]] [name [new_group timing {}]]
} -result {cell inv inv 5 4 {}}

test access-2 {attr returns the first of several, in either order} -body {
    list [attr [new_group cell a {{area simple 1} {area simple 2}}] area] \
        [attr [new_group cell a {{area simple 2} {area simple 1}}] area]
} -result {1 2}

test access-3 {attr of a missing name is empty, attr_value unquotes} -body {
    list [attr $sample capacitance] [attr $sample voltage_map] \
        [attr $sample cell_footprint] [attr_value $sample cell_footprint]
} -result {{} {} {"inv"} inv}

test access-4 {has_attr sees both kinds} -body {
    list [has_attr $sample area] [has_attr $sample voltage_map] [has_attr $sample capacitance]
} -result {1 1 0}

test access-5 {set_attr replaces the first in place and leaves the input alone} -body {
    set changed [set_attr $sample area 4.5]
    list [lrange [attributes $changed] 0 2] [attr $sample area]
} -result {{{area simple 4.5} {voltage_map complex {{"VPWR"} 1.8}} {area simple 9}} 3.75}

test access-6 {set_attr replaces the first of two, in either order} -body {
    list [attributes [set_attr [new_group cell a {{area simple 1} {area simple 2}}] area 9]] \
        [attributes [set_attr [new_group cell a {{area simple 2} {area simple 1}}] area 9]]
} -result {{{area simple 9} {area simple 2}} {{area simple 9} {area simple 1}}}

test access-7 {set_attr appends when absent} -body {
    lindex [attributes [set_attr $sample capacitance 0.002]] end
} -result {capacitance simple 0.002}

test access-8 {complex and complex_all} -body {
    list [complex $sample voltage_map] [complex_all $sample voltage_map] \
        [complex_all $sample area]
} -result {{{"VPWR"} 1.8} {{{"VPWR"} 1.8} {{"VGND"} 0}} {}}

test access-9 {complex of a missing name is an error} -body {
    complex $sample index_1
} -returnCodes error -result {cell "inv" has no complex attribute index_1}

test access-10 {set_complex replaces the first complex one, or appends} -body {
    set changed [set_complex $sample voltage_map {{"VPWR"} 0.9}]
    list [complex_all $changed voltage_map] \
        [lindex [attributes [set_complex $sample index_1 {{"1, 2"}}]] end]
} -result {{{{"VPWR"} 0.9} {{"VGND"} 0}} {index_1 complex {{"1, 2"}}}}

test access-11 {remove_attrs drops every attribute of the names given} -body {
    attributes [remove_attrs $sample {area voltage_map}]
} -result {{cell_footprint simple {"inv"}}}

test access-12 {child returns the first match} -body {
    attr [child $sample pin A] direction
} -result {"input"}

test access-13 {child of a missing name is an error} -body {
    child $sample pin Z
} -returnCodes error -result {cell "inv" has no pin "Z"}

test access-14 {children_of with and without a name} -body {
    list [llength [children_of $sample pin]] [llength [children_of $sample pin A]] \
        [llength [children_of $sample pin Z]] [llength [children_of $sample leakage_power]]
} -result {3 2 0 1}

test access-15 {replace_child swaps the first match only} -body {
    set changed [replace_child $sample pin A [new_group pin A]]
    list [lindex [children $changed] 0] [lindex [children $changed] 2 2]
} -result {{pin A {} {}} {{direction simple {"second"}}}}

test access-16 {replace_child of a missing name is an error} -body {
    replace_child $sample pin Z [new_group pin Z]
} -returnCodes error -result {cell "inv" has no pin "Z" to replace}

test access-17 {remove_children by type and by name} -body {
    list [llength [children [remove_children $sample pin]]] \
        [llength [children [remove_children $sample pin A]]] \
        [llength [children $sample]]
} -result {1 2 4}

test access-18 {append_child adds at the end} -body {
    lindex [children [append_child $sample [new_group pin Z]]] end
} -result {pin Z {} {}}

test access-19 {garbled group is refused} -body {
    attr {not a group} area
} -returnCodes error -result {not a Liberty group: not a group}

test access-20 {new_group refuses a bad attribute} -body {
    new_group pin A {{direction input}}
} -returnCodes error -result {bad attribute "direction input" for new pin group}

test access-21 {quote and unquote} -body {
    list [quote A] [unquote {"A"}] [unquote A] [unquote {"}] [unquote {""}]
} -result {{"A"} A A {"} {}}

test access-22 {quote refuses a quote} -body {
    quote {a"b}
} -returnCodes error -result {cannot quote "a"b" for Liberty: it holds a quote or newline}

# numbers

test number-1 {five significant digits, each side of the limit} -body {
    lmap value {1.8 12345 123456 1.23454 1.23456 0.9 125 -40 1.23456e-5 -0.0 0} {
        format_number $value
    }
} -result {1.8 12345 1.2346e+05 1.2345 1.2346 0.9 125 -40 1.2346e-05 0 0}

test number-2 {text is not a number} -body {
    format_number 1.8V
} -returnCodes error -result {not a number: "1.8V"}

test number-3 {empty is not a number} -body {
    format_number ""
} -returnCodes error -result {not a number: ""}

test number-4 {NaN and overflow are refused} -body {
    list [catch {format_number NaN} first] $first [catch {format_number 1e400} second] $second
} -result {1 {not a finite number: "NaN"} 1 {not a finite number: "1e400"}}

file delete -force $scratch
cleanupTests
