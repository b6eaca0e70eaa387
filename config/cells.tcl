# cells characterised by the flow, by short name
set cells {inv_1 nand2_1 nor3_1 buf_8}

set library sky130_fd_sc_hd
