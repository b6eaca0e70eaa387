package require Tcl 8.6
package require cmdline
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorse::liberty

set usage "tclsh synth/map.tcl ?options? LIB"
set spec [list \
  [list design.arg [file join $root synth small.v] "Verilog design"] \
  {top.arg small "top module"} \
  {out.arg build/map "folder for the script, log, statistics and netlist"}]

proc fail {message} {
  puts stderr "map: $message"
  exit 1
}

proc read_text {path} {
  set channel [open $path r]
  try {
    return [read $channel]
  } finally {
    close $channel
  }
}

# options and inputs
if {[catch {::cmdline::getoptions argv $spec $usage} options]} {
  fail $options
}
if {[llength $argv] != 1} {
  fail "usage: $usage"
}
set library_path [file normalize [lindex $argv 0]]
set design [file normalize [dict get $options design]]
set top [dict get $options top]
set out [file normalize [dict get $options out]]
foreach path [list $library_path $design $out] {
  if {[regexp {[\s;"]} $path]} {
    fail "Yosys commands cannot carry the path \"$path\""
  }
}
if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $top]} {
  fail "\"$top\" is not a Verilog module name"
}
if {![file readable $design]} {
  fail "cannot read design $design"
}
if {[catch {::gorse::liberty::parse_file $library_path} library]} {
  fail $library
}
set library_cells [lmap cell [::gorse::liberty::children_of $library cell] {::gorse::liberty::name $cell}]

# a buffer is a cell with one output whose function is its one input
proc has_buffer {library} {
  foreach cell [::gorse::liberty::children_of $library cell] {
    set inputs {}
    set functions {}
    foreach pin [::gorse::liberty::children_of $cell pin] {
      switch -- [::gorse::liberty::attr_value $pin direction] {
        input {lappend inputs [::gorse::liberty::name $pin]}
        output {lappend functions [string trim [::gorse::liberty::unquote [::gorse::liberty::attr_value $pin function]] " ()"]}
      }
    }
    if {[llength $inputs] == 1 && [llength $functions] == 1 && [lindex $functions 0] eq [lindex $inputs 0]} {
      return 1
    }
  }
  return 0
}
if {![llength $library_cells]} {
  fail "$library_path holds no cell"
}
if {[auto_execok yosys] eq ""} {
  fail "yosys is not installed"
}

# ABC's default mapper (&nf) stops on a library without a buffer, which a scaled corner can lack
# when its proof leaves buf_8 out, so such a library is mapped with ABC's map command
set abc "abc -liberty $library_path"
if {![has_buffer $library]} {
  append abc " -script +strash;map"
}

# yosys run
file mkdir $out
foreach name {map.log stat.txt mapped.json mapped.v} {
  file delete [file join $out $name]
}
# The on-disk SCL cache of abc is looked up by path and time stamp, and a
# library rewritten in place under the same time stamp mapped with its old
# cells, so the cache is turned off.
set commands [list \
  "read_verilog $design" \
  "synth -top $top" \
  "libcache -scl -disable" \
  $abc \
  "opt_clean" \
  "tee -o [file join $out stat.txt] stat -liberty $library_path" \
  "write_json [file join $out mapped.json]" \
  "write_verilog -noattr [file join $out mapped.v]"]
set log [file join $out map.log]
set status [catch {exec yosys -q -l $log -p [join $commands {; }] 2>@1} output]
if {$status} {
  set errors [regexp -all -inline -line {^.*ERROR.*$} $output]
  if {![llength $errors]} {
    set errors [lrange [split [string trim $output] \n] end-4 end]
  }
  fail "Yosys failed on $top and $library_path (log $log):\n[join $errors \n]"
}

# mapped netlist
set netlist [file join $out mapped.json]
if {![file readable $netlist]} {
  fail "Yosys wrote no netlist $netlist"
}
if {[catch {::json::json2dict [read_text $netlist]} modules]} {
  fail "cannot read netlist $netlist: $modules"
}
if {![dict exists $modules modules $top]} {
  fail "netlist $netlist has no module $top"
}
set counts [dict create]
if {[dict exists $modules modules $top cells]} {
  dict for {instance cell} [dict get $modules modules $top cells] {
    dict incr counts [dict get $cell type]
  }
}
set internal {}
set foreign {}
set used 0
foreach type [lsort [dict keys $counts]] {
  set count [dict get $counts $type]
  if {[string index $type 0] eq "\$"} {
    lappend internal "$type ($count)"
  } elseif {$type ni $library_cells} {
    lappend foreign "$type ($count)"
  } else {
    incr used $count
  }
}
if {[llength $internal]} {
  fail "$top still holds internal cells on $library_path: [join $internal {, }]"
}
if {[llength $foreign]} {
  fail "$top holds cells that $library_path does not define: [join $foreign {, }]"
}
if {$used == 0} {
  fail "$top uses no cell of $library_path"
}

# statistics
set statistics [file join $out stat.txt]
if {![file readable $statistics]} {
  fail "Yosys wrote no statistics $statistics"
}
set text [read_text $statistics]
if {[regexp -line {^.*is unknown.*$} $text unknown]} {
  fail "stat: [string trim $unknown]"
}
if {![regexp {Chip area for module '\\?[^']*': ([0-9.eE+-]+)} $text -> area]} {
  fail "stat printed no chip area in $statistics"
}

puts "map: $top on $library_path"
foreach type [lsort [dict keys $counts]] {
  puts [format "  %6d  %s" [dict get $counts $type] $type]
}
puts [format "  %6d  cells, area %s" $used $area]
