# Choice of the stage model's form

Every candidate form and anchor rule of the stage model was scored on every grid point and midpoint of every table of the stage model at the selection corner tt_060C_1v80, which is never written. A table's score is its worst error over the bound (5 per cent or 2 ps), so 100 is at the bound. The figures come from make proof-full JOBS=8 on this machine with 8 cores, with the change's sources before its commit, on top of commit 133fbe2.

| form | anchor rule | tables | within the bound | worst | median |
|---|---|--:|--:|--:|--:|
| additive | plan | 132 | 132 | 82 | 40 |
| additive | three | 132 | 132 | 82 | 41 |
| carried | plan | 132 | 132 | 82 | 40 |
| carried | three | 132 | 132 | 84 | 41 |
| model | plan | 132 | 127 | 135 | 49 |
| model | three | 132 | 118 | 180 | 55 |

The best is carried/plan, and config/stage.tcl fixes carried/plan.

## Second nodes

An arc whose chain carries a series node is modelled at the selection corner with one node a stage and with the series node as a second node. Its reference misfit is the model's worst error against the reference's own table over the whole grid, in per cent of the bound. The arc takes the second node where its one-node misfit is over 100 and the second node lowers it by more than 10. A second node that its surfaces do not drive with the output is refused before the fit, and a cell's two-node model fails as a whole where any of its fits fails.

| cell | arc | series node | one node | two nodes | second node |
|---|---|---|--:|--:|---|
| fa_1 | A rise to COUT rise with B=0, CIN=1 | a_382_47_h | 100 | failed | not taken |
| fa_1 | A fall to COUT fall with B=0, CIN=1 | a_208_413_h | 92 | failed | not taken |
| fa_1 | A rise to COUT rise with B=1, CIN=0 | a_208_47_h | 89 | failed | not taken |
| fa_1 | A fall to COUT fall with B=1, CIN=0 | a_382_413_h | 85 | failed | not taken |
| fa_1 | B rise to COUT rise with A=0, CIN=1 | a_382_47_h | 104 | failed | not taken |
| fa_1 | B fall to COUT fall with A=0, CIN=1 | a_208_47_h | 113 | refused | not taken |
| fa_1 | B rise to COUT rise with A=1, CIN=0 | a_208_413_h | 101 | refused | not taken |
| fa_1 | B fall to COUT fall with A=1, CIN=0 | a_382_413_h | 135 | failed | not taken |
| fa_1 | CIN rise to COUT rise with A=0, B=1 | a_208_47_h | 133 | failed | not taken |
| fa_1 | CIN fall to COUT fall with A=0, B=1 | a_208_47_h | 137 | failed | not taken |
| fa_1 | CIN rise to COUT rise with A=1, B=0 | a_208_413_h | 73 | failed | not taken |
| fa_1 | CIN fall to COUT fall with A=1, B=0 | a_208_413_h | 233 | failed | not taken |
| fa_1 | A rise to SUM rise with B=0, CIN=0 | a_738_47_h | 153 | failed | not taken |
| fa_1 | A fall to SUM fall with B=0, CIN=0 | a_1091_413_h | 176 | failed | not taken |
| fa_1 | A rise to SUM rise with B=1, CIN=1 | a_1091_47_h | 156 | failed | not taken |
| fa_1 | A fall to SUM fall with B=1, CIN=1 | a_738_413_h | 191 | failed | not taken |
| fa_1 | A rise to SUM fall with B=0, CIN=1 | a_1091_47_h, a_382_47_h | 85 | failed | not taken |
| fa_1 | A fall to SUM rise with B=0, CIN=1 | a_1091_47_h, a_208_413_h | 64 | failed | not taken |
| fa_1 | A rise to SUM fall with B=1, CIN=0 | a_1091_413_h, a_208_47_h | 142 | failed | not taken |
| fa_1 | A fall to SUM rise with B=1, CIN=0 | a_1091_413_h, a_382_413_h | 75 | failed | not taken |
| fa_1 | B rise to SUM rise with A=0, CIN=0 | a_738_47_h | 134 | failed | not taken |
| fa_1 | B fall to SUM fall with A=0, CIN=0 | a_1091_413_h | 120 | failed | not taken |
| fa_1 | B rise to SUM rise with A=1, CIN=1 | a_1091_47_h | 59 | failed | not taken |
| fa_1 | B fall to SUM fall with A=1, CIN=1 | a_738_413_h | 136 | failed | not taken |
| fa_1 | B rise to SUM fall with A=0, CIN=1 | a_1091_47_h, a_382_47_h | 112 | failed | not taken |
| fa_1 | B fall to SUM rise with A=0, CIN=1 | a_1091_47_h, a_208_47_h | 87 | refused | not taken |
| fa_1 | B rise to SUM fall with A=1, CIN=0 | a_1091_413_h, a_208_413_h | 135 | refused | not taken |
| fa_1 | B fall to SUM rise with A=1, CIN=0 | a_1091_413_h, a_382_413_h | 85 | failed | not taken |
| fa_1 | CIN rise to SUM rise with A=0, B=0 | a_738_47_h | 152 | failed | not taken |
| fa_1 | CIN fall to SUM fall with A=0, B=0 | a_1091_47_h | 213 | refused | not taken |
| fa_1 | CIN rise to SUM rise with A=1, B=1 | a_1091_413_h | 124 | refused | not taken |
| fa_1 | CIN fall to SUM fall with A=1, B=1 | a_738_413_h | 118 | failed | not taken |
| fa_1 | CIN rise to SUM fall with A=0, B=1 | a_1091_413_h, a_208_47_h | 140 | failed | not taken |
| fa_1 | CIN fall to SUM rise with A=0, B=1 | a_1091_47_h, a_208_47_h | 72 | failed | not taken |
| fa_1 | CIN rise to SUM fall with A=1, B=0 | a_1091_413_h, a_208_413_h | 109 | failed | not taken |
| fa_1 | CIN fall to SUM rise with A=1, B=0 | a_1091_47_h, a_208_413_h | 93 | failed | not taken |
| mux2i_2 | A0 rise to Y fall with A1=0, S=0 | a_361_297_h | 592 | 116 | taken |
| mux2i_2 | A0 fall to Y rise with A1=0, S=0 | a_361_297_h | 424 | 88 | taken |
| mux2i_2 | A0 rise to Y fall with A1=1, S=0 | a_193_47_h | 376 | 81 | taken |
| mux2i_2 | A0 fall to Y rise with A1=1, S=0 | a_193_47_h | 258 | 110 | taken |
| mux2i_2 | A1 rise to Y fall with A0=0, S=1 | a_193_297_h | 590 | 120 | taken |
| mux2i_2 | A1 fall to Y rise with A0=0, S=1 | a_193_297_h | 421 | 88 | taken |
| mux2i_2 | A1 rise to Y fall with A0=1, S=1 | a_361_47_h | 375 | 85 | taken |
| mux2i_2 | A1 fall to Y rise with A0=1, S=1 | a_361_47_h | 259 | 110 | taken |
| mux2i_2 | S rise to Y rise with A0=1, A1=0 | a_361_297_h | 168 | 69 | taken |
| mux2i_2 | S fall to Y fall with A0=1, A1=0 | a_361_47_h | 97 | 37 | not taken |
| mux2i_2 | S rise to Y fall with A0=0, A1=1 | a_193_47_h | 417 | 161 | taken |
| mux2i_2 | S fall to Y rise with A0=0, A1=1 | a_193_297_h | 272 | 59 | taken |
| a2bb2o_1 | A1_N fall to X rise with A2_N=0, B1=0, B2=0 | a_226_297_h | 55 | 58 | not taken |
| a2bb2o_1 | A1_N rise to X fall with A2_N=0, B1=0, B2=1 | a_556_47_h | 92 | 94 | not taken |
| a2bb2o_1 | A1_N fall to X rise with A2_N=0, B1=0, B2=1 | a_226_297_h, a_556_47_h | 65 | 147 | not taken |
| a2bb2o_1 | A1_N fall to X rise with A2_N=0, B1=1, B2=0 | a_226_297_h | 57 | 59 | not taken |
| a2bb2o_1 | A2_N rise to X fall with A1_N=0, B1=0, B2=1 | a_556_47_h | 73 | 71 | not taken |
| a2bb2o_1 | A2_N fall to X rise with A1_N=0, B1=0, B2=1 | a_556_47_h | 82 | 133 | not taken |
| a2bb2o_1 | B1 rise to X rise with A1_N=0, A2_N=1, B2=1 | a_556_47_h | 85 | 32 | not taken |
| a2bb2o_1 | B1 fall to X fall with A1_N=0, A2_N=1, B2=1 | a_489_413_h | 132 | 123 | not taken |
| a2bb2o_1 | B1 rise to X rise with A1_N=1, A2_N=0, B2=1 | a_556_47_h | 86 | 31 | not taken |
| a2bb2o_1 | B1 fall to X fall with A1_N=1, A2_N=0, B2=1 | a_489_413_h | 132 | 123 | not taken |
| a2bb2o_1 | B1 rise to X rise with A1_N=1, A2_N=1, B2=1 | a_556_47_h | 88 | 31 | not taken |
| a2bb2o_1 | B1 fall to X fall with A1_N=1, A2_N=1, B2=1 | a_489_413_h | 133 | 123 | taken |
| a2bb2o_1 | B2 fall to X fall with A1_N=0, A2_N=1, B1=1 | a_489_413_h | 117 | 120 | not taken |
| a2bb2o_1 | B2 fall to X fall with A1_N=1, A2_N=0, B1=1 | a_489_413_h | 117 | 120 | not taken |
| a2bb2o_1 | B2 fall to X fall with A1_N=1, A2_N=1, B1=1 | a_489_413_h | 116 | 120 | not taken |
| ebufn_4 | TE_B fall to Z fall with A=0 | a_393_47_h | 150 | 147 | not taken |
| ebufn_4 | TE_B fall to Z rise with A=1 | a_320_309_h | 270 | 250 | taken |
| ebufn_4 | TE_B rise to Z rise with A=0 | a_393_47_h | 258 | 87 | taken |
| ebufn_4 | TE_B rise to Z fall with A=1 | a_320_309_h | 1237 | 157 | taken |
| nor3_1 | A fall to Y rise with B=0, C=0 | a_109_297_h | 482 | 98 | taken |
| nor3_1 | B fall to Y rise with A=0, C=0 | a_109_297_h | 168 | 90 | taken |
| nand2_1 | B rise to Y fall with A=1 | a_113_47_h | 176 | 30 | taken |

Second nodes refused before the fit, and two-node models that failed:

- fa_1, every arc with a series node: the two-node model of the cell failed as a whole, sky130_fd_sc_hd__fa_1 A fall to SUM rise with B=1, CIN=0, stage to SUM: the fit of C and Cc did not settle in 30 rounds (last C 2.851e-16 F, Cc 1e-18 F)
- fa_1 B fall to COUT fall with A=0, CIN=1: the node surface gives -2.577e-14 A into the second node a_208_47_h at 0.45 V with the inner node a_76_199_h at half the supply after the input's edge, the wrong sign for a node that follows a rise output
- fa_1 B rise to COUT rise with A=1, CIN=0: the node surface gives 2.096e-14 A into the second node a_208_413_h at 1.35 V with the inner node a_76_199_h at half the supply after the input's edge, the wrong sign for a node that follows a fall output
- fa_1 B fall to SUM rise with A=0, CIN=1: the node surface gives -2.577e-14 A into the second node a_208_47_h at 0.45 V with the inner node a_76_199_h at half the supply after the input's edge, the wrong sign for a node that follows a rise output
- fa_1 B rise to SUM fall with A=1, CIN=0: the node surface gives 2.096e-14 A into the second node a_208_413_h at 1.35 V with the inner node a_76_199_h at half the supply after the input's edge, the wrong sign for a node that follows a fall output
- fa_1 CIN fall to SUM fall with A=0, B=0: the node surface gives -2.44e-14 A into the second node a_1091_47_h at 0.45 V with the inner node a_995_47_h at half the supply after the input's edge, the wrong sign for a node that follows a rise output
- fa_1 CIN rise to SUM rise with A=1, B=1: the node surface gives 2.092e-14 A into the second node a_1091_413_h at 1.35 V with the inner node a_995_47_h at half the supply after the input's edge, the wrong sign for a node that follows a fall output
