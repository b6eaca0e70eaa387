package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

source [file join $root lib char cache.tcl]

set cases [file join $root tests cases run]
set models [file join $cases models]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gorse-cache-test-[pid]]
file delete -force -- $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc input_paths {deck folder} {
    set paths {}
    foreach input [::gorse::char::deck_inputs $deck $folder] {
        lappend paths [lindex $input 0]
    }
    return $paths
}

proc relative_paths {paths base} {
    set result {}
    foreach path $paths {
        lappend result [string range $path [string length $base]+1 end]
    }
    return $result
}

# key shape and inputs

test cache-1.1 {a key is 64 hex digits and repeats for the same deck} -body {
    set deck "plain rc\nr1 a b 1k\n.end\n"
    set first [::gorse::char::deck_key $deck $scratch]
    set second [::gorse::char::deck_key $deck $scratch]
    list [regexp {^[0-9a-f]{64}$} $first] [expr {$first eq $second}]
} -result {1 1}

test cache-1.2 {a changed deck text changes the key} -body {
    set first [::gorse::char::deck_key "plain rc\nr1 a b 1k\n.end\n" $scratch]
    set second [::gorse::char::deck_key "plain rc\nr1 a b 2k\n.end\n" $scratch]
    expr {$first ne $second}
} -result 1

test cache-1.3 {the ngspice version line is read} -body {
    string match *ngspice-* [::gorse::char::ngspice_version]
} -result 1

test cache-1.4 {the version line is part of the manifest} -body {
    set manifest [::gorse::char::deck_manifest "plain rc\n.end\n" $scratch]
    string first [::gorse::char::ngspice_version] $manifest
} -result 8

# following .include and .lib

test cache-2.1 {a .lib section follows only its own lines, relative to each file} -body {
    set deck "section tt\n.lib [file join $models corners.lib] tt\n.end\n"
    relative_paths [input_paths $deck $scratch] $models
} -result {corners.lib tt/params.inc shared/deep.inc common.inc}

test cache-2.2 {a missing file inside a section is an error naming it and the deck} -body {
    ::gorse::char::deck_key "section ff\n.lib [file join $models corners.lib] ff\n.end\n" $scratch
} -returnCodes error -match glob -result "cannot read [file join $models ff params.inc], included from [file join $models corners.lib] (deck \"section ff\")"

test cache-2.3 {an unknown section is an error} -body {
    ::gorse::char::deck_key "section nokit\n.lib [file join $models corners.lib] nokit\n.end\n" $scratch
} -returnCodes error -match glob -result "section nokit not found in [file join $models corners.lib]*"

test cache-2.4 {a section can load a section of another file} -body {
    set deck "section nested\n.lib [file join $models corners.lib] nested\n.end\n"
    relative_paths [input_paths $deck $scratch] $models
} -result {corners.lib tt/params.inc shared/deep.inc common.inc}

test cache-2.5 {top-level relative paths resolve from deck_dir, any case, quoted} -body {
    set deck "relative\n.INCLUDE \"common.inc\"\n.Inc 'shared/deep.inc'\n.end\n"
    relative_paths [input_paths $deck $models] $models
} -result {common.inc shared/deep.inc}

test cache-2.6 {a missing top-level include names the file and the deck} -body {
    ::gorse::char::deck_key "lost netlist\n.include nokit_cell.spice\n.end\n" $scratch
} -returnCodes error -result "cannot read [file join $scratch nokit_cell.spice], included from the deck in $scratch (deck \"lost netlist\")"

test cache-2.7 {an include loop ends} -body {
    relative_paths [input_paths "loop\n.include loop_a.inc\n.end\n" $models] $models
} -result {loop_a.inc loop_b.inc}

test cache-2.8 {the title line is never followed} -body {
    ::gorse::char::deck_inputs ".include nokit_title.spice\nr1 a b 1k\n.end\n" $scratch
} -result {}

test cache-2.9 {a .lib line without a section is refused} -body {
    set deck "broken\n.lib\n.end\n"
    ::gorse::char::deck_key $deck $scratch
} -returnCodes error -match glob -result "deck \"broken\" in $scratch: .lib line without a file and section*"

test cache-2.10 {a directory named as an include is an error} -body {
    ::gorse::char::deck_key "folder\n.include [file join $models tt]\n.end\n" $scratch
} -returnCodes error -match glob -result "cannot read [file join $models tt], *"

# changed inputs

test cache-3.1 {one width changed in an included cell netlist changes the key, and back} -setup {
    set kit_netlist [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    regexp {\.subckt sky130_fd_sc_hd__nor3_1 .*?\.ends} [read_file $kit_netlist] subckt
    set cell [file join $scratch width nor3_1.spice]
    write_file $cell "$subckt\n"
} -body {
    set deck "width\n.include $cell\n.end\n"
    set first [::gorse::char::deck_key $deck $scratch]

    set lines [split [read_file $cell] \n]
    set line [lsearch -glob $lines *w=650000u*]
    if {$line < 0} {
        error "no w=650000u in $cell"
    }
    set original $lines
    lset lines $line [string map {w=650000u w=660000u} [lindex $lines $line]]
    write_file $cell [join $lines \n]
    set wider [::gorse::char::deck_key $deck $scratch]

    write_file $cell [join $original \n]
    set back [::gorse::char::deck_key $deck $scratch]
    list [expr {$first ne $wider}] [expr {$first eq $back}]
} -result {1 1}

test cache-3.2 {a file deep in a section changes the key, a file of another section does not} -setup {
    set copy [file join $scratch models]
    file delete -force -- $copy
    file copy $models $copy
    write_file [file join $copy ff params.inc] ".param vt_shift=0.05\n"
} -body {
    set deck "section tt\n.lib [file join $copy corners.lib] tt\n.end\n"
    set first [::gorse::char::deck_key $deck $scratch]
    write_file [file join $copy ff params.inc] ".param vt_shift=0.06\n"
    set other [::gorse::char::deck_key $deck $scratch]
    write_file [file join $copy shared deep.inc] ".param deep_scale=2\n"
    set deep [::gorse::char::deck_key $deck $scratch]
    list [expr {$first eq $other}] [expr {$first ne $deep}]
} -result {1 1}

test cache-3.3 {an old memoised file rewritten with the same size and mtime is hashed again} -setup {
    set netlist [file join $scratch old cell.spice]
    write_file $netlist "x0 a b c d nfet w=650000u\n"
    file mtime $netlist 1000000000
} -body {
    set deck "old file\n.include $netlist\n.end\n"
    ::gorse::char::deck_key $deck $scratch
    set young [dict exists $::gorse::char::file_memo $netlist]

    # a file is memoised once its ctime is two seconds old
    after 2100
    set first [::gorse::char::deck_key $deck $scratch]
    set memoised [dict exists $::gorse::char::file_memo $netlist]

    # same size, mtime put back, so only the ctime differs
    write_file $netlist "x0 a b c d nfet w=660000u\n"
    file mtime $netlist 1000000000
    set second [::gorse::char::deck_key $deck $scratch]
    list $young $memoised [expr {$first ne $second}]
} -result {0 1 1}

# the kit

test cache-4.1 {the kit's tt section with one cell netlist} -setup {
    set cell [file join $scratch kit nor3_1.spice]
    regexp {\.subckt sky130_fd_sc_hd__nor3_1 .*?\.ends} [read_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]] subckt
    write_file $cell "$subckt\n"
} -body {
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set deck "kit tt\n.lib [file join $combined sky130.lib.spice] tt\n.include $cell\n.end\n"
    set paths [input_paths $deck $scratch]
    list [expr {[lsearch $paths [file join $combined corners tt.spice]] >= 0}] \
        [expr {[lsearch $paths [file join $combined corners ff.spice]] >= 0}] \
        [lindex $paths end] [regexp {^[0-9a-f]{64}$} [::gorse::char::deck_key $deck $scratch]]
} -result [list 1 0 [file join $scratch kit nor3_1.spice] 1]

file delete -force -- $scratch
cleanupTests
