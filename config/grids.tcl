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

# solver settings shared by every deck
set spice_options {gmin 1e-16 method gear reltol 1e-4}

# resistance (ohm) that pulls a three-state output toward the other rail in a disable run
set disable_pull {tt_025C_1v80 50e3 tt_100C_1v80 50e3 tt_n40C_1v80 50e3}

# a set of this many points or more is split into sweep_sessions ngspice sessions run side by side
set sweep_sessions 2
set split_points 400
