namespace eval ::gorse::char {
  # an arc run's time step never exceeds its window over this count
  variable window_steps 400
}

proc ::gorse::char::node {pin} {
  return [string tolower $pin]
}

# input sources of a transient deck; each point sets its own ramp with alter
proc ::gorse::char::ramp_sources {inputs} {
  set lines {}
  foreach pin $inputs {
    set node [node $pin]
    lappend lines "v$node $node 0 pwl(0 0 1e-12 0 2e-12 0)"
  }
  return [join $lines \n]
}

# a three-state output also gets a pull resistor, opened on every point but a disable, and
# a switch that holds it at a rail until just before an enable
proc ::gorse::char::load_lines {outputs {pulled {}}} {
  set lines {}
  foreach pin $outputs {
    set node [node $pin]
    lappend lines "cload_$node $node 0 1e-15"
    if {$pin in $pulled} {
      lappend lines "rpull_$node $node pull_$node 1e15" "vpull_$node pull_$node 0 dc 0" \
        "shold_$node $node hold_$node control_$node 0 gorse_hold" "vhold_$node hold_$node 0 dc 0" \
        "vcontrol_$node control_$node 0 pwl(0 0 1 0)"
    }
  }
  if {[llength $pulled] > 0} {
    lappend lines ".model gorse_hold sw vt=0.5 vh=0 ron=1 roff=1e15"
  }
  return [join $lines \n]
}

# one point's settings: window, ramp of every input, the load, pull and hold of every output
# alter is used rather than alterparam and reset, which costs twice the transient itself
proc ::gorse::char::point_setup {point vdd outputs} {
  set lines {}
  set t0 [dict get $point t0]
  set t1 [expr {$t0 + [dict get $point ramp]}]
  dict for {pin levels} [dict get $point levels] {
    lassign $levels before after
    set low [spice_number [expr {$before * $vdd}]]
    set high [spice_number [expr {$after * $vdd}]]
    lappend lines "alter @v[node $pin]\[pwl\] = \[ 0 $low [spice_number $t0] $low [spice_number $t1] $high \]"
  }
  foreach pin $outputs {
    lappend lines "alter cload_[node $pin] = [spice_number [dict get $point load]]"
  }
  set pulled [expr {[dict exists $point pulled] ? [dict get $point pulled] : {}}]
  foreach pin [dict keys $pulled] {
    set node [node $pin]
    lassign [dict get $pulled $pin] resistance level
    lappend lines "alter rpull_$node = [spice_number $resistance]"
    lappend lines "alter vpull_$node dc = [spice_number [expr {$level * $vdd}]]"
    if {[dict exists $point held $pin]} {
      # the hold closes only after the DC point, which leaves the off driver's inner nodes where a
      # floating output leaves them; held from DC, ebufn_4's enable at 0.9 V came out 8 per cent slower
      # than signoff's, whose output is pulled to its rail after the DC point
      lassign [dict get $point held $pin] level close release
      set fast [dict get $point fast]
      set open [spice_number [expr {$release + $fast}]]
      lappend lines "alter vhold_$node dc = [spice_number [expr {$level * $vdd}]]"
      lappend lines "alter @vcontrol_$node\[pwl\] = \[ 0 0 [spice_number $close] 0 [spice_number [expr {$close + $fast}]] 1\
        [spice_number $release] 1 $open 0 \]"
    } else {
      lappend lines "alter @vcontrol_$node\[pwl\] = \[ 0 0 1 0 \]"
    }
  }
  set stop [dict get $point window]
  set largest [expr {$stop / double($::gorse::char::window_steps)}]
  if {[dict exists $point step]} {
    set largest [expr {min($largest, [dict get $point step])}]
  }
  lappend lines "tran [spice_number [expr {$stop / 4000.0}]] [spice_number $stop] 0 [spice_number $largest]"
  return $lines
}

# supply energy over the window, less the standing power before and after the input edge
proc ::gorse::char::energy_lines {stop {indent "  "}} {
  set until [spice_number [expr {0.999 * $stop}]]
  set lines [list \
    "meas tran q_vpwr integ i(vvpwr) from=0 to=$until" \
    "meas tran q_vpb integ i(vvpb) from=0 to=$until" \
    "let p_start = -v(vpwr)\[0\] * (i(vvpwr)\[0\] + i(vvpb)\[0\])" \
    "let p_end = -v(vpwr)\[0\] * (i(vvpwr)\[length(time)-1\] + i(vvpb)\[length(time)-1\])" \
    "let energy = -v(vpwr)\[0\] * (q_vpwr + q_vpb) - p_start * tin - p_end * ($until - tin)"]
  return [lmap line $lines {string cat $indent $line}]
}

# point lines of an arc run; a point whose output has not settled prints settled=0
# every measurement starts at t0, since an enable's held output is let go earlier
proc ::gorse::char::arc_point_lines {number point thresholds vdd outputs} {
  set lines [point_setup $point $vdd $outputs]
  set input [node [dict get $point pin]]
  set output [node [dict get $point output]]
  set in_edge [dict get $point edge]
  set out_edge [dict get $point out_edge]
  set derate [dict get $thresholds derate]
  set t0 [spice_number [dict get $point t0]]
  set disable [expr {[dict get $point type] eq "three_state_disable"}]

  set in_mid [expr {$vdd * [dict get $thresholds input_$in_edge]}]
  set out_mid [expr {$vdd * [dict get $thresholds output_$out_edge]}]
  set lower [expr {$vdd * [dict get $thresholds lower_$out_edge]}]
  set upper [expr {$vdd * [dict get $thresholds upper_$out_edge]}]

  set stages [dict get $point stages]
  set ends {}
  set level_words {}
  foreach stage $stages {
    set vector "v(xdut.$stage)"
    lappend ends "meas tran ${stage}_start find $vector at=$t0" "let ${stage}_end = ${vector}\[length(time)-1\]"
    lappend level_words "${stage}_start=\$&${stage}_start" "${stage}_end=\$&${stage}_end"
  }
  foreach pin $outputs {
    set node [node $pin]
    lappend ends "meas tran out_${node}_start find v($node) at=$t0" "let out_${node}_end = v($node)\[length(time)-1\]"
    lappend level_words "out_${node}_start=\$&out_${node}_start" "out_${node}_end=\$&out_${node}_end"
  }
  lappend lines "let vend = v($output)\[length(time)-1\]" {*}$ends

  # a disable is timed to the output moving a tenth of the supply toward its pull, and
  # settles once past the far slew threshold
  if {$disable} {
    set step [expr {0.1 * $vdd}]
    if {$out_edge eq "rise"} {
      lappend lines "let zmark = out_${output}_start + [spice_number $step]"
      set unsettled "vend < [spice_number $upper]"
    } else {
      lappend lines "let zmark = out_${output}_start - [spice_number $step]"
      set unsettled "vend > [spice_number $lower]"
    }
  } elseif {$out_edge eq "rise"} {
    # settled once the output is past 98 per cent of its swing
    set unsettled "vend < [spice_number [expr {0.98 * $vdd}]]"
  } else {
    set unsettled "vend > [spice_number [expr {0.02 * $vdd}]]"
  }
  # and once every other output that the edge switches is past 98 per cent of its swing
  if {[dict exists $point others]} {
    dict for {pin edge} [dict get $point others] {
      set level out_[node $pin]_end
      if {$edge eq "rise"} {
        append unsettled " | $level < [spice_number [expr {0.98 * $vdd}]]"
      } else {
        append unsettled " | $level > [spice_number [expr {0.02 * $vdd}]]"
      }
    }
  }
  # and once every measured inner node is past its far slew level, since an inner node can finish after
  # the output (fa_1 at 0.9 V)
  set mid [spice_number [expr {0.5 * $vdd}]]
  foreach stage [dict get $point switching] {
    append unsettled " | (${stage}_start < $mid & ${stage}_end < [spice_number [expr {0.8 * $vdd}]])" \
      " | (${stage}_start > $mid & ${stage}_end > [spice_number [expr {0.2 * $vdd}]])"
  }

  # an enable whose output has already left its held rail at t0 was never off; it prints
  # released=0 and no measurement, which would fail for want of a crossing
  set enable [expr {[dict get $point type] eq "three_state_enable"}]
  if {$enable} {
    set held [expr {$out_edge eq "rise" ? 0.0 : $vdd}]
    lappend lines "if abs(out_${output}_start - [spice_number $held]) > [spice_number [expr {0.1 * $vdd}]]" \
      "  echo point $number settled=1 released=0 [join $level_words { }]" else
  }
  # a disable whose driver lost its rail to the pull prints its levels only, so that check_driven
  # names the level rather than a measurement failing on a missing crossing
  if {$disable} {
    set driven [expr {[dict get $point data] * $vdd}]
    lappend lines "if abs(out_${output}_start - [spice_number $driven]) > [spice_number [expr {0.05 * $vdd}]]" \
      "  echo point $number settled=1 held=0 [join $level_words { }]" else
  }
  lappend lines "if $unsettled" "  echo point $number settled=0 [join $level_words { }]" else
  lappend lines "  meas tran tin when v($input)=[spice_number $in_mid] $in_edge=1 td=$t0"
  if {$disable} {
    lappend lines "  meas tran tout when v($output)=\$&zmark cross=1 td=$t0"
  } else {
    lappend lines "  meas tran tout when v($output)=[spice_number $out_mid] $out_edge=1 td=$t0"
  }
  lappend lines "  meas tran tlower when v($output)=[spice_number $lower] $out_edge=1 td=$t0"
  lappend lines "  meas tran tupper when v($output)=[spice_number $upper] $out_edge=1 td=$t0"
  lappend lines "  let delay = tout - tin"
  if {$out_edge eq "rise"} {
    lappend lines "  let slew = (tupper - tlower) / [spice_number $derate]"
  } else {
    lappend lines "  let slew = (tlower - tupper) / [spice_number $derate]"
  }
  lappend lines {*}[energy_lines [dict get $point window]]
  set words [list "delay=\$&delay" "slew=\$&slew" "energy=\$&energy"]

  foreach stage [dict get $point switching] {
    set vector "v(xdut.$stage)"
    set mid [expr {0.5 * $vdd}]
    lappend lines "  meas tran ${stage}_t when $vector=[spice_number $mid] cross=1 td=$t0"
    lappend lines "  meas tran ${stage}_lower when $vector=[spice_number [expr {0.2 * $vdd}]] cross=1 td=$t0"
    lappend lines "  meas tran ${stage}_upper when $vector=[spice_number [expr {0.8 * $vdd}]] cross=1 td=$t0"
    lappend lines "  let ${stage}_delay = ${stage}_t - tin"
    lappend lines "  let ${stage}_slew = abs(${stage}_upper - ${stage}_lower) / [spice_number $derate]"
    lappend words "${stage}_delay=\$&${stage}_delay" "${stage}_slew=\$&${stage}_slew"
  }
  lappend lines "  echo point $number settled=1 [join $words { }] [join $level_words { }]" end
  if {$enable || $disable} {
    lappend lines end
  }
  lappend lines "destroy all"
  return $lines
}

# charge that the input's source delivers over the edge, less its standing current,
# and the supply energy of the edge
proc ::gorse::char::capacitance_point_lines {number point vdd outputs} {
  set lines [point_setup $point $vdd $outputs]
  set pin [dict get $point pin]
  set source "v[node $pin]"
  set stop [dict get $point window]
  set until [spice_number [expr {0.999 * $stop}]]
  set edge [dict get $point edge]
  lappend lines "meas tran drawn integ i($source) from=0 to=$until"
  lappend lines "let standing = i($source)\[length(time)-1\]"
  lappend lines "let charge = -(drawn - standing * $until)"
  lappend lines "meas tran tin when v([node $pin])=[spice_number [expr {0.5 * $vdd}]] $edge=1"
  lappend lines {*}[energy_lines $stop ""]
  lappend lines "echo point $number charge=\$&charge energy=\$&energy" "destroy all"
  return $lines
}

# the inputs are set to the state's levels before these lines
proc ::gorse::char::leakage_point_lines {number inputs outputs} {
  set lines {}
  set terms [list "v(vpwr)*i(vvpwr)" "v(vpb)*i(vvpb)"]
  foreach pin $inputs {
    set node [node $pin]
    lappend terms "v($node)*i(v$node)"
  }
  lappend lines op "let power = -([join $terms { + }])"
  set words [list "power=\$&power"]
  foreach pin $outputs {
    lappend lines "let level_[node $pin] = v([node $pin])"
    lappend words "level_[node $pin]=\$&level_[node $pin]"
  }
  lappend lines "echo point $number [join $words { }]" "destroy all"
  return $lines
}

proc ::gorse::char::dc_sources {inputs} {
  set lines {}
  foreach pin $inputs {
    lappend lines "v[node $pin] [node $pin] 0 dc 0"
  }
  return [join $lines \n]
}
