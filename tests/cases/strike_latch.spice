* plain cross-coupled latch for the strike tests
* ==============================================================================
* strike_latch.spice    two inverters and one nfet write device
* ==============================================================================

* The feedback inverter (Q back to X0) is long and narrow, so the write nfet
* overcomes it when it passes a weak 1.

.subckt strike_latch D GATE Q VGND VNB VPB VPWR
X0 X0 GATE D VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X1 Q X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Q X0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X3 X0 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X4 X0 Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
C0 X0 VGND 1f
C1 Q VGND 2f
.ends strike_latch
