* buf_weak_16 two-stage buffer with a 1x first stage, written for the energy test
.subckt buf_weak_16 A VGND VNB VPB VPWR X
X0 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X2 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=10.4 l=0.15
X3 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=16.0 l=0.15
Cw0 ab VGND 2f
Cw1 X VGND 5f
.ends buf_weak_16
