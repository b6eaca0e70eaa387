# cells characterised by the flow, by short name
set cells {inv_1 nand2_1 nor3_1 buf_8 a2bb2o_1 mux2i_2 fa_1 ebufn_4}
