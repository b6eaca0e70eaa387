# Scaled corners against direct runs

The scaled tables were compared with direct ngspice runs at points that the anchor calibration never used. The figures come from make proof at commit 0ab4c0a. A table passes when its worst error is within 5 per cent of the direct value or 2 ps, whichever is larger, and a cell passes when every one of its tables does.

The tables give the error over that bound in per cent, so 100 is at the bound. The model's worst point also gives its signed error in per cent of the direct value. The factor baseline scales each table by one factor, and the ratio baseline transfers the ratio of the direct to the reference values from the same anchors. The ratio baseline is not computed for a table whose reference delays come within 2 ps of zero. The uncalibrated columns compare the model's prediction before calibration with the anchor runs themselves.

## tt_100C_1v80

1160 points were run, 488 on the grid and 672 at midpoints.

| cell | arcs | points | model worst | model median | factor worst | factor median | ratio worst | ratio median | uncalibrated worst | uncalibrated median |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | 86 | 41 (-2.0 %) | 7 | 286 | 82 | 83 | 11 | 416 | 86 |
| a2bb2o_1 | combinational slew | 86 | 202 (-10.4 %) | 7 | 228 | 124 | 117 | 7 | 153 | 66 |
| buf_8 | combinational delay | 22 | 52 (+2.6 %) | 9 | 2137 | 216 | 133 | 22 | 2817 | 110 |
| buf_8 | combinational slew | 22 | 117 (+5.9 %) | 17 | 226 | 83 | 162 | 19 | 99 | 63 |
| ebufn_4 | combinational delay | 22 | 66 (-3.3 %) | 12 | 220 | 101 | 50 | 10 | 295 | 106 |
| ebufn_4 | combinational slew | 22 | 155 (-8.0 %) | 26 | 239 | 149 | 82 | 18 | 129 | 61 |
| ebufn_4 | three_state_disable delay | 22 | 325 (+16.3 %) | 54 | 7590 | 37 | 70 | 45 | 6844 | 94 |
| ebufn_4 | three_state_disable slew | 22 | 19 (+1.0 %) | 5 | 264 | 34 | 19 | 5 | 271 | 27 |
| ebufn_4 | three_state_enable delay | 21 | 449 (-22.5 %) | 23 | 8270 | 173 | 292 | 24 | 8291 | 141 |
| ebufn_4 | three_state_enable slew | 21 | 70 (-3.8 %) | 13 | 611 | 81 | 79 | 13 | 394 | 50 |
| fa_1 | combinational delay | 189 | 67 (-3.4 %) | 9 | 272 | 78 | 49 | 10 | 355 | 76 |
| fa_1 | combinational slew | 189 | 264 (-13.2 %) | 15 | 323 | 149 | 155 | 15 | 254 | 66 |
| inv_1 | combinational delay | 22 | 107 (-5.4 %) | 12 | 1175 | 36 | 93 | 20 | 933 | 58 |
| inv_1 | combinational slew | 22 | 141 (-7.0 %) | 14 | 298 | 113 | 200 | 19 | 74 | 31 |
| mux2i_2 | combinational delay | 88 | 77 (-3.9 %) | 13 | 502 | 112 | 262 | 27 | 1061 | 75 |
| mux2i_2 | combinational slew | 88 | 161 (+8.1 %) | 7 | 352 | 88 | 200 | 15 | 183 | 70 |
| nand2_1 | combinational delay | 44 | 144 (+7.5 %) | 11 | 1565 | 36 | 1490 | 47 | 2467 | 43 |
| nand2_1 | combinational slew | 44 | 127 (-6.3 %) | 12 | 301 | 160 | 192 | 16 | 94 | 54 |
| nor3_1 | combinational delay | 64 | 140 (+7.0 %) | 19 | 353 | 55 | 279 | 22 | 621 | 70 |
| nor3_1 | combinational slew | 64 | 143 (-7.2 %) | 13 | 490 | 75 | 202 | 18 | 195 | 44 |

No cell passes at tt_100C_1v80.

Missing at tt_100C_1v80:

- a2bb2o_1, worst error -10.4 per cent (4.0 ps) on X group 2 fall slew at slew 0.7353 ns, load 0.0009027 pF
- buf_8, worst error +5.9 per cent (4.0 ps) on X group 0 rise slew at slew 3.258 ns, load 0.006546 pF
- ebufn_4, worst error -22.5 per cent (9.2 ps) on Z group 1 rise delay at slew 1.215 ns, load 0.0005 pF
- fa_1, worst error -13.2 per cent (5.7 ps) on COUT group 1 fall slew at slew 0.7353 ns, load 0.0005 pF
- inv_1, worst error -7.0 per cent (50.5 ps) on Y group 0 rise slew at slew 1.695 ns, load 0.04666 pF
- mux2i_2, worst error +8.1 per cent (8.3 ps) on Y group 1 rise slew at slew 0.5271 ns, load 0.0005 pF
- nand2_1, worst error +7.5 per cent (2.9 ps) on Y group 1 fall delay at slew 0.6259 ns, load 0.0005 pF
- nor3_1, worst error -7.2 per cent (9.4 ps) on Y group 0 rise slew at slew 0.7353 ns, load 0.0005 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor baseline | ratio baseline |
|---|--:|--:|--:|
| 0 to 0.25 | 812 | 232 | 737 |
| 0.25 to 0.5 | 141 | 134 | 154 |
| 0.5 to 1 | 121 | 248 | 127 |
| 1 to 2 | 70 | 350 | 82 |
| 2 to 5 | 16 | 170 | 11 |
| over 5 | 0 | 26 | 5 |

The ratio baseline is not computed at 44 of the 1160 points.

## tt_n40C_1v80

1180 points were run, 510 on the grid and 670 at midpoints.

| cell | arcs | points | model worst | model median | factor worst | factor median | ratio worst | ratio median | uncalibrated worst | uncalibrated median |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | 88 | 78 (-3.9 %) | 8 | 350 | 100 | 59 | 9 | 316 | 99 |
| a2bb2o_1 | combinational slew | 88 | 122 (+6.1 %) | 5 | 290 | 64 | 91 | 6 | 157 | 103 |
| buf_8 | combinational delay | 22 | 204 (-10.2 %) | 18 | 2480 | 238 | 96 | 39 | 6224 | 138 |
| buf_8 | combinational slew | 22 | 82 (+8.7 %) | 18 | 193 | 59 | 79 | 17 | 171 | 74 |
| ebufn_4 | combinational delay | 22 | 71 (-3.5 %) | 19 | 249 | 124 | 46 | 15 | 319 | 132 |
| ebufn_4 | combinational slew | 22 | 131 (+7.8 %) | 8 | 326 | 120 | 155 | 9 | 164 | 69 |
| ebufn_4 | three_state_disable delay | 22 | 640 (+42.8 %) | 25 | 7748 | 73 | 56 | 13 | 1229 | 73 |
| ebufn_4 | three_state_disable slew | 22 | 25 (-1.3 %) | 5 | 305 | 49 | 26 | 5 | 297 | 35 |
| ebufn_4 | three_state_enable delay | 21 | 88 (-4.4 %) | 17 | 601 | 155 | 84 | 31 | 459 | 158 |
| ebufn_4 | three_state_enable slew | 21 | 64 (+3.5 %) | 9 | 918 | 47 | 116 | 13 | 412 | 49 |
| fa_1 | combinational delay | 197 | 94 (-4.7 %) | 9 | 344 | 74 | 76 | 9 | 251 | 94 |
| fa_1 | combinational slew | 197 | 241 (+12.6 %) | 12 | 358 | 96 | 191 | 14 | 168 | 83 |
| inv_1 | combinational delay | 22 | 193 (-30.8 %) | 38 | 760 | 68 | 68 | 29 | 1169 | 97 |
| inv_1 | combinational slew | 22 | 94 (+5.5 %) | 22 | 380 | 110 | 225 | 16 | 191 | 57 |
| mux2i_2 | combinational delay | 88 | 127 (-8.4 %) | 12 | 538 | 66 | 117 | 24 | 1233 | 110 |
| mux2i_2 | combinational slew | 88 | 121 (+6.0 %) | 11 | 609 | 78 | 273 | 10 | 182 | 69 |
| nand2_1 | combinational delay | 44 | 158 (-7.9 %) | 35 | 1101 | 74 | 2175 | 36 | 3593 | 62 |
| nand2_1 | combinational slew | 44 | 93 (+4.7 %) | 14 | 403 | 122 | 206 | 12 | 162 | 48 |
| nor3_1 | combinational delay | 64 | 125 (-6.3 %) | 13 | 733 | 67 | 601 | 26 | 465 | 98 |
| nor3_1 | combinational slew | 64 | 83 (+4.1 %) | 10 | 713 | 58 | 218 | 13 | 324 | 65 |

No cell passes at tt_n40C_1v80.

Missing at tt_n40C_1v80:

- a2bb2o_1, worst error +6.1 per cent (2.4 ps) on X group 2 fall slew at slew 0.402 ns, load 0.003408 pF
- buf_8, worst error -10.2 per cent (6.5 ps) on X group 0 rise delay at slew 4.699 ns, load 0.004434 pF
- ebufn_4, worst error +42.8 per cent (12.8 ps) on Z group 2 fall delay at slew 1.533 ns, load 0.05531 pF
- fa_1, worst error +12.6 per cent (4.8 ps) on COUT group 2 fall slew at slew 0.5607 ns, load 0.001303 pF
- inv_1, worst error -30.8 per cent (3.9 ps) on Y group 0 fall delay at slew 1.316 ns, load 0.001614 pF
- mux2i_2, worst error -8.4 per cent (2.5 ps) on Y group 0 fall delay at slew 0.03894 ns, load 0.0005 pF
- nand2_1, worst error -7.9 per cent (3.3 ps) on Y group 0 fall delay at slew 1.316 ns, load 0.001585 pF
- nor3_1, worst error -6.3 per cent (2.5 ps) on Y group 1 fall delay at slew 0.05432 ns, load 0.003043 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor baseline | ratio baseline |
|---|--:|--:|--:|
| 0 to 0.25 | 834 | 220 | 767 |
| 0.25 to 0.5 | 166 | 180 | 174 |
| 0.5 to 1 | 108 | 317 | 140 |
| 1 to 2 | 60 | 251 | 34 |
| 2 to 5 | 10 | 176 | 16 |
| over 5 | 2 | 36 | 5 |

The ratio baseline is not computed at 44 of the 1180 points.

## What the points are unseen by

The calibration never reads a proof point. The form of the stage model, the transconductance ratio for the share of a delay that follows its ramp and the stage's own factor for a transition, was chosen by comparing proof results of the draw with the proof seed and of full proofs of inv_1, nand2_1, nor3_1 and buf_8 at tt_100C_1v80 and of inv_1 at tt_n40C_1v80. The figures above therefore also scored that choice. Beside its own draw, the proof ran again the three points of each table furthest from its direct runs in the last full proof (config/proof_points/).

## Draw with the check seed 2602

The check seed was written into config/seeds.tcl before its draw was run, and no choice was made on its points. Each cell was drawn again with it, by the same rules but without the recorded points. 9 of 16 cells pass this draw of eight points a table.

| corner | cell | verdict | worst |
|---|---|---|---|
| tt_100C_1v80 | a2bb2o_1 | miss | worst error -10.5 per cent (3.7 ps) on X group 2 fall slew at slew 0.7353 ns, load 0.0005 pF |
| tt_100C_1v80 | buf_8 | pass | worst error +2.9 per cent (6.9 ps) on X group 0 rise slew at slew 0.8812 ns, load 0.1866 pF |
| tt_100C_1v80 | ebufn_4 | miss | worst error -22.5 per cent (9.2 ps) on Z group 1 rise delay at slew 1.215 ns, load 0.0005 pF |
| tt_100C_1v80 | fa_1 | miss | worst error -13.2 per cent (5.7 ps) on COUT group 1 fall slew at slew 0.7353 ns, load 0.0005 pF |
| tt_100C_1v80 | inv_1 | pass | worst error -2.8 per cent (0.6 ps) on Y group 0 rise delay at slew 0.02605 ns, load 0.0005 pF |
| tt_100C_1v80 | mux2i_2 | pass | worst error +4.9 per cent (5.6 ps) on Y group 1 rise slew at slew 0.5271 ns, load 0.001225 pF |
| tt_100C_1v80 | nand2_1 | pass | worst error +2.1 per cent (9.5 ps) on Y group 1 rise slew at slew 0.319 ns, load 0.04366 pF |
| tt_100C_1v80 | nor3_1 | miss | worst error -7.2 per cent (9.4 ps) on Y group 0 rise slew at slew 0.7353 ns, load 0.0005 pF |
| tt_n40C_1v80 | a2bb2o_1 | pass | worst error +4.3 per cent (1.2 ps) on X group 2 fall slew at slew 0.5607 ns, load 0.0005 pF |
| tt_n40C_1v80 | buf_8 | miss | worst error -6.8 per cent (2.8 ps) on X group 0 rise delay at slew 4.699 ns, load 0.0005 pF |
| tt_n40C_1v80 | ebufn_4 | miss | worst error +10.7 per cent (12.4 ps) on Z group 2 fall delay at slew 0.01022 ns, load 0.001384 pF |
| tt_n40C_1v80 | fa_1 | miss | worst error +12.2 per cent (4.0 ps) on COUT group 1 fall slew at slew 0.5607 ns, load 0.0005 pF |
| tt_n40C_1v80 | inv_1 | pass | worst error -7.1 per cent (1.7 ps) on Y group 0 fall delay at slew 1.099 ns, load 0.0005 pF |
| tt_n40C_1v80 | mux2i_2 | pass | worst error -6.8 per cent (1.7 ps) on Y group 0 fall delay at slew 0.02356 ns, load 0.0005 pF |
| tt_n40C_1v80 | nand2_1 | pass | worst error -4.4 per cent (1.5 ps) on Y group 1 rise delay at slew 0.01986 ns, load 0.0005 pF |
| tt_n40C_1v80 | nor3_1 | pass | worst error -9.2 per cent (1.8 ps) on Y group 0 fall delay at slew 0.02356 ns, load 0.0005 pF |
