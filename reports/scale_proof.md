# Scaled corners against direct runs

The scaled tables were compared with direct ngspice runs at points that the anchor calibration never used. The figures come from make proof-full JOBS=8 on this machine with 8 cores, with the change's sources before its commit, on top of commit d43dc46. A table passes when its worst error is within 5 per cent of the direct value or 2 ps, whichever is larger, and a cell passes when every one of its tables does.

Every table is written by the current-source stage model, a chain of one model for each stage of its arc. The factor model, which scales the stages of the reference corner by factors and is calibrated at the anchors, is reported beside it, and writes the candidate of a cell whose stage model failed (method factor), so that its proof still measures that cell. The current-source stage model was chosen as the model family with a probe that ran the full grids of inv_1, nand2_1, nor3_1 and mux2i_2 at tt_100C_1v80 and tt_n40C_1v80.

The tables give the error over that bound in per cent, so 100 is at the bound. The method column names the model that wrote the tables of an arc class (stage or factor). The model columns score the written tables, and the model's worst point also gives its signed error in per cent of the direct value. The factor model columns score the factor model calibrated at the same anchors, which is the written table where the method is factor. The one-factor baseline scales each table by one least-squares factor, and the ratio baseline transfers the ratio of the anchor runs to the reference values. The ratio baseline is not computed for a table whose reference delays come within 2 ps of zero. The uncalibrated columns compare each model before its anchor correction with the anchor runs themselves. The stage model has no such figure on a factor table.

## tt_100C_1v80

34802 points were run, 8608 on the grid and 26194 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | stage | 1378 | 45 (-2.3 %) | 4 | 47 | 7 | 389 | 68 | 83 | 8 | 416 | 77 | 104 | 29 |
| a2bb2o_1 | combinational slew | stage | 1378 | 67 (-3.4 %) | 8 | 202 | 7 | 248 | 39 | 129 | 8 | 152 | 67 | 89 | 10 |
| buf_8 | combinational delay | stage | 1042 | 64 (-3.2 %) | 4 | 72 | 8 | 3071 | 122 | 90 | 13 | 2817 | 98 | 812 | 31 |
| buf_8 | combinational slew | stage | 1042 | 71 (+4.4 %) | 5 | 120 | 12 | 232 | 53 | 84 | 15 | 99 | 54 | 65 | 12 |
| ebufn_4 | combinational delay | stage | 418 | 46 (-2.3 %) | 4 | 47 | 9 | 255 | 85 | 72 | 9 | 295 | 101 | 68 | 29 |
| ebufn_4 | combinational slew | stage | 418 | 47 (-2.4 %) | 4 | 64 | 14 | 239 | 56 | 74 | 13 | 127 | 64 | 53 | 33 |
| ebufn_4 | three_state_disable delay | stage | 482 | 124 (+6.2 %) | 9 | 259 | 17 | 8824 | 52 | 53 | 10 | 6861 | 111 | 143 | 22 |
| ebufn_4 | three_state_disable slew | stage | 482 | 107 (-5.4 %) | 2 | 27 | 5 | 264 | 42 | 28 | 5 | 271 | 44 | 142 | 31 |
| ebufn_4 | three_state_enable delay | stage | 433 | 100 (-5.0 %) | 7 | 312 | 14 | 9675 | 109 | 734 | 19 | 7805 | 115 | 660 | 33 |
| ebufn_4 | three_state_enable slew | stage | 433 | 38 (+1.9 %) | 6 | 64 | 14 | 551 | 51 | 96 | 13 | 294 | 69 | 108 | 16 |
| fa_1 | combinational delay | stage | 4344 | 77 (-3.9 %) | 4 | 99 | 7 | 279 | 65 | 75 | 8 | 433 | 79 | 104 | 35 |
| fa_1 | combinational slew | stage | 4344 | 103 (-5.1 %) | 9 | 192 | 13 | 327 | 47 | 116 | 12 | 251 | 66 | 114 | 14 |
| inv_1 | combinational delay | stage | 1234 | 45 (-2.8 %) | 3 | 82 | 8 | 1368 | 63 | 80 | 9 | 1149 | 85 | 27 | 3 |
| inv_1 | combinational slew | stage | 1234 | 50 (+3.8 %) | 3 | 87 | 9 | 325 | 103 | 137 | 13 | 126 | 25 | 17 | 2 |
| mux2i_2 | combinational delay | stage | 4096 | 53 (-2.6 %) | 3 | 75 | 9 | 1513 | 46 | 1458 | 11 | 1061 | 76 | 406 | 12 |
| mux2i_2 | combinational slew | stage | 4096 | 68 (+3.4 %) | 3 | 146 | 8 | 392 | 79 | 200 | 11 | 180 | 62 | 155 | 9 |
| nand2_1 | combinational delay | stage | 1880 | 46 (-2.3 %) | 2 | 64 | 8 | 1838 | 70 | 1519 | 11 | 2484 | 44 | 44 | 4 |
| nand2_1 | combinational slew | stage | 1880 | 63 (+3.9 %) | 3 | 90 | 8 | 346 | 85 | 161 | 11 | 126 | 54 | 45 | 3 |
| nor3_1 | combinational delay | stage | 2094 | 52 (-2.6 %) | 5 | 140 | 12 | 354 | 42 | 297 | 10 | 621 | 46 | 89 | 11 |
| nor3_1 | combinational slew | stage | 2094 | 89 (+4.5 %) | 4 | 143 | 7 | 490 | 49 | 202 | 8 | 195 | 42 | 153 | 28 |

Passing at tt_100C_1v80: a2bb2o_1, buf_8, inv_1, mux2i_2, nand2_1, nor3_1.

Missing at tt_100C_1v80:

- ebufn_4, worst error +6.2 per cent (5.1 ps) on Z group 2 fall delay at slew 0.2331 ns, load 0.002608 pF
- fa_1, worst error -5.1 per cent (3.9 ps) on COUT group 2 fall slew at slew 1.215 ns, load 0.002349 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor model | one-factor baseline | ratio baseline |
|---|--:|--:|--:|--:|
| 0 to 0.25 | 32198 | 28687 | 9377 | 25255 |
| 0.25 to 0.5 | 2247 | 4709 | 5922 | 4695 |
| 0.5 to 1 | 345 | 1217 | 8320 | 1918 |
| 1 to 2 | 12 | 175 | 7933 | 394 |
| 2 to 5 | 0 | 14 | 2875 | 75 |
| over 5 | 0 | 0 | 375 | 93 |

The ratio baseline is not computed at 2372 of the 34802 points.

## tt_n40C_1v80

34162 points were run, 8448 on the grid and 25714 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | stage | 1378 | 40 (-2.0 %) | 4 | 56 | 7 | 399 | 67 | 48 | 8 | 316 | 96 | 96 | 29 |
| a2bb2o_1 | combinational slew | stage | 1378 | 64 (+3.2 %) | 3 | 122 | 6 | 332 | 42 | 91 | 6 | 157 | 104 | 82 | 8 |
| buf_8 | combinational delay | stage | 1042 | 52 (-2.6 %) | 3 | 147 | 12 | 2480 | 103 | 70 | 15 | 6224 | 135 | 721 | 28 |
| buf_8 | combinational slew | stage | 1042 | 57 (-2.9 %) | 4 | 114 | 11 | 334 | 54 | 125 | 13 | 171 | 74 | 106 | 10 |
| ebufn_4 | combinational delay | stage | 418 | 36 (-1.8 %) | 3 | 57 | 9 | 253 | 63 | 55 | 10 | 319 | 122 | 56 | 27 |
| ebufn_4 | combinational slew | stage | 418 | 33 (+1.7 %) | 3 | 74 | 11 | 340 | 50 | 95 | 12 | 164 | 68 | 46 | 20 |
| ebufn_4 | three_state_disable delay | stage | 482 | 87 (-4.4 %) | 6 | 292 | 13 | 7745 | 70 | 46 | 11 | 2586 | 70 | 83 | 13 |
| ebufn_4 | three_state_disable slew | stage | 482 | 154 (-7.7 %) | 3 | 25 | 4 | 304 | 40 | 24 | 4 | 297 | 37 | 144 | 30 |
| ebufn_4 | three_state_enable delay | stage | 433 | 51 (-2.6 %) | 4 | 92 | 11 | 710 | 75 | 108 | 12 | 524 | 126 | 96 | 10 |
| ebufn_4 | three_state_enable slew | stage | 433 | 38 (+1.9 %) | 5 | 65 | 10 | 1058 | 47 | 113 | 14 | 529 | 84 | 257 | 15 |
| fa_1 | combinational delay | stage | 4024 | 62 (-3.1 %) | 4 | 81 | 8 | 349 | 59 | 77 | 9 | 322 | 104 | 130 | 36 |
| fa_1 | combinational slew | stage | 4024 | 95 (-4.7 %) | 6 | 164 | 10 | 426 | 43 | 188 | 9 | 186 | 81 | 157 | 13 |
| inv_1 | combinational delay | stage | 1234 | 62 (-4.3 %) | 2 | 131 | 12 | 843 | 80 | 86 | 11 | 1561 | 104 | 30 | 4 |
| inv_1 | combinational slew | stage | 1234 | 35 (+2.1 %) | 3 | 72 | 7 | 474 | 75 | 193 | 12 | 191 | 66 | 24 | 2 |
| mux2i_2 | combinational delay | stage | 4096 | 58 (-5.2 %) | 3 | 127 | 9 | 584 | 66 | 291 | 13 | 1526 | 111 | 215 | 8 |
| mux2i_2 | combinational slew | stage | 4096 | 62 (-3.1 %) | 4 | 90 | 7 | 612 | 67 | 250 | 12 | 248 | 63 | 168 | 9 |
| nand2_1 | combinational delay | stage | 1880 | 68 (-4.0 %) | 2 | 110 | 9 | 1169 | 86 | 1776 | 13 | 3605 | 81 | 34 | 4 |
| nand2_1 | combinational slew | stage | 1880 | 41 (+2.2 %) | 2 | 86 | 7 | 508 | 68 | 229 | 12 | 162 | 50 | 44 | 4 |
| nor3_1 | combinational delay | stage | 2094 | 43 (-9.8 %) | 4 | 120 | 12 | 1039 | 63 | 969 | 13 | 465 | 89 | 254 | 12 |
| nor3_1 | combinational slew | stage | 2094 | 72 (-3.6 %) | 4 | 83 | 6 | 732 | 33 | 219 | 7 | 324 | 56 | 153 | 21 |

Passing at tt_n40C_1v80: a2bb2o_1, buf_8, fa_1, inv_1, mux2i_2, nand2_1, nor3_1.

Missing at tt_n40C_1v80:

- ebufn_4, worst error -7.7 per cent (25.8 ps) on Z group 2 fall slew at slew 0.6652 ns, load 0.0005 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor model | one-factor baseline | ratio baseline |
|---|--:|--:|--:|--:|
| 0 to 0.25 | 32074 | 28108 | 9241 | 24872 |
| 0.25 to 0.5 | 1913 | 4346 | 5872 | 4630 |
| 0.5 to 1 | 172 | 1530 | 8340 | 1673 |
| 1 to 2 | 3 | 175 | 6628 | 448 |
| 2 to 5 | 0 | 3 | 3620 | 107 |
| over 5 | 0 | 0 | 461 | 60 |

The ratio baseline is not computed at 2372 of the 34162 points.

## What the points are unseen by

The calibration never reads a proof point. The stage model's form and anchor rule were chosen on the selection corner tt_060C_1v80, which is never written (reports/stage_selection.md), and config/stage.tcl fixes that choice in the full proofs' stamp. Before the choice was fixed, full proofs at both written corners with the carried form and the plan's anchor rule had been run and seen: development full proofs of several cells while the chained model was built, and a full proof of every cell in the make proof-full run whose selection chose the additive form with three anchors on every axis. In that run nand2_1 passed at tt_100C_1v80 (worst error +3.8 per cent, 1.2 ps), and with the chosen form it misses there. The points are therefore unseen by the calibration and the selection only. These are the full proofs of `make proof-full`, every grid point and midpoint of every table that is not an anchor, each with every side state of its group.

No draw with a check seed was reported.
