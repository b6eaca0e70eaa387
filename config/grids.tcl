# reference grids: slew range (ns), load range (pF) and point counts, geometric on both axes
set grids {
  tt_025C_1v80 {
    inv_1   {slew {0.01 1.5} load {0.0005 0.181284} points {7 7}}
    nand2_1 {slew {0.01 1.5} load {0.0005 0.166636} points {7 7}}
    nor3_1  {slew {0.01 1.5} load {0.0005 0.052195} points {7 7}}
    buf_8   {slew {0.01 5.0} load {0.0005 5.0}      points {7 7}}
    a2bb2o_1 {slew {0.01 1.5} load {0.0005 0.158396} points {7 7}}
    mux2i_2  {slew {0.01 1.5} load {0.0005 0.108042} points {7 7}}
    fa_1     {slew {0.01 1.5} load {0.0005 0.156565} points {7 7}}
    ebufn_4  {slew {0.01 1.5} load {0.0005 0.22494}  points {7 7}}
  }
}

# reference corners whose grids follow the cells' own transitions there: every cell's pilot on the
# provisional grid (the from corner's, slews times slew_scale) gives the slew axis, from the fastest
# output transition at the lightest load over span; each cell's loads then reach the load at which its
# slowest transition, linear between the pilot's two loads, equals the largest slew
set derived_grids {
  tt_025C_0v90 {from tt_025C_1v80 slew_scale 4.3 span 150 points {7 7}}
  tt_025C_0v45 {from tt_025C_1v80 slew_scale 12000 span 150 points {7 7}}
}

# solver settings shared by every deck
set spice_options {gmin 1e-16 method gear reltol 1e-4}

# resistance (ohm) that pulls a three-state output toward the other rail in a disable run
# the driven output must stay within 0.05 of the supply of its rail against it: at 0.9 V 680 kohm is the
# least that holds, at 0.45 V 1.5 Gohm, and 20 Gohm never moves Z past the far threshold at 0.45 V
set disable_pull {tt_025C_1v80 50e3 tt_100C_1v80 50e3 tt_n40C_1v80 50e3 tt_060C_1v80 50e3 tt_025C_0v90 1e6 tt_025C_0v45 2e9}

# a disable's largest time step is its delay at the fastest slew over this count
set disable_steps 128

# a set of this many points or more is split into sweep_sessions ngspice sessions run side by side
set sweep_sessions 2
set split_points 400
