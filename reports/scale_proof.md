# Scaled corners against direct runs

The scaled tables were compared with direct ngspice runs at points that the anchor calibration never used. The figures come from the runs of make proof-full JOBS=8 on this machine with 8 cores, with the change's sources before its commit, on top of commit 41af3b4. A table passes when its worst error is within 5 per cent of the direct value or 2 ps, whichever is larger, and a cell passes when every one of its tables does.

A table whose switching input drives the output stage is written by the current-source stage model, and every other table by the factor model, which scales the stages of the reference corner by factors and is calibrated at the anchors. The current-source stage model was chosen as the model family with a probe that ran the full grids of inv_1, nand2_1, nor3_1 and mux2i_2 at tt_100C_1v80 and tt_n40C_1v80.

The tables give the error over that bound in per cent, so 100 is at the bound. The method column names the model that wrote the tables of an arc class (stage or factor). The model columns score the written tables, and the model's worst point also gives its signed error in per cent of the direct value. The factor model columns score the factor model calibrated at the same anchors, which is the written table where the method is factor. The one-factor baseline scales each table by one least-squares factor, and the ratio baseline transfers the ratio of the anchor runs to the reference values. The ratio baseline is not computed for a table whose reference delays come within 2 ps of zero. The uncalibrated columns compare each model before its anchor correction with the anchor runs themselves. The stage model has no such figure on a factor table.

## tt_100C_1v80

34802 points were run, 8608 on the grid and 26194 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | factor | 1378 | 47 (-2.3 %) | 7 | 47 | 7 | 389 | 68 | 83 | 8 | 416 | 77 | not computed | not computed |
| a2bb2o_1 | combinational slew | factor | 1378 | 202 (-10.4 %) | 7 | 202 | 7 | 247 | 39 | 128 | 8 | 152 | 67 | not computed | not computed |
| buf_8 | combinational delay | factor | 1042 | 72 (-3.6 %) | 8 | 72 | 8 | 3071 | 122 | 90 | 13 | 2817 | 98 | not computed | not computed |
| buf_8 | combinational slew | factor | 1042 | 120 (-6.9 %) | 12 | 120 | 12 | 232 | 53 | 84 | 15 | 99 | 54 | not computed | not computed |
| ebufn_4 | combinational delay | factor | 418 | 47 (-2.4 %) | 9 | 47 | 9 | 255 | 85 | 72 | 9 | 295 | 101 | not computed | not computed |
| ebufn_4 | combinational slew | factor | 418 | 64 (-3.2 %) | 14 | 64 | 14 | 239 | 56 | 74 | 14 | 127 | 64 | not computed | not computed |
| ebufn_4 | three_state_disable delay | factor | 482 | 259 (+12.9 %) | 17 | 259 | 17 | 8825 | 52 | 53 | 10 | 6861 | 111 | not computed | not computed |
| ebufn_4 | three_state_disable slew | factor | 482 | 27 (-1.3 %) | 5 | 27 | 5 | 264 | 42 | 28 | 5 | 271 | 44 | not computed | not computed |
| ebufn_4 | three_state_enable delay | factor | 433 | 309 (-21.5 %) | 14 | 309 | 14 | 9690 | 109 | 743 | 20 | 7805 | 115 | not computed | not computed |
| ebufn_4 | three_state_enable slew | factor | 433 | 63 (-3.4 %) | 13 | 63 | 13 | 551 | 50 | 96 | 13 | 294 | 69 | not computed | not computed |
| fa_1 | combinational delay | factor | 4344 | 99 (-5.0 %) | 7 | 99 | 7 | 279 | 65 | 75 | 8 | 433 | 79 | not computed | not computed |
| fa_1 | combinational slew | factor | 4344 | 192 (-9.6 %) | 13 | 192 | 13 | 328 | 47 | 116 | 12 | 251 | 66 | not computed | not computed |
| inv_1 | combinational delay | stage | 1234 | 45 (-2.8 %) | 3 | 82 | 8 | 1368 | 63 | 80 | 9 | 1149 | 85 | 34 | 4 |
| inv_1 | combinational slew | stage | 1234 | 49 (+2.4 %) | 3 | 87 | 9 | 325 | 103 | 137 | 13 | 126 | 25 | 16 | 2 |
| mux2i_2 | combinational delay | factor | 4096 | 74 (-3.7 %) | 9 | 74 | 9 | 1515 | 46 | 1455 | 11 | 1061 | 76 | not computed | not computed |
| mux2i_2 | combinational slew | factor | 4096 | 146 (-7.3 %) | 8 | 146 | 8 | 392 | 79 | 200 | 11 | 180 | 62 | not computed | not computed |
| nand2_1 | combinational delay | stage | 1880 | 46 (-2.3 %) | 3 | 64 | 8 | 1838 | 70 | 1519 | 11 | 2484 | 44 | 169 | 5 |
| nand2_1 | combinational slew | stage | 1880 | 62 (+3.8 %) | 3 | 90 | 7 | 346 | 85 | 161 | 11 | 126 | 54 | 87 | 3 |
| nor3_1 | combinational delay | stage | 2094 | 123 (+6.2 %) | 5 | 141 | 12 | 353 | 42 | 297 | 10 | 621 | 46 | 146 | 13 |
| nor3_1 | combinational slew | stage | 2094 | 312 (-15.6 %) | 5 | 143 | 7 | 489 | 49 | 202 | 8 | 195 | 42 | 314 | 27 |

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
| 0 to 0.25 | 29782 | 28692 | 9374 | 25262 |
| 0.25 to 0.5 | 3814 | 4704 | 5921 | 4693 |
| 0.5 to 1 | 1006 | 1216 | 8323 | 1918 |
| 1 to 2 | 177 | 176 | 7942 | 390 |
| 2 to 5 | 23 | 14 | 2865 | 74 |
| over 5 | 0 | 0 | 377 | 93 |

The ratio baseline is not computed at 2372 of the 34802 points.

## tt_n40C_1v80

33849 points were run, 8369 on the grid and 25480 at midpoints.

| cell | arcs | method | points | model worst | model median | factor model worst | factor model median | one-factor worst | one-factor median | ratio worst | ratio median | uncalibrated factor model worst | uncalibrated factor model median | uncalibrated stage worst | uncalibrated stage median |
|---|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | factor | 1378 | 56 (-2.8 %) | 7 | 56 | 7 | 399 | 67 | 48 | 8 | 316 | 96 | not computed | not computed |
| a2bb2o_1 | combinational slew | factor | 1378 | 121 (+6.1 %) | 6 | 121 | 6 | 329 | 42 | 89 | 6 | 157 | 104 | not computed | not computed |
| buf_8 | combinational delay | factor | 1042 | 147 (-7.4 %) | 12 | 147 | 12 | 2480 | 103 | 70 | 15 | 6224 | 135 | not computed | not computed |
| buf_8 | combinational slew | factor | 1042 | 114 (+7.9 %) | 11 | 114 | 11 | 334 | 54 | 125 | 13 | 171 | 74 | not computed | not computed |
| ebufn_4 | combinational delay | factor | 418 | 57 (-2.8 %) | 9 | 57 | 9 | 253 | 63 | 55 | 10 | 319 | 122 | not computed | not computed |
| ebufn_4 | combinational slew | factor | 418 | 74 (+4.4 %) | 11 | 74 | 11 | 342 | 50 | 95 | 13 | 164 | 68 | not computed | not computed |
| ebufn_4 | three_state_disable delay | factor | 482 | 292 (+23.9 %) | 13 | 292 | 13 | 7745 | 70 | 45 | 11 | 2586 | 70 | not computed | not computed |
| ebufn_4 | three_state_disable slew | factor | 482 | 25 (+1.2 %) | 4 | 25 | 4 | 304 | 40 | 24 | 4 | 297 | 37 | not computed | not computed |
| ebufn_4 | three_state_enable delay | factor | 433 | 92 (-4.7 %) | 12 | 92 | 12 | 710 | 75 | 108 | 12 | 524 | 126 | not computed | not computed |
| ebufn_4 | three_state_enable slew | factor | 433 | 65 (+3.5 %) | 10 | 65 | 10 | 1059 | 47 | 115 | 14 | 529 | 84 | not computed | not computed |
| fa_1 | combinational delay | factor | 3864 | 81 (-4.1 %) | 8 | 81 | 8 | 349 | 58 | 77 | 9 | 302 | 106 | not computed | not computed |
| fa_1 | combinational slew | factor | 3871 | 164 (+8.5 %) | 11 | 164 | 11 | 427 | 43 | 188 | 9 | 186 | 80 | not computed | not computed |
| inv_1 | combinational delay | stage | 1234 | 63 (-4.3 %) | 2 | 131 | 12 | 843 | 80 | 86 | 11 | 1561 | 104 | 30 | 4 |
| inv_1 | combinational slew | stage | 1234 | 35 (+4.2 %) | 3 | 72 | 7 | 474 | 75 | 193 | 12 | 191 | 66 | 21 | 2 |
| mux2i_2 | combinational delay | factor | 4096 | 127 (-8.4 %) | 9 | 127 | 9 | 584 | 66 | 295 | 13 | 1526 | 111 | not computed | not computed |
| mux2i_2 | combinational slew | factor | 4096 | 89 (+4.5 %) | 7 | 89 | 7 | 609 | 67 | 248 | 12 | 248 | 63 | not computed | not computed |
| nand2_1 | combinational delay | stage | 1880 | 85 (-4.9 %) | 2 | 110 | 9 | 1169 | 86 | 1775 | 13 | 3605 | 81 | 358 | 5 |
| nand2_1 | combinational slew | stage | 1880 | 47 (+2.4 %) | 3 | 86 | 7 | 508 | 68 | 229 | 12 | 162 | 50 | 122 | 4 |
| nor3_1 | combinational delay | stage | 2094 | 143 (+7.2 %) | 4 | 120 | 12 | 1039 | 63 | 969 | 13 | 465 | 89 | 214 | 17 |
| nor3_1 | combinational slew | stage | 2094 | 202 (-10.1 %) | 5 | 82 | 6 | 732 | 33 | 218 | 7 | 324 | 56 | 456 | 21 |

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
| 0 to 0.25 | 29331 | 27811 | 9148 | 24580 |
| 0.25 to 0.5 | 3363 | 4324 | 5837 | 4622 |
| 0.5 to 1 | 1016 | 1528 | 8309 | 1661 |
| 1 to 2 | 135 | 183 | 6520 | 449 |
| 2 to 5 | 4 | 3 | 3574 | 105 |
| over 5 | 0 | 0 | 461 | 60 |

The ratio baseline is not computed at 2372 of the 33849 points.

## What the points are unseen by

The calibration never reads a proof point. The stage model's form and anchor rule were chosen on the selection corner tt_060C_1v80, which is never written (reports/stage_selection.md), and config/stage.tcl fixes that choice in the full proofs' stamp. Before that selection ran, development full proofs of inv_1, nand2_1, nor3_1 and mux2i_2 at both written corners with the additive form had been seen, so those points are unseen by the calibration and the selection only. These are the full proofs of `make proof-full`, every grid point and midpoint of every table that is not an anchor, each with every side state of its group.

No draw with a check seed was reported.
