# kit devices, sizes in um
# nfet_01v8 and pfet_01v8_hvt take the hd cells' most common size, the lvt devices the smallest
# bin that the kit's models accept, and pfet_01v8 (unused by the hd cells) the hvt pull-up's size.
# The other widths of the listed cells are fitted on their own, because at W 0.42 the hvt pull-up
# carries 1.6 times the current per um of W 1.0 at 0.45 V and its temperature ratio differs
set devices {
  nfet_01v8         {model sky130_fd_pr__nfet_01v8     polarity n w 0.65 l 0.15}
  pfet_01v8_hvt     {model sky130_fd_pr__pfet_01v8_hvt polarity p w 1.0  l 0.15}
  nfet_01v8_lvt     {model sky130_fd_pr__nfet_01v8_lvt polarity n w 0.42 l 0.15}
  pfet_01v8_lvt     {model sky130_fd_pr__pfet_01v8_lvt polarity p w 0.42 l 0.35}
  pfet_01v8         {model sky130_fd_pr__pfet_01v8     polarity p w 1.0  l 0.15}
  nfet_01v8_w0p42   {model sky130_fd_pr__nfet_01v8     polarity n w 0.42 l 0.15}
  pfet_01v8_hvt_w0p42 {model sky130_fd_pr__pfet_01v8_hvt polarity p w 0.42 l 0.15}
  pfet_01v8_hvt_w0p94 {model sky130_fd_pr__pfet_01v8_hvt polarity p w 0.94 l 0.15}
}

# kit and model section
set device_kit sky130A
set device_library sky130_fd_sc_hd
set device_section tt

# temperatures (C), one ngspice session each
set device_temperatures {-40 0 25 85 125}
set held_out_temperature 0
# swept only to compare the laws with the kit at a corner's own temperature, never fitted
set operating_temperatures {100}
set reference_temperature 25

# solver settings of the device sweeps and their playback, over those of config/grids.tcl. Without
# HSPICE compatibility mode, drain currents near ngspice's default abstol of 1 pA came out up to 5 per cent
# from that mode's (pfet_01v8_lvt at 10 pA); at 1e-15 A every current above 1 pA agrees with it within
# 1e-4 at the same cost (doc/method.rst, Model load)
set device_spice_options {abstol 1e-15}

# gate sweep (V); the drain biases are the distinct supplies of config/corners.tcl. It starts
# below 0 V because pfet_01v8_lvt's weak region lies below 0 V at 85 and 125 C
set gate_sweep {start -0.5 stop 1.8 step 0.01}

# regions, in multiples of n phi_t either side of Vt
set inversion_margin 2

# the weak fit needs a saturated drain, Vds above this many phi_t
set drain_saturation 3

# A weak-region point must carry at least floor_factor times the bulk current at the same bias.
# Junction leakage, GIDL and gmin leave through the bulk, so above the floor they make up at most
# a tenth of the drain current and the channel's exponential law dominates. The current at
# Vgs = 0 would not serve as the floor, since in the lvt devices it is already channel current.
set floor_factor 10

# every held_out_every-th point of a region's sequence, counted from its lowest Vgs, is kept out
set held_out_every 5

# start of the region iteration: n of the paper's typical value, and Vt from the tangent at the
# steepest point of sqrt(Id), the usual extrapolation in saturation
set initial_n 1.5
set iteration_limit 50

# fewest points that a region fit takes
set fewest_points 3

# the specification's worst fit error in each region, in per cent
set fit_error_limit 15
