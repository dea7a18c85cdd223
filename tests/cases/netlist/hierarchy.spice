* Buffer chain built from two levels of subcircuit calls
.subckt test_inv A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends

.subckt test_buf A X VGND VNB VPB VPWR
X0 A mid VGND VNB VPB VPWR test_inv
X1 mid X VGND VNB VPB
* comment between a statement and its continuation
+ VPWR TEST_INV
.ends test_buf

.SUBCKT test_chain IN OUT VGND VNB VPB VPWR
Xfirst IN link VGND VNB VPB VPWR test_buf
Xsecond link
+ OUT VGND VNB VPB VPWR test_buf
X0 LINK IN VGND VNB SKY130_FD_PR__NFET_01V8 w=1e+06u l=150000u
.ENDS
