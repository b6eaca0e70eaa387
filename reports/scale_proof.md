# Scaled corners against direct runs

The scaled tables were compared with direct ngspice runs at points that the anchor calibration never used. The figures come from make proof-full JOBS=8 on this machine with 8 cores, with the change's sources before its commit, on top of commit 133fbe2. A table passes when its worst error is within 5 per cent of the direct value or 2 ps, whichever is larger, and a cell passes when every one of its tables does.

Every table is written by the current-source stage model, a chain of one model for each stage of its arc. The factor model, which scales the stages of the reference corner by factors and is calibrated at the anchors, is reported beside it, and writes the candidate of a cell whose stage model failed (method factor), so that its proof still measures that cell. The current-source stage model was chosen as the model family with a probe that ran the full grids of inv_1, nand2_1, nor3_1 and mux2i_2 at tt_100C_1v80 and tt_n40C_1v80.

The tables give the error over that bound in per cent, so 100 is at the bound. The method column names the model that wrote the tables of an arc class (stage or factor). The model columns score the written tables, and the model's worst point also gives its signed error in per cent of the direct value. The factor model columns score the factor model calibrated at the same anchors, which is the written table where the method is factor. The one-factor baseline scales each table by one least-squares factor, and the ratio baseline transfers the ratio of the anchor runs to the reference values. The ratio baseline is not computed for a table whose reference delays come within 2 ps of zero. The uncalibrated columns compare each model before its anchor correction with the anchor runs themselves. The stage model has no such figure on a factor table.

## tt_100C_1v80

34802 points were run, 8608 on the grid and 26194 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | stage | 1378 | 45 (-2.3 %) | 5 | 47 | 7 | 389 | 68 | 83 | 8 | 416 | 77 | 106 | 28 |
| a2bb2o_1 | combinational slew | stage | 1378 | 70 (-3.5 %) | 8 | 203 | 7 | 247 | 39 | 128 | 8 | 152 | 67 | 93 | 9 |
| buf_8 | combinational delay | stage | 1042 | 58 (-2.9 %) | 4 | 72 | 8 | 3071 | 122 | 90 | 13 | 2817 | 98 | 809 | 33 |
| buf_8 | combinational slew | stage | 1042 | 63 (+3.9 %) | 5 | 121 | 12 | 231 | 53 | 85 | 15 | 99 | 54 | 65 | 13 |
| ebufn_4 | combinational delay | stage | 418 | 47 (-2.3 %) | 4 | 47 | 9 | 255 | 85 | 72 | 9 | 295 | 101 | 66 | 32 |
| ebufn_4 | combinational slew | stage | 418 | 50 (-2.5 %) | 4 | 64 | 14 | 239 | 56 | 73 | 13 | 127 | 64 | 58 | 31 |
| ebufn_4 | three_state_disable delay | stage | 482 | 128 (+6.4 %) | 7 | 256 | 14 | 8824 | 53 | 36 | 8 | 6843 | 119 | 141 | 23 |
| ebufn_4 | three_state_disable slew | stage | 482 | 97 (-4.8 %) | 2 | 27 | 5 | 264 | 42 | 28 | 5 | 271 | 42 | 139 | 32 |
| ebufn_4 | three_state_enable delay | stage | 433 | 99 (-5.0 %) | 7 | 304 | 14 | 9680 | 109 | 737 | 20 | 7805 | 115 | 589 | 37 |
| ebufn_4 | three_state_enable slew | stage | 433 | 38 (+1.9 %) | 6 | 64 | 14 | 550 | 51 | 95 | 13 | 294 | 69 | 111 | 15 |
| fa_1 | combinational delay | stage | 4344 | 78 (-3.9 %) | 4 | 99 | 7 | 279 | 65 | 75 | 8 | 433 | 79 | 107 | 37 |
| fa_1 | combinational slew | stage | 4344 | 104 (-5.2 %) | 9 | 192 | 13 | 329 | 47 | 117 | 12 | 251 | 66 | 117 | 14 |
| inv_1 | combinational delay | stage | 1234 | 45 (-2.8 %) | 3 | 82 | 8 | 1368 | 63 | 80 | 9 | 1149 | 85 | 34 | 4 |
| inv_1 | combinational slew | stage | 1234 | 49 (+2.4 %) | 3 | 87 | 9 | 325 | 103 | 137 | 13 | 126 | 25 | 16 | 2 |
| mux2i_2 | combinational delay | stage | 4096 | 55 (-2.8 %) | 3 | 75 | 9 | 1513 | 46 | 1458 | 11 | 1061 | 76 | 397 | 13 |
| mux2i_2 | combinational slew | stage | 4096 | 59 (+2.9 %) | 3 | 146 | 8 | 392 | 79 | 200 | 11 | 180 | 62 | 157 | 8 |
| nand2_1 | combinational delay | stage | 1880 | 46 (-2.3 %) | 2 | 64 | 8 | 1838 | 70 | 1519 | 11 | 2484 | 44 | 45 | 4 |
| nand2_1 | combinational slew | stage | 1880 | 62 (+3.8 %) | 3 | 90 | 7 | 346 | 85 | 161 | 11 | 126 | 54 | 36 | 3 |
| nor3_1 | combinational delay | stage | 2094 | 50 (-2.5 %) | 5 | 140 | 12 | 354 | 42 | 297 | 10 | 621 | 46 | 88 | 13 |
| nor3_1 | combinational slew | stage | 2094 | 91 (+4.6 %) | 4 | 143 | 7 | 490 | 49 | 202 | 8 | 195 | 42 | 205 | 27 |

Passing at tt_100C_1v80: a2bb2o_1, buf_8, inv_1, mux2i_2, nand2_1, nor3_1.

Missing at tt_100C_1v80:

- ebufn_4, worst error +6.4 per cent (5.0 ps) on Z group 2 fall delay at slew 0.1947 ns, load 0.001384 pF
- fa_1, worst error -5.2 per cent (4.0 ps) on COUT group 2 fall slew at slew 1.215 ns, load 0.002349 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor model | one-factor baseline | ratio baseline |
|---|--:|--:|--:|--:|
| 0 to 0.25 | 32169 | 28721 | 9386 | 25256 |
| 0.25 to 0.5 | 2283 | 4695 | 5914 | 4700 |
| 0.5 to 1 | 339 | 1193 | 8319 | 1914 |
| 1 to 2 | 11 | 177 | 7935 | 392 |
| 2 to 5 | 0 | 16 | 2872 | 75 |
| over 5 | 0 | 0 | 376 | 93 |

The ratio baseline is not computed at 2372 of the 34802 points.

## tt_n40C_1v80

34162 points were run, 8448 on the grid and 25714 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | stage | 1378 | 41 (-2.1 %) | 4 | 56 | 7 | 399 | 67 | 48 | 8 | 316 | 96 | 97 | 31 |
| a2bb2o_1 | combinational slew | stage | 1378 | 66 (+3.3 %) | 3 | 122 | 6 | 330 | 42 | 91 | 6 | 157 | 104 | 85 | 8 |
| buf_8 | combinational delay | stage | 1042 | 55 (-2.7 %) | 4 | 147 | 12 | 2480 | 103 | 70 | 15 | 6224 | 135 | 719 | 29 |
| buf_8 | combinational slew | stage | 1042 | 60 (-3.0 %) | 4 | 114 | 11 | 334 | 54 | 125 | 14 | 171 | 74 | 104 | 10 |
| ebufn_4 | combinational delay | stage | 418 | 36 (-1.8 %) | 3 | 57 | 9 | 253 | 63 | 55 | 10 | 319 | 122 | 56 | 27 |
| ebufn_4 | combinational slew | stage | 418 | 31 (+1.6 %) | 3 | 74 | 11 | 342 | 50 | 96 | 12 | 164 | 68 | 47 | 21 |
| ebufn_4 | three_state_disable delay | stage | 482 | 103 (-5.1 %) | 4 | 228 | 11 | 7759 | 65 | 42 | 6 | 2556 | 71 | 82 | 9 |
| ebufn_4 | three_state_disable slew | stage | 482 | 175 (-8.7 %) | 2 | 25 | 4 | 303 | 40 | 24 | 4 | 297 | 37 | 138 | 30 |
| ebufn_4 | three_state_enable delay | stage | 433 | 47 (-2.4 %) | 5 | 92 | 11 | 710 | 75 | 108 | 12 | 524 | 126 | 105 | 18 |
| ebufn_4 | three_state_enable slew | stage | 433 | 45 (+2.3 %) | 5 | 65 | 10 | 1059 | 47 | 116 | 14 | 529 | 84 | 340 | 15 |
| fa_1 | combinational delay | stage | 4024 | 62 (-3.1 %) | 4 | 81 | 8 | 349 | 59 | 77 | 9 | 322 | 104 | 142 | 36 |
| fa_1 | combinational slew | stage | 4024 | 95 (-4.8 %) | 6 | 164 | 10 | 426 | 43 | 188 | 9 | 186 | 81 | 157 | 12 |
| inv_1 | combinational delay | stage | 1234 | 63 (-4.3 %) | 2 | 131 | 12 | 843 | 80 | 86 | 11 | 1561 | 104 | 30 | 4 |
| inv_1 | combinational slew | stage | 1234 | 35 (+4.2 %) | 3 | 72 | 7 | 474 | 75 | 193 | 12 | 191 | 66 | 21 | 2 |
| mux2i_2 | combinational delay | stage | 4096 | 58 (-2.9 %) | 2 | 127 | 9 | 584 | 66 | 291 | 13 | 1526 | 111 | 206 | 9 |
| mux2i_2 | combinational slew | stage | 4096 | 62 (-3.1 %) | 4 | 89 | 7 | 610 | 67 | 248 | 12 | 248 | 63 | 159 | 8 |
| nand2_1 | combinational delay | stage | 1880 | 68 (-4.0 %) | 2 | 110 | 9 | 1169 | 86 | 1776 | 13 | 3605 | 81 | 37 | 5 |
| nand2_1 | combinational slew | stage | 1880 | 44 (+2.2 %) | 2 | 86 | 7 | 508 | 68 | 229 | 12 | 162 | 50 | 51 | 4 |
| nor3_1 | combinational delay | stage | 2094 | 43 (-9.9 %) | 3 | 120 | 12 | 1039 | 63 | 969 | 13 | 465 | 89 | 215 | 16 |
| nor3_1 | combinational slew | stage | 2094 | 77 (-3.8 %) | 5 | 82 | 6 | 732 | 33 | 218 | 7 | 324 | 56 | 236 | 22 |

Passing at tt_n40C_1v80: a2bb2o_1, buf_8, fa_1, inv_1, mux2i_2, nand2_1, nor3_1.

Missing at tt_n40C_1v80:

- ebufn_4, worst error -8.7 per cent (29.3 ps) on Z group 2 fall slew at slew 0.6652 ns, load 0.0005 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor model | one-factor baseline | ratio baseline |
|---|--:|--:|--:|--:|
| 0 to 0.25 | 32080 | 28117 | 9240 | 24899 |
| 0.25 to 0.5 | 1900 | 4324 | 5872 | 4603 |
| 0.5 to 1 | 177 | 1540 | 8343 | 1672 |
| 1 to 2 | 5 | 177 | 6624 | 449 |
| 2 to 5 | 0 | 4 | 3622 | 107 |
| over 5 | 0 | 0 | 461 | 60 |

The ratio baseline is not computed at 2372 of the 34162 points.

## What the points are unseen by

The calibration never reads a proof point. The stage model's form and anchor rule were chosen on the selection corner tt_060C_1v80, which is never written (reports/stage_selection.md), and config/stage.tcl fixes that choice in the full proofs' stamp. Before the choice was fixed, full proofs at both written corners had been run and seen: development full proofs of several cells while the chained model was built, and full proofs of every cell in the make proof-full runs that fixed, in turn, the additive form with three anchors on every axis, the carried form with the plan's anchors and the additive form with the plan's anchors. The last of these gave every cell the verdict that the chosen form gives it. The points are therefore unseen by the calibration and the selection only. These are the full proofs of `make proof-full`, every grid point and midpoint of every table that is not an anchor, each with every side state of its group.

No draw with a check seed was reported.
