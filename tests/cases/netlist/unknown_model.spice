* Transistor of a model that no table serves
.subckt test_inner A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB nokit_fet w=640000u l=150000u
.ends

.subckt test_outer A Y VGND VNB VPB VPWR
X0 A Y VGND VNB VPB VPWR test_inner
.ends
