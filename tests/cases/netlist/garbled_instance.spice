* Parameter placed among the nets
.subckt test_garbled A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 Y w=420000u A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u
.ends
