package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

source [file join $root lib char cache.tcl]
source [file join $root lib char run.tcl]

set cases [file join $root tests cases run]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gorse-run-test-[pid]]
file delete -force -- $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc points {name count} {
    ::gorse::char::read_points [file join $::cases $name] $count {delay slew}
}

# point lines

test run-1.1 {three points in order, other lines ignored, names beyond those asked for kept} -body {
    points points_good.txt 3
} -result {{delay 3.29825e-11 slew 2.1e-11} {delay 4.1e-11 slew 2.5e-11 extra -7.0} {slew 3e-11 delay 5.25e-11}}

test run-1.2 {one point more than the file holds} -body {
    points points_good.txt 4
} -returnCodes error -result "read_points: [file join $cases points_good.txt] has no line for point 4 of 4"

test run-1.3 {a missing point} -body {
    points points_missing.txt 3
} -returnCodes error -result "read_points: [file join $cases points_missing.txt] has no line for point 2 of 3"

test run-1.4 {a duplicate point} -body {
    points points_duplicate.txt 3
} -returnCodes error -result "read_points: [file join $cases points_duplicate.txt] line 4 repeats point 2"

test run-1.5 {a missing name} -body {
    points points_missing_name.txt 3
} -returnCodes error -result "read_points: [file join $cases points_missing_name.txt] point 2 has no value for slew"

test run-1.6 {a failed measurement} -body {
    points points_failed.txt 3
} -returnCodes error -match glob -result "read_points: [file join $cases points_failed.txt] line 3 has delay=\"failed\"*"

test run-1.7 {nan} -body {
    points points_nan.txt 3
} -returnCodes error -match glob -result "read_points: [file join $cases points_nan.txt] line 3 has slew=\"nan\"*"

test run-1.8 {inf} -body {
    points points_inf.txt 3
} -returnCodes error -match glob -result "*points_inf.txt line 3 has delay=\"-inf\"*"

test run-1.9 {a number too large for a double} -body {
    points points_overflow.txt 3
} -returnCodes error -match glob -result "*points_overflow.txt line 3 has delay=\"1e999\"*"

test run-1.10 {an empty value, as ngspice echoes a missing variable} -body {
    points points_empty.txt 3
} -returnCodes error -match glob -result "*points_empty.txt line 4 has delay=\"\"*"

test run-1.11 {a point line without its number} -body {
    points points_no_number.txt 3
} -returnCodes error -result "read_points: [file join $cases points_no_number.txt] line 3 has no point number: point delay=4.1e-11 slew=2.5e-11"

test run-1.12 {a token without =} -body {
    points points_bare_token.txt 3
} -returnCodes error -result "read_points: [file join $cases points_bare_token.txt] line 3 has a token without name=value: slew"

test run-1.13 {a point above count} -body {
    points points_out_of_range.txt 3
} -returnCodes error -result "read_points: [file join $cases points_out_of_range.txt] line 5 has point 4 outside 1..3"

test run-1.14 {point zero} -body {
    points points_zero.txt 3
} -returnCodes error -result "read_points: [file join $cases points_zero.txt] line 2 has point 0 outside 1..3"

test run-1.15 {a missing file} -body {
    points points_nokit.txt 3
} -returnCodes error -result "read_points: no file [file join $cases points_nokit.txt]"

test run-1.16 {a count that is not a positive integer} -body {
    points points_good.txt 0
} -returnCodes error -match glob -result "read_points: count must be a positive integer*"

# log check

test run-2.1 {known harmless lines pass} -body {
    ::gorse::char::log_fault [file join $cases log_clean.txt]
} -result {}

test run-2.2 {a failed measurement} -body {
    ::gorse::char::log_fault [file join $cases log_measure.txt]
} -result {Error: measure  bad  when(WHEN) : out of interval}

test run-2.3 {the first offending line is the one reported} -body {
    ::gorse::char::log_fault [file join $cases log_singular.txt]
} -result {Warning: 'r1 in out' is not a valid resistor instance line, ignored!}

test run-2.4 {singular matrix after which the run finished} -body {
    ::gorse::char::log_fault [file join $cases log_singular_only.txt]
} -result {Warning: singular matrix:  check node out}

test run-2.5 {time step too small} -body {
    ::gorse::char::log_fault [file join $cases log_timestep.txt]
} -match glob -result {doAnalyses: TRAN:  Timestep too small;*}

test run-2.6 {a model that is not found} -body {
    ::gorse::char::log_fault [file join $cases log_model.txt]
} -result {warning, can't find model 'nomodel' from line}

# ngspice runs

set rc_deck {rc step
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 2p 6n
meas tran start when v(in)=0.5 rise=1
meas tran end when v(out)=0.6321 rise=1
let tau = end - start
echo point 1 tau=$&tau
.endc
.end
}

test run-3.1 {an RC deck runs once, its tau is RC, and the second call reuses it} -body {
    set folder [::gorse::char::run_deck $rc_deck -root [file join $scratch runs]]
    set log [file join $folder ngspice.log]
    set tau [dict get [lindex [::gorse::char::read_points $log 1 tau] 0] tau]

    # an old mtime shows whether the log was written again, and a failing
    # program in place of ngspice whether it was started at all
    file mtime $log 1000000000
    set ::gorse::char::ngspice false
    try {
        set again [::gorse::char::run_deck $rc_deck -root [file join $scratch runs]]
    } finally {
        set ::gorse::char::ngspice ngspice
    }
    list [expr {abs($tau - 1e-9) < 0.01e-9}] [expr {$again eq $folder}] \
        [file mtime $log] [file exists [file join $folder done]] \
        [glob -nocomplain -tails -directory [file join $scratch runs] *.tmp.*]
} -result {1 1 1000000000 1 {}}

test run-3.2 {a folder without done is emptied and run again} -body {
    set folder [::gorse::char::run_deck $rc_deck -root [file join $scratch runs]]
    file delete [file join $folder done]
    write_file [file join $folder stale.txt] "left over\n"
    set again [::gorse::char::run_deck $rc_deck -root [file join $scratch runs]]
    list [expr {$again eq $folder}] [file exists [file join $folder stale.txt]] \
        [file exists [file join $folder done]]
} -result {1 0 1}

test run-3.3 {a failed measurement fails the run and names deck.sp} -body {
    set deck [string map {v(out)=0.6321 v(out)=2} $rc_deck]
    set key [::gorse::char::deck_key $deck [pwd]]
    set code [catch {::gorse::char::run_deck $deck -root [file join $scratch runs]} message]
    set folder [file join $scratch runs $key]
    set expected "ngspice run of [file join $folder deck.sp] failed: Error: measure  end  when(WHEN) : out of interval"
    list $code [expr {$message eq $expected}] [file exists [file join $folder deck.sp]] \
        [file exists [file join $folder done]]
} -result {1 1 1 0}

test run-3.4 {a syntax error fails the run and names deck.sp, and pwd is restored} -body {
    set deck "syntax error\nv1 a 0 1\n.nokit\n.control\nop\n.endc\n.end\n"
    set before [pwd]
    set code [catch {::gorse::char::run_deck $deck -root [file join $scratch runs]} message]
    list $code [string match "ngspice run of [file join $scratch runs]/*/deck.sp failed: Error on line*" $message] \
        [expr {[pwd] eq $before}]
} -result {1 1 1}

test run-3.5 {the error code carries the deck path and the log line} -body {
    set deck [string map {v(out)=0.6321 v(out)=2} $rc_deck]
    catch {::gorse::char::run_deck $deck -root [file join $scratch runs]} message options
    lassign [dict get $options -errorcode] tag kind path line
    list $tag $kind [file tail $path] $line
} -result {GORSE RUN deck.sp {Error: measure  end  when(WHEN) : out of interval}}

test run-3.6 {relative includes resolve from the caller's folder and are part of the key} -setup {
    set caller [file join $scratch caller]
    write_file [file join $caller part.sp] "r1 in out 2k\n"
    set old [pwd]
    cd $caller
} -body {
    set deck [string map [list "r1 in out 1k" ".include part.sp"] $rc_deck]
    set folder [::gorse::char::run_deck $deck -root [file join $scratch runs]]
    set tau [dict get [lindex [::gorse::char::read_points [file join $folder ngspice.log] 1 tau] 0] tau]
    write_file [file join $caller part.sp] "r1 in out 1k\n"
    set other [::gorse::char::run_deck $deck -root [file join $scratch runs]]
    list [expr {abs($tau - 2e-9) < 0.02e-9}] [expr {$other ne $folder}]
} -cleanup {
    cd $old
} -result {1 1}

test run-3.7 {a finished folder that appears first is kept} -body {
    set work [file join $scratch race work]
    set folder [file join $scratch race key]
    write_file [file join $work deck.sp] "late\n"
    write_file [file join $folder deck.sp] "first\n"
    write_file [file join $folder done] "seconds 0.1\n"
    list [::gorse::char::publish_run $work $folder] [file exists $work] \
        [string trim [::tcltest::viewFile [file join $folder deck.sp]]]
} -result {0 1 first}

test run-3.8 {an unfinished folder in the way is replaced} -body {
    set work [file join $scratch race2 work]
    set folder [file join $scratch race2 key]
    write_file [file join $work deck.sp] "late\n"
    write_file [file join $folder deck.sp] "failed before\n"
    list [::gorse::char::publish_run $work $folder] [file exists $work] \
        [string trim [::tcltest::viewFile [file join $folder deck.sp]]]
} -result {1 0 late}

test run-3.9 {the run folder holds the one-thread .spiceinit} -body {
    set folder [::gorse::char::run_deck $rc_deck -root [file join $scratch runs]]
    lrange [split [::tcltest::viewFile [file join $folder .spiceinit]] \n] 0 1
} -result [list {set num_threads=1} "set sourcepath = ( \"[pwd]\" )"]

test run-3.10 {two processes racing for one key end with one finished folder} -setup {
    set script [file join $scratch race.tcl]
    write_file $script [string map [list @root@ $root @runs@ [file join $scratch runs3] @deck@ [list $rc_deck]] {
        source @root@/lib/char/cache.tcl
        source @root@/lib/char/run.tcl
        set ::gorse::char::quiet 1
        puts [::gorse::char::run_deck @deck@ -root @runs@]
    }]
} -body {
    set first [open |[list [info nameofexecutable] $script] r]
    set second [open |[list [info nameofexecutable] $script] r]
    set folders [list [string trim [read $first]] [string trim [read $second]]]
    close $first
    close $second
    list [expr {[lindex $folders 0] eq [lindex $folders 1]}] \
        [file exists [file join [lindex $folders 0] done]] \
        [llength [glob -nocomplain -directory [file join $scratch runs3] *]]
} -result {1 1 1}

test run-3.11 {an unknown option} -body {
    ::gorse::char::run_deck $rc_deck -nokit 1
} -returnCodes error -match glob -result "run_deck: unknown option -nokit*"

test run-3.12 {an option without its value} -body {
    ::gorse::char::run_deck $rc_deck -root
} -returnCodes error -match glob -result "run_deck: options must come in pairs*"

file delete -force -- $scratch
cleanupTests
