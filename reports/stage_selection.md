# Choice of the stage model's form

Every candidate form and anchor rule of the stage model was scored on every grid point and midpoint of every single-stage table at the selection corner tt_060C_1v80, which is never written. A table's score is its worst error over the bound (5 per cent or 2 ps), so 100 is at the bound. The figures come from the runs of make proof-full JOBS=8 on this machine with 8 cores, with the change's sources before its commit, on top of commit 41af3b4.

| form | anchor rule | tables | within the bound | worst | median |
|---|---|--:|--:|--:|--:|
| additive | plan | 24 | 22 | 149 | 43 |
| additive | three | 24 | 22 | 149 | 44 |
| carried | plan | 24 | 22 | 148 | 42 |
| carried | three | 24 | 22 | 148 | 43 |
| model | plan | 24 | 21 | 270 | 56 |
| model | three | 24 | 17 | 270 | 78 |

The best is carried/plan, and config/stage.tcl fixes carried/plan.
