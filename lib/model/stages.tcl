namespace eval ::gorse::model {}

# a netlist size such as 650000u, in the kit's micron scale
proc ::gorse::model::size_value {text} {
  set multipliers {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
  if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]
      || ![string is double -strict $number]} {
    error "device size '$text' is not a number"
  }
  return [expr {$number * [dict get $multipliers [string tolower $suffix]]}]
}

# netlist devices as {name model polarity w l}
proc ::gorse::model::sized_devices {devices} {
  set found {}
  foreach device $devices {
    lassign $device name drain gate source bulk model parameters
    set sizes {}
    foreach word $parameters {
      if {[regexp -nocase {^(w|l)=(.+)$} $word -> key value]} {
        dict set sizes [string tolower $key] [size_value $value]
      }
    }
    foreach key {w l} {
      if {![dict exists $sizes $key]} {
        error "device $name has no $key"
      }
    }
    switch -glob -- $model {
      *nfet* {set polarity n}
      *pfet* {set polarity p}
      default {error "device $name is neither an nfet nor a pfet ($model)"}
    }
    lappend found [dict create name $name model $model polarity $polarity w [dict get $sizes w] l [dict get $sizes l]]
  }
  return $found
}

# the fit of a device of this model and size; fits is a dict of fit name to its fitted record
proc ::gorse::model::fit_of {fits device} {
  dict for {name fit} $fits {
    if {[dict get $fit model] eq [dict get $device model]
        && abs([dict get $fit w] - [dict get $device w]) < 1e-6
        && abs([dict get $fit l] - [dict get $device l]) < 1e-6} {
      return $name
    }
  }
  error "no device fit for [dict get $device model] at W [dict get $device w] um, L [dict get $device l] um\
    ([dict get $device name])"
}

# time of a stage's edge for a unit load: the 50 per cent time for a delay, the full swing for a
# transition; the law follows the conducting device's own threshold
proc ::gorse::model::stage_time {parameters polarity vdd temperature kind} {
  set phi [thermal_voltage $temperature]
  foreach key {k vt n i0} {
    set $key [dict get $parameters $key]
  }
  set law [edge_law $vdd $vt $n $phi]
  if {$law eq "strong"} {
    set signed [expr {$polarity eq "n" ? $vt : -$vt}]
    switch -- $kind {
      delay {
        set factor [expr {$polarity eq "n" ? [half_a_n $vt $vdd] : [half_a_p $signed $vdd]}]
      }
      slew {
        set factor [expr {$polarity eq "n" ? [a_n $vt $vdd [paper_constant]] : [a_p $signed $vdd [paper_constant]]}]
      }
      default {error "a stage time is of a delay or a slew, not '$kind'"}
    }
    return [strong_time 1.0 $vdd $k $vt $factor]
  }
  switch -- $kind {
    delay {return [weak_half_time 1.0 $vdd $i0 $vt $n $phi]}
    slew {return [weak_time 1.0 $vdd $i0 $vt $n $phi]}
    default {error "a stage time is of a delay or a slew, not '$kind'"}
  }
}

# target over reference time of one device; each side is {parameters vdd temperature}
proc ::gorse::model::time_factor {reference target polarity kind} {
  set from [stage_time [dict get $reference parameters] $polarity [dict get $reference vdd] \
    [dict get $reference temperature] $kind]
  set to [stage_time [dict get $target parameters] $polarity [dict get $target vdd] \
    [dict get $target temperature] $kind]
  return [checked "the $kind factor" [expr {$to / $from}]]
}

# the slowest of the candidate factors of one stage: the devices of one edge, or the side states
# under one when
proc ::gorse::model::worst_factor {candidates} {
  if {[llength $candidates] == 0} {
    error "a stage has no candidate factor"
  }
  set worst [lindex $candidates 0]
  foreach candidate $candidates {
    finite "a candidate factor" [dict get $candidate factor]
    if {[dict get $candidate factor] > [dict get $worst factor]} {
      set worst $candidate
    }
  }
  return $worst
}

# switching threshold of the stage's equivalent inverter as a share of the supply: equation 9 of
# the paper in strong inversion, equation 10 in weak inversion, solved with each device's own n
proc ::gorse::model::switching_share {pulldown pullup vdd temperature} {
  set phi [thermal_voltage $temperature]
  set laws {}
  foreach device [list $pulldown $pullup] {
    lappend laws [edge_law $vdd [dict get $device vt] [dict get $device n] $phi]
  }
  set vtn [dict get $pulldown vt]
  set vtp [dict get $pullup vt]
  switch -- [join $laws /] {
    strong/strong {
      set ratio [expr {sqrt([dict get $pulldown k] / [dict get $pullup k])}]
      set threshold [expr {$vtn + ($vdd - $vtp - $vtn) / (1.0 + $ratio)}]
    }
    weak/weak {
      set nn [dict get $pulldown n]
      set np [dict get $pullup n]
      set threshold [expr {(($vdd - $vtp) / $np + $vtn / $nn + $phi * log([dict get $pullup i0] / [dict get $pulldown i0]))
        / (1.0 / $nn + 1.0 / $np)}]
    }
    default {
      error "the pull-down is timed by the [lindex $laws 0] law and the pull-up by the [lindex $laws 1] law,\
        so neither equation 9 nor 10 gives the switching threshold"
    }
  }
  set share [expr {$threshold / $vdd}]
  if {$share <= 0 || $share >= 1} {
    error "the switching threshold [format %.4g $threshold] V lies outside the supply of $vdd V"
  }
  return $share
}

# a reference entry of one side state as its stages: each inner stage from the crossing before it
# to its own 50 per cent crossing, then the output; input_slew is the slew that drives the stage
proc ::gorse::model::stage_parts {entry stages} {
  foreach key {delay slew input_slew} {
    if {![dict exists $entry $key]} {
      error "a reference entry has no $key"
    }
  }
  set parts {}
  set before 0.0
  set driving [dict get $entry input_slew]
  foreach stage $stages {
    foreach key [list ${stage}_delay ${stage}_slew] {
      if {![dict exists $entry $key]} {
        error "the reference has no inner-stage crossing $key, which the multi-stage arc needs"
      }
    }
    set crossing [dict get $entry ${stage}_delay]
    lappend parts [dict create delay [expr {$crossing - $before}] input_slew $driving]
    set before $crossing
    set driving [dict get $entry ${stage}_slew]
  }
  lappend parts [dict create delay [expr {[dict get $entry delay] - $before}] input_slew $driving]
  return $parts
}

# y at x on a piecewise-linear curve through points in the order given. Below the curve's least x
# the value at that end holds, since a stage driven by a step no longer follows its input. Above the
# largest x the last interval is extended, where the stage follows its ramp, unless that interval is
# flat in x, which would throw the line anywhere
proc ::gorse::model::along {xs ys x} {
  set count [llength $xs]
  if {$count < 2 || $count != [llength $ys]} {
    error "a stage curve needs two or more points with a value each"
  }
  set least 0
  set largest 0
  for {set k 1} {$k < $count} {incr k} {
    if {[lindex $xs $k] < [lindex $xs $least]} {
      set least $k
    }
    if {[lindex $xs $k] > [lindex $xs $largest]} {
      set largest $k
    }
  }
  if {$x <= [lindex $xs $least]} {
    return [lindex $ys $least]
  }
  if {$x >= [lindex $xs $largest]} {
    if {$largest == 0} {
      return [lindex $ys 0]
    }
    set x0 [lindex $xs [expr {$largest - 1}]]
    set x1 [lindex $xs $largest]
    set y0 [lindex $ys [expr {$largest - 1}]]
    set y1 [lindex $ys $largest]
    if {$x1 - $x0 <= 0.01 * abs($x1)} {
      return $y1
    }
    return [expr {$y1 + ($x - $x1) * ($y1 - $y0) / ($x1 - $x0)}]
  }
  for {set k 0} {$k < $count - 1} {incr k} {
    set x0 [lindex $xs $k]
    set x1 [lindex $xs [expr {$k + 1}]]
    if {$x >= min($x0, $x1) && $x <= max($x0, $x1)} {
      set y0 [lindex $ys $k]
      set y1 [lindex $ys [expr {$k + 1}]]
      if {$x1 == $x0} {
        return $y0
      }
      return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
    }
  }
  error "no interval of the stage curve holds $x"
}

# target entries of one side state and one load from its reference column, the entries at every
# reference slew in order. A stage's delay at the column's fastest slew is its step response, scaled by
# the stage's delay factor. What its input ramp adds on top is the reference's ramp share taken at the
# same ramp over ramp_factor and multiplied back by it: that keeps the part that follows the input's
# crossing of the switching threshold and scales the part set by the equivalent inverter's
# transconductance at that threshold, which grows as the square root of the ramp. The threshold's own
# move adds its change times the target ramp. A stage's transition is its reference transition at the ramp
# over its slew factor, scaled by that factor. plan holds one record a stage:
# {delay_factor slew_factor ramp_factor shift rising}, rising 1 for a rising stage input
proc ::gorse::model::predict_column {column stages plan target_slews ramp_ratio} {
  array set inputs {}
  array set delays {}
  array set slews_of {}
  foreach entry $column {
    set parts [stage_parts $entry $stages]
    if {[llength $plan] != [llength $parts]} {
      error "the scale plan has [llength $plan] stages for an arc of [llength $parts]"
    }
    set slews [lmap stage $stages {dict get $entry ${stage}_slew}]
    lappend slews [dict get $entry slew]
    set number 0
    foreach part $parts slew $slews {
      lappend inputs($number) [dict get $part input_slew]
      lappend delays($number) [dict get $part delay]
      lappend slews_of($number) $slew
      incr number
    }
  }
  set predicted {}
  foreach target $target_slews {
    set driving $target
    set delay 0.0
    set number 0
    foreach stage $plan {
      set first [lindex $inputs($number) 0]
      set ramp_factor [dict get $stage ramp_factor]
      set equivalent [expr {$driving / $ramp_factor}]
      set step [expr {$first / $ramp_factor}]
      set sign [expr {[dict get $stage rising] ? 1.0 : -1.0}]
      set follow [expr {$ramp_factor * ([along $inputs($number) $delays($number) $equivalent]
        - [along $inputs($number) $delays($number) $step])}]
      set delay [expr {$delay + [dict get $stage delay_factor] * [lindex $delays($number) 0] + $follow
        + $sign * [dict get $stage shift] * $ramp_ratio * $driving}]
      set driving [expr {[dict get $stage slew_factor]
        * [along $inputs($number) $slews_of($number) [expr {$driving / [dict get $stage slew_factor]}]]}]
      incr number
    }
    lappend predicted [dict create delay [finite "a predicted delay" $delay] slew [finite "a predicted slew" $driving]]
  }
  return $predicted
}

# transconductance of the equivalent inverter at its switching threshold, both devices saturated:
# the slopes of equation 2 in strong inversion and of equation 3 in weak inversion
proc ::gorse::model::switching_conductance {pulldown pullup vdd temperature} {
  set phi [thermal_voltage $temperature]
  set threshold [expr {[switching_share $pulldown $pullup $vdd $temperature] * $vdd}]
  set overdrives [list [expr {$threshold - [dict get $pulldown vt]}] [expr {$vdd - $threshold - [dict get $pullup vt]}]]
  set total 0.0
  foreach device [list $pulldown $pullup] overdrive $overdrives {
    if {[edge_law $vdd [dict get $device vt] [dict get $device n] $phi] eq "strong"} {
      set total [expr {$total + 2.0 * [dict get $device k] * max($overdrive, 0.0)}]
    } else {
      set total [expr {$total + [dict get $device i0] * exp($overdrive / ([dict get $device n] * $phi))
        / ([dict get $device n] * $phi)}]
    }
  }
  return [checked "the switching transconductance" $total]
}

# devices of one polarity that connect node to a rail, through the inner nodes of a series stack, and
# the fewest of them in series on a way to the rail
proc ::gorse::model::pull_network {devices node polarity} {
  set rails {VPWR VGND VPB VNB}
  set found {}
  set reached [list $node]
  set frontier [list $node]
  set depth 0
  set series {}
  while {[llength $frontier] > 0 && $depth < 6} {
    incr depth
    set next {}
    foreach device $devices {
      lassign $device name drain gate source bulk model
      if {[string match *nfet* $model] != ($polarity eq "n") || [lsearch -exact $found $device] >= 0} {
        continue
      }
      foreach {here there} [list $drain $source $source $drain] {
        if {$here in $frontier} {
          lappend found $device
          if {$there in $rails} {
            if {$series eq ""} {
              set series $depth
            }
          } elseif {$there ni $reached} {
            lappend reached $there
            lappend next $there
          }
          break
        }
      }
    }
    set frontier $next
  }
  if {$series eq ""} {
    error "node $node has no [expr {$polarity eq "n" ? "nMOS" : "pMOS"}] path to a rail"
  }
  return [dict create devices $found series $series]
}

# the stages of an arc from its switching input to the output: going back from the output, each stage
# is triggered by the latest of the signals that gate its conducting network and turn it on, the input
# or an inner node that crossed before it. crossings holds each switching inner node's time and edge, and
# out_time is the output's own crossing, all from the input's. With off set the output is moved by a
# pull, so its stage is the network that held it at the other rail and the signal that turns it off
proc ::gorse::model::stage_chain {devices pin in_edge output out_edge out_time crossings {off 0}} {
  set chain {}
  set edges {}
  set current $output
  set edge $out_edge
  set time $out_time
  while 1 {
    set polarity [expr {$edge eq "fall" ? "n" : "p"}]
    if {$off} {
      set polarity [expr {$polarity eq "n" ? "p" : "n"}]
    }
    set gates {}
    foreach device [dict get [pull_network $devices $current $polarity] devices] {
      lappend gates [lindex $device 2]
    }
    set turning {}
    set other {}
    foreach gate [lsort -unique $gates] {
      if {$gate eq $pin} {
        set candidate [list $gate 0.0 $in_edge]
      } elseif {[dict exists $crossings $gate] && $gate ni $chain
          && [dict get $crossings $gate time] < $time} {
        set candidate [list $gate [dict get $crossings $gate time] [dict get $crossings $gate edge]]
      } else {
        continue
      }
      # an nMOS turns on as its gate rises, a pMOS as its gate falls
      if {(([lindex $candidate 2] eq "rise") == ($polarity eq "n")) != $off} {
        lappend turning $candidate
      } else {
        lappend other $candidate
      }
    }
    set candidates [expr {[llength $turning] ? $turning : $other}]
    if {[llength $candidates] == 0} {
      error "no signal from $pin among the switching nodes gates the [expr {$polarity eq "n" ? "pull-down" : "pull-up"}] of $current"
    }
    lassign [lindex [lsort -real -decreasing -index 1 $candidates] 0] trigger time trigger_edge
    if {$trigger eq $pin} {
      return [list $chain $edges]
    }
    set chain [linsert $chain 0 $trigger]
    set edges [linsert $edges 0 $trigger_edge]
    set current $trigger
    set edge $trigger_edge
    set off 0
  }
}
