namespace eval ::gorse::char {
    namespace export run_deck read_points

    # log lines that fail a run, matched without case
    variable log_errors {}
    # also covers "Error on line", "Error: measure ... out of interval" and
    # "ERROR: fatal error in ngspice"
    lappend log_errors {\merror\M}
    # a node without a DC path, which gmin stepping can hide while the run
    # still finishes
    lappend log_errors {singular matrix}
    lappend log_errors {timestep too small}
    # a vector or variable that the control block asked for does not exist
    lappend log_errors {no such}
    lappend log_errors {aborted}
    # missing include file, model or subcircuit
    lappend log_errors {could not find}
    lappend log_errors {can't find}
    lappend log_errors {unable to find}
    # ngspice drops a malformed instance line with only a warning
    lappend log_errors {is not a valid .* line}
    lappend log_errors {\mfatal\M}

    # lines that may hold any word without being a fault
    variable log_harmless {}
    # the deck's own title line, echoed back
    lappend log_harmless {^Circuit: }
    # point lines are checked by read_points
    lappend log_harmless {^\s*point\s}
    # printed when a deck sets strict_errorhandling
    lappend log_harmless {^Note: strict_errorhandling is set}
}

proc ::gorse::char::log_fault {path} {
    variable log_errors
    variable log_harmless

    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel

    foreach line [split $text \n] {
        set harmless 0
        foreach pattern $log_harmless {
            if {[regexp -nocase -- $pattern $line]} {
                set harmless 1
                break
            }
        }
        if {$harmless} {
            continue
        }
        foreach pattern $log_errors {
            if {[regexp -nocase -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# rename(2) refuses a non-empty target, so when two processes race for one
# key the first to finish keeps its folder and the other gets 0
proc ::gorse::char::publish_run {work folder} {
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        if {![catch {exec mv -T -- $work $folder} message]} {
            return 1
        }
        if {[file exists [file join $folder done]]} {
            return 0
        }
        file delete -force -- $folder
    }
    error "cannot move $work to $folder: $message"
}

# one line for each finished session, since a weak corner's session runs for minutes
proc ::gorse::char::progress {work seconds} {
    variable quiet
    if {[info exists quiet] && $quiet} {
        return
    }
    set channel [open [file join $work deck.sp] r]
    set text [read $channel]
    close $channel
    set title [deck_title $text]
    regsub {^gorse-scale } $title {} title
    set points [llength [lsort -unique [regexp -all -inline {echo point \d+} $text]]]
    puts "ngspice: $title, $points points, [format %.1f $seconds] s"
    flush stdout
}

proc ::gorse::char::run_deck {deck_text args} {
    return [lindex [run_decks [list $deck_text] {*}$args] 0]
}

# decks run side by side, each in its own ngspice process and folder; a
# finished folder with the same key is reused
proc ::gorse::char::run_decks {deck_texts args} {
    variable ngspice

    set options [dict create -root [file join [pwd] build runs]]
    if {[llength $args] % 2 != 0} {
        error "run_deck: options must come in pairs, got: $args"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "run_deck: unknown option $name (known: [dict keys $options])"
        }
        dict set options $name $value
    }
    set root [file normalize [dict get $options -root]]
    set caller [pwd]

    # start
    set folders {}
    set started {}
    foreach deck_text $deck_texts {
        set key [deck_key $deck_text $caller]
        set folder [file join $root $key]
        lappend folders $folder
        if {[file exists [file join $folder done]]} {
            continue
        }

        # run in a private folder
        set work [file join $root $key.tmp.[pid].[llength $folders]]
        file delete -force -- $work
        file mkdir $work

        set channel [open [file join $work deck.sp] w]
        puts -nonewline $channel $deck_text
        close $channel

        # sourcepath lets relative include paths resolve from the caller's
        # folder, which is where deck_key looked for them
        set channel [open [file join $work .spiceinit] w]
        puts -nonewline $channel $::gorse::char::spice_init
        puts $channel "set sourcepath = ( \"$caller\" )"
        close $channel

        cd $work
        try {
            set pipe [open [list | $ngspice -b deck.sp -o ngspice.log < /dev/null 2>@1] r]
        } finally {
            cd $caller
        }
        lappend started [dict create folder $folder work $work pipe $pipe start [clock milliseconds]]
    }

    # wait for every run before any error is raised, so none is left running
    set faults {}
    foreach run $started {
        dict with run {
            set console [read $pipe]
            set status [catch {close $pipe} message]
            set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
            set channel [open [file join $work console.log] w]
            puts -nonewline $channel $console
            close $channel

            # check the log
            set log [file join $work ngspice.log]
            if {![file exists $log]} {
                set fault "no ngspice.log was written"
            } else {
                set fault [log_fault $log]
            }
            if {$fault eq ""} {
                set fault [log_fault [file join $work console.log]]
            }
            if {$fault eq "" && $status != 0} {
                set fault "ngspice exited with an error: [string trim $message]"
            }

            if {$fault ne ""} {
                if {[publish_run $work $folder]} {
                    set deck [file join $folder deck.sp]
                } else {
                    set deck [file join $work deck.sp]
                }
                lappend faults [list $deck $fault]
                continue
            }

            set channel [open [file join $work done] w]
            puts $channel "seconds $seconds"
            close $channel
            progress $work $seconds

            if {![publish_run $work $folder]} {
                file delete -force -- $work
            }
        }
    }
    if {[llength $faults] > 0} {
        lassign [lindex $faults 0] deck fault
        return -code error -errorcode [list GORSE RUN $deck $fault] \
            "ngspice run of $deck failed: $fault"
    }
    return $folders
}

proc ::gorse::char::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc ::gorse::char::read_points {path count names} {
    if {![string is integer -strict $count] || $count < 1} {
        error "read_points: count must be a positive integer, got \"$count\""
    }
    if {![file isfile $path]} {
        error "read_points: no file $path"
    }

    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel

    set points [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "point"} {
            continue
        }
        set where "$path line $number"

        set index [lindex $words 1]
        if {![regexp {^[0-9]+$} $index]} {
            error "read_points: $where has no point number: $line"
        }
        scan $index %d index
        if {$index < 1 || $index > $count} {
            error "read_points: $where has point $index outside 1..$count"
        }
        if {[dict exists $points $index]} {
            error "read_points: $where repeats point $index"
        }

        set values [dict create]
        foreach word [lrange $words 2 end] {
            set mark [string first = $word]
            if {$mark < 1} {
                error "read_points: $where has a token without name=value: $word"
            }
            set name [string range $word 0 $mark-1]
            set value [string range $word $mark+1 end]
            if {[dict exists $values $name]} {
                error "read_points: $where gives $name twice"
            }
            # scan, not expr, so that a value such as 010 is not read as octal
            if {![is_number $value] || [string match -nocase *inf* [scan $value %g]]} {
                error "read_points: $where has $name=\"$value\", which is not a finite number"
            }
            dict set values $name [scan $value %g]
        }
        dict set points $index $values
    }

    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $points $index]} {
            error "read_points: $path has no line for point $index of $count"
        }
        # every name on the line is kept, the listed ones are required
        set values [dict get $points $index]
        foreach name $names {
            if {![dict exists $values $name]} {
                error "read_points: $path point $index has no value for $name"
            }
        }
        lappend result $values
    }
    return $result
}
