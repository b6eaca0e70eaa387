# Scaled corners against direct runs

The scaled tables were compared with direct ngspice runs at points that the anchor calibration never used. The figures come from make ci of commit ffea1aa on eight cores. A table passes when its worst error is within 5 per cent of the direct value or 2 ps, whichever is larger, and a cell passes when every one of its tables does.

The tables give the error over that bound in per cent, so 100 is at the bound. The model's worst point also gives its signed error in per cent of the direct value. The factor baseline scales each table by one factor, and the ratio baseline transfers the ratio of the direct to the reference values from the same anchors. The ratio baseline is not computed for a table whose reference delays come within 2 ps of zero. The uncalibrated columns compare the model's prediction before calibration with the anchor runs themselves.

## tt_100C_1v80

1160 points were run, 490 on the grid and 670 at midpoints.

| cell | arcs | points | model worst | model median | factor worst | factor median | ratio worst | ratio median | uncalibrated worst | uncalibrated median |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | 86 | 41 (-2.0 %) | 7 | 286 | 82 | 83 | 11 | 416 | 85 |
| a2bb2o_1 | combinational slew | 86 | 202 (-10.4 %) | 7 | 228 | 125 | 117 | 8 | 152 | 67 |
| buf_8 | combinational delay | 22 | 41 (+2.0 %) | 9 | 2137 | 216 | 133 | 22 | 2817 | 110 |
| buf_8 | combinational slew | 22 | 117 (+5.8 %) | 20 | 226 | 83 | 161 | 22 | 99 | 63 |
| ebufn_4 | combinational delay | 22 | 99 (-4.9 %) | 10 | 222 | 105 | 65 | 8 | 295 | 107 |
| ebufn_4 | combinational slew | 22 | 254 (-17.0 %) | 16 | 240 | 146 | 145 | 19 | 129 | 71 |
| ebufn_4 | three_state_disable delay | 22 | 311 (+15.5 %) | 54 | 7591 | 33 | 68 | 44 | 6853 | 95 |
| ebufn_4 | three_state_disable slew | 22 | 19 (+1.0 %) | 5 | 264 | 35 | 19 | 5 | 271 | 27 |
| ebufn_4 | three_state_enable delay | 21 | 375 (-18.8 %) | 23 | 8168 | 172 | 339 | 31 | 7805 | 127 |
| ebufn_4 | three_state_enable slew | 21 | 63 (-3.4 %) | 20 | 551 | 83 | 73 | 7 | 294 | 60 |
| fa_1 | combinational delay | 189 | 67 (-3.4 %) | 9 | 272 | 78 | 49 | 11 | 355 | 76 |
| fa_1 | combinational slew | 189 | 264 (-13.2 %) | 15 | 328 | 148 | 155 | 15 | 251 | 66 |
| inv_1 | combinational delay | 22 | 104 (-5.2 %) | 11 | 1173 | 34 | 93 | 20 | 933 | 58 |
| inv_1 | combinational slew | 22 | 141 (-7.1 %) | 15 | 298 | 112 | 200 | 18 | 74 | 25 |
| mux2i_2 | combinational delay | 88 | 66 (+3.3 %) | 13 | 502 | 107 | 263 | 27 | 1061 | 75 |
| mux2i_2 | combinational slew | 88 | 161 (+8.0 %) | 10 | 352 | 92 | 200 | 13 | 183 | 69 |
| nand2_1 | combinational delay | 44 | 138 (+7.3 %) | 12 | 1563 | 36 | 1490 | 37 | 2484 | 43 |
| nand2_1 | combinational slew | 44 | 127 (-6.3 %) | 12 | 301 | 156 | 192 | 14 | 94 | 54 |
| nor3_1 | combinational delay | 64 | 140 (+7.0 %) | 17 | 353 | 54 | 279 | 20 | 621 | 70 |
| nor3_1 | combinational slew | 64 | 143 (-7.2 %) | 15 | 490 | 75 | 202 | 18 | 195 | 43 |

No cell passes at tt_100C_1v80.

Missing at tt_100C_1v80:

- a2bb2o_1, worst error -10.4 per cent (4.0 ps) on X group 2 fall slew at slew 0.7353 ns, load 0.0009027 pF
- buf_8, worst error +5.8 per cent (4.0 ps) on X group 0 rise slew at slew 3.258 ns, load 0.006546 pF
- ebufn_4, worst error -18.8 per cent (9.4 ps) on Z group 1 rise delay at slew 0.9752 ns, load 0.0005 pF
- fa_1, worst error -13.2 per cent (5.7 ps) on COUT group 1 fall slew at slew 0.7353 ns, load 0.0005 pF
- inv_1, worst error -7.1 per cent (50.5 ps) on Y group 0 rise slew at slew 1.695 ns, load 0.04666 pF
- mux2i_2, worst error +8.0 per cent (8.3 ps) on Y group 1 rise slew at slew 0.5271 ns, load 0.0005 pF
- nand2_1, worst error +7.3 per cent (2.8 ps) on Y group 1 fall delay at slew 0.6259 ns, load 0.0005 pF
- nor3_1, worst error -7.2 per cent (9.4 ps) on Y group 0 rise slew at slew 0.7353 ns, load 0.0005 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor baseline | ratio baseline |
|---|--:|--:|--:|
| 0 to 0.25 | 807 | 226 | 743 |
| 0.25 to 0.5 | 142 | 145 | 147 |
| 0.5 to 1 | 125 | 242 | 124 |
| 1 to 2 | 67 | 350 | 87 |
| 2 to 5 | 19 | 171 | 10 |
| over 5 | 0 | 26 | 5 |

The ratio baseline is not computed at 44 of the 1160 points.

## tt_n40C_1v80

1180 points were run, 500 on the grid and 680 at midpoints.

| cell | arcs | points | model worst | model median | factor worst | factor median | ratio worst | ratio median | uncalibrated worst | uncalibrated median |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| a2bb2o_1 | combinational delay | 88 | 78 (-3.9 %) | 8 | 350 | 100 | 59 | 9 | 316 | 98 |
| a2bb2o_1 | combinational slew | 88 | 121 (+6.1 %) | 5 | 290 | 65 | 89 | 6 | 157 | 103 |
| buf_8 | combinational delay | 22 | 204 (-10.2 %) | 18 | 2480 | 238 | 96 | 39 | 6224 | 138 |
| buf_8 | combinational slew | 22 | 82 (+8.7 %) | 19 | 234 | 59 | 79 | 16 | 171 | 74 |
| ebufn_4 | combinational delay | 22 | 71 (-3.5 %) | 15 | 249 | 124 | 46 | 8 | 319 | 140 |
| ebufn_4 | combinational slew | 22 | 183 (+9.5 %) | 9 | 323 | 120 | 165 | 10 | 136 | 71 |
| ebufn_4 | three_state_disable delay | 22 | 536 (+44.0 %) | 23 | 7743 | 76 | 56 | 13 | 1210 | 42 |
| ebufn_4 | three_state_disable slew | 22 | 25 (-1.3 %) | 5 | 305 | 49 | 26 | 5 | 297 | 35 |
| ebufn_4 | three_state_enable delay | 21 | 92 (-4.7 %) | 21 | 690 | 142 | 88 | 27 | 524 | 156 |
| ebufn_4 | three_state_enable slew | 21 | 65 (+3.5 %) | 11 | 1064 | 49 | 130 | 12 | 529 | 62 |
| fa_1 | combinational delay | 197 | 94 (-4.7 %) | 9 | 344 | 74 | 76 | 9 | 251 | 94 |
| fa_1 | combinational slew | 197 | 241 (+12.6 %) | 12 | 357 | 98 | 192 | 13 | 165 | 82 |
| inv_1 | combinational delay | 22 | 240 (-14.7 %) | 39 | 759 | 68 | 68 | 29 | 1169 | 96 |
| inv_1 | combinational slew | 22 | 94 (+5.5 %) | 21 | 380 | 130 | 225 | 14 | 191 | 57 |
| mux2i_2 | combinational delay | 88 | 127 (-8.4 %) | 13 | 536 | 65 | 139 | 24 | 1233 | 110 |
| mux2i_2 | combinational slew | 88 | 121 (+6.0 %) | 12 | 609 | 77 | 273 | 9 | 182 | 68 |
| nand2_1 | combinational delay | 44 | 196 (-9.8 %) | 33 | 1130 | 72 | 2163 | 30 | 3605 | 62 |
| nand2_1 | combinational slew | 44 | 93 (+4.7 %) | 9 | 403 | 127 | 206 | 12 | 162 | 48 |
| nor3_1 | combinational delay | 64 | 156 (-7.9 %) | 18 | 1041 | 65 | 1011 | 26 | 465 | 96 |
| nor3_1 | combinational slew | 64 | 83 (+4.2 %) | 11 | 713 | 78 | 219 | 11 | 324 | 67 |

No cell passes at tt_n40C_1v80.

Missing at tt_n40C_1v80:

- a2bb2o_1, worst error +6.1 per cent (2.4 ps) on X group 2 fall slew at slew 0.402 ns, load 0.003408 pF
- buf_8, worst error -10.2 per cent (6.5 ps) on X group 0 rise delay at slew 4.699 ns, load 0.004434 pF
- ebufn_4, worst error +44.0 per cent (10.7 ps) on Z group 2 fall delay at slew 1.316 ns, load 0.05531 pF
- fa_1, worst error +12.6 per cent (4.8 ps) on COUT group 2 fall slew at slew 0.5607 ns, load 0.001303 pF
- inv_1, worst error -14.7 per cent (4.8 ps) on Y group 0 fall delay at slew 1.316 ns, load 0.002171 pF
- mux2i_2, worst error -8.4 per cent (2.5 ps) on Y group 0 fall delay at slew 0.03894 ns, load 0.0005 pF
- nand2_1, worst error -9.8 per cent (4.1 ps) on Y group 0 fall delay at slew 1.316 ns, load 0.001585 pF
- nor3_1, worst error -7.9 per cent (3.1 ps) on Y group 2 fall delay at slew 1.425 ns, load 0.002037 pF

Points by error over the bound. A value on a bin edge is counted in the bin below it.

| error over bound | model | factor baseline | ratio baseline |
|---|--:|--:|--:|
| 0 to 0.25 | 835 | 208 | 771 |
| 0.25 to 0.5 | 166 | 182 | 174 |
| 0.5 to 1 | 106 | 321 | 130 |
| 1 to 2 | 58 | 251 | 36 |
| 2 to 5 | 13 | 178 | 16 |
| over 5 | 2 | 40 | 9 |

The ratio baseline is not computed at 44 of the 1180 points.

## What the points are unseen by

The calibration never reads a proof point. The form of the stage model, the transconductance ratio for the share of a delay that follows its ramp and the stage's own factor for a transition, was chosen by comparing proof results of the draw with the proof seed and of full proofs of inv_1, nand2_1, nor3_1 and buf_8 at tt_100C_1v80 and of inv_1 at tt_n40C_1v80. The figures above therefore also scored that choice. Beside its own draw, the proof ran again the three points of each table furthest from its direct runs in the last full proof (config/proof_points/).

No draw with a check seed was reported.
