package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

package require gorse::scale
set scratch [file join [temporaryDirectory] stamp]
file delete -force -- $scratch
file mkdir $scratch

# a root with copies of the model's sources and the reference's committed axes, and a build with a
# made-up reference table and netlist of case_inv
proc stamp_tree {name} {
  set tree [file join $::scratch $name]
  set copy [file join $tree root]
  set build [file join $tree build]
  set patterns [list {*}$::gorse::scale::model_sources config/axes/tt_025C_1v80.tcl]
  foreach pattern $patterns {
    foreach path [glob -directory $::root $pattern] {
      set relative [string range $path [string length $::root]+1 end]
      file mkdir [file dirname [file join $copy $relative]]
      file copy $path [file join $copy $relative]
    }
  }
  ::gorse::char::write_text [file join $build lib tt_025C_1v80 case_inv.lib] "library (case) {\n  cell (case_inv) {\n  }\n}\n"
  ::gorse::char::write_text [file join $build netlists case_inv.spice] ".subckt case_inv A Y VPWR VGND\n.ends\n"
  return [list $copy $build]
}

# every tree holds the same contents, so one stamp serves all of them; a stamp takes about 2 s
proc fresh_stamp {} {
  if {![info exists ::fresh_stamp]} {
    lassign [stamp_tree first] copy build
    set ::fresh_stamp [::gorse::scale::full_stamp $copy $build tt_025C_1v80 case_inv]
  }
  return $::fresh_stamp
}

proc record_path {copy} {
  file join $copy config proof_points tt_100C_1v80 case_inv.tcl
}

proc write_record {copy stamp} {
  ::gorse::char::write_text [record_path $copy] \
    "# full proof of case_inv\nstamp {$stamp}\nverdict {pass 1 worst 0.8}\npoints {}\n"
}

proc append_line {path line} {
  set channel [open $path a]
  puts $channel $line
  close $channel
}

proc stamp_check {copy build} {
  ::gorse::scale::check_full_stamp $copy $build tt_025C_1v80 tt_100C_1v80 case_inv
}

test stamp-1.1 {the stamp holds the model, reference, axes, netlist and ngspice parts, wherever the tree lies} -body {
  lassign [stamp_tree parts] copy build
  set stamp [fresh_stamp]
  list [dict keys $stamp] [expr {[dict get $stamp ngspice] eq [::gorse::char::ngspice_version]}] \
    [expr {$stamp eq [::gorse::scale::full_stamp $copy $build tt_025C_1v80 case_inv]}]
} -result {{model reference axes netlist ngspice} 1 1}

test stamp-1.2 {a record taken on the same sources passes and gives its verdict} -body {
  lassign [stamp_tree current] copy build
  write_record $copy [fresh_stamp]
  stamp_check $copy $build
} -result {pass 1 worst 0.8}

foreach {number part file} {
  3 model config/stage.tcl
  4 model decks/stage_model.sp
  5 model lib/proof/sample.tcl
  6 axes config/axes/tt_025C_1v80.tcl
} {
  test stamp-1.$number "a changed $file makes the record stale in its $part" -body {
    lassign [stamp_tree changed$number] copy build
    write_record $copy [fresh_stamp]
    append_line [file join $copy $file] "# one line more"
    list [catch {stamp_check $copy $build} message] $message
  } -result [list 1 "the full proof of case_inv at tt_100C_1v80 is stale: its $part changed since it ran; run make proof-full"]
}

test stamp-1.7 {a changed reference table and netlist are both named} -body {
  lassign [stamp_tree build] copy build
  write_record $copy [fresh_stamp]
  append_line [file join $build lib tt_025C_1v80 case_inv.lib] "/* rerun */"
  append_line [file join $build netlists case_inv.spice] "* rerun"
  list [catch {stamp_check $copy $build} message] $message
} -result {1 {the full proof of case_inv at tt_100C_1v80 is stale: its reference, netlist changed since it ran; run make proof-full}}

test stamp-1.8 {a new model source makes the record stale} -body {
  lassign [stamp_tree added] copy build
  write_record $copy [fresh_stamp]
  ::gorse::char::write_text [file join $copy lib scale case_extra.tcl] "namespace eval ::case {}\n"
  list [catch {stamp_check $copy $build} message] $message
} -result {1 {the full proof of case_inv at tt_100C_1v80 is stale: its model changed since it ran; run make proof-full}}

test stamp-1.9 {a missing record fails naming make proof-full} -body {
  lassign [stamp_tree missing] copy build
  list [catch {stamp_check $copy $build} message] $message
} -result [list 1 "case_inv at tt_100C_1v80 has no full proof ([file join $scratch missing root config proof_points tt_100C_1v80 case_inv.tcl] is missing); run make proof-full"]

test stamp-1.10 {a record without a stamp fails naming make proof-full} -body {
  lassign [stamp_tree unstamped] copy build
  ::gorse::char::write_text [record_path $copy] "verdict {pass 1}\npoints {}\n"
  list [catch {stamp_check $copy $build} message] $message
} -result [list 1 "the full proof's record [file join $scratch unstamped root config proof_points tt_100C_1v80 case_inv.tcl] has no stamp; run make proof-full"]

test stamp-1.11 {a stamp without the netlist cannot be taken} -body {
  lassign [stamp_tree netlistless] copy build
  file delete [file join $build netlists case_inv.spice]
  list [catch {::gorse::scale::full_stamp $copy $build tt_025C_1v80 case_inv} message] $message
} -result [list 1 "the netlist [file join $scratch netlistless build netlists case_inv.spice] is missing, so the full proof's stamp cannot be taken"]

test stamp-1.12 {a root without one group of model sources cannot be stamped} -body {
  lassign [stamp_tree sourceless] copy build
  file delete [file join $copy decks surface.sp]
  list [catch {::gorse::scale::full_stamp $copy $build tt_025C_1v80 case_inv} message] $message
} -result [list 1 "no model source matches decks/surface.sp under [file join $scratch sourceless root], so the full proof's stamp cannot be taken"]

# holding a cell by its full proof: a record with the candidate's digest, and a committed sample
proc hold_tree {name verdict sample} {
  lassign [stamp_tree $name] copy build
  set candidate [file join $::scratch $name candidate.lib]
  ::gorse::char::write_text $candidate "library (case_100) {\n  cell (case_inv) {\n  }\n}\n"
  ::gorse::char::write_text [record_path $copy] "# full proof of case_inv\nstamp {[fresh_stamp]}\nverdict {$verdict}\npoints {}\n\
    candidate [::gorse::scale::file_digest $candidate candidate]\n"
  if {$sample ne ""} {
    ::gorse::char::write_text [file join $copy liberty tt_100C_1v80 case_inv.lib] $sample
  }
  return [list $copy $build [::gorse::char::read_text $candidate]]
}

proc hold {copy build} {
  ::gorse::scale::hold case_inv tt_100C_1v80 -root $copy -build $build
}

test stamp-2.1 {a passing cell is held by writing its committed sample, which is the proven candidate} -body {
  lassign [hold_tree held {pass 1 worst {ratio 0.8}} "library (case_100) {\n  cell (case_inv) {\n  }\n}\n"] copy build text
  set verdict [hold $copy $build]
  list $verdict [expr {[::gorse::char::read_text [file join $build lib tt_100C_1v80 case_inv.lib]] eq $text}] \
    [file exists [file join $build lib tt_100C_1v80 case_inv.left]] \
    [dict get [::gorse::scale::read_value [file join $build held tt_100C_1v80 case_inv.tcl] marker] written]
} -result {{pass 1 worst {ratio 0.8}} 1 0 1}

test stamp-2.2 {a committed sample other than the proven candidate fails} -body {
  lassign [hold_tree other {pass 1 worst {ratio 0.8}} "library (case_100) {\n  cell (case_inv) {\n    area : 1 ;\n  }\n}\n"] \
    copy build text
  list [catch {hold $copy $build} message] $message [file exists [file join $build lib tt_100C_1v80 case_inv.lib]]
} -result [list 1 "the committed sample [file join $scratch other root liberty tt_100C_1v80 case_inv.lib] is not the candidate\
  that the full proof of case_inv at tt_100C_1v80 proved; run make samples" 0]

test stamp-2.3 {a passing cell without a committed sample fails} -body {
  lassign [hold_tree sampleless {pass 1 worst {ratio 0.8}} ""] copy build text
  list [catch {hold $copy $build} message] $message
} -result [list 1 "case_inv at tt_100C_1v80 passed its full proof and has no committed sample\
  ([file join $scratch sampleless root liberty tt_100C_1v80 case_inv.lib] is missing); run make samples"]

test stamp-2.4 {a cell whose full proof missed is left out with the full proof's reason, whatever its sample} -body {
  lassign [hold_tree missed {pass 0 worst {ratio 1.5 key {case_inv Y 0 rise slew} error_pct 7.5 error_ps 3.0 slew 1e-10 load 1e-15}} \
    "library (case_100) {\n}\n"] copy build text
  set verdict [hold $copy $build]
  list [dict get $verdict pass] [file exists [file join $build lib tt_100C_1v80 case_inv.lib]] \
    [string match "its last full proof misses*" [::gorse::char::read_text [file join $build lib tt_100C_1v80 case_inv.left]]]
} -result {0 0 1}

test stamp-2.5 {a stale full proof cannot hold its cell} -body {
  lassign [hold_tree stale {pass 1 worst {ratio 0.8}} "library (case_100) {\n  cell (case_inv) {\n  }\n}\n"] copy build text
  append_line [file join $copy config stage.tcl] "# one line more"
  list [catch {hold $copy $build} message] $message
} -result {1 {the full proof of case_inv at tt_100C_1v80 is stale: its model changed since it ran; run make proof-full}}

test stamp-2.6 {a record without the candidate's digest, and a selection corner, hold nothing} -body {
  lassign [stamp_tree digestless] copy build
  write_record $copy [fresh_stamp]
  ::gorse::char::write_text [file join $copy liberty tt_100C_1v80 case_inv.lib] "library (case_100) {\n}\n"
  list [catch {hold $copy $build} message] $message \
    [catch {::gorse::scale::hold case_inv tt_060C_1v80 -root $copy -build $build} message] $message
} -result {1 {the full proof of case_inv at tt_100C_1v80 recorded no candidate digest; run make proof-full} 1 {tt_060C_1v80 is a selection corner, which is never written, so no cell is held there}}

cleanupTests
