package require Tcl 8.6
package require csv
package require json
package provide gorse::report 0.1

namespace eval ::gorse::report {
  variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
  variable columns {cell arc timing_type table index own_ps kit_ps}
  variable kinds {cell_rise cell_fall rise_transition fall_transition}
  variable constraints {rise_constraint fall_constraint}
  # lower bin edges in per cent, the last bin is open above
  variable edges {0 5 10 15 20 25 50}
  # the specification's median bound for plain netlists, in per cent
  variable bound 25
  # largest allowed gap to signoff's median, in per cent
  variable tolerance 0.01
}

proc ::gorse::report::finite {text} {
  if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
    return 0
  }
  # scan, not expr, so that a value such as 010 is not read as octal
  return [expr {abs([scan $text %g]) < Inf}]
}

proc ::gorse::report::read_text {path} {
  if {![file isfile $path]} {
    error "$path: no such file"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# rows of signoff's comparison CSV, each a dict with its line number and relative error
proc ::gorse::report::read_reference {path} {
  variable columns
  variable kinds
  variable constraints
  set lines [split [read_text $path] \n]
  if {[lindex $lines end] eq ""} {
    set lines [lrange $lines 0 end-1]
  }
  if {![llength $lines]} {
    error "$path line 1: empty file, expected the header [join $columns ,]"
  }

  # header
  set header [::csv::split [lindex $lines 0]]
  set position {}
  foreach column $columns {
    set at [lsearch -exact $header $column]
    if {$at < 0} {
      error "$path line 1: the header has no column $column"
    }
    dict set position $column $at
  }

  # entries
  set rows {}
  set delays 0
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set where "$path line $number"
    set fields [::csv::split $line]
    if {[llength $fields] != [llength $header]} {
      error "$where: [llength $fields] fields where the header has [llength $header]"
    }
    set row [dict create line $number]
    foreach column $columns {
      dict set row $column [lindex $fields [dict get $position $column]]
    }
    foreach column {own_ps kit_ps} {
      set value [dict get $row $column]
      if {![finite $value]} {
        error "$where: $column \"$value\" is not a finite number"
      }
      dict set row $column [scan $value %g]
    }
    if {[dict get $row kit_ps] == 0} {
      error "$where: kit_ps is zero, so the entry has no relative error"
    }

    set table [dict get $row table]
    if {$table in $kinds} {
      dict set row group delay
      incr delays
    } elseif {$table in $constraints} {
      dict set row group constraint
    } else {
      error "$where: table \"$table\" is neither a delay, a slew nor a constraint table"
    }
    set own [dict get $row own_ps]
    set kit [dict get $row kit_ps]
    dict set row error [expr {100.0 * abs($own - $kit) / abs($kit)}]
    lappend rows $row
  }

  if {![llength $rows]} {
    error "$path: no rows under the header"
  }
  if {!$delays} {
    error "$path: no delay or slew rows, only [llength $rows] constraint rows"
  }
  return $rows
}

# statistics
proc ::gorse::report::median {values} {
  set sorted [lsort -real $values]
  set count [llength $sorted]
  if {!$count} {
    error "median of no values"
  }
  set middle [expr {$count / 2}]
  if {$count % 2} {
    return [lindex $sorted $middle]
  }
  return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# linear between the two closest ranks, as numpy's default
proc ::gorse::report::percentile {values percent} {
  set sorted [lsort -real $values]
  set count [llength $sorted]
  if {!$count} {
    error "percentile of no values"
  }
  set position [expr {$percent / 100.0 * ($count - 1)}]
  set low [expr {int(floor($position))}]
  set high [expr {min($low + 1, $count - 1)}]
  set lower [lindex $sorted $low]
  return [expr {$lower + ($position - $low) * ([lindex $sorted $high] - $lower)}]
}

proc ::gorse::report::summary {values} {
  return [dict create count [llength $values] median [median $values] \
    p90 [percentile $values 90] largest [tcl::mathfunc::max {*}$values]]
}

# name with the largest value; on equal values the first keeps it, as Python's max does in signoff
proc ::gorse::report::furthest {values} {
  set worst ""
  dict for {name value} $values {
    if {$worst eq "" || $value > [dict get $values $worst]} {
      set worst $name
    }
  }
  return $worst
}

# bin of a value among lower bin edges, the last bin open above. A value on an edge belongs to the bin
# above it, or with side below to the bin below it
proc ::gorse::report::bin_in {value edges {side above}} {
  set bin 0
  for {set k 1} {$k < [llength $edges]} {incr k} {
    set edge [lindex $edges $k]
    if {$side eq "above" ? $value >= $edge : $value > $edge} {
      set bin $k
    }
  }
  return $bin
}

# a bin's label; last is the format of the open last bin, with its lower edge
proc ::gorse::report::bin_name {bin edges last} {
  if {$bin == [llength $edges] - 1} {
    return [format $last [lindex $edges $bin]]
  }
  return "[lindex $edges $bin] to [lindex $edges $bin+1]"
}

proc ::gorse::report::counts_in {values edges {side above}} {
  set counts [lrepeat [llength $edges] 0]
  foreach value $values {
    set bin [bin_in $value $edges $side]
    lset counts $bin [expr {[lindex $counts $bin] + 1}]
  }
  return $counts
}

# the kit comparison's bins, in per cent
proc ::gorse::report::bin_of {value} {
  variable edges
  return [bin_in $value $edges]
}

proc ::gorse::report::bin_label {bin} {
  variable edges
  return [bin_name $bin $edges "%s and over"]
}

proc ::gorse::report::histogram {values} {
  variable edges
  return [counts_in $values $edges]
}

proc ::gorse::report::analyse {rows} {
  variable kinds
  set every {}
  set cells [dict create]
  set tables [dict create]
  set constraints 0
  set largest {}
  foreach row $rows {
    if {[dict get $row group] ne "delay"} {
      incr constraints
      continue
    }
    set error [dict get $row error]
    lappend every $error
    dict lappend cells [dict get $row cell] $error
    dict lappend tables [dict get $row table] $error
    if {$largest eq "" || $error > [dict get $largest error]} {
      set largest $row
    }
  }

  set analysis [dict create overall [summary $every] constraints $constraints largest $largest \
    histogram [histogram $every] cells {} tables {}]
  set medians {}
  dict for {cell values} $cells {
    dict set analysis cells $cell [summary $values]
    dict set medians $cell [dict get $analysis cells $cell median]
  }
  dict set analysis furthest [furthest $medians]
  foreach kind $kinds {
    if {[dict exists $tables $kind]} {
      dict set analysis tables $kind [summary [dict get $tables $kind]]
    }
  }
  return $analysis
}

# signoff's figure, entry count and furthest cell for plain netlists at one corner
proc ::gorse::report::read_signoff {path corner} {
  set text [read_text $path]
  if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
    error "$path: not a JSON object"
  }
  set name kit_median_error_${corner}_plain_pct
  set extracted kit_median_error_${corner}_extracted_pct

  # figure
  set figures {}
  if {[dict exists $report checks reference figures]} {
    dict for {key entry} [dict get $report checks reference figures] {
      if {[dict exists $entry value]} {
        dict set figures $key [dict get $entry value]
      }
    }
  }
  if {[dict exists $report figures]} {
    set figures [dict merge $figures [dict get $report figures]]
  }
  if {[dict exists $figures $extracted]} {
    error "$path: signoff also judged extracted netlists at $corner ($extracted),\
      and the CSV does not say which cells are extracted"
  }
  if {![dict exists $figures $name]} {
    error "$path: no figure $name"
  }
  set figure [dict get $figures $name]
  if {![finite $figure]} {
    error "$path: figure $name is \"$figure\", not a finite number"
  }

  # item
  set item {}
  if {[dict exists $report checks reference items]} {
    foreach entry [dict get $report checks reference items] {
      if {[dict exists $entry name] && [dict get $entry name] eq "$corner/plain"} {
        set item $entry
      }
    }
  }
  if {$item eq "" || ![dict exists $item text]} {
    error "$path: check reference has no item $corner/plain"
  }
  set message [dict get $item text]
  if {![regexp {the median of (\d+) entries; (\S+) is furthest} $message -> count worst]} {
    error "$path: item $corner/plain gives no entry count and furthest cell: $message"
  }
  return [dict create name $name figure [scan $figure %g] count $count furthest $worst text $message]
}

# the check that the report reads the same data as signoff
proc ::gorse::report::agree {analysis signoff path} {
  variable tolerance
  set own [dict get $analysis overall median]
  set theirs [dict get $signoff figure]
  if {abs($own - $theirs) > $tolerance} {
    error "the CSV's median, [format %.5f $own] %, differs from signoff's [dict get $signoff name],\
      [format %.5f $theirs] % in $path, by more than $tolerance"
  }
  if {[dict get $analysis overall count] != [dict get $signoff count]} {
    error "the CSV has [dict get $analysis overall count] delay and slew entries,\
      while $path gives the median of [dict get $signoff count]"
  }
  if {[dict get $analysis furthest] ne [dict get $signoff furthest]} {
    error "the CSV's furthest cell is [dict get $analysis furthest],\
      while $path names [dict get $signoff furthest]"
  }
}

# histogram PNG by gnuplot; a missing gnuplot fails, since the report names the PNG
proc ::gorse::report::plot {analysis folder corner} {
  if {[auto_execok gnuplot] eq ""} {
    error "gnuplot is not installed, so the histogram cannot be drawn (Debian package gnuplot-nox)"
  }
  file mkdir $folder
  set base [file join $folder kit_$corner]

  set data {}
  set bin 0
  foreach count [dict get $analysis histogram] {
    append data "\"[bin_label $bin]\" $count\n"
    incr bin
  }
  return [gnuplot_png $base $data [list \
    "set title 'relative error of [dict get $analysis overall count] entries against the kit, $corner'" \
    "set xlabel 'relative error (%)'" \
    "set ylabel 'entries'" \
    "set yrange \[0:*\]" \
    "set style fill solid 0.5" \
    "set boxwidth 0.8" \
    "unset key" \
    "plot '$base.dat' using 0:2:xtic(1) with boxes"]]
}

# base.dat from data, base.gp from the commands after a PNG terminal, then base.png by gnuplot
proc ::gorse::report::gnuplot_png {base data commands} {
  set png $base.png
  file delete $png
  set channel [open $base.dat w]
  puts -nonewline $channel $data
  close $channel

  set script [join [list \
    "if (strstrt(GPVAL_TERMINALS, ' pngcairo ') > 0) {" \
    "  set terminal pngcairo noenhanced size 800,480" \
    "} else {" \
    "  set terminal png noenhanced size 800,480" \
    "}" \
    "set output '$png'" \
    {*}$commands] \n]
  set channel [open $base.gp w]
  puts $channel $script
  close $channel

  if {[catch {exec gnuplot $base.gp 2>@1} message]} {
    error "gnuplot failed on $base.gp: $message"
  }
  if {![file isfile $png] || [file size $png] == 0} {
    error "gnuplot wrote no $png"
  }
  return $png
}

# the tree's commit, for a run that the caller did not name
proc ::gorse::report::unnamed_run {} {
  variable root
  if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    error "the run is not named and the tree's commit cannot be read, so name it with -run"
  }
  set changed [expr {[catch {exec git -C $root status --porcelain} status] || $status ne ""}]
  return "a run that was not named (the tree was at commit\
    $commit[expr {$changed ? { plus uncommitted work} : {}}] when this report was generated)"
}

# markdown
proc ::gorse::report::row {name summary} {
  return "| $name | [dict get $summary count] | [format %.2f [dict get $summary median]]\
    | [format %.2f [dict get $summary p90]] | [format %.2f [dict get $summary largest]] |"
}

proc ::gorse::report::heading {name} {
  return "| $name | entries | median (%) | 90th percentile (%) | largest (%) |\n|---|--:|--:|--:|--:|"
}

proc ::gorse::report::markdown {analysis signoff inputs} {
  variable bound
  variable tolerance
  variable kinds
  set corner [dict get $inputs corner]
  set overall [dict get $analysis overall]
  set median [dict get $overall median]
  set lines {}

  lappend lines "# Kit comparison at $corner" ""
  lappend lines "This file is generated by `gorse report kit` (lib/report/kit.tcl) from signoff's files\
    and is committed with its generator. It is regenerated, not edited." ""

  # design
  lappend lines "## Design" ""
  lappend lines "The project's delay and slew tables at $corner are compared with the tables that the kit\
    ships for the same cells at that corner. The comparison is made by signoff's check reference, which\
    writes one CSV row for every entry of the project's [join [lrange $kinds 0 end-1] {, }] and\
    [lindex $kinds end] tables that lies inside the slew and load range of the kit's table of the same arc.\
    The row holds the project's value (own_ps) and the kit's table interpolated at the same slew and load\
    (kit_ps), both in ps. Where several kit arcs match, the largest kit value is taken, and transitions are\
    first scaled to the kit's slew thresholds. The index column is the position of the entry in the\
    project's table, not in the kit's." ""
  lappend lines "The relative error of an entry is 100 |own_ps - kit_ps| / |kit_ps| per cent. The median of an\
    even count is the mean of the two middle values, and the 90th percentile is interpolated linearly\
    between the two closest ranks. These are numpy's definitions, and signoff takes its median over the\
    same entries with numpy. Signoff computes from unrounded values while the CSV holds six significant\
    digits, so the two medians can differ in the fifth decimal place. The report fails when they differ by\
    more than $tolerance per cent, or when the entry count or the furthest cell differs from signoff's,\
    because that is the check that both read the same data. The furthest cell is the one with the largest\
    median, and on equal medians the cell that comes first in the CSV is named, as in signoff." ""
  lappend lines "A kit value of zero gives no relative error, and such a row fails the report with its file\
    and line. Note that signoff divides by at least 1e-15 s instead, so it would count such an entry as a\
    very large error. Rows of rise_constraint and fall_constraint tables are counted but left out of every\
    figure, since signoff does not judge them against the bound either. The CSV does not say whether a\
    cell's netlist is plain or extracted. Every row is taken as plain, and the report fails if report.json\
    holds an extracted figure at this corner." ""

  # cells
  lappend lines "## Cells" "" [heading cell]
  dict for {cell summary} [dict get $analysis cells] {
    lappend lines [row $cell $summary]
  }
  lappend lines [row "all cells" $overall] ""
  set worst [dict get $analysis furthest]
  set top [dict get $analysis largest]
  lappend lines "The furthest cell is $worst, with a median of\
    [format %.2f [dict get $analysis cells $worst median]] per cent. The largest error,\
    [format %.2f [dict get $top error]] per cent, is in the [dict get $top table] table of\
    [dict get $top cell] (arc [dict get $top arc]) at index [dict get $top index], where the project gives\
    [dict get $top own_ps] ps and the kit [dict get $top kit_ps] ps." ""

  lappend lines "## Table kinds" "" [heading table]
  dict for {kind summary} [dict get $analysis tables] {
    lappend lines [row $kind $summary]
  }
  lappend lines ""

  # histogram
  set counts [dict get $analysis histogram]
  set most [tcl::mathfunc::max 1 {*}$counts]
  lappend lines "## Histogram" ""
  lappend lines "Entries by relative error in per cent. A value on a bin edge is counted in the bin above it." ""
  lappend lines "```text"
  set bin 0
  foreach count $counts {
    set bar [string repeat # [expr {int(round(50.0 * $count / $most))}]]
    lappend lines [string trimright [format "%-12s %6d %6.1f %%  %s" [bin_label $bin] $count \
      [expr {100.0 * $count / [dict get $overall count]}] $bar]]
    incr bin
  }
  lappend lines "```" ""
  lappend lines "The same bins are drawn in [dict get $inputs png], which is not committed." ""

  # bound
  lappend lines "## Bound" ""
  set verdict [expr {$median <= $bound ? "within" : "over"}]
  lappend lines "The median error over all cells is [format %.3f $median] per cent, $verdict the\
    specification's bound of $bound per cent against the kit's tables for plain netlists. Signoff's\
    figure [dict get $signoff name] is [format %.5f [dict get $signoff figure]] per cent and this\
    report's [format %.5f $median] per cent, a difference of\
    [format %.5f [expr {abs($median - [dict get $signoff figure])}]] per cent. Signoff's item\
    $corner/plain reads \"[dict get $signoff text]\"." ""

  # run
  lappend lines "## Run" ""
  lappend lines "Signoff writes the CSV and report.json with `signoff run signoff/gorse.toml`. The files read\
    here come from [dict get $inputs run]." ""
  lappend lines "| input | read |" "|---|---|"
  lappend lines "| [dict get $inputs csv] | [dict get $inputs rows] rows of\
    [dict size [dict get $analysis cells]] cells, [dict get $overall count] of them delay and slew\
    entries and [dict get $analysis constraints] constraint entries |"
  lappend lines "| [dict get $inputs json] | the figure [dict get $signoff name] and the item\
    $corner/plain of check reference |" ""
  lappend lines "Not read: the Liberty files of the project and of the kit, whose values reach this report\
    only through signoff's CSV, the project's entries outside the kit's slew and load range (signoff\
    writes none), the other corners and signoff's other checks."
  return "[join $lines \n]\n"
}

proc ::gorse::report::write_text {path text} {
  file mkdir [file dirname $path]
  set channel [open $path.tmp w]
  puts -nonewline $channel $text
  close $channel
  file rename -force $path.tmp $path
}

# the kit comparison report; returns the report and PNG paths
proc ::gorse::report::kit {args} {
  set options [dict create \
    -csv build/signoff/gorse/models/reference.tt_025C_1v80.csv \
    -json build/signoff/gorse/report.json \
    -out build/report/kit.md \
    -plot build/report \
    -run "" \
    -corner tt_025C_1v80]
  if {[llength $args] % 2} {
    error "kit: options come in pairs, got $args"
  }
  dict for {key value} $args {
    if {![dict exists $options $key]} {
      error "kit: unknown option $key, expected one of [join [dict keys $options] {, }]"
    }
    dict set options $key $value
  }
  set corner [dict get $options -corner]
  set run [dict get $options -run]
  if {$run eq ""} {
    set run [unnamed_run]
  }

  set rows [read_reference [dict get $options -csv]]
  set analysis [analyse $rows]
  set signoff [read_signoff [dict get $options -json] $corner]
  agree $analysis $signoff [dict get $options -json]
  set png [plot $analysis [dict get $options -plot] $corner]

  set inputs [dict create corner $corner run $run csv [dict get $options -csv] \
    json [dict get $options -json] rows [llength $rows] png $png]
  write_text [dict get $options -out] [markdown $analysis $signoff $inputs]
  return [list [dict get $options -out] $png]
}
