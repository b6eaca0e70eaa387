# Scaled corners against direct runs

The scaled tables were compared with direct ngspice runs at points that the anchor calibration never used. The figures come from the runs of make proof-full JOBS=8 and make -j8 ci on this machine with 8 cores, with this change's sources before its commit on top of commit 41f5025. A table passes when its worst error is within 5 per cent of the direct value or 2 ps, whichever is larger, and a cell passes when every one of its tables does.

A table whose switching input drives the output stage is written by the current-source stage model, and every other table by the factor model, which scales the stages of the reference corner by factors and is calibrated at the anchors. The current-source stage model was chosen as the model family with a probe that ran the full grids of inv_1, nand2_1, nor3_1 and mux2i_2 at tt_100C_1v80 and tt_n40C_1v80.

The tables give the error over that bound in per cent, so 100 is at the bound. The method column names the model that wrote the tables of an arc class (stage or factor). The model columns score the written tables, and the model's worst point also gives its signed error in per cent of the direct value. The factor model columns score the factor model calibrated at the same anchors, which is the written table where the method is factor. The one-factor baseline scales each table by one least-squares factor, and the ratio baseline transfers the ratio of the anchor runs to the reference values. The ratio baseline is not computed for a table whose reference delays come within 2 ps of zero. The uncalibrated columns compare each model before its anchor correction with the anchor runs themselves. The stage model has no such figure on a factor table.

## tt_100C_1v80

1424 points were run, 578 on the grid and 846 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | factor | 86 | 41 (-2.0 %) | 8 | 41 | 8 | 286 | 82 | 83 | 12 | 416 | 77 | not computed | not computed |
| a2bb2o_1 | combinational slew | factor | 86 | 202 (-10.4 %) | 7 | 202 | 7 | 229 | 125 | 117 | 8 | 152 | 67 | not computed | not computed |
| buf_8 | combinational delay | factor | 22 | 41 (+2.0 %) | 11 | 41 | 11 | 2137 | 155 | 65 | 17 | 2817 | 98 | not computed | not computed |
| buf_8 | combinational slew | factor | 22 | 120 (-6.9 %) | 13 | 120 | 13 | 225 | 81 | 84 | 13 | 99 | 54 | not computed | not computed |
| ebufn_4 | combinational delay | factor | 22 | 47 (-2.4 %) | 8 | 47 | 8 | 250 | 118 | 49 | 10 | 295 | 101 | not computed | not computed |
| ebufn_4 | combinational slew | factor | 22 | 64 (-3.2 %) | 16 | 64 | 16 | 239 | 149 | 74 | 15 | 127 | 64 | not computed | not computed |
| ebufn_4 | three_state_disable delay | factor | 22 | 259 (+12.9 %) | 46 | 259 | 46 | 7588 | 34 | 53 | 20 | 6861 | 111 | not computed | not computed |
| ebufn_4 | three_state_disable slew | factor | 22 | 18 (+0.9 %) | 2 | 18 | 2 | 264 | 54 | 18 | 2 | 271 | 44 | not computed | not computed |
| ebufn_4 | three_state_enable delay | factor | 21 | 309 (-21.5 %) | 20 | 309 | 20 | 9537 | 185 | 743 | 26 | 7805 | 115 | not computed | not computed |
| ebufn_4 | three_state_enable slew | factor | 21 | 63 (-3.4 %) | 14 | 63 | 14 | 551 | 82 | 39 | 9 | 294 | 69 | not computed | not computed |
| fa_1 | combinational delay | factor | 277 | 99 (-5.0 %) | 7 | 99 | 7 | 272 | 76 | 75 | 10 | 433 | 79 | not computed | not computed |
| fa_1 | combinational slew | factor | 277 | 192 (-9.6 %) | 16 | 192 | 16 | 328 | 143 | 116 | 14 | 251 | 66 | not computed | not computed |
| inv_1 | combinational delay | stage | 22 | 38 (-1.9 %) | 4 | 82 | 9 | 1180 | 37 | 55 | 13 | 1149 | 85 | 34 | 4 |
| inv_1 | combinational slew | stage | 22 | 49 (+2.4 %) | 9 | 60 | 12 | 234 | 38 | 70 | 11 | 126 | 25 | 16 | 2 |
| mux2i_2 | combinational delay | factor | 132 | 72 (-3.8 %) | 14 | 72 | 14 | 1292 | 81 | 1243 | 21 | 1061 | 76 | not computed | not computed |
| mux2i_2 | combinational slew | factor | 132 | 146 (-7.3 %) | 8 | 146 | 8 | 352 | 99 | 200 | 9 | 180 | 62 | not computed | not computed |
| nand2_1 | combinational delay | stage | 44 | 46 (-2.3 %) | 4 | 58 | 11 | 1564 | 53 | 1194 | 18 | 2484 | 44 | 169 | 5 |
| nand2_1 | combinational slew | stage | 44 | 62 (+3.8 %) | 5 | 87 | 12 | 325 | 25 | 153 | 14 | 126 | 54 | 87 | 3 |
| nor3_1 | combinational delay | stage | 64 | 123 (+6.2 %) | 7 | 141 | 15 | 353 | 59 | 276 | 17 | 621 | 46 | 146 | 13 |
| nor3_1 | combinational slew | stage | 64 | 312 (-15.6 %) | 10 | 143 | 10 | 489 | 80 | 202 | 12 | 195 | 42 | 314 | 27 |

Passing at tt_100C_1v80: inv_1, nand2_1.

Missing at tt_100C_1v80:

- a2bb2o_1, worst error -10.4 per cent (4.0 ps) on X group 2 fall slew at slew 0.7353 ns, load 0.0009027 pF
- buf_8, worst error -6.9 per cent (2.4 ps) on X group 0 fall slew at slew 0.3675 ns, load 0.02058 pF
- ebufn_4, worst error -21.5 per cent (6.2 ps) on Z group 1 rise delay at slew 1.215 ns, load 0.0005 pF
- fa_1, worst error -9.6 per cent (4.5 ps) on SUM group 4 fall slew at slew 0.7353 ns, load 0.0005 pF
- mux2i_2, worst error -7.3 per cent (10.8 ps) on Y group 3 rise slew at slew 0.5271 ns, load 0.005175 pF
- nor3_1, worst error -15.6 per cent (20.5 ps) on Y group 0 rise slew at slew 0.7353 ns, load 0.0005 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor model | one-factor baseline | ratio baseline |
|---|--:|--:|--:|--:|
| 0 to 0.25 | 1029 | 1018 | 270 | 981 |
| 0.25 to 0.5 | 193 | 202 | 175 | 195 |
| 0.5 to 1 | 144 | 149 | 329 | 131 |
| 1 to 2 | 46 | 47 | 422 | 55 |
| 2 to 5 | 12 | 8 | 199 | 7 |
| over 5 | 0 | 0 | 29 | 11 |

The ratio baseline is not computed at 44 of the 1424 points.

## tt_n40C_1v80

1379 points were run, 598 on the grid and 781 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | factor | 88 | 56 (-2.8 %) | 8 | 56 | 8 | 350 | 97 | 48 | 9 | 316 | 96 | not computed | not computed |
| a2bb2o_1 | combinational slew | factor | 88 | 121 (+6.1 %) | 6 | 121 | 6 | 288 | 65 | 89 | 6 | 157 | 104 | not computed | not computed |
| buf_8 | combinational delay | factor | 22 | 147 (-7.4 %) | 16 | 147 | 16 | 2480 | 219 | 40 | 14 | 6224 | 135 | not computed | not computed |
| buf_8 | combinational slew | factor | 22 | 114 (+7.9 %) | 21 | 114 | 21 | 233 | 68 | 125 | 20 | 171 | 74 | not computed | not computed |
| ebufn_4 | combinational delay | factor | 22 | 50 (-2.5 %) | 13 | 50 | 13 | 246 | 64 | 52 | 13 | 319 | 122 | not computed | not computed |
| ebufn_4 | combinational slew | factor | 22 | 74 (+4.4 %) | 9 | 74 | 9 | 323 | 120 | 95 | 11 | 164 | 68 | not computed | not computed |
| ebufn_4 | three_state_disable delay | factor | 21 | 292 (+23.9 %) | 13 | 292 | 13 | 7745 | 54 | 45 | 14 | 2586 | 70 | not computed | not computed |
| ebufn_4 | three_state_disable slew | factor | 21 | 12 (-0.6 %) | 3 | 12 | 3 | 304 | 39 | 12 | 3 | 297 | 37 | not computed | not computed |
| ebufn_4 | three_state_enable delay | factor | 21 | 92 (-4.7 %) | 18 | 92 | 18 | 687 | 142 | 88 | 19 | 524 | 126 | not computed | not computed |
| ebufn_4 | three_state_enable slew | factor | 21 | 65 (+3.5 %) | 8 | 65 | 8 | 1059 | 49 | 61 | 10 | 529 | 84 | not computed | not computed |
| fa_1 | combinational delay | factor | 253 | 81 (-4.1 %) | 7 | 81 | 7 | 344 | 75 | 77 | 8 | 302 | 106 | not computed | not computed |
| fa_1 | combinational slew | factor | 256 | 164 (+8.5 %) | 11 | 164 | 11 | 427 | 72 | 188 | 10 | 186 | 80 | not computed | not computed |
| inv_1 | combinational delay | stage | 22 | 63 (-4.3 %) | 3 | 131 | 33 | 760 | 92 | 50 | 20 | 1561 | 104 | 30 | 4 |
| inv_1 | combinational slew | stage | 22 | 35 (+4.2 %) | 5 | 56 | 17 | 373 | 123 | 93 | 17 | 191 | 66 | 21 | 2 |
| mux2i_2 | combinational delay | factor | 132 | 127 (-8.4 %) | 11 | 127 | 11 | 537 | 65 | 186 | 19 | 1526 | 111 | not computed | not computed |
| mux2i_2 | combinational slew | factor | 132 | 89 (+4.5 %) | 15 | 89 | 15 | 609 | 81 | 248 | 13 | 248 | 63 | not computed | not computed |
| nand2_1 | combinational delay | stage | 43 | 85 (-4.9 %) | 5 | 98 | 20 | 1131 | 81 | 1714 | 26 | 3605 | 81 | 358 | 5 |
| nand2_1 | combinational slew | stage | 43 | 44 (+2.2 %) | 7 | 83 | 12 | 344 | 78 | 148 | 13 | 162 | 50 | 122 | 4 |
| nor3_1 | combinational delay | stage | 64 | 111 (+5.5 %) | 8 | 120 | 12 | 839 | 67 | 727 | 18 | 465 | 89 | 214 | 17 |
| nor3_1 | combinational slew | stage | 64 | 202 (-10.1 %) | 6 | 82 | 8 | 714 | 74 | 218 | 11 | 324 | 56 | 456 | 21 |

Passing at tt_n40C_1v80: inv_1, nand2_1.

Missing at tt_n40C_1v80:

- a2bb2o_1, worst error +6.1 per cent (2.4 ps) on X group 2 fall slew at slew 0.402 ns, load 0.003408 pF
- buf_8, worst error -7.4 per cent (4.7 ps) on X group 0 rise delay at slew 4.699 ns, load 0.004434 pF
- ebufn_4, worst error +23.9 per cent (5.8 ps) on Z group 2 fall delay at slew 1.316 ns, load 0.05531 pF
- fa_1, worst error +8.5 per cent (3.3 ps) on COUT group 1 fall slew at slew 0.5607 ns, load 0.001303 pF
- mux2i_2, worst error -8.4 per cent (2.5 ps) on Y group 0 fall delay at slew 0.03894 ns, load 0.0005 pF
- nor3_1, worst error -10.1 per cent (9.1 ps) on Y group 0 rise slew at slew 0.2433 ns, load 0.001085 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor model | one-factor baseline | ratio baseline |
|---|--:|--:|--:|--:|
| 0 to 0.25 | 1021 | 998 | 246 | 968 |
| 0.25 to 0.5 | 188 | 192 | 209 | 182 |
| 0.5 to 1 | 122 | 138 | 387 | 125 |
| 1 to 2 | 44 | 48 | 287 | 44 |
| 2 to 5 | 4 | 3 | 210 | 8 |
| over 5 | 0 | 0 | 40 | 9 |

The ratio baseline is not computed at 43 of the 1379 points.

## What the points are unseen by

The calibration never reads a proof point. The stage model's form and anchor rule were chosen on the selection corner tt_060C_1v80, which is never written (reports/stage_selection.md), and config/stage.tcl fixes that choice in the full proofs' stamp. Before that selection ran, development full proofs of inv_1, nand2_1, nor3_1 and mux2i_2 at both written corners with the additive form had been seen, so those points are unseen by the calibration and the selection only. Beside its own draw, the proof ran again the three points of each table furthest from its direct runs in the last full proof (config/proof_points/).

No draw with a check seed was reported.
