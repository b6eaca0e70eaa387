# cells characterised by the flow, by short name, the longest first so that make starts it first
set cells {fa_1 mux2i_2 a2bb2o_1 buf_8 ebufn_4 nor3_1 nand2_1 inv_1}
