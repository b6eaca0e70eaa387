# Choice of the stage model's form

Every candidate form and anchor rule of the stage model was scored on every grid point and midpoint of every table of the stage model at the selection corner tt_060C_1v80, which is never written. A table's score is its worst error over the bound (5 per cent or 2 ps), so 100 is at the bound. The figures come from make proof-full JOBS=8 on this machine with 8 cores, with the change's sources before its commit, on top of commit 841f393.

| form | anchor rule | tables | within the bound | worst | median |
|---|---|--:|--:|--:|--:|
| additive | plan | 132 | 128 | 150 | 41 |
| additive | three | 132 | 129 | 150 | 41 |
| carried | plan | 132 | 128 | 149 | 40 |
| carried | three | 132 | 128 | 149 | 41 |
| model | plan | 132 | 118 | 729 | 54 |
| model | three | 132 | 110 | 705 | 65 |

The best is additive/three, and config/stage.tcl fixes additive/three.
