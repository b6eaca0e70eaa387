# fa_1's internal energy on every edge that switches both outputs, at the four corners of the power
# template at one reference corner, on its committed axes: each run with the window of its own output
# alone, with the window that also covers the other output (the characteriser's), and with that window
# eight times longer at the same time step. Prints, for each table, the worst share by which the first two
# miss the long window's mean over the group's side states, with its point;
# usage: tclsh tests/bench/two_output_energy.tcl CORNER
source [file join [file dirname [file normalize [info script]]] reference_axes.tcl]
set corner [bench_corner two_output_energy.tcl]
set context [bench_context fa_1 $corner]
set pilot [dict get [::gorse::char::committed_axes $context] pilot]
lassign [::gorse::char::power_axes $context] slews loads
set corners {}
foreach slew [list [lindex $slews 0] [lindex $slews end]] {
  foreach load [list [lindex $loads 0] [lindex $loads end]] {
    lappend corners [list $slew $load]
  }
}

set jobs [::gorse::char::arc_jobs $context]
set entries {}
foreach job $jobs {
  if {[llength [::gorse::char::siblings $jobs $job]] == 0} {
    continue
  }
  foreach point $corners {
    lappend entries [list $job {*}$point]
  }
}
set covered [::gorse::char::sweep_points $context $pilot $entries]

# the window of the point's own output, as before the other outputs were covered
set own {}
foreach entry $entries point $covered {
  lassign $entry job slew load
  set alone [::gorse::char::timed_point $context $job $slew $load [::gorse::char::expected $pilot $job $load]]
  lappend own [dict merge [dict remove $point others] [dict create window [dict get $alone window] step [::gorse::char::largest_step $job \
    [::gorse::char::expected $pilot $job $load slew] [::gorse::char::expected $pilot $job $load delay]]]]
}
set long [lmap point $covered {
  set step [expr {min([dict get $point step], [dict get $point window] / $::gorse::char::window_steps)}]
  dict merge $point [dict create step $step window [expr {8 * [dict get $point window]}]]
}]

set vdd [dict get $context vdd]
set outputs [dict get $context outputs]
set energies {}
foreach name {own covered long} {
  foreach result [::gorse::char::run_settled $context [set $name]] {
    set key [list {*}[::gorse::char::job_key $result] [dict get $result pin] [dict get $result input_slew] [dict get $result load]]
    dict lappend energies $key $name [::gorse::char::internal_energy $result $outputs $vdd]
  }
}

proc mean {values} {
  expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

puts "| table at $corner | own window | covering window | long window at the latter (fJ) |"
puts "|---|---|---|---|"
set worst {}
dict for {key values} $energies {
  lassign $key output group edge pin slew load
  set table "$output ${edge}_power of $pin (group $group)"
  set means {}
  foreach name {own covered long} {
    dict set means $name [mean [lmap {kind value} $values {expr {$kind eq $name ? $value : [continue]}}]]
  }
  set long_mean [dict get $means long]
  foreach name {own covered} {
    set share [expr {[dict get $means $name] / $long_mean - 1}]
    if {![dict exists $worst $table $name] || abs($share) > abs([lindex [dict get $worst $table $name] 0])} {
      dict set worst $table $name [list $share $slew $load $long_mean]
    }
  }
}
dict for {table found} $worst {
  set cells {}
  foreach name {own covered} {
    lassign [dict get $found $name] share slew load long_mean
    lappend cells [format "%+.1f%% at %.3g ns, %.3g fF" [expr {100 * $share}] [expr {$slew / 1e-9}] [expr {$load / 1e-15}]]
  }
  puts "| $table | [join $cells { | }] | [format %.3g [expr {$long_mean / 1e-15}]] |"
}
