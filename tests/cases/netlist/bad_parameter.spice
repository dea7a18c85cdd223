* Parameter without a value
.subckt test_bad_parameter A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w= l=150000u
.ends
