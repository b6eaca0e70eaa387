# Scaled corners against direct runs

The scaled tables were compared with direct ngspice runs at points that the anchor calibration never used. The figures come from make proof-full JOBS=8 on this machine with 8 cores, with the change's sources before its commit, on top of commit 841f393. A table passes when its worst error is within 5 per cent of the direct value or 2 ps, whichever is larger, and a cell passes when every one of its tables does.

Every table is written by the current-source stage model, a chain of one model for each stage of its arc. The factor model, which scales the stages of the reference corner by factors and is calibrated at the anchors, is reported beside it, and writes the candidate of a cell whose stage model failed (method factor), so that its proof still measures that cell. The current-source stage model was chosen as the model family with a probe that ran the full grids of inv_1, nand2_1, nor3_1 and mux2i_2 at tt_100C_1v80 and tt_n40C_1v80.

The tables give the error over that bound in per cent, so 100 is at the bound. The method column names the model that wrote the tables of an arc class (stage or factor). The model columns score the written tables, and the model's worst point also gives its signed error in per cent of the direct value. The factor model columns score the factor model calibrated at the same anchors, which is the written table where the method is factor. The one-factor baseline scales each table by one least-squares factor, and the ratio baseline transfers the ratio of the anchor runs to the reference values. The ratio baseline is not computed for a table whose reference delays come within 2 ps of zero. The uncalibrated columns compare each model before its anchor correction with the anchor runs themselves. The stage model has no such figure on a factor table.

## tt_100C_1v80

35200 points were run, 9006 on the grid and 26194 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | stage | 1384 | 42 (-2.1 %) | 4 | 45 | 7 | 389 | 68 | 83 | 8 | 416 | 85 | 104 | 28 |
| a2bb2o_1 | combinational slew | stage | 1384 | 67 (-3.4 %) | 8 | 202 | 7 | 246 | 39 | 129 | 8 | 152 | 67 | 89 | 11 |
| buf_8 | combinational delay | stage | 1056 | 70 (-3.5 %) | 4 | 58 | 9 | 3071 | 123 | 153 | 34 | 2817 | 110 | 812 | 32 |
| buf_8 | combinational slew | stage | 1056 | 65 (+3.2 %) | 10 | 116 | 23 | 232 | 53 | 162 | 28 | 99 | 63 | 65 | 22 |
| ebufn_4 | combinational delay | stage | 424 | 47 (-2.3 %) | 4 | 66 | 10 | 242 | 91 | 82 | 10 | 295 | 107 | 68 | 31 |
| ebufn_4 | combinational slew | stage | 424 | 48 (-2.4 %) | 4 | 156 | 16 | 240 | 56 | 85 | 15 | 129 | 62 | 61 | 30 |
| ebufn_4 | three_state_disable delay | stage | 492 | 161 (-8.1 %) | 13 | 311 | 29 | 8827 | 53 | 84 | 18 | 6853 | 95 | 137 | 18 |
| ebufn_4 | three_state_disable slew | stage | 492 | 143 (-7.1 %) | 7 | 33 | 9 | 264 | 42 | 33 | 9 | 271 | 27 | 293 | 26 |
| ebufn_4 | three_state_enable delay | stage | 440 | 107 (-5.3 %) | 6 | 381 | 18 | 9749 | 100 | 735 | 24 | 7805 | 127 | 746 | 27 |
| ebufn_4 | three_state_enable slew | stage | 440 | 52 (+2.6 %) | 7 | 66 | 19 | 549 | 51 | 114 | 17 | 294 | 60 | 110 | 15 |
| fa_1 | combinational delay | stage | 4368 | 77 (-3.9 %) | 4 | 99 | 8 | 279 | 63 | 75 | 8 | 433 | 74 | 104 | 36 |
| fa_1 | combinational slew | stage | 4368 | 108 (-5.4 %) | 8 | 266 | 13 | 327 | 47 | 175 | 12 | 251 | 67 | 111 | 14 |
| inv_1 | combinational delay | stage | 1248 | 49 (-3.1 %) | 3 | 104 | 11 | 1360 | 61 | 115 | 23 | 933 | 58 | 27 | 3 |
| inv_1 | combinational slew | stage | 1248 | 60 (+4.5 %) | 4 | 141 | 16 | 326 | 102 | 236 | 25 | 74 | 25 | 18 | 1 |
| mux2i_2 | combinational delay | stage | 4162 | 77 (+3.9 %) | 5 | 78 | 11 | 1512 | 45 | 1580 | 29 | 1061 | 75 | 355 | 27 |
| mux2i_2 | combinational slew | stage | 4162 | 249 (-12.5 %) | 6 | 146 | 12 | 392 | 79 | 200 | 22 | 173 | 65 | 199 | 28 |
| nand2_1 | combinational delay | stage | 1908 | 105 (+5.5 %) | 4 | 137 | 10 | 1838 | 68 | 2237 | 28 | 2484 | 43 | 45 | 3 |
| nand2_1 | combinational slew | stage | 1908 | 86 (+4.3 %) | 4 | 127 | 14 | 348 | 86 | 212 | 27 | 94 | 54 | 51 | 4 |
| nor3_1 | combinational delay | stage | 2118 | 136 (+6.8 %) | 6 | 141 | 14 | 353 | 41 | 419 | 19 | 621 | 68 | 153 | 12 |
| nor3_1 | combinational slew | stage | 2118 | 316 (-15.8 %) | 5 | 143 | 8 | 489 | 51 | 202 | 15 | 195 | 43 | 311 | 32 |

Passing at tt_100C_1v80: a2bb2o_1, buf_8, inv_1.

Missing at tt_100C_1v80:

- ebufn_4, worst error -8.1 per cent (8.2 ps) on Z group 2 fall delay at slew 0.1178 ns, load 0.002608 pF
- fa_1, worst error -5.4 per cent (4.1 ps) on COUT group 2 fall slew at slew 1.215 ns, load 0.002349 pF
- mux2i_2, worst error -12.5 per cent (12.6 ps) on Y group 3 rise slew at slew 0.5271 ns, load 0.0005 pF
- nand2_1, worst error +5.5 per cent (2.1 ps) on Y group 1 fall delay at slew 0.6259 ns, load 0.0005 pF
- nor3_1, worst error -15.8 per cent (20.7 ps) on Y group 0 rise slew at slew 0.7353 ns, load 0.0005 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor model | one-factor baseline | ratio baseline |
|---|--:|--:|--:|--:|
| 0 to 0.25 | 31849 | 26775 | 9433 | 20938 |
| 0.25 to 0.5 | 2724 | 6111 | 6232 | 5998 |
| 0.5 to 1 | 547 | 1914 | 8285 | 4470 |
| 1 to 2 | 66 | 346 | 7939 | 1049 |
| 2 to 5 | 14 | 54 | 2926 | 166 |
| over 5 | 0 | 0 | 385 | 179 |

The ratio baseline is not computed at 2400 of the 35200 points.

## tt_n40C_1v80

34560 points were run, 8846 on the grid and 25714 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | stage | 1384 | 42 (-2.1 %) | 4 | 78 | 7 | 399 | 68 | 59 | 8 | 316 | 98 | 96 | 29 |
| a2bb2o_1 | combinational slew | stage | 1384 | 64 (+3.2 %) | 3 | 122 | 6 | 329 | 41 | 95 | 7 | 157 | 103 | 82 | 9 |
| buf_8 | combinational delay | stage | 1056 | 66 (-3.4 %) | 4 | 204 | 16 | 2480 | 104 | 129 | 39 | 6224 | 138 | 721 | 23 |
| buf_8 | combinational slew | stage | 1056 | 67 (-3.4 %) | 9 | 82 | 18 | 334 | 54 | 117 | 24 | 171 | 74 | 84 | 14 |
| ebufn_4 | combinational delay | stage | 424 | 40 (-2.0 %) | 3 | 71 | 13 | 256 | 60 | 48 | 10 | 319 | 132 | 56 | 26 |
| ebufn_4 | combinational slew | stage | 424 | 36 (+1.9 %) | 4 | 132 | 12 | 344 | 49 | 154 | 14 | 164 | 68 | 46 | 21 |
| ebufn_4 | three_state_disable delay | stage | 492 | 221 (+11.0 %) | 11 | 536 | 19 | 7741 | 70 | 56 | 11 | 1210 | 42 | 77 | 9 |
| ebufn_4 | three_state_disable slew | stage | 492 | 136 (+6.8 %) | 5 | 32 | 5 | 304 | 39 | 30 | 5 | 297 | 35 | 322 | 35 |
| ebufn_4 | three_state_enable delay | stage | 440 | 51 (-2.6 %) | 4 | 93 | 13 | 714 | 72 | 108 | 16 | 524 | 156 | 113 | 11 |
| ebufn_4 | three_state_enable slew | stage | 440 | 35 (-1.8 %) | 6 | 65 | 12 | 1060 | 47 | 162 | 19 | 529 | 49 | 248 | 9 |
| fa_1 | combinational delay | stage | 4048 | 62 (-3.1 %) | 4 | 79 | 8 | 349 | 58 | 77 | 10 | 322 | 98 | 128 | 37 |
| fa_1 | combinational slew | stage | 4048 | 104 (+5.2 %) | 6 | 243 | 10 | 426 | 43 | 193 | 10 | 165 | 81 | 113 | 13 |
| inv_1 | combinational delay | stage | 1248 | 60 (-4.1 %) | 3 | 240 | 22 | 841 | 80 | 127 | 23 | 1169 | 96 | 36 | 4 |
| inv_1 | combinational slew | stage | 1248 | 45 (-3.4 %) | 3 | 94 | 12 | 480 | 72 | 253 | 18 | 191 | 57 | 33 | 3 |
| mux2i_2 | combinational delay | stage | 4162 | 142 (+7.1 %) | 5 | 130 | 16 | 586 | 66 | 341 | 24 | 1526 | 110 | 349 | 19 |
| mux2i_2 | combinational slew | stage | 4162 | 139 (+7.0 %) | 6 | 89 | 10 | 611 | 67 | 247 | 18 | 264 | 58 | 320 | 29 |
| nand2_1 | combinational delay | stage | 1908 | 88 (-5.1 %) | 3 | 189 | 15 | 1170 | 85 | 2330 | 23 | 3605 | 62 | 375 | 5 |
| nand2_1 | combinational slew | stage | 1908 | 66 (-3.6 %) | 4 | 93 | 11 | 509 | 68 | 227 | 23 | 162 | 48 | 153 | 5 |
| nor3_1 | combinational delay | stage | 2118 | 143 (+7.1 %) | 4 | 153 | 17 | 1041 | 63 | 1010 | 22 | 465 | 96 | 254 | 15 |
| nor3_1 | combinational slew | stage | 2118 | 151 (-7.5 %) | 6 | 82 | 6 | 732 | 33 | 217 | 11 | 324 | 65 | 449 | 21 |

Passing at tt_n40C_1v80: a2bb2o_1, buf_8, inv_1, nand2_1.

Missing at tt_n40C_1v80:

- ebufn_4, worst error +11.0 per cent (8.6 ps) on Z group 2 fall delay at slew 0.1252 ns, load 0.003831 pF
- fa_1, worst error +5.2 per cent (2.6 ps) on COUT group 2 fall slew at slew 0.4814 ns, load 0.003395 pF
- mux2i_2, worst error +7.1 per cent (5.3 ps) on Y group 3 rise delay at slew 0.01986 ns, load 0.0005 pF
- nor3_1, worst error -7.5 per cent (6.8 ps) on Y group 0 rise slew at slew 0.2433 ns, load 0.001085 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor model | one-factor baseline | ratio baseline |
|---|--:|--:|--:|--:|
| 0 to 0.25 | 31825 | 26017 | 9384 | 21564 |
| 0.25 to 0.5 | 2328 | 5482 | 5973 | 5819 |
| 0.5 to 1 | 365 | 2501 | 8374 | 3478 |
| 1 to 2 | 41 | 520 | 6669 | 903 |
| 2 to 5 | 1 | 38 | 3686 | 247 |
| over 5 | 0 | 2 | 474 | 149 |

The ratio baseline is not computed at 2400 of the 34560 points.

## What the points are unseen by

The calibration never reads a proof point. The stage model's form and anchor rule were chosen on the selection corner tt_060C_1v80, which is never written (reports/stage_selection.md), and config/stage.tcl fixes that choice in the full proofs' stamp. Before the choice was fixed, full proofs at both written corners with the carried form and the plan's anchor rule had been run and seen: development full proofs of several cells while the chained model was built, and a full proof of every cell in the make proof-full run whose selection chose the additive form with three anchors on every axis. In that run nand2_1 passed at tt_100C_1v80 (worst error +3.8 per cent, 1.2 ps), and with the chosen form it misses there. The points are therefore unseen by the calibration and the selection only. These are the full proofs of `make proof-full`, every grid point and midpoint of every table that is not an anchor, each with every side state of its group.

No draw with a check seed was reported.
