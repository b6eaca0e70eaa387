namespace eval ::gorse::device {}

# json

proc ::gorse::device::json_number {value what} {
  if {![finite $value]} {
    error "$what is '$value', which JSON cannot hold as a number"
  }
  return $value
}

proc ::gorse::device::json_numbers {values what} {
  return [::json::write array {*}[lmap value $values {json_number $value $what}]]
}

proc ::gorse::device::json_object {values what} {
  set pairs {}
  dict for {key value} $values {
    lappend pairs $key [json_number $value "$what $key"]
  }
  return [::json::write object {*}$pairs]
}

proc ::gorse::device::fit_json {fit} {
  set name [dict get $fit device]
  set biases {}
  dict for {bias entry} [dict get $fit biases] {
    set what "$name at $bias V"
    set temperatures {}
    dict for {temperature values} [dict get $entry temperatures] {
      set fields {}
      foreach key {k vt n i0 tangent_vt iterations} {
        lappend fields $key [json_number [dict get $values $key] "$what, $temperature C, $key"]
      }
      lappend fields edge [json_numbers [dict get $values edge] "$what, edge"]
      lappend fields points [json_object [dict get $values points] "$what, points"]
      lappend temperatures $temperature [::json::write object {*}$fields]
    }
    set laws {}
    dict for {key law} [dict get $entry laws] {
      lappend laws $key [json_object $law "$what, law of $key"]
    }
    set errors {}
    dict for {region kinds} [dict get $entry errors] {
      set summaries {}
      dict for {kind summary} $kinds {
        lappend summaries $kind [json_object $summary "$what, $region error"]
      }
      lappend errors $region [::json::write object {*}$summaries]
    }
    set held {}
    dict for {region points} [dict get $entry held_out] {
      lappend held $region [::json::write array {*}[lmap point $points {json_numbers $point "$what, held-out point"}]]
    }
    set fields [list temperatures [::json::write object {*}$temperatures] laws [::json::write object {*}$laws] \
      errors [::json::write object {*}$errors] gap [json_object [dict get $entry gap] "$what, gap"] \
      held_out [::json::write object {*}$held]]
    if {[dict exists $entry playback]} {
      set playback {}
      dict for {key value} [dict get $entry playback] {
        if {$key eq "law_difference"} {
          lappend playback $key [json_number $value "$what, playback law difference"]
        } else {
          lappend playback $key [json_object $value "$what, playback $key"]
        }
      }
      lappend fields playback [::json::write object {*}$playback]
    }
    lappend biases $bias [::json::write object {*}$fields]
  }
  return [::json::write object \
    device [::json::write string $name] model [::json::write string [dict get $fit model]] \
    polarity [::json::write string [dict get $fit polarity]] \
    w [json_number [dict get $fit w] "$name w"] l [json_number [dict get $fit l] "$name l"] \
    reference_temperature [json_number [dict get $fit reference_temperature] "$name reference temperature"] \
    held_out_temperature [json_number [dict get $fit held_out_temperature] "$name held-out temperature"] \
    biases [::json::write object {*}$biases]]
}

proc ::gorse::device::write_fit {fit path} {
  ::gorse::char::write_text $path "[fit_json $fit]\n"
  return $path
}

proc ::gorse::device::load_fit {path} {
  if {![file isfile $path]} {
    error "load_fit: no file $path"
  }
  set text [::gorse::char::read_text $path]
  if {[catch {::json::json2dict $text} fit] || [catch {dict size $fit}]} {
    error "load_fit: $path is not a JSON object"
  }
  foreach key {device model polarity w l biases} {
    if {![dict exists $fit $key]} {
      error "load_fit: $path has no $key"
    }
  }
  dict for {bias entry} [dict get $fit biases] {
    foreach law {vt n k i0} {
      if {![dict exists $entry laws $law reference]} {
        error "load_fit: $path has no law of $law at $bias V"
      }
    }
  }
  return $fit
}

# plots

proc ::gorse::device::gnuplot_script {path lines} {
  set channel [open $path w]
  puts $channel [join $lines \n]
  close $channel
  if {[catch {exec gnuplot $path 2>@1} message]} {
    error "gnuplot failed on $path: $message"
  }
}

# ln(Id) and sqrt(Id) against Vgs: kit points and both laws, at one bias and temperature
proc ::gorse::device::plot {fit sweep bias temperature folder} {
  if {[auto_execok gnuplot] eq ""} {
    error "gnuplot is not installed, so the device plots cannot be drawn (Debian package gnuplot-nox)"
  }
  file mkdir $folder
  set name [dict get $fit device]
  set base [file join $folder device_${name}_[bias_label $bias]_${temperature}C]
  set parameters [parameters_at $fit $bias $temperature]
  set phit [thermal_voltage $temperature]
  dict with parameters {}

  set data {}
  foreach vgs [dict get $sweep vgs] current [dict get $sweep id] {
    set weak [expr {$i0 * exp(($vgs - $vt) / ($n * $phit))}]
    set square NaN
    if {$vgs >= $vt} {
      set square [format %.6g [expr {$k * ($vgs - $vt) ** 2}]]
    }
    append data "$vgs $current [format %.6g $weak] $square\n"
  }
  ::gorse::char::write_text $base.dat $data

  set pngs {}
  set margin [expr {[setting inversion_margin] * $n * $phit}]
  set top [expr {max(10 * [tcl::mathfunc::max {*}[dict get $sweep id]], 1e-3)}]
  foreach {kind label column} {log "drain current (A)" 2 sqrt "sqrt of drain current (sqrt(A))" 2} {
    set png ${base}_$kind.png
    file delete $png
    set lines [list \
      "if (strstrt(GPVAL_TERMINALS, ' pngcairo ') > 0) {" \
      "  set terminal pngcairo noenhanced size 800,560" \
      "} else {" \
      "  set terminal png noenhanced size 800,560" \
      "}" \
      "set output '$png'" \
      "set title '$name, [dict get $fit polarity]MOS W [dict get $fit w] um L [dict get $fit l] um, |Vds| $bias V, $temperature C'" \
      "set xlabel '|Vgs| (V)'" \
      "set ylabel '$label'" \
      "set key bottom right" \
      "set grid" \
      "set arrow from [expr {$vt - $margin}], graph 0 to [expr {$vt - $margin}], graph 1 nohead dashtype 2" \
      "set arrow from [expr {$vt + $margin}], graph 0 to [expr {$vt + $margin}], graph 1 nohead dashtype 2" \
      "set label 'Vt' at $vt, graph 0.95 center" \
      "set arrow from $vt, graph 0 to $vt, graph 0.92 nohead dashtype 3"]
    if {$kind eq "log"} {
      lappend lines "set logscale y" "set format y '%.0e'" "set yrange \[*:$top\]" \
        "plot '$base.dat' using 1:2 with points pointtype 7 pointsize 0.5 title 'kit', \\" \
        "     '' using 1:(\$1 < $vt + 0.15 ? \$3 : NaN) with lines linewidth 2 title 'weak law (equation 3)', \\" \
        "     '' using 1:4 with lines linewidth 2 title 'square law (equation 2)'"
    } else {
      lappend lines "set yrange \[0:*\]" \
        "plot '$base.dat' using 1:(sqrt(\$2)) with points pointtype 7 pointsize 0.5 title 'kit', \\" \
        "     '' using 1:(\$1 < $vt + 0.15 ? sqrt(\$3) : NaN) with lines linewidth 2 title 'weak law (equation 3)', \\" \
        "     '' using 1:(sqrt(\$4)) with lines linewidth 2 title 'square law (equation 2)'"
    }
    gnuplot_script ${base}_$kind.gp $lines
    if {![file isfile $png] || [file size $png] == 0} {
      error "gnuplot wrote no $png"
    }
    lappend pngs $png
  }
  return $pngs
}

# run name

proc ::gorse::device::run_name {run} {
  variable root
  if {$run eq ""} {
    set run "a run that was not named"
  }
  if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    return "$run (the tree's commit could not be read)"
  }
  # the reports are this flow's own output, so a renewed report does not count as a change
  set changed [expr {[catch {exec git -C $root status --porcelain -- . :!reports} status] || $status ne ""}]
  return "$run, at commit $commit[expr {$changed ? { plus uncommitted work} : {}}]"
}

# markdown

proc ::gorse::device::number {value {digits 3}} {
  return [format %.${digits}g $value]
}

proc ::gorse::device::percent {summary} {
  if {[dict get $summary count] == 0} {
    return "none kept out"
  }
  return "[format %.1f [dict get $summary worst]] / [format %.1f [dict get $summary median]]"
}

proc ::gorse::device::verdict {entry} {
  set missed {}
  foreach region {strong weak} {
    if {[misses [dict get $entry errors $region all worst]]} {
      lappend missed $region
    }
  }
  return $missed
}

proc ::gorse::device::largest_magnitude {values} {
  if {![llength $values]} {
    error "no value to take the largest of"
  }
  set largest 0.0
  foreach value $values {
    if {![finite $value]} {
      error "'$value' is not a finite number"
    }
    set largest [expr {max($largest, abs($value))}]
  }
  return $largest
}

proc ::gorse::device::markdown {fits failures inputs} {
  set limit [setting fit_error_limit]
  set margin [setting inversion_margin]
  set reference [setting reference_temperature]
  set cold [setting held_out_temperature]
  set temperatures [setting device_temperatures]
  set fitted [lmap temperature $temperatures {expr {$temperature == $cold ? [continue] : $temperature}}]
  set biases [dict get $inputs biases]
  set lines {}

  lappend lines "# Device fits" ""
  lappend lines "This file is generated by `make fits`, which runs `tclsh bin/gorse fit` (lib/device/), and is\
    committed with its generator. It is regenerated, not edited." ""

  # design
  lappend lines "## Design" ""
  lappend lines "The drain current of each kit device is simulated by ngspice (decks/device_iv.sp) with source\
    and bulk at 0 V, sweeping |Vgs| from [dict get [setting gate_sweep] start] to [dict get [setting gate_sweep] stop] V in\
    [expr {round(1000 * [dict get [setting gate_sweep] step])}] mV steps at each drain bias. The sweep starts\
    below 0 V because the weak region of pfet_01v8_lvt lies there at 85 and 125 C. The drain biases are\
    the distinct supplies of config/corners.tcl ([join $biases {, }] V), so every corner has fits at its own\
    supply. One ngspice session is run for each temperature ([join $temperatures {, }] C), since `.temp`\
    changed inside a control loop leaves every point at the nominal temperature. A pMOS device is driven\
    with negative gate and drain voltages and its current is taken as a magnitude, and |Vt| is given for\
    both polarities. Each value is read through `meas dc ... find ... at=` and echoed as a point line." ""
  lappend lines "The laws are those of the paper \"Analytic Models of CMOS Logic in Various Regimes\" (section 2).\
    In strong inversion, equation 2 is fitted as a least-squares line of sqrt(Id) against Vgs over saturated\
    points (Vds > Vgs - Vt) with Vgs at or above Vt + $margin n phi_t. Each point is weighted by 1/Id, so\
    that the residual of sqrt(Id) is relative, as the fit error is judged. The square of its slope is k and\
    its intercept is Vt. Without the weights the line follows the largest currents, and on nfet_01v8 at\
    1.8 V drain bias its worst error at the lower edge of the region was 260 per cent against 30. In weak inversion, equation 3 is fitted as a least-squares line of ln(Id) against Vgs\
    over points with Vgs at or below Vt - $margin n phi_t, so n = 1/(slope phi_t), and I0 is the weak law's\
    current at Vgs = Vt. A weak-region point must also carry at least [setting floor_factor] times the\
    bulk current measured at the same bias, because junction leakage and GIDL leave the device through the\
    bulk. Below that floor they would make up more than a tenth of the drain current. The weak fit needs a\
    drain bias above [setting drain_saturation] phi_t. phi_t is k_B T / q with T in kelvin and the SI values\
    of the constants." ""
  lappend lines "Both regions depend on Vt and n, so the fit is repeated until the regions that its result defines\
    are the ones it was made on, within [setting iteration_limit] passes. It starts from the tangent to\
    sqrt(Id) at its steepest step and n = [setting initial_n]. A point that lies within a fraction of a\
    millivolt of a region edge can flip in and out on every pass. Such a cycle is closed by fitting the\
    points common to its selections, and the fit fails if that moves any other point across an edge. The\
    edge points left out are listed in the JSON files (edge)." ""
  set every [setting held_out_every]
  lappend lines "One point in every $every of each region's sequence (the ${every}th, [expr {2 * $every}]th and so on,\
    counted from its lowest Vgs) is kept out of the fit, and so is the whole sweep at $cold C. The temperature laws are fitted over\
    [join $fitted {, }] C: Vt and n linear in T, k and I0 a power of T/T0 with T0 the absolute temperature\
    of $reference C. The I0 of each temperature is first moved to the law's Vt along its own weak line,\
    so that a Vt that strays from its straight line does not reach the weak current through\
    exp(-Vt/(n phi_t)). The fit error of a point is |I_law - I_kit| / I_kit with the parameters taken from the\
    temperature laws. At the fitted temperatures it is measured on the points kept out, and at $cold C on\
    every point of each region, with the regions placed by the laws' Vt and n at $cold C. The\
    specification's bound is $limit per cent on the worst error in each region." ""
  lappend lines "The plan named equation 1 for the playback. Equation 1 has one prefactor and one threshold, so it\
    cannot carry both the fitted k and the fitted I0, which differ by the gap given below. The playback\
    subcircuit is therefore written with equation 3 (with its drain term) up to Vt - $margin n phi_t and\
    equation 2 (with its linear region) from Vt + $margin n phi_t, as a B source whose temperature laws read\
    `temper`. Between the two, where neither law holds, the current is a straight line in ln(Id) from the\
    one law's current at the lower edge to the other's at the upper edge, so that it rises with Vgs and has\
    no step at Vt. The laws in Tcl use the same join. There is one\
    subcircuit per device and drain bias (gorse_DEVICE_1v80 and so on). decks/playback.sp runs the kit\
    device and the subcircuits side by side at the held-out points, one session per temperature." ""

  # devices
  lappend lines "## Devices" ""
  lappend lines "| device | kit subcircuit | polarity | W (um) | L (um) |" "|---|---|---|--:|--:|"
  dict for {name device} [dict get $inputs devices] {
    lappend lines "| $name | [dict get $device model] | [dict get $device polarity] | [dict get $device w] | [dict get $device l] |"
  }
  lappend lines "" "nfet_01v8 and pfet_01v8_hvt have the hd cells' most common sizes, and their other widths in\
    the listed cells (W 0.42 um of both, W 0.94 um of the hvt pull-up) are fitted as devices of their own,\
    since narrow devices carry a different current per um and change differently with temperature. The lvt\
    devices have the smallest sizes that their model bins accept, and pfet_01v8, which the hd cells do not\
    use, has the size of the hvt pull-up." ""

  # parameters
  lappend lines "## Parameters at $reference C" ""
  lappend lines "Values of the fit at $reference C itself. The tangent Vt is the intercept of the tangent to sqrt(Id)\
    at its steepest step, the start of the iteration, and is given for comparison." ""
  lappend lines "| device | Vds (V) | k (A/V^2) | Vt (V) | tangent Vt (V) | n | I0 (A) | passes |" "|---|--:|--:|--:|--:|--:|--:|--:|"
  dict for {name fit} $fits {
    dict for {bias entry} [dict get $fit biases] {
      set values [dict get $entry temperatures $reference]
      lappend lines "| $name | $bias | [number [dict get $values k]] | [format %.4f [dict get $values vt]]\
        | [format %.4f [dict get $values tangent_vt]] | [format %.3f [dict get $values n]]\
        | [number [dict get $values i0]] | [dict get $values iterations] |"
    }
  }
  lappend lines ""

  lappend lines "## Temperature laws" ""
  lappend lines "Vt = Vt0 + a (T - T0), n = n0 + b (T - T0), k = k0 (T/T0)^c and I0 = I00 (T/T0)^d, with T0 the\
    absolute temperature of $reference C." ""
  lappend lines "| device | Vds (V) | Vt0 (V) | a (mV/K) | n0 | b (1/K) | k0 (A/V^2) | c | I00 (A) | d |" \
    "|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|"
  dict for {name fit} $fits {
    dict for {bias entry} [dict get $fit biases] {
      set laws [dict get $entry laws]
      lappend lines "| $name | $bias | [format %.4f [dict get $laws vt reference]]\
        | [format %.3f [expr {1000 * [dict get $laws vt slope]}]] | [format %.3f [dict get $laws n reference]]\
        | [number [dict get $laws n slope]] | [number [dict get $laws k reference]]\
        | [format %.3f [dict get $laws k exponent]] | [number [dict get $laws i0 reference]]\
        | [format %.3f [dict get $laws i0 exponent]] |"
    }
  }
  lappend lines ""

  # errors
  lappend lines "## Fit error" ""
  lappend lines "Worst and median relative error in per cent, as worst / median, on the points kept out at the\
    fitted temperatures and on the sweep at $cold C. The last column names each region whose worst error\
    over both sets is over $limit per cent." ""
  lappend lines "| device | Vds (V) | strong, fitted temperatures | strong, $cold C | weak, fitted temperatures | weak, $cold C | over $limit % |" \
    "|---|--:|--:|--:|--:|--:|---|"
  dict for {name fit} $fits {
    dict for {bias entry} [dict get $fit biases] {
      set errors [dict get $entry errors]
      set missed [verdict $entry]
      lappend lines "| $name | $bias | [percent [dict get $errors strong fitted]] | [percent [dict get $errors strong held_out]]\
        | [percent [dict get $errors weak fitted]] | [percent [dict get $errors weak held_out]]\
        | [expr {[llength $missed] ? [join $missed {, }] : {none}}] |"
    }
  }
  lappend lines ""

  lappend lines "## Playback" ""
  lappend lines "Worst and median of |I_play - I_kit| / I_kit in per cent at the same held-out points, at all five\
    temperatures. The last column is the largest difference between the playback and the laws evaluated in\
    Tcl, which checks the subcircuit writer. ngspice echoes six significant digits, so it cannot fall much\
    below 1e-4 per cent." ""
  lappend lines "| device | Vds (V) | strong | weak | playback against the laws (%) |" "|---|--:|--:|--:|--:|"
  dict for {name fit} $fits {
    dict for {bias entry} [dict get $fit biases] {
      set playback [dict get $entry playback]
      lappend lines "| $name | $bias | [percent [dict get $playback strong]] | [percent [dict get $playback weak]]\
        | [format %.2g [dict get $playback law_difference]] |"
    }
  }
  lappend lines ""

  lappend lines "## Gap between the laws" ""
  lappend lines "The table gives, at $reference C, the weak law's current at Vt (I0) and the square law's current at\
    Vt + $margin n phi_t, which is k ($margin n phi_t)^2, and their ratio. Vt is placed by the square law\
    alone. Above the intercept the quotient of the weak law by the square law, I0 exp(x/(n phi_t)) / (k x^2)\
    at Vgs = Vt + x, is smallest at x = 2 n phi_t, where it is e^2 times the ratio. The weak law therefore\
    lies above the square law at every Vgs above Vt when the ratio exceeds e^-2 (0.135), and the two laws\
    meet above Vt only when it does not." ""
  lappend lines "| device | Vds (V) | I0 (A) | k ($margin n phi_t)^2 (A) | ratio | laws meet above Vt |" "|---|--:|--:|--:|--:|---|"
  dict for {name fit} $fits {
    dict for {bias entry} [dict get $fit biases] {
      set gap [dict get $entry gap]
      lappend lines "| $name | $bias | [number [dict get $gap i0]] | [number [dict get $gap square]]\
        | [format %.3f [dict get $gap ratio]] | [expr {[dict get $gap ratio] * exp(2) > 1 ? "no" : "yes"}] |"
    }
  }
  lappend lines ""

  if {[dict size $failures]} {
    lappend lines "## Devices not fitted" ""
    lappend lines "These devices have no fit, no JSON file and no playback, and `gorse fit` exits with an error\
      while any is listed." ""
    lappend lines "| device | reason |" "|---|---|"
    dict for {name message} $failures {
      lappend lines "| $name | [string map {| /} $message] |"
    }
    lappend lines ""
  }

  # operating points
  set points [dict get $inputs operating]
  set corners [dict get $inputs corners]
  if {[dict size $points]} {
    lappend lines "## Operating points" ""
    lappend lines "The delay model's step time reads a device's current where it conducts in a stage: Vgs = Vds = Vdd\
      at the corner's own temperature, with the parameter set of that drain bias. The first table gives the\
      signed error (I_law - I_kit) / I_kit in per cent there, with the law that serves the point (s strong,\
      w weak, j the join between them). The kit's current comes from the same sweeps, and the 100 C of\
      tt_100C_1v80 is swept for this table only, not fitted. The second table gives, for each scaled corner,\
      the error of the law's current ratio to its reference corner against the kit's ratio, which is what\
      a scale factor carries." ""
    set header "| device |"
    set rule "|---|"
    dict for {corner settings} $corners {
      append header " $corner |"
      append rule "--:|"
    }
    lappend lines $header $rule
    set errors {}
    dict for {name entries} $points {
      set row "| $name |"
      dict for {corner settings} $corners {
        set entry [dict get $entries $corner]
        set error [expr {100.0 * ([dict get $entry law] / [dict get $entry kit] - 1.0)}]
        lappend errors $error
        append row " [format %+.1f $error] [string index [dict get $entry law_name] 0] |"
      }
      lappend lines $row
    }
    lappend lines "" "The largest error at an operating point is [format %.1f [largest_magnitude $errors]] per cent." ""
    set header "| device |"
    set rule "|---|"
    set scaled {}
    dict for {corner settings} $corners {
      if {[dict get $settings source] ne "reference"} {
        lappend scaled $corner
        append header " $corner from [dict get $settings source] |"
        append rule "--:|"
      }
    }
    lappend lines $header $rule
    set errors {}
    dict for {name entries} $points {
      set row "| $name |"
      foreach corner $scaled {
        set error [expr {100.0 * [dict get $entries $corner ratio_error]}]
        lappend errors $error
        append row " [format %+.1f $error] |"
      }
      lappend lines $row
    }
    lappend lines "" "The largest ratio error is [format %.1f [largest_magnitude $errors]] per cent." ""
  }

  lappend lines "## Files" ""
  lappend lines "| file | holds |" "|---|---|"
  lappend lines "| [dict get $inputs fits]/DEVICE.json | the fit of each device: per-temperature parameters, laws, errors, gap, held-out points and playback |"
  lappend lines "| [dict get $inputs plots]/device_DEVICE_1v80_${reference}C_log.png | Id on a log scale against Vgs, kit points and both laws |"
  lappend lines "| [dict get $inputs plots]/device_DEVICE_1v80_${reference}C_sqrt.png | sqrt(Id) against Vgs, kit points and both laws |"
  lappend lines "" "The dashed lines of the plots are at Vt - $margin n phi_t and Vt + $margin n phi_t. The build\
    folder is not committed." ""

  lappend lines "## Run" ""
  lappend lines "This report comes from [dict get $inputs run]. It ran [dict get $inputs sessions] ngspice sessions\
    of the kit's models (section [setting device_section]) with one thread each." ""
  return "[join $lines \n]\n"
}
