namespace eval ::gorse::device {}

proc ::gorse::device::subcircuit_name {name bias} {
  return gorse_${name}_[bias_label $bias]
}

proc ::gorse::device::spice_value {value what} {
  if {![finite $value]} {
    error "$what is '$value', not a finite number"
  }
  return [format %.12g $value]
}

# the fitted laws at one drain bias as a B source, temperature from temper
proc ::gorse::device::subcircuit {fit bias} {
  namespace upvar ::gorse::model boltzmann boltzmann charge charge zero_celsius zero_celsius
  set bias [bias_key $fit $bias]
  set laws [dict get $fit biases $bias laws]
  set name [dict get $fit device]
  set what "$name at $bias V"
  set reference [kelvin [setting reference_temperature]]
  if {[dict get $fit polarity] eq "n"} {
    set terminals "d s"
    set vgs "v(g,s)"
    set vds "v(d,s)"
  } else {
    set terminals "s d"
    set vgs "v(s,g)"
    set vds "v(s,d)"
  }

  set lines {}
  lappend lines ".subckt [subcircuit_name $name $bias] d g s b"
  lappend lines ".param vt_ref=[spice_value [dict get $laws vt reference] "$what: Vt"]\
    vt_slope=[spice_value [dict get $laws vt slope] "$what: dVt/dT"]"
  lappend lines "+ n_ref=[spice_value [dict get $laws n reference] "$what: n"]\
    n_slope=[spice_value [dict get $laws n slope] "$what: dn/dT"]"
  lappend lines "+ k_ref=[spice_value [dict get $laws k reference] "$what: k"]\
    k_power=[spice_value [dict get $laws k exponent] "$what: k exponent"]"
  lappend lines "+ i0_ref=[spice_value [dict get $laws i0 reference] "$what: I0"]\
    i0_power=[spice_value [dict get $laws i0 exponent] "$what: I0 exponent"]"
  lappend lines ".func kelvin() {temper+$zero_celsius}"
  lappend lines ".func phit() {[format %.12g $boltzmann]*kelvin()/[format %.12g $charge]}"
  lappend lines ".func vth() {vt_ref+vt_slope*(kelvin()-$reference)}"
  lappend lines ".func slope() {n_ref+n_slope*(kelvin()-$reference)}"
  lappend lines ".func gain() {k_ref*exp(k_power*ln(kelvin()/$reference))}"
  lappend lines ".func ioff() {i0_ref*exp(i0_power*ln(kelvin()/$reference))}"
  lappend lines ".func weak(vgs,vds) {ioff()*exp((vgs-vth())/(slope()*phit()))*(vds<[setting drain_saturation]*phit() ? 1-exp(-vds/phit()) : 1)}"
  lappend lines ".func square(vgs,vds) {gain()*(vds<vgs-vth() ? 2*(vgs-vth())*vds-vds*vds : (vgs-vth())*(vgs-vth()))}"
  lappend lines ".func band() {[setting inversion_margin]*slope()*phit()}"
  # the floor keeps ln() finite at Vds = 0, where the join is multiplied away
  lappend lines ".func join(vgs,vds) {exp(ln(max(weak(vth()-band(),vds),1e-30)) + (vgs-vth()+band())/(2*band())\
    *(ln(max(square(vth()+band(),vds),1e-30)) - ln(max(weak(vth()-band(),vds),1e-30))))}"
  # ngspice 45 fails to parse a ternary whose first branch calls exp(ln()), so the regions
  # are selected by factors of 0 and 1 instead
  lappend lines "bdrain $terminals i = (${vgs}<=vth()-band() ? 1 : 0)*weak($vgs,$vds)\
    + (${vgs}>vth()-band() ? 1 : 0)*(${vgs}<vth()+band() ? 1 : 0)*join($vgs,$vds)\
    + (${vgs}>=vth()+band() ? 1 : 0)*square($vgs,$vds)"
  lappend lines ".ends"
  return [join $lines \n]
}

# one session per temperature: the kit's device and the subcircuit of each bias side by side
proc ::gorse::device::playback_deck {fits biases temperature models section} {
  variable root
  set subcircuits {}
  set instances {}
  set lines {}
  set points {}
  set index 0
  dict for {name fit} $fits {
    incr index
    set gate [expr {[dict get $fit polarity] eq "n" ? "g" : "gp"}]
    set sign [expr {[dict get $fit polarity] eq "n" ? "" : "-"}]
    lappend instances "vk$index k$index 0 0" \
      "xk$index k$index $gate 0 0 [dict get $fit model] w=[dict get $fit w] l=[dict get $fit l]"
    set column 0
    foreach bias $biases {
      incr column
      lappend subcircuits [subcircuit $fit $bias]
      lappend instances "vp${index}_$column p${index}_$column 0 $sign$bias" \
        "xp${index}_$column p${index}_$column $gate 0 0 [subcircuit_name $name $bias]"
    }
  }

  set column 0
  foreach bias $biases {
    incr column
    lappend lines {*}[bias_sweep [lmap fit [dict values $fits] {dict get $fit polarity}] vk $bias]
    set index 0
    dict for {name fit} $fits {
      incr index
      set sign [expr {[dict get $fit polarity] eq "n" ? "-" : ""}]
      lappend lines "let kit$index = ${sign}i(vk$index)" "let play$index = ${sign}i(vp${index}_$column)"
      set held [dict get $fit biases [bias_key $fit $bias] held_out]
      foreach region {strong weak} {
        foreach point [dict get $held $region] {
          lassign $point at vgs
          if {$at != $temperature} {
            continue
          }
          set number [expr {[llength $points] + 1}]
          lappend points [dict create device $name bias $bias region $region vgs $vgs]
          lappend lines "meas dc k$number find kit$index at=$vgs" "meas dc p$number find play$index at=$vgs" \
            "echo point $number kit=\$&k$number play=\$&p$number"
        }
      }
    }
  }
  if {![llength $points]} {
    error "no held-out point at $temperature C to play back"
  }
  set text [::gorse::char::fill_template [file join $root decks playback.sp] [list \
    temperature $temperature models [::gorse::char::model_load $models $section] \
    options [::gorse::char::spice_options [setting device_spice_options]] \
    subcircuits [join $subcircuits \n\n] instances [join $instances \n] points [join $lines \n]]]
  return [list $text $points]
}

# playback error against the kit and the largest difference from the laws evaluated here,
# as device -> bias -> {strong weak law_difference}
proc ::gorse::device::playback {fits biases temperatures runs} {
  set models [models_path]
  set section [setting device_section]
  set texts {}
  set layouts {}
  foreach temperature $temperatures {
    lassign [playback_deck $fits $biases $temperature $models $section] text points
    lappend texts $text
    lappend layouts $points
  }
  set folders [::gorse::char::run_decks $texts -root $runs]

  set errors [dict create]
  set differences [dict create]
  foreach temperature $temperatures folder $folders layout $layouts {
    set values [::gorse::char::read_points [file join $folder ngspice.log] [llength $layout] {kit play}]
    foreach point $layout measured $values {
      dict with point {}
      set kit [dict get $measured kit]
      set play [dict get $measured play]
      set law [law_current [parameters_at [dict get $fits $device] $bias $temperature] $vgs $bias $temperature]
      dict lappend errors [list $device $bias $region] [relative_error $play $kit]
      if {![finite $law] || $law <= 0} {
        error "$device at $bias V and $temperature C: the laws give $law A at Vgs $vgs V"
      }
      dict lappend differences [list $device $bias] [expr {100.0 * abs($play - $law) / $law}]
    }
  }

  set result [dict create]
  dict for {name fit} $fits {
    foreach bias $biases {
      set key [bias_key $fit $bias]
      foreach region {strong weak} {
        set found [expr {[dict exists $errors [list $name $bias $region]] ? [dict get $errors [list $name $bias $region]] : {}}]
        dict set result $name $key $region [summary $found]
      }
      if {![dict exists $differences [list $name $bias]]} {
        error "$name at $bias V: no point was played back"
      }
      dict set result $name $key law_difference [worst [dict get $differences [list $name $bias]]]
    }
  }
  return $result
}
