* Continuation before any statement
+ A Y VGND VNB VPB VPWR
.subckt test_orphan A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
