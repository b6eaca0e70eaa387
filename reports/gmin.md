# Solver gmin

Each cell's arc point at the centre of its first table and every leakage state were run at the decks' gmin (1e-16 S) and at a tenth of it by gorse gmin. The tables give the largest change of each figure, the output level as a share of the supply and the others as a share of the figure. A change over 1 per cent fails.

Run: make ci of commit ffea1aa on eight cores.

## tt_025C_1v80

| cell | delay (%) | transition (%) | output level (% of supply) | leakage (%) | verdict |
|---|---|---|---|---|---|
| fa_1 | 0.000 | 0.000 | 0.000 | 0.032 | within |
| mux2i_2 | 0.000 | 0.000 | 0.000 | 0.201 | within |
| a2bb2o_1 | 0.000 | 0.000 | 0.000 | 0.265 | within |
| buf_8 | 0.000 | 0.000 | 0.000 | 0.032 | within |
| ebufn_4 | 0.000 | 0.000 | 0.000 | 0.045 | within |
| nor3_1 | 0.000 | 0.000 | 0.000 | 0.627 | within |
| nand2_1 | 0.000 | 0.000 | 0.000 | 0.250 | within |
| inv_1 | 0.000 | 0.000 | 0.000 | 0.118 | within |

## tt_025C_0v90

| cell | delay (%) | transition (%) | output level (% of supply) | leakage (%) | verdict |
|---|---|---|---|---|---|
| fa_1 | 0.000 | 0.000 | 0.000 | 0.469 | within |
| mux2i_2 | 0.000 | 0.000 | 0.000 | 0.670 | within |
| a2bb2o_1 | 0.000 | 0.000 | 0.000 | 0.540 | within |
| buf_8 | 0.000 | 0.000 | 0.000 | 0.385 | within |
| ebufn_4 | 0.000 | 0.000 | 0.000 | 0.596 | within |
| nor3_1 | 0.000 | 0.000 | 0.000 | 0.669 | within |
| nand2_1 | 0.000 | 0.000 | 0.000 | 0.636 | within |
| inv_1 | 0.000 | 0.000 | 0.000 | 0.686 | within |

## tt_025C_0v45

| cell | delay (%) | transition (%) | output level (% of supply) | leakage (%) | verdict |
|---|---|---|---|---|---|
| fa_1 | 0.000 | 0.000 | 0.000 | 0.370 | within |
| mux2i_2 | 0.000 | 0.000 | 0.000 | 0.419 | within |
| a2bb2o_1 | 0.000 | 0.000 | 0.000 | 0.309 | within |
| buf_8 | 0.000 | 0.000 | 0.000 | 0.308 | within |
| ebufn_4 | 0.000 | 0.000 | 0.000 | 0.263 | within |
| nor3_1 | 0.000 | 0.000 | 0.000 | 0.547 | within |
| nand2_1 | 0.000 | 0.000 | 0.000 | 0.357 | within |
| inv_1 | 0.000 | 0.000 | 0.000 | 0.359 | within |
