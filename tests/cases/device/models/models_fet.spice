.subckt sky130_fd_pr__syn_01v8 d g s b mult=1
.ends
