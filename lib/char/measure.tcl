namespace eval ::gorse::char {}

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

proc ::gorse::char::load_lines {outputs} {
  set lines {}
  foreach pin $outputs {
    lappend lines "cload_[node $pin] [node $pin] 0 1e-15"
  }
  return [join $lines \n]
}

# one point's settings: window, ramp of every input and the load of every output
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
  set stop [dict get $point window]
  lappend lines "tran [spice_number [expr {$stop / 4000.0}]] [spice_number $stop] 0 [spice_number [expr {$stop / 400.0}]]"
  return $lines
}

# point lines of an arc run; a point whose output has not settled prints settled=0
proc ::gorse::char::arc_point_lines {number point thresholds vdd outputs} {
  set lines [point_setup $point $vdd $outputs]
  set input [node [dict get $point pin]]
  set output [node [dict get $point output]]
  set in_edge [dict get $point edge]
  set out_edge [dict get $point out_edge]
  set derate [dict get $thresholds derate]

  set in_mid [expr {$vdd * [dict get $thresholds input_$in_edge]}]
  set out_mid [expr {$vdd * [dict get $thresholds output_$out_edge]}]
  set lower [expr {$vdd * [dict get $thresholds lower_$out_edge]}]
  set upper [expr {$vdd * [dict get $thresholds upper_$out_edge]}]

  # settled once the output is past 98 per cent of its swing
  if {$out_edge eq "rise"} {
    set unsettled "vend < [spice_number [expr {0.98 * $vdd}]]"
  } else {
    set unsettled "vend > [spice_number [expr {0.02 * $vdd}]]"
  }

  set stages [dict get $point stages]
  set ends {}
  set stage_words {}
  foreach stage $stages {
    set vector "v(xdut.$stage)"
    lappend ends "let ${stage}_start = ${vector}\[0\]" "let ${stage}_end = ${vector}\[length(time)-1\]"
    lappend stage_words "${stage}_start=\$&${stage}_start" "${stage}_end=\$&${stage}_end"
  }

  lappend lines "let vend = v($output)\[length(time)-1\]" {*}$ends
  lappend lines "if $unsettled" "  echo point $number settled=0 [join $stage_words { }]" else
  lappend lines "  meas tran tin when v($input)=[spice_number $in_mid] $in_edge=1"
  lappend lines "  meas tran tout when v($output)=[spice_number $out_mid] $out_edge=1"
  lappend lines "  meas tran tlower when v($output)=[spice_number $lower] $out_edge=1"
  lappend lines "  meas tran tupper when v($output)=[spice_number $upper] $out_edge=1"
  lappend lines "  let delay = tout - tin"
  if {$out_edge eq "rise"} {
    lappend lines "  let slew = (tupper - tlower) / [spice_number $derate]"
  } else {
    lappend lines "  let slew = (tlower - tupper) / [spice_number $derate]"
  }
  set words [list "delay=\$&delay" "slew=\$&slew"]

  foreach stage [dict get $point switching] {
    set vector "v(xdut.$stage)"
    set mid [expr {0.5 * $vdd}]
    lappend lines "  meas tran ${stage}_t when $vector=[spice_number $mid] cross=1"
    lappend lines "  meas tran ${stage}_lower when $vector=[spice_number [expr {0.2 * $vdd}]] cross=1"
    lappend lines "  meas tran ${stage}_upper when $vector=[spice_number [expr {0.8 * $vdd}]] cross=1"
    lappend lines "  let ${stage}_delay = ${stage}_t - tin"
    lappend lines "  let ${stage}_slew = abs(${stage}_upper - ${stage}_lower) / [spice_number $derate]"
    lappend words "${stage}_delay=\$&${stage}_delay" "${stage}_slew=\$&${stage}_slew"
  }
  lappend lines "  echo point $number settled=1 [join $words { }] [join $stage_words { }]" end "destroy all"
  return $lines
}

# charge that the input's source delivers over the edge, less its standing current
proc ::gorse::char::capacitance_point_lines {number point vdd outputs} {
  set lines [point_setup $point $vdd $outputs]
  set source "v[node [dict get $point pin]]"
  set stop [dict get $point window]
  set until [spice_number [expr {0.999 * $stop}]]
  lappend lines "meas tran drawn integ i($source) from=0 to=$until"
  lappend lines "let standing = i($source)\[length(time)-1\]"
  lappend lines "let charge = -(drawn - standing * $until)"
  lappend lines "echo point $number charge=\$&charge" "destroy all"
  return $lines
}

proc ::gorse::char::leakage_point_lines {number state inputs outputs vdd} {
  set lines {}
  set terms [list "v(vpwr)*i(vvpwr)" "v(vpb)*i(vvpb)"]
  foreach pin $inputs {
    set node [node $pin]
    lappend lines "alter v$node dc=[spice_number [expr {[dict get $state $pin] * $vdd}]]"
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
