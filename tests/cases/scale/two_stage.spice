* two inverters in a row, with a stacked pull-down on the output, for the stage device tests
.subckt two_stage A VGND VNB VPB VPWR Y
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y mid tail VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 tail mid VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 VPWR mid Y VPB sky130_fd_pr__pfet_01v8_hvt w=940000u l=150000u
.ends
