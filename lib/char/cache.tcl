namespace eval ::gorse::char {
    namespace export deck_key deck_inputs

    variable ngspice ngspice
    variable ngspice_version ""

    # path -> dict of stamp, digest and parsed references
    variable file_memo [dict create]
    # the .spiceinit of every run, which the run's key covers: one thread and no compatibility mode. The
    # kit's spinit sets ngbehavior=hsa for its reading of W against nf on multi-finger devices, which no
    # listed cell has (netlist_copy fails on an nf). In hs mode one DC surface of fa_1 took 136878 Newton
    # iterations against 29120 and 5.4 s against 1.6 s of one core, with its currents within 6e-4 of each
    # other and an arc point's delay and transition equal to six digits (doc/method.rst, Model load)
    variable spice_init "set num_threads=1\n"
}

proc ::gorse::char::ngspice_version {} {
    variable ngspice
    variable ngspice_version
    if {$ngspice_version ne ""} {
        return $ngspice_version
    }

    if {[catch {exec $ngspice -v 2>@1} output]} {
        error "cannot run '$ngspice -v' for the cache key: $output"
    }
    foreach line [split $output \n] {
        if {[string match *ngspice-* $line]} {
            set ngspice_version [string trim $line]
            return $ngspice_version
        }
    }
    error "'$ngspice -v' printed no line with \"ngspice-\""
}

proc ::gorse::char::strip_quotes {word} {
    if {[regexp {^"(.*)"$} $word -> inner] || [regexp {^'(.*)'$} $word -> inner]} {
        return $inner
    }
    return $word
}

# references outside any .lib block go to top, the rest to their section
proc ::gorse::char::parse_references {text where} {
    set top {}
    set sections [dict create]
    set section ""

    set pattern {^[ \t]*\.(inc[a-z]*|lib|endl)(?=[ \t]|$)([^\n]*)}
    foreach {-> command rest} [regexp -all -inline -line -nocase -- $pattern $text] {
        set command [string tolower $command]
        set rest [string trim $rest]
        set words [regexp -all -inline {"[^"]*"|'[^']*'|\S+} $rest]

        switch -- $command {
            endl {
                set section ""
                continue
            }
            lib {
                if {[llength $words] == 1} {
                    set section [string tolower [strip_quotes [lindex $words 0]]]
                    dict set sections $section {}
                    continue
                }
                if {[llength $words] < 2} {
                    error "$where: .lib line without a file and section: .lib $rest"
                }
                set reference [list lib [strip_quotes [lindex $words 0]] \
                    [string tolower [strip_quotes [lindex $words 1]]]]
            }
            default {
                if {[llength $words] < 1} {
                    error "$where: .$command line without a file name"
                }
                set reference [list include [strip_quotes [lindex $words 0]]]
            }
        }

        if {$section eq ""} {
            lappend top $reference
        } else {
            dict lappend sections $section $reference
        }
    }
    return [dict create top $top sections $sections]
}

proc ::gorse::char::file_stamp {path} {
    file stat $path info
    return [list $info(size) $info(mtime) $info(ctime) $info(ino)]
}

proc ::gorse::char::file_entry {path} {
    variable file_memo
    set stamp [file_stamp $path]
    if {[dict exists $file_memo $path]} {
        set entry [dict get $file_memo $path]
        if {[dict get $entry stamp] eq $stamp} {
            return $entry
        }
    }

    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    return [dict create stamp $stamp parse [parse_references $text $path] digest ""]
}

# Only files whose mtime and ctime are two seconds older than the hash are
# memoised. A file rewritten within the same second at the same size would
# otherwise keep a stale digest, so young files are hashed on every call.
proc ::gorse::char::fill_digests {entries} {
    variable file_memo
    set pending {}
    dict for {path entry} $entries {
        if {[dict get $entry digest] eq ""} {
            lappend pending $path
        }
    }

    if {[llength $pending] > 0} {
        set now [clock seconds]
        if {[catch {exec sha256sum -- {*}$pending} output]} {
            error "sha256sum failed on the deck's input files: $output"
        }
        set lines [split [string trim $output \n] \n]
        if {[llength $lines] != [llength $pending]} {
            error "sha256sum returned [llength $lines] lines for [llength $pending] files"
        }
        foreach path $pending line $lines {
            if {![regexp {^\\?([0-9a-f]{64}) } $line -> digest]} {
                error "cannot read sha256sum output for $path: $line"
            }
            dict set entries $path digest $digest
            lassign [dict get $entries $path stamp] size mtime ctime
            if {$mtime <= $now - 2 && $ctime <= $now - 2} {
                dict set file_memo $path [dict get $entries $path]
            }
        }
    }
    return $entries
}

proc ::gorse::char::deck_title {deck_text} {
    return [string trim [lindex [split $deck_text \n] 0]]
}

proc ::gorse::char::follow_references {references folder from title entriesVar visitedVar} {
    upvar 1 $entriesVar entries $visitedVar visited

    foreach reference $references {
        lassign $reference kind name section
        set path [file normalize [file join $folder $name]]
        if {[dict exists $visited [list $path $section]]} {
            continue
        }
        dict set visited [list $path $section] 1

        if {![file isfile $path] || ![file readable $path]} {
            error "cannot read $path, included from $from (deck \"$title\")"
        }
        if {![dict exists $entries $path]} {
            dict set entries $path [file_entry $path]
        }

        set parse [dict get $entries $path parse]
        if {$kind eq "include"} {
            set nested [dict get $parse top]
        } elseif {[dict exists $parse sections $section]} {
            set nested [dict get $parse sections $section]
        } else {
            error "section $section not found in $path, loaded from $from (deck \"$title\")"
        }
        follow_references $nested [file dirname $path] $path $title entries visited
    }
}

proc ::gorse::char::deck_inputs {deck_text deck_dir} {
    set title [deck_title $deck_text]
    set deck_dir [file normalize $deck_dir]
    set where "deck \"$title\" in $deck_dir"

    set entries [dict create]
    set visited [dict create]
    # the first line is the title, whatever it holds
    regsub {^[^\n]*} $deck_text "" body
    set parse [parse_references $body $where]
    follow_references [dict get $parse top] $deck_dir "the deck in $deck_dir" $title entries visited
    set entries [fill_digests $entries]

    set inputs {}
    dict for {path entry} $entries {
        lappend inputs [list $path [dict get $entry digest]]
    }
    return $inputs
}

proc ::gorse::char::deck_manifest {deck_text deck_dir} {
    set manifest "ngspice [ngspice_version]\n"
    append manifest "init [string length $::gorse::char::spice_init]\n$::gorse::char::spice_init\n"
    append manifest "deck [string length $deck_text]\n$deck_text\n"
    foreach input [deck_inputs $deck_text $deck_dir] {
        lassign $input path digest
        append manifest "file $digest $path\n"
    }
    return $manifest
}

proc ::gorse::char::digest_text {text} {
    if {[catch {exec sha256sum << $text} output]} {
        error "sha256sum failed: $output"
    }
    return [lindex $output 0]
}

proc ::gorse::char::deck_key {deck_text deck_dir} {
    return [digest_text [deck_manifest $deck_text $deck_dir]]
}
